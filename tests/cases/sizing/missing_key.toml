name = "missing_key"
kit = "sky130"

[sizing]
pullup_width = 0.42
pulldown_width = 1.12
length = 0.15
