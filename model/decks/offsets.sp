* Block offsets for the error model, one mismatch sample a run

.include {{header}}
.include {{netlist}}

vsup vdd 0 {vdd}
vlogic logic 0 {vdd}
vref vref 0 0.6

* divider at the trip level, trip tap selected
vrail vrail 0 1.1
vhold hold_in 0 {vdd}
xhold hold_in 0 0 logic logic hold sky130_fd_sc_hd__inv_1
xdivider vrail tap hold vdd 0 divider

* op-amp follower of vref with a spare on the second bias output
xbias ib1 ib2 ib3 ib4 bias_ok vdd 0 bias
xopamp vref out out ib1 vdd 0 opamp
cload out vref 1.5p
xspare vref spare_out spare_out ib2 vdd 0 opamp

* one capacitor unit, read by its current at 1 MHz
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* comparator clock through a kit buffer, rising at about 2.5 ns
vclk clk_source 0 pulse(0 {vdd} 2n 0.5n 0.5n 49n 100n)
rclk clk_source clk_in 100
xclk clk_in 0 0 logic logic clk sky130_fd_sc_hd__clkbuf_4
cclk clk 0 20f

* search level on V3 against vref, each through the source impedance of OA2
vlevel level 0 0.6
rinp level inp 1k
cinp inp 0 1p
rinn vref inn 1k
cinn inn 0 1p
xcomparator inp inn clk outp outn vdd 0 strongarm
xlatch outp outn below above vdd 0 sr_latch
xlatch_load below 0 0 logic logic below_b sky130_fd_sc_hd__inv_1

.option noinit

.control
set num_threads=1
set numdgt=10
setplot const
let low = -0.02
let high = 0.02
let middle = 0
let level = 0
let half = 0
let last = 0
let step = 0
let comparator_below_at_low = 0
let comparator_below_at_high = 0
let comparator_undecided = 0
let comparator_offset_v = 0
let comparator_resolution_v = 0

* operating point
op
let divider_trip_ratio = v(tap)/v(vrail)
let opamp_offset_v = v(out) - v(vref)
print divider_trip_ratio opamp_offset_v

* unit capacitor
ac lin 1 1meg 1meg
let capacitor_unit_f = abs(imag(i(vunit)))/(2*pi*1e6)
print capacitor_unit_f

* check the search range, one decision a run
* Keep the 20 ps step. At 0.1 ns the integration error alone moves the trip level by more than 1 mV.
let level = 0.6 + low
alter vlevel dc = $&level
tran 20p 10n
let half = v(vdd)[0]/2
let last = v(below)[length(v(below))-1]
let comparator_below_at_low = last gt half
let comparator_undecided = comparator_undecided + (abs(last - half) lt 0.8*half)
let level = 0.6 + high
alter vlevel dc = $&level
tran 20p 10n
let last = v(below)[length(v(below))-1]
let comparator_below_at_high = last gt half
let comparator_undecided = comparator_undecided + (abs(last - half) lt 0.8*half)
print comparator_below_at_low comparator_below_at_high

* bisect for the level where below is set
while step lt {{steps}}
  let middle = (low + high)/2
  let level = 0.6 + middle
  alter vlevel dc = $&level
  tran 20p 10n
  let last = v(below)[length(v(below))-1]
  let comparator_undecided = comparator_undecided + (abs(last - half) lt 0.8*half)
  if last gt half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let comparator_offset_v = (low + high)/2
let comparator_resolution_v = high - low
print comparator_offset_v comparator_resolution_v comparator_undecided
.endc

.end
