# made by tests/cases/defects.py
name = "flavour_above"
kit = "sky130"
pulldown_flavour = "lvt"

[sizing]
pullup_width = 0.42
access_width = 0.56
pulldown_width = 1.12
