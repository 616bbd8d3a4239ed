# Split-column test cell: a series gate beside a split enable column
family = "einv"
drive = 1
function = "Z = TE ? !A : z"

[[stage]]
name = "output"
devices = ["XN0", "XN1", "XP0", "XP1"]
factor = 1

[[stage]]
name = "enable"
devices = ["XN2", "XP2"]
factor = 1
