* Two-phase non-overlapping clock generator

* Diffusions are 0.29 um deep, so each junction is W x 0.29 um with a perimeter of 2 (W + 0.29) um.
* Every gate output carries an estimated wire load (cw).

* Inverter
.subckt clock_phases_inv a y vdd vss wn=0.42 wp=0.84 lnfet=0.15 lpfet=0.15 cw=1f
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lnfet} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lpfet} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* wire load
cw y vss {cw}
.ends clock_phases_inv

* Two-input NOR, input b next to the output
.subckt clock_phases_nor2 a b y vdd vss wn=0.42 wp=1.68 cw=1f
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* wire load
cw y vss {cw}
.ends clock_phases_nor2

* Output driver, true and complement of node a
* The true side starts with an inverter and the complement side with an always-on
* transmission gate of about the same delay, so both edges leave together.
.subckt clock_phases_driver a p pb vdd vss
* first stage, a fanout of about 7 into the output stage, so the loop NOR sees no more load
xi a ab vdd vss clock_phases_inv wn=0.84 wp=1.68
xtg a t vdd vss vdd vss tgate wn=0.84 wp=1.68
* output stage, 0.3 ns edges into 300 fF of switch gates and routing of both cores at tt
xp ab p vdd vss clock_phases_inv wn=6 wp=12 cw=10f
xpb t pb vdd vss clock_phases_inv wn=6 wp=12 cw=10f
* wire load of the tgate node
cw t vss 1f
.ends clock_phases_driver

.subckt clock_phases clk p1 p1b p2 p2b p1e p1eb p2e p2eb fire vdd vss

* invert clk for phase 1
xin clk ckb vdd vss clock_phases_inv wn=0.84 wp=1.68

* cross-coupled NOR loop
* Phase 2 takes clk itself, so the two phases start one inverter apart and the loop
* has no second clock buffer. Each NOR drives two driver inputs and a late NOR.
xs1 f2 ckb s1 vdd vss clock_phases_nor2 wn=0.84 wp=3.36
xs2 f1 clk s2 vdd vss clock_phases_nor2 wn=0.84 wp=3.36

* early phases
xe1 s1 p1e p1eb vdd vss clock_phases_driver
xe2 s2 p2e p2eb vdd vss clock_phases_driver

* late phases, held on until the early phase is off
* The late NOR rises only after the early phase has fallen, so the lead is positive
* at every corner. Its pull-up at half the loop NOR's sets the lead (0.7 ns at ss).
xl1 p1e s1 l1 vdd vss clock_phases_nor2 wn=0.84 wp=1.68
xl2 p2e s2 l2 vdd vss clock_phases_nor2 wn=0.84 wp=1.68
xo1 l1 p1b p1 vdd vss clock_phases_driver
xo2 l2 p2b p2 vdd vss clock_phases_driver

* non-overlap delay
* Once the late complement rises, the 2.5 um nfet discharges f with its MIM load, and
* only then may the other phase start. This one stage sets the gap (1.9 ns at ff).
xf1 p1b f1 vdd vss clock_phases_inv wn=0.42 wp=0.84 lnfet=2.5
xf2 p2b f2 vdd vss clock_phases_inv wn=0.42 wp=0.84 lnfet=2.5
xcf1 f1 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcf2 f2 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* comparator clock, rising just after p1 falls
* One inverter on p1 keeps fire behind p1 by its own delay into the two StrongARMs' 100 fF.
xr p1 fire vdd vss clock_phases_inv wn=1.68 wp=3.36

.ends clock_phases
