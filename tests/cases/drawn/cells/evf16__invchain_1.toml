# Row-gap test cell: the N row meets two different nets across a column of the folded pfet
family = "invchain"
drive = 1

[[stage]]
name = "output"
devices = ["XN0", "XP0", "XN1", "XP1", "XN2", "XP2"]
factor = 1
