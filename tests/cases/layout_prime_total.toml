# 17 + 6 = 23 units, which no array up to 3:1 holds
[c2]
units = 6
