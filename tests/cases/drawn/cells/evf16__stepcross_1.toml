# Width-step test cell: the N step and the P step face opposite ways
family = "stepcross"
drive = 1

[[stage]]
name = "output"
devices = ["XN0", "XP0", "XN1", "XP1"]
factor = 1
