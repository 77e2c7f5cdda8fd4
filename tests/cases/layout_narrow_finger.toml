# upper cascode split into fingers narrower than the lvt model allows
[upper]
w       = 1.2
fingers = 4
