* On-resistance of the network's switches

.include {{header}}
.include {{netlist}}

* The cell library brings in tgate alone, so the low-threshold gate is written out here
* as the network's tgate_lvt has it.
.subckt switches_tgate_lvt a b en enb vdd vss wn=1 wp=2
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends switches_tgate_lvt

vsup vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* every gate size of the network
* Each gate carries 1 mV, fully on, with its bodies at the rails. Each size is simulated
* rather than scaled, because a narrow channel loses more than its width. The sweep
* spans 0 V to the corner's supply, rounded up onto its grid, so that a plate far from
* its designed level, as behind a faulty op-amp, still finds its switch in the table.
vcommon a 0 0.6
{{gates}}

.option noinit

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
dc vcommon 0 {{top}} {{step}}
{{columns}}
wrdata {{table}} {{names}}
echo "switches: table written"
.endc

.end
