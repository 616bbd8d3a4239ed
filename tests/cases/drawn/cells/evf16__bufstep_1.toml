# Width-step test cell: two stages of different W share a supply contact column
family = "buf"
drive = 1

[[stage]]
name = "output"
devices = ["XN0", "XP0", "XN1", "XP1"]
factor = 1
