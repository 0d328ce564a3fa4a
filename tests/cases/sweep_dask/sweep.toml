# two candidates of sweeps/ci.toml at one condition, in one forced deck, one write deck and one retention deck
name = "dask"
seed = 1
area_limit_um2 = 8
specification = ["signoff/dense6t.limits.toml", "signoff/dense6t.rows.toml"]
stages = ["nominal"]
deck_size = 2

[axes]
pullup_width = [0.42]
cell_ratio = [1.6, 2.0]
pullup_ratio = [0.9]
pulldown_flavour = ["lvt"]
access_flavour = ["lvt"]
length = 0.15

[[condition]]
corner = "sf"
temp = 125
