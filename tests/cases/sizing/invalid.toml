name = "invalid"
kit = "sky130"

[sizing]
pullup_width = 0.42
access_width = 0.56
pulldown_width = 1.12,
