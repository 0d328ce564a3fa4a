# made by tests/cases/defects.py
name = "misspelt_table"
kit = "sky130"

[sizng]
pullup_width = 0.42
access_width = 0.56
pulldown_width = 1.12
