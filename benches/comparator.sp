* StrongARM comparator and SR latch testbench

vdd vdd 0 {vdd}
vclkdd clkdd 0 {vdd}

* 10 MHz comparator clock through a kit buffer, rising at about 21 ns
vclk clksrc 0 pulse(0 {vdd} 20n 1n 1n 49n 100n)
rclk clksrc clkin 100
xclkbuf clkin 0 0 clkdd clkdd clk sky130_fd_sc_hd__clkbuf_4
* wire load of the clock net
cclk clk 0 20f

* search level, stepped up by 2 mV from 80 ns to 180 ns
vref ref 0 0.6
vlevel level 0 0.6
vstep source level pulse(0 2m 80n 1n 1n 99n 200n)

* source impedance of V3 and vref
rinp source inp 1k
cinp inp 0 1p
rinn ref inn 1k
cinn inn 0 1p

xcomp inp inn clk outp outn vdd 0 strongarm
xlatch outp outn below above vdd 0 sr_latch
* next stage, a kit inverter
xload below 0 0 clkdd clkdd belowb sky130_fd_sc_hd__inv_1

.control
save vdd clk inp inn source below above i(vdd)
setplot const
let low = -0.02
let high = 0.02
let half = 0
let step = 0
let middle = 0
let level = 0
let threshold = 0

* check the search range, one decision at 21 ns in each run
echo "comparator: checking the search range"
alter vlevel dc = 0.58
tran 20p 45n
let half = v(vdd)[0]/2
if v(below)[length(v(below))-1] gt half
  echo "Error: the comparator reads below with V3 20 mV under vref"
end
alter vlevel dc = 0.62
tran 20p 45n
if v(below)[length(v(below))-1] lt half
  echo "Error: the comparator reads above with V3 20 mV over vref"
end

* bisect for the input level where below flips
while step lt 12
  let middle = (low + high)/2
  let level = 0.6 + middle
  alter vlevel dc = $&level
  tran 20p 45n
  if v(below)[length(v(below))-1] gt half
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let threshold = (low + high)/2
echo "comparator: offset search done"

* decide 1 mV under, over and under the threshold
let level = 0.6 + threshold - 0.001
alter vlevel dc = $&level
tran 20p 320n
let half = v(vdd)[0]/2
meas tran clk_rise when v(clk)=$&half rise=1 td=100n
meas tran below_rise when v(below)=$&half rise=1 td=100n
meas tran clk_again when v(clk)=$&half rise=1 td=200n
meas tran above_rise when v(above)=$&half rise=1 td=200n
meas tran kick_high max v(inp) from=110n to=175n
meas tran kick_low min v(inp) from=110n to=175n
meas tran below_least min v(below) from=125n to=220n
meas tran iavg avg i(vdd) from=100n to=300n
let settled_high = 0.6 + threshold + 0.001

let offset_mv = threshold*1e3
let decision_ns = max(below_rise - clk_rise, above_rise - clk_again)*1e9
let kickback_mv = max(kick_high - settled_high, settled_high - kick_low)*1e3
let idd_ma = -iavg*1e3
let latch_held = below_least gt half
print offset_mv decision_ns kickback_mv idd_ma latch_held
.endc

.end
