# made by tests/cases/defects.py
name = "length_above"
kit = "sky130"
length = 0.15

[sizing]
pullup_width = 0.42
access_width = 0.56
pulldown_width = 1.12
