* Overvoltage channel offsets for the error model, one mismatch sample a run

.include {{header}}
.include {{netlist}}

vsup vdd 0 {vdd}
vlogic logic 0 {vdd}
vref vref 0 0.6

* upper string at its trip level, trip tap selected
vrail vrail 0 1.32
vhold hold_in 0 {vdd}
xhold hold_in 0 0 logic logic hold sky130_fd_sc_hd__inv_1
xdivider vrail tap hold vdd 0 divider_ov

* op-amp follower of vref on the channel's first bias output, a spare on its second
xbias ib1 ib2 ib3 ib4 bias_ok vdd 0 bias
xopamp vref out out ib3 vdd 0 opamp
cload out vref 1.5p
xspare vref spare_out spare_out ib4 vdd 0 opamp

* comparator clock through a kit buffer, rising at about 2.5 ns
vclk clk_source 0 pulse(0 {vdd} 2n 0.5n 0.5n 49n 100n)
rclk clk_source clk_in 100
xclk clk_in 0 0 logic logic clk sky130_fd_sc_hd__clkbuf_4
cclk clk 0 20f

* search level on V3_ov against vref, each through the source impedance of OA2
* The inputs are the other way round, as in the monitor, so above sets while the level lies under vref.
vlevel level 0 0.6
rinp vref inp 1k
cinp inp 0 1p
rinn level inn 1k
cinn inn 0 1p
xcomparator inp inn clk outp outn vdd 0 strongarm
xlatch outp outn above above_b vdd 0 sr_latch
xlatch_load above 0 0 logic logic above_load sky130_fd_sc_hd__inv_1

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
let comparator_above_at_low = 0
let comparator_above_at_high = 0
let comparator_ov_undecided = 0
let comparator_ov_offset_v = 0
let comparator_ov_resolution_v = 0

* operating point
op
let divider_ov_trip_ratio = v(tap)/v(vrail)
let opamp_ov_offset_v = v(out) - v(vref)
print divider_ov_trip_ratio opamp_ov_offset_v

* check the search range, one decision a run
* Keep the 20 ps step of the undervoltage search, for the same resolution.
let level = 0.6 + low
alter vlevel dc = $&level
tran 20p 10n
let half = v(vdd)[0]/2
let last = v(above)[length(v(above))-1]
let comparator_above_at_low = last gt half
let comparator_ov_undecided = comparator_ov_undecided + (abs(last - half) lt 0.8*half)
let level = 0.6 + high
alter vlevel dc = $&level
tran 20p 10n
let last = v(above)[length(v(above))-1]
let comparator_above_at_high = last gt half
let comparator_ov_undecided = comparator_ov_undecided + (abs(last - half) lt 0.8*half)
print comparator_above_at_low comparator_above_at_high

* bisect for the level where above clears
while step lt {{steps}}
  let middle = (low + high)/2
  let level = 0.6 + middle
  alter vlevel dc = $&level
  tran 20p 10n
  let last = v(above)[length(v(above))-1]
  let comparator_ov_undecided = comparator_ov_undecided + (abs(last - half) lt 0.8*half)
  if last gt half
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
let comparator_ov_offset_v = (low + high)/2
let comparator_ov_resolution_v = high - low
print comparator_ov_offset_v comparator_ov_resolution_v comparator_ov_undecided
.endc

.end
