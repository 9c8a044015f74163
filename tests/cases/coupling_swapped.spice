* Phase and complement in the other order and with continuation lines
.subckt core sum1 p1e p1eb vss
C0 p1eb sum1
+ 0.80fF
C1 sum1 p1e 0.30fF
.ends
