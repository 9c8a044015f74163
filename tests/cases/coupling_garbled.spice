* A capacitor without a value
.subckt core sum1 p1e p1eb vss
C0 sum1 p1e 0.3fF
C1 sum1 p1eb
.ends
