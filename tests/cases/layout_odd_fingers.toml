# cascode pair with a finger count that two-finger units can't hold
[cascode]
fingers = 7
