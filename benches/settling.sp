Op-amp settling after each phase edge

.include ../netlist/biquad_core.spice
.include ../netlist/clock_phases.spice

vsup vdd 0 {vdd}

* reference
vref_source vref_in 0 0.6
rref vref_in vref 200
cref vref 0 100p

* clock
* 10 MHz with 0.5 ns edges through 100 Ohm; phase 1 is the high half.
vclk_source clk_in 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk clk_in clk 100
xphases clk p1 p1b p2 p2b p1e p1eb p2e p2eb fire vdd 0 clock_phases
cfire fire 0 30f

* clear, released in phase 2 at 0.27 us
vclr_source clr_in 0 pwl(0 {vdd} 0.27u {vdd} 0.2705u 0)
rclr clr_in clr 100
vclrb_source clrb_in 0 pwl(0 0 0.27u 0 0.2705u {vdd})
rclrb clrb_in clrb 100

* divider tap
* The tap sits 150 mV below vref from the start, so it is settled behind the
* divider's Thevenin resistance and anti-alias capacitor when the clear is released,
* and the filter then steps from zero to its full response.
vtap tap_in 0 0.45
rtap tap_in vin 12k
caa vin 0 8.3p

* core and bias
xbias ib1 ib2 bias_ok vdd 0 bias
xcore vin out2 vref ib1 ib2 p1 p1b p2 p2b p1e p1eb p2e p2eb clr clrb vdd 0 biquad_core
cload out2 0 20f

.control
save vdd vref p1 p2 p1e p2e xcore.out1 out2 vin
tran 20p 1.4u 0 50p
let half = v(vdd)[0]/2
let t_release = 0.27e-6

* Each phase edge is the 50% fall of the previous phase. The phase ends 1 ns before
* the 50% fall of its early phase, ahead of that switch's charge injection. The step
* of an edge is the output (taken against vref) at the end less its value at the
* edge. In each phase the edge with the largest step is kept, and it has settled once
* the output stays within 0.1% of the op-amp's largest step of its final trajectory.
* The figure is the worse of the two phases.
* The switched input capacitor kicks the tap behind its 12 kOhm source every phase 1,
* and the tap then recovers slowly, so both outputs keep drifting to the end of the
* phase. The final trajectory is therefore the line through the output at the end and
* 8 ns before it, which takes the drift out of the settling error.
foreach amp 1 2
  if $amp = 1
    let out = xcore.out1 - vref
  else
    let out = out2 - vref
  end

  * find the largest step of each phase
  foreach phase 1 2
    if $phase = 1
      let before = p2
      let early = p1e
    else
      let before = p1
      let early = p2e
    end
    let t_search = t_release
    let largest_{$phase} = 0
    repeat 8
      meas tran t_edge when before=$&half fall=1 td=$&t_search
      meas tran t_fall when early=$&half fall=1 td=$&t_edge
      let t_end = t_fall - 1n
      let t_back = t_end - 8n
      meas tran v_edge find out at=$&t_edge
      meas tran v_end find out at=$&t_end
      meas tran v_back find out at=$&t_back
      let step = v_end - v_edge
      echo "opamp$amp phase$phase edge at $&t_edge s: step $&step V"
      let largest_now = largest_{$phase}
      if abs(step) > largest_now
        let largest_{$phase} = abs(step)
        let edge_{$phase} = t_edge
        let end_{$phase} = t_end
        let final_{$phase} = v_end
        let slope_{$phase} = (v_end - v_back)/8n
      end
      let t_search = t_fall
    end
  end

  * settle both kept edges to 0.1% of the larger step
  let band = 1e-3*max(largest_1, largest_2)
  let worst_ns = 0
  foreach phase 1 2
    let t_edge = edge_{$phase}
    let t_end = end_{$phase}
    let final = final_{$phase}
    let slope = slope_{$phase}
    let largest_now = largest_{$phase}
    let error = abs(out - final - slope*(time - t_end)) - band
    let outside = (error gt 0) and (time ge t_edge) and (time le t_end)
    let settle_ns = max(vecmax(time*outside) - t_edge, 0)*1e9
    echo "opamp$amp phase$phase: largest step $&largest_now V at $&t_edge s, settles in $&settle_ns ns"
    if settle_ns > worst_ns
      let worst_ns = settle_ns
    end
  end
  let opamp{$amp}_ns = worst_ns
end
print opamp1_ns opamp2_ns
.endc
.end
