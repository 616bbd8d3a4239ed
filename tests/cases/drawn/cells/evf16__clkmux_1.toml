# Break test cell: the orderer pairs each select with its own phase, so the cell takes two chains
family = "clkmux"
drive = 1

[[stage]]
name = "output"
devices = ["XN0", "XN1", "XP0", "XP1", "XN2", "XN3", "XP2", "XP3"]
factor = 1
