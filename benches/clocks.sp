* Clock phase generator testbench

vdd vdd 0 {vdd}

* 10 MHz clock, 1 ns edges, through the pad resistance
vclk clksrc 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk clksrc clk 100

xdut clk p1 p1b p2 p2b p1e p1eb p2e p2eb fire vdd 0 clock_phases

* switch loads
* Each phase line carries the switch gates and routing of both cores, 100 to 150 fF
* a core, and fire the clock inputs of both StrongARMs.
cp1 p1 0 300f
cp1b p1b 0 300f
cp2 p2 0 300f
cp2b p2b 0 300f
cp1e p1e 0 300f
cp1eb p1eb 0 300f
cp2e p2e 0 300f
cp2eb p2eb 0 300f
cfire fire 0 100f

.options reltol=1e-3 method=gear

.control
save vdd clk p1 p1b p2 p2b p1e p1eb p2e p2eb fire i(vdd)

* run 21 periods and report the cost of each
* The step and tolerances are the whole monitor's, so the cost is the one it pays.
* rusage prints the transient's statistics for benches/clock_cost.py to divide by
* the periods.
let periods = 21
tran 1n 2100n
rusage accept rejected trantime
print periods

* rerun four periods on a fine step for the timing
* The monitor's 1 ns step moves the crossings by up to 50 ps, so the timing is read
* in the third and fourth periods of a run at 20 ps.
tran 20p 400n
let half = v(vdd)[0]/2
echo "clocks: measuring the period from 200 ns"

* find every edge around both phase changes
foreach name p1 p1e p2 p2e fire p1b p1eb p2b p2eb
  meas tran r_{$name} when v({$name})=$&half rise=1 td=200n
  meas tran f_{$name} when v({$name})=$&half fall=1 td=200n
end
meas tran r2_p1 when v(p1)=$&half rise=1 td=300n
meas tran r2_p1e when v(p1e)=$&half rise=1 td=300n
meas tran f2_p1b when v(p1b)=$&half fall=1 td=300n
meas tran f2_p1eb when v(p1eb)=$&half fall=1 td=300n
meas tran f2_p2 when v(p2)=$&half fall=1 td=300n
meas tran f2_p2e when v(p2e)=$&half fall=1 td=300n
meas tran r2_p2b when v(p2b)=$&half rise=1 td=300n
meas tran r2_p2eb when v(p2eb)=$&half rise=1 td=300n
meas tran iavg avg i(vdd) from=200n to=400n

* edge times, 10 to 90 percent
let low = v(vdd)[0]*0.1
let high = v(vdd)[0]*0.9
foreach name p1 p1b p2e p2eb
  meas tran a_{$name} when v({$name})=$&low rise=1 td=200n
  meas tran b_{$name} when v({$name})=$&high rise=1 td=200n
  meas tran c_{$name} when v({$name})=$&high fall=1 td=200n
  meas tran d_{$name} when v({$name})=$&low fall=1 td=200n
end

* gap from phase 1 to phase 2
let off1 = max(max(f_p1, f_p1e), max(r_p1b, r_p1eb))
let on2 = min(min(r_p2, r_p2e), min(f_p2b, f_p2eb))
let gap12 = on2 - off1

* gap from phase 2 to phase 1
let off2 = max(max(f2_p2, f2_p2e), max(r2_p2b, r2_p2eb))
let on1 = min(min(r2_p1, r2_p1e), min(f2_p1b, f2_p1eb))
let gap21 = on1 - off2

* widths at mid-swing
let width1 = f_p1 - r2_p1 + 100n
let width2 = f2_p2 - r_p2
let width1e = f_p1e - r2_p1e + 100n
let width2e = f2_p2e - r_p2e

* early phase lead at the falling edge
let lead1 = f_p1 - f_p1e
let lead2 = f2_p2 - f2_p2e

* complement skew, worst edge
let skew = max(abs(f_p1 - r_p1b), abs(r2_p1 - f2_p1b))
let skew = max(skew, max(abs(f_p1e - r_p1eb), abs(r2_p1e - f2_p1eb)))
let skew = max(skew, max(abs(r_p2 - f_p2b), abs(f2_p2 - r2_p2b)))
let skew = max(skew, max(abs(r_p2e - f_p2eb), abs(f2_p2e - r2_p2eb)))

let edge = max(max(b_p1 - a_p1, d_p1 - c_p1), max(b_p1b - a_p1b, d_p1b - c_p1b))
let edge = max(edge, max(max(b_p2e - a_p2e, d_p2e - c_p2e), max(b_p2eb - a_p2eb, d_p2eb - c_p2eb)))

let nonoverlap_ns = min(gap12, gap21)*1e9
let phase1_ns = width1*1e9
let phase2_ns = width2*1e9
let early_phase1_ns = width1e*1e9
let early_phase2_ns = width2e*1e9
let early_lead_ns = min(lead1, lead2)*1e9
let early_lead_max_ns = max(lead1, lead2)*1e9
let skew_ns = skew*1e9
let edge_ns = edge*1e9
let fire_delay_ns = (r_fire - f_p1)*1e9
let fire_high_ns = (f_fire - r_fire + 100n)*1e9
let idd_ma = -iavg*1e3
print nonoverlap_ns phase1_ns phase2_ns early_phase1_ns early_phase2_ns early_lead_ns early_lead_max_ns skew_ns edge_ns fire_delay_ns fire_high_ns idd_ma
.endc

.end
