* Gated phases onto a segment's flattened top plate and sum1
.subckt core sum1 p1eg p1egb p2ev p2evb vref vss
C0 xnet_gs1_top p1eg 0.60fF
C1 p1egb xnet_gs1_top 0.20fF
C2 xnet_gs1_top p2ev 0.10fF
C3 p2evb xnet_gs1_top 0.35fF
C4 sum1 p1eg 50a
C5 p1egb sum1 0.30f
C6 xnet_gs1_top vss 4f
.ends
