# Split-column test cell: the split column between two series gates on other nets
family = "stack3"
drive = 1

[[stage]]
name = "output"
devices = ["XN0", "XN1", "XN2", "XP0", "XP1", "XP2"]
factor = 1
