* Comparator noise at the start of evaluation

.include {{header}}
.include {{netlist}}

* Name the default solver, because KLU breaks .noise.
.option sparse

vsup vdd 0 {vdd}
vlogic logic 0 {vdd}
vref vref 0 0.6

* decision at 1 mV over vref, for the integration window
vclk clk_source 0 pulse(0 {vdd} 2n 0.5n 0.5n 49n 100n)
rclk clk_source clk_in 100
xclk clk_in 0 0 logic logic clk sky130_fd_sc_hd__clkbuf_4
cclk clk 0 20f
vlevel level 0 0.601
rinp level inp 1k
cinp inp 0 1p
rinn vref inn 1k
cinn inn 0 1p
xcomparator inp inn clk outp outn vdd 0 strongarm
xlatch outp outn below above vdd 0 sr_latch
xlatch_load below 0 0 logic logic below_b sky130_fd_sc_hd__inv_1

* second comparator held at the start of evaluation
* Zero-volt sources hold the pair's drains and the latch nodes at ground, as the reset
* leaves them, and the drain currents are read as a voltage. The source resistors are
* noiseless, because their noise belongs to the driving stage.
vevaluate evaluate_in 0 {vdd}
xevaluate evaluate_in 0 0 logic logic evaluate sky130_fd_sc_hd__clkbuf_4
vnoise source vref dc 0 ac 1
rnoise_p source noise_inp 1k noisy=0
cnoise_p noise_inp 0 1p
rnoise_n vref noise_inn 1k noisy=0
cnoise_n noise_inn 0 1p
xnoise noise_inp noise_inn evaluate noise_outp noise_outn vdd 0 strongarm
xnoise_latch noise_outp noise_outn noise_below noise_above vdd 0 sr_latch
vdrain_p xnoise.xp 0 0
vdrain_n xnoise.xn 0 0
vlatch_p xnoise.op 0 0
vlatch_n xnoise.on 0 0
hsense_p sense_p 0 vdrain_p 1
hsense sense sense_p vdrain_n -1

.option noinit

.control
set num_threads=1
set numdgt=10
setplot const
let comparator_window_s = 0
let comparator_transconductance_s = 0

* integration window
* It opens where the pair's drains turn up from the dip that the reset switches leave
* and closes where the latch nodes rise through 5% of the supply, as regeneration starts.
tran 5p 6n
let half = v(vdd)[0]/2
let drain_mean = (v(xcomparator.xp) + v(xcomparator.xn))/2
let latch_mean = (v(xcomparator.op) + v(xcomparator.on))/2
let latch_start = 0.05*v(vdd)[0]
meas tran clock_edge when v(clk)=half rise=1
meas tran window_end when latch_mean=latch_start rise=1
meas tran window_start min_at drain_mean from=clock_edge to=window_end
let comparator_window_s = window_end - window_start
print comparator_window_s

* drain current noise of the pair
noise v(sense) vnoise dec 50 1k 100g
setplot previous
wrdata {{spectrum}} onoise_spectrum inoise_spectrum
let comparator_transconductance_s = onoise_spectrum[0]/inoise_spectrum[0]
print comparator_transconductance_s
.endc

.end
