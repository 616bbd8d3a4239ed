# Split-column test cell: the data gate shares uncontacted nodes with the clock column
family = "clkinv"
drive = 1

[[stage]]
name = "output"
devices = ["XN0", "XN1", "XP0", "XP1"]
factor = 1
