* Known couplings onto sum1 and a flattened top plate
.subckt core sum1 p1e p1eb p2 p2b vdd vss
X0 xnet_g_top p2 vref vss sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.78 as=0.17 ps=1.78 w=0.6 l=0.15
C0 sum1 p1e 0.80fF
C1 p1eb sum1 0.25fF
C2 sum1 p1eb 50a
C3 sum1 vss 12.5f
C4 xnet_g_top p2b 1.2e-15
C5 p2 xnet_g_top 0.4f
C6 sum1 sum1 3f
.ends
