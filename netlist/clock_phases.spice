* Two-phase non-overlapping clock generator

* Diffusions are 0.29 um deep, so each junction is W x 0.29 um with a perimeter of 2 (W + 0.29) um.
* Every gate output carries an estimated wire load (cw).

* Inverter
.subckt clock_phases_inv a y vdd vss wn=0.42 wp=0.84 l=0.15 cw=1f
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* wire load
cw y vss {cw}
.ends clock_phases_inv

* Two-input NOR, input b next to the output
.subckt clock_phases_nor2 a b y vdd vss wn=0.42 wp=1.68 l=0.15 cw=1f
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* wire load
cw y vss {cw}
.ends clock_phases_nor2

* Delay line, odd number of long-channel stages (inverting)
.subckt clock_phases_delay a y vdd vss l=0.5
x1 a n1 vdd vss clock_phases_inv wn=0.42 wp=0.84 l={l}
x2 n1 n2 vdd vss clock_phases_inv wn=0.42 wp=0.84 l={l}
x3 n2 y vdd vss clock_phases_inv wn=0.42 wp=0.84 l={l}
.ends clock_phases_delay

* Output driver, true and complement from an active-low node
* The complement side starts with an inverter and the true side with an always-on
* transmission gate of about the same delay, so both edges leave together.
.subckt clock_phases_driver xn p pb vdd vss
xtg xn t0 vdd vss vdd vss tgate wn=0.42 wp=0.84
xi0 xn c0 vdd vss clock_phases_inv wn=0.42 wp=0.84
xt1 t0 t1 vdd vss clock_phases_inv wn=0.84 wp=1.68
xc1 c0 c1 vdd vss clock_phases_inv wn=0.84 wp=1.68
xt2 t1 t2 vdd vss clock_phases_inv wn=2 wp=4
xc2 c1 c2 vdd vss clock_phases_inv wn=2 wp=4
xt3 t2 p vdd vss clock_phases_inv wn=6 wp=12
xc3 c2 pb vdd vss clock_phases_inv wn=6 wp=12
* wire load of the tgate node
cw t0 vss 1f
.ends clock_phases_driver

.subckt clock_phases clk p1 p1b p2 p2b p1e p1eb p2e p2eb fire vdd vss

* buffer clk
xin0 clk ckb vdd vss clock_phases_inv wn=0.84 wp=1.68
xin1 ckb ck vdd vss clock_phases_inv wn=0.84 wp=1.68

* cross-coupled NOR loop
xs1 fb2 ckb s1 vdd vss clock_phases_nor2
xs2 fb1 ck s2 vdd vss clock_phases_nor2

* stretch the falling edge to make the late phases
xd1 s1 d1b vdd vss clock_phases_delay l=0.95
xd1i d1b d1 vdd vss clock_phases_inv
xd2 s2 d2b vdd vss clock_phases_delay l=0.95
xd2i d2b d2 vdd vss clock_phases_inv
xl1 d1 s1 n1 vdd vss clock_phases_nor2
xl2 d2 s2 n2 vdd vss clock_phases_nor2

* match the early phases to one NOR delay
xe1 vss s1 e1n vdd vss clock_phases_nor2
xe2 vss s2 e2n vdd vss clock_phases_nor2

* feed the late phases back with the non-overlap delay
xf1 n1 fb1 vdd vss clock_phases_delay l=1.3
xf2 n2 fb2 vdd vss clock_phases_delay l=1.3

* phase drivers
xo1 n1 p1 p1b vdd vss clock_phases_driver
xo2 n2 p2 p2b vdd vss clock_phases_driver
xo1e e1n p1e p1eb vdd vss clock_phases_driver
xo2e e2n p2e p2eb vdd vss clock_phases_driver

* comparator clock, rising just after p1 falls
xr1 n1 r1 vdd vss clock_phases_inv wn=0.42 wp=0.84 l=1.0
xr2 r1 r2 vdd vss clock_phases_inv wn=0.84 wp=1.68 l=0.5
xr3 r2 r3 vdd vss clock_phases_inv wn=0.84 wp=1.68
xr4 r3 fire vdd vss clock_phases_inv wn=2 wp=4

.ends clock_phases
