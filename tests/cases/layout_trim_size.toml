# trim of another size, drawn from the table alone
[c2_trim]
w = 6.0
l = 4.5
