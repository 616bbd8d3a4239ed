# Row-gap test cell: the N stack's middle node runs on under the column of the third pfet
family = "stackgap"
drive = 1

[[stage]]
name = "output"
devices = ["XN0", "XN1", "XP0", "XP1", "XP2"]
factor = 1
