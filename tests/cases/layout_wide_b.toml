# output mirror device wider than its diode-side device
[g1_mirror]
w_b = 60.0
