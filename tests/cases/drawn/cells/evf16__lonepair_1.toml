# Lone-gate test cell: two lone gates of different nets side by side on rows 5 and 7, which keep one licon each
family = "lonepair"
drive = 1

[[stage]]
name = "output"
devices = ["XN0", "XP0", "XN1", "XP1"]
factor = 1
