# Flip-flop test cell: the positive-edge D flip-flop of dfxtp_4, drawn and checked until it can be characterised
family = "dfxtp"
drive = 4
# Q takes D on the rising edge of CLK
function = "Q = D"
clocked_on = "CLK"

[[stage]]
name = "output"
devices = ["XN12", "XP12"]
factor = 4

[[stage]]
name = "clock"
devices = ["XN0", "XP0", "XN1", "XP1"]
factor = 1

[[stage]]
name = "master"
devices = ["XN2", "XN3", "XP2", "XP3", "XN4", "XP4", "XN5", "XN6", "XP5", "XP6"]
factor = 1

[[stage]]
name = "slave"
devices = ["XN7", "XN8", "XP7", "XP8", "XN9", "XP9", "XN10", "XN11", "XP10", "XP11"]
factor = 1
