# Row-gap test cell: the nor2 of design review case P2, pfets of 3.0 um folded in two over nfets of 0.42 um
family = "nor2wide"
drive = 1

[[stage]]
name = "output"
devices = ["XN0", "XN1", "XP0", "XP1"]
factor = 1
