# the dense6t sizing alone at the eight conditions of the drv row
name = "dense6t_drv"
seed = 1
area_limit_um2 = 8
specification = ["signoff/dense6t.limits.toml", "signoff/dense6t.rows.toml"]
stages = ["nominal"]
deck_size = 4

[[candidate]]
pullup_width = 0.42
access_width = 0.465
pulldown_width = 0.745
pulldown_flavour = "lvt"
access_flavour = "lvt"

[[condition]]
corner = "ss"
temp = -40

[[condition]]
corner = "ss"
temp = 125

[[condition]]
corner = "ff"
temp = -40

[[condition]]
corner = "ff"
temp = 125

[[condition]]
corner = "sf"
temp = -40

[[condition]]
corner = "sf"
temp = 125

[[condition]]
corner = "fs"
temp = -40

[[condition]]
corner = "fs"
temp = 125
