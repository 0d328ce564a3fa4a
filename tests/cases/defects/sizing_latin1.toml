# made by tests/cases/defects.py, widths in µm, written in Latin-1
name = "latin1"
kit = "sky130"

[sizing]
pullup_width = 0.42
access_width = 0.56
pulldown_width = 1.12
