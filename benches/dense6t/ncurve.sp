dense6t read N-curve

xdut bl blb wl vdd 0 vdd 0 dense6t_cell
vsupply vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vforceq xdut.q 0 0

.csparam supply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the sweep ends 20 mV past VDD, where PU0 conducts back into the supply, so that the high
* crossing is a clear change of sign and not a leakage under abstol at VDD itself
let stop = supply + 0.02
dc vforceq 0 $&stop 1m
let current_into_q = -i(vforceq)
wrdata ncurve.txt v(xdut.q) current_into_q
.endc

.end
