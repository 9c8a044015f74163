* Transmission gate

* Sizes are set per node by the instance. Diffusions are 0.29 um deep (one contact),
* so each junction is W x 0.29 um with a perimeter of 2 (W + 0.29) um.
.subckt tgate a b en enb vdd vss wn=1 wp=2 l=0.15
xn a en b vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a enb b vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tgate

* Low-threshold transmission gate
* The kit's pfet_01v8_lvt starts at l = 0.35 um, so its length is its own.
.subckt tgate_lvt a b en enb vdd vss wn=1 wp=2 lengthn=0.15 lengthp=0.35
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l={lengthn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l={lengthp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tgate_lvt
