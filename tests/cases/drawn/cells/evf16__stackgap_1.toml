# Row-gap test cell: an N node runs on under a third pfet's column, between fingers of two widths
family = "stackgap"
drive = 1

[[stage]]
name = "output"
devices = ["XN0", "XN1", "XP0", "XP1", "XP2"]
factor = 1
