# the dense6t sizing against tests/cases/mismatch/current.limits.toml alone
name = "dense6t_current"
seed = 1
area_limit_um2 = 8
specification = ["tests/cases/mismatch/current.limits.toml"]
stages = ["nominal"]

[[candidate]]
pullup_width = 0.42
access_width = 0.465
pulldown_width = 0.745
pulldown_flavour = "lvt"
access_flavour = "lvt"
