# Split-neighbour test cell: two data gates beside a split enable column, and a width step
family = "einv"
drive = 4

[[stage]]
name = "output"
devices = ["XN0", "XN1", "XP0", "XP1"]
factor = 4

[[stage]]
name = "enable"
devices = ["XN2", "XP2"]
factor = 1
