# nag-droop

nag-droop is a clocked brown-out monitor for the 1.2 V buck rail of a power-management chip, in SKY130. It pulls `reset_n` low within 1.5 us of a droop through 1.10 V, ignores the buck's 1 MHz ripple, and holds reset for 64 clocks after the rail recovers above 1.13 V. A stray-insensitive switched-capacitor lowpass-notch biquad of Fleischer-Laker form sits between the divider and the comparator, so the ripple is notched out before the decision is made. The IP runs from 1.62 to 1.98 V at -40 to 125 C, from a 10 MHz clock and a 0.6 V reference.

```
            res_high_po string         tap mux        biquad_core (ACF, 10 MHz)
 vrail ──┬── 66 units ──┬─ trip 36/66 ──┐
         │              └─ release 35/66┴─ tap ─┬─ G, I ─ OA1 ─ C, FA ─ OA2 ─ v3 ──┐
         │                     ▲ hold      C_aa ═╡   (MIM capacitors, TG switches)  │
 vref ───┴─ op-amp common mode, capacitor ground, comparator reference ───────────┤
 clk ──── clock_phases ── p1 p2 (early, complements) ── switches;  fire ── strongarm(v3, vref)
 por_n ── filter clear                                                 └─ sr_latch ── below
 bias ─── op-amp currents, bias_ok ─────────────────────────────────── reset_hold (SV) ── reset_n
                                                                            └── hold ──▲
```

## Results

Every figure below is a schematic simulation of the whole circuit on transistors (no layout is drawn yet), from the sign-off run `signoff run signoff/nag_droop.toml` made by `make check` on RUN_NAME. The limits are the specification's.

| Row | Limit | tt 1.8 V 27 C | ss 1.62 V -40 C | ff 1.98 V 125 C |
|---|---|---|---|---|
| Trip threshold, 3 sigma of 20 samples at tt | 1.07 to 1.13 V | TRIP | | |
| Latency, 1.20 to 1.05 V in 10 ns | at most 1.5 us (0.8 stretch) | LAT_TT | LAT_SS | LAT_FF |
| False trips, 1.15 V with 100 mV p-p ripple | 0 | TRIPS_TT | TRIPS_SS | TRIPS_FF |
| Notch at 1 MHz | at least 26 dB (40 stretch) | NOTCH_TT | NOTCH_SS | NOTCH_FF |
| OA1 settling to 0.1% | at most 40 ns | S1_TT | S1_SS | S1_FF |
| OA2 settling to 0.1% | at most 40 ns | S2_TT | S2_SS | S2_FF |
| OA1 phase margin, worse phase | at least 55 deg | PM1_TT | PM1_SS | PM1_FF |
| OA2 phase margin, worse phase | at least 55 deg | PM2_TT | PM2_SS | PM2_FF |
| Supply current, divider excluded | at most 3.0 mA | IDD | | |
| Main function (monitor bench) | works | WORKS_TT | WORKS_SS | WORKS_FF |
| Reset hold | 64 clocks | HOLD_TT | HOLD_SS | HOLD_FF |
| Bias start-up after a 10 us ramp | at most 5 us | UP_TT | UP_SS | UP_FF |
| Model agreement | at most 15% | not built | not built | not built |
| Logic bench, reset test, flow | 0 failures, 0 unknowns, 0 violations, slack at least 0 | not built | | |

The threshold samples have a mean of TRIP_MEAN and a sigma of TRIP_SIGMA. The start-up figure is 0 because the bias is within 5% of its final current before the supply ramp ends. The notch misses its 40 dB stretch goal at ss (NOTCH_SS), and the 0.8 us latency stretch goal is met at every corner. Rows not yet met or not yet built are listed in `signoff/pending`, which CI prints.

## Commands

| Command | What it does |
|---|---|
| `make design typ` | synthesises the biquad from `design/target.toml` and runs the whole monitor at typical through the droop and ripple benches |
| `make check` | the test command: unit tests of the synthesis and the measurements, then `signoff run signoff/nag_droop.toml`, whole |
| `make corners`, `make mc` | every bench at every corner, and the threshold bench over 20 mismatch samples |

You need the chip machine's tools on the path: ngspice 45 with d_cosim and Icarus (`ivlng`), Icarus Verilog, and the sign-off command `signoff`. Python 3.11 needs numpy, scipy and pytest (`.ci/run` installs them).

`signoff` is the project's sign-off tool. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, with its reason.
