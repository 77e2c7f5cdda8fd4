# trim wider than the dummy it sits under
[c2_trim]
w = 18.0
