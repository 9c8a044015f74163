* Segment phase gating

* Diffusions are 0.29 um deep, so each junction is W x 0.29 um with a perimeter of 2 (W + 0.29) um.
* Every gate output carries an estimated wire load (cw).

* Two-input NAND
.subckt phase_gate_nand2 a b y vdd vss wn=3.36 wp=3.36 cw=10f
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* wire load
cw y vss {cw}
.ends phase_gate_nand2

* Two-input NOR
.subckt phase_gate_nor2 a b y vdd vss wn=1.68 wp=6.72 cw=10f
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* wire load
cw y vss {cw}
.ends phase_gate_nor2

* The segments of the 500 kHz mode run on phases that stop while slow is high. Each
* true line is a NOR of the complement phase and each complement a NAND of the true
* phase, so both leave one gate after the edge that they follow and the early-phase
* lead and the non-overlap carry over. The vref lines stay on while slow is high,
* which parks a disabled segment's plates at vref.
.subckt phase_gate p1 p1b p2 p2b p1e p1eb p2e p2eb slow slowb p1g p1gb p2g p2gb p1eg p1egb p2v p2vb p2ev p2evb vdd vss

* phases while enabled
xp1g p1b slow p1g vdd vss phase_gate_nor2
xp1gb p1 slowb p1gb vdd vss phase_gate_nand2
xp2g p2b slow p2g vdd vss phase_gate_nor2
xp2gb p2 slowb p2gb vdd vss phase_gate_nand2
xp1eg p1eb slow p1eg vdd vss phase_gate_nor2
xp1egb p1e slowb p1egb vdd vss phase_gate_nand2

* vref phases, on while disabled
xp2v p2b slowb p2v vdd vss phase_gate_nand2
xp2vb p2 slow p2vb vdd vss phase_gate_nor2
xp2ev p2eb slowb p2ev vdd vss phase_gate_nand2
xp2evb p2e slow p2evb vdd vss phase_gate_nor2
.ends phase_gate
