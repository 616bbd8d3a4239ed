# Split-column test cell: the select halves cross between two neighbouring split columns
family = "mux2i"
drive = 1
function = "Y = !(S ? A1 : A0)"

[[stage]]
name = "output"
devices = ["XN0", "XN1", "XN2", "XN3", "XP0", "XP1", "XP2", "XP3"]
factor = 1

[[stage]]
name = "select"
devices = ["XN4", "XP4"]
factor = 1
