* NAND set-reset latch

* Diffusions are 0.29 um deep, so each junction is W x 0.29 um with a perimeter of 2 (W + 0.29) um.

* Two-input NAND, input b next to the output
.subckt sr_latch_nand2 a b y vdd vss wn=0.84 wp=0.84 l=0.15
xna mid a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b mid vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends sr_latch_nand2

.subckt sr_latch s_n r_n q qb vdd vss

* cross-coupled pair, the set and reset inputs on the outer devices
xset s_n qb q vdd vss sr_latch_nand2
xreset r_n q qb vdd vss sr_latch_nand2

* wire loads
cq q vss 2f
cqb qb vss 2f

.ends sr_latch
