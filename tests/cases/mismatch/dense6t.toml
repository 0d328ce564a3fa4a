# the dense6t sizing alone, for the mismatch stage's tests and its comparison with signoff sim
name = "dense6t_mismatch"
seed = 1
area_limit_um2 = 8
specification = ["signoff/dense6t.limits.toml", "signoff/dense6t.rows.toml"]
stages = ["nominal"]

[[candidate]]
pullup_width = 0.42
access_width = 0.465
pulldown_width = 0.745
pulldown_flavour = "lvt"
access_flavour = "lvt"
