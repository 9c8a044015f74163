* Clock edges seen by the network and the comparator

.include {{header}}
.include {{netlist}}

* The generator's loop has no DC solution of its own, so the supply ramps up from zero
* and the loop settles in the first clock period.
vsup vdd 0 pwl(0 0 10n {vdd})

* clock as the whole-monitor fixture drives it
vclk clk_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_source clk 100

* phases, segment phases enabled as in the 1 MHz and 2 MHz modes
xphases clk p1 p1b p2 p2b p1e p1eb p2e p2eb fire vdd 0 clock_phases
vslow slow 0 0
vslowb slowb vdd 0
vfast fast 0 0
vfastb fastb vdd 0
xgate p1 p1b p2 p2b p1e p1eb p2e p2eb slow slowb p1g p1gb p2g p2gb p1eg p1egb p2v p2vb p2ev p2evb
+ vdd 0 phase_gate

* network switches
* Every switch of the synthesised network on its own phase lines, both sides at vref.
* The cell library brings in tgate alone, so the low-threshold gate is written out here
* as the network's tgate_lvt has it.
.subckt clocks_tgate_lvt a b en enb vdd vss wn=1 wp=2
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends clocks_tgate_lvt
vref vref 0 0.6
{{loads}}

* phase line routing
* The extracted core holds 16 to 25 fF of wiring on each phase line.
cw_p1 p1 0 20f
cw_p1b p1b 0 20f
cw_p2 p2 0 20f
cw_p2b p2b 0 20f
cw_p1e p1e 0 20f
cw_p1eb p1eb 0 20f
cw_p2e p2e 0 20f
cw_p2eb p2eb 0 20f
cw_p1g p1g 0 20f
cw_p1gb p1gb 0 20f
cw_p2g p2g 0 20f
cw_p2gb p2gb 0 20f
cw_p1eg p1eg 0 20f
cw_p1egb p1egb 0 20f
cw_p2v p2v 0 20f
cw_p2vb p2vb 0 20f
cw_p2ev p2ev 0 20f
cw_p2evb p2evb 0 20f

* comparator on fire
xcomparator vref vref fire outp outn vdd 0 strongarm
xlatch outp outn below below_b vdd 0 sr_latch

.option noinit

.control
set num_threads=1
set numdgt=10
setplot const
let clock_open_1_s = 0
let clock_open_2_s = 0
let clock_fire_s = 0
let clock_segment_s = 0

* second period, on the bench step of the clock generator
* clk rises at 150.5 ns and falls at 100.5 ns, both after the generator has
* taken one full edge of each kind.
tran 20p 165n
let half = v(vdd)[length(v(vdd))-1]/2
meas tran clk_fall when v(clk)=half fall=1 td=90n
meas tran p1e_fall when v(p1e)=half fall=1 td=90n
meas tran fire_rise when v(fire)=half rise=1 td=90n
meas tran p1eg_fall when v(p1eg)=half fall=1 td=90n
meas tran clk_rise when v(clk)=half rise=1 td=140n
meas tran p2e_fall when v(p2e)=half fall=1 td=140n
let clock_open_1_s = p1e_fall - clk_fall
let clock_open_2_s = p2e_fall - clk_rise
let clock_fire_s = fire_rise - clk_fall
let clock_segment_s = p1eg_fall - p1e_fall
print clock_open_1_s
print clock_open_2_s
print clock_fire_s
print clock_segment_s
.endc

.end
