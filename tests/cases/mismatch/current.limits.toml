# one row with samples, the read current over 40 samples at ss and 125 C, for a short run of the mismatch stage
kind = "analog"
kit = "sky130"

[[corner]]
name = "ss"
process = "ss"
vdd = 1.8
temp = 27

[[spec]]
name = "read_current_mismatch"
figure = "currents.read_current"
min = 15
unit = "uA"
samples = 40
corners = ["ss"]
at = {temp = [125]}
