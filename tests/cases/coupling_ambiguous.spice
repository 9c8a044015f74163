* Two flattened nets that end in g_top
.subckt core p1e p1eb
C0 xa_g_top p1e 0.3fF
C1 xb_g_top p1eb 0.3fF
.ends
