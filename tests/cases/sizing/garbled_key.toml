name = "garbled_key"
kit = "sky130"

[sizing]
pullup_width = 0.42
access_width = "0.56um"
pulldown_width = 1.12
length = 0.15
