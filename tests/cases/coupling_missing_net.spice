* No sum2 anywhere
.subckt core sum1 p1e p1eb vss
C0 sum1 p1e 0.3fF
.ends
