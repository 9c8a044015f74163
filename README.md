# nag-droop

nag-droop is a clocked window monitor for the 1.2 V buck rail of a power-management chip, in SKY130. It pulls `reset_n` low within 1.5 us of a droop through 1.10 V and holds it for 64 clocks after the rail recovers above 1.13 V, and it pulls `ov_n` low within 1.5 us of a rise through 1.32 V and holds it for 64 clocks after the rail falls back below 1.29 V. The buck's ripple is ignored. In each channel a stray-insensitive switched-capacitor lowpass-notch biquad of Fleischer-Laker form sits between the divider and the comparator, so the ripple is notched out before the decision is made. The two channels share the clock phases, the bias and the state machine. The IP runs from 1.62 to 1.98 V at -40 to 125 C, from a 10 MHz clock and a 0.6 V reference.

```
 vrail ── res_high_po string, 66 units ─┬─ trip tap 36/66 ─────┐
                                        └─ release tap 35/66 ──┴─ mux (hold) ── tap ══ C_aa
 tap ─┬─ G (switched) ──────► OA1 (D) ── v1 ── FA (switched) ─┐
      └─ I (unswitched) ──────────────────────────────────────┴─► OA2 (B) ── v3 ── C (switched) ─► OA1
 v3, vref ── strongarm (fire) ── sr_latch ── below ──┐
                                                     ├─ reset_hold (SystemVerilog) ─┬─ reset_n, hold ─► mux
 vref, v3_ov ── strongarm (fire) ── sr_latch ── above┘                              └─ ov_n, hold_ov ─► mux_ov
 vrail ── res_high_po string, 198 units ─┬─ trip tap 90/198 ──┐
                                         └─ release tap 92/198┴─ mux_ov (hold_ov) ── tap_ov ══ C_aa ── core ── v3_ov
 clk ─── clock_phases ── p1, p2, early phases, fire (both channels)
 bias ── op-amp currents of both cores, bias_ok ─► reset_hold
 por_n ─ clear switches across D and B of both cores, asynchronous clear of reset_hold
```

## Results

Every figure below comes from the sign-off runs that `.ci/run` made on a clean clone of commit 3e6e90b (2026-12-25): `signoff run signoff/biquad_core.toml` and `signoff run signoff/nag_droop.toml`, the first SIGNOFF PASS and the second SIGNOFF OPEN, whose one failing item is the listed planted fault `select_slip` (below), unless the cell names another run. The whole run took 64.3 minutes on 8 cores and 310.1 minutes of CPU (`/usr/bin/time`, user and system), over the 200 minutes that CI must stay within. The machine ran slow that day: the droop bench of the tree before this change took 329 and 365 s of CPU there, against 332 and 358 s for this tree, so the overrun is not the circuit's, and it is listed in `signoff/pending` (design notes, OA1 settling in the transfer phase). The clean-clone run of commit d51b28c, with the locked limits beside the clone, gave every figure again, with LOCK PASS, in 68.2 minutes and 315.6 minutes of CPU. To stay within its CPU budget, CI runs the project's own rows at tt and leaves the 500 kHz mode, the supply dip and the nominal trip at the extremes to `make corners` (`benches/corners.toml`). Those figures, and the own rows at ss and ff, are `signoff sim` runs of the benches of `benches/corners.toml` on the tree of commit 3e6e90b ("sim"), the runs that `make corners` makes for them; `make corners` itself was not run. The overvoltage spread of `make mc` is a record of the netlists of commit 07b7ac1, before OA1 took 1.5 times the core current. The limits are the specification's, and rows marked "own row" are the project's. The source column says what was simulated. "Extracted" means the whole monitor on transistors with both biquad cores taken from the extracted layout (C only, fingers joined by `scripts/merge_fingers.py`) and every other block from its schematic. `signoff` prints these rows as "met on the schematic", because the blocks around the cores have no layout. "Core, extracted" is the extracted core alone, and "schematic" means no layout at all. Every whole-monitor deck runs with the KLU solver at ngspice's default trtol of 7 (design notes, Simulation time of the window monitor). Later commits change documents and the wording of `signoff/pending` only.

| Row | Limit | Source | tt 1.8 V 27 C | ss 1.62 V -40 C | ff 1.98 V 125 C |
|---|---|---|---|---|---|
| Trip threshold, 3 sigma of 20 samples at tt | 1.07 to 1.13 V | extracted | 1.0855 to 1.1115 V | | |
| Trip threshold, nominal at the extremes (own row) | 1.082 to 1.118 V | extracted | | 1.0998 V (sim) | 1.0890 V (sim) |
| Latency, 1.20 to 1.05 V in 10 ns | at most 1.5 us (0.8 stretch) | extracted | 0.644 us | 0.744 us | 0.744 us |
| Recovery, 1.40 to 1.05 V after the rail was held at 1.40 V (own row) | at most 1.5 us | extracted | 0.842 us | 0.842 us | 0.842 us |
| False trips, 1.15 V with 100 mV p-p ripple | 0 | extracted | 0 | 0 | 0 |
| Notch at 1 MHz | at least 26 dB (40 stretch) | extracted | 52.4 dB | 53.1 dB | 40.5 dB |
| Notch of the core alone (`core_notch`) | at least 26 dB | core, extracted | 50.8 dB | 51.6 dB | 40.6 dB |
| OA1 settling to 0.1% | at most 40 ns | extracted core | 19.1 ns | 37.8 ns | 26.5 ns |
| OA2 settling to 0.1% | at most 40 ns | extracted core | 25.2 ns | 31.7 ns | 25.1 ns |
| OA1 phase margin, worse phase | at least 55 deg | schematic | 84.8 deg | 92.1 deg | 82.1 deg |
| OA2 phase margin, worse phase | at least 55 deg | schematic | 77.2 deg | 77.7 deg | 74.8 deg |
| Supply current with both channels, dividers excluded | at most 3.0 mA | extracted | 2.72 mA | | |
| Main function (monitor bench) | works | extracted | 1 | 1 | 1 |
| Reset hold | 64 clocks | extracted | 64 | 64 | 64 |
| Bias start-up after a 10 us ramp | at most 5 us | schematic | 0 us | 0 us | 0 us |
| ff at 1.62 V (own rows): settling OA1, OA2 (extracted core), margin OA1, OA2 (schematic) | 40 ns, 55 deg | as named | | | 26.9 ns, 25.4 ns, 81.2 deg, 73.0 deg |
| Start-up stress, bias ready (own row) | at most 5 us | schematic | | 0.491 us | 0.505 us |
| Start-up stress, bias_ok outside 5% (own row) | 0 us | schematic | | 0 us | 0 us |
| Supply dip, unsafe time (own row) | 0 us | extracted | 0 us (sim) | 0 us (sim) | |
| Supply dip, release after vdd returns (own row) | 6.4 to 8 us | extracted | 7.07 us (sim) | 7.45 us (sim) | |
| Supply detector trip, 20 samples a corner (own row) | 1.45 to 1.60 V | schematic | 1.477 to 1.501 V | 1.514 to 1.538 V | 1.492 to 1.519 V |
| Bias at the detector trip, 20 samples a corner (own row) | at most 5% off | schematic | 3.49% | 1.55% | 4.52% |
| 500 kHz mode: notch, false trips (own rows) | at least 26 dB, 0 | extracted | 55.0 dB, 0 (sim) | 49.5 dB, 0 (sim) | 41.5 dB, 0 (sim) |
| 500 kHz mode: latency, recovery (own rows) | at most 1.5 us | extracted | 1.144 us, 1.342 us (sim) | 1.144 us, 1.342 us (sim) | 1.144 us, 1.442 us (sim) |
| 2 MHz mode: notch, false trips (own rows) | at least 26 dB, 0 | extracted | 62.1 dB, 0 | 53.7 dB, 0 (sim) | 61.2 dB, 0 (sim) |
| 2 MHz mode: latency, recovery (own rows) | at most 1.5 us | extracted | 0.644 us, 0.742 us | 0.644 us, 0.842 us (sim) | 0.644 us, 0.742 us (sim) |
| Overvoltage threshold, 3 sigma of 20 samples at tt (own row, `make mc`) | 1.29 to 1.35 V | extracted | 1.3107 to 1.3322 V (07b7ac1) | | |
| Overvoltage threshold, nominal (own row) | 1.301 to 1.339 V | extracted | 1.3204 V | 1.3232 V (sim) | 1.3099 V (sim) |
| Overvoltage latency, 1.20 to 1.37 V in 10 ns (own row) | at most 1.5 us | extracted | 0.744 us | 0.744 us (sim) | 0.644 us (sim) |
| False overvoltage trips, 1.25 V with 100 mV p-p ripple (own row) | 0 | extracted | 0 | 0 (sim) | 0 (sim) |
| Droop to 1.05 V after an overshoot to 1.40 V (own row) | at most 1.5 us | extracted | 0.842 us | 0.842 us (sim) | 0.842 us (sim) |
| Overshoot to 1.37 V after a droop to 0.7 V (own row) | at most 1.5 us | extracted | 0.942 us | 0.942 us (sim) | 0.842 us (sim) |
| ov_n hold (own row) | 64 clocks | extracted | 64 | 64 (sim) | 64 (sim) |
| Overvoltage channel OA1, OA2 settling to 0.1% (own rows) | at most 40 ns | extracted core | 18.7 ns, 28.3 ns | 35.6 ns, 30.4 ns | 25.1 ns, 29.5 ns |
| Core DRC, LVS | 0 errors, match | core layout | 0, match | | |
| Model agreement, four droop edges | at most 15% | model, extracted | 0.38% | 0.36% | 3.05% |
| Model agreement, overvoltage latency, three edges (own row) | at most 15% | model, extracted | 0.37% | 0.35% | 0.42% |
| Model notch (own row) | at least 26 dB | model | 53.4 dB | 54.8 dB | 48.1 dB |
| Model overvoltage threshold, 3 sigma (own rows) | 1.29 to 1.35 V | model | 1.3109 to 1.3290 V | 1.3122 to 1.3318 V | 1.3011 to 1.3198 V |
| Logic bench, reset test | 0 failures, 0 unknowns | RTL | 0, 0 | | |
| OpenROAD flow on sky130hd | 0 violations, slack at least 0 | routed layout | 0 violations, worst slack 1.01 ns slow, 0.24 ns fast (hold) | | |

The undervoltage threshold samples have a mean of 1.0985 V and a sigma of 4.33 mV, and lie between 1.0896 and 1.1070 V. The band has 1.6 mV less margin at its lower end than in the first sign-off, which is listed in `signoff/pending`. The overvoltage samples (`make mc`, extracted core, netlists of commit 07b7ac1) have a sigma of 3.58 mV and lie between 1.3156 and 1.3270 V. Both stretch goals are met at every corner. The supply dip bench runs the whole monitor through a 5 us dip to 1.0 V, the same dip with a droop inside it, and a 20 us supply ramp down to 1.0 V and back. Of the seven planted faults six are caught: the open bottom plates fail LVS, the shrunken Miller capacitor fails `phase_margin_opamp1`, the late release fails `logic_bench`, the diode-connected mirror fails `model_notch`, the swapped fast and fastb pins of the undervoltage core fail `mode_2m_notch` (14.2 dB at tt), and the swapped inputs of the overvoltage comparator fail `ov_no_false_trip` (ov_n held low at the healthy rail, one trip). The seventh, segment phases gated by the 2 MHz line in place of the 500 kHz one, leaves the 2 MHz notch at 26.0 dB at tt, so no row catches it; it is a listed miss in `signoff/pending`. The model's notch lies within 3 dB of the transistors' in three modes and corners of six (`signoff/pending`, design notes, Error and noise model), which is listed too. The datasheet, `doc/datasheet.rst`, is generated by `make datasheet` from the clean-clone run of commit 3e6e90b. Rows not yet met or not yet built are listed in `signoff/pending`, which CI prints. The mismatch records of `make mc`, the crossings of `make crossings` and the CPU of the benches are in `doc/design_notes.rst`.

## Window monitor

The overvoltage channel is a copy of the undervoltage channel on a divider string of its own: 198 units with the trip tap at 90 (1.320 V, rising) and the release tap at 92 (1.291 V), the same Thevenin resistance and anti-alias capacitor, a second drawn core, and a second StrongARM whose inputs are the other way round, so its latch output `above` is high while the filtered rail is over the trip. A second counter in the state machine drives `ov_n` with the rules of `reset_n`. Both channels share the clock phases, the bias, the notch select and the synchroniser, so por_n and `bias_ok` hold both outputs low and release them on the same clock edge.

| Output | Asserted | Trip | Release | Hold |
|---|---|---|---|---|
| reset_n | rail falling through the trip | 1.100 V (tap 36/66) | 1.131 V (tap 35/66) | 64 clocks |
| ov_n | rail rising through the trip | 1.320 V (tap 90/198) | 1.291 V (tap 92/198) | 64 clocks |

The trip and release points above are the taps' ratios against the 0.6 V reference. The simulated trips are in the results table.

![both outputs through an overshoot and a droop](doc/datasheet_window.png)

## Notch modes

`notch_sel1` and `notch_sel0` pick the buck rate of the notch at the same 10 MHz clock: 00 and 11 give 1 MHz, 01 gives 500 kHz and 10 gives 2 MHz. The code is captured while por_n is low, so a change while the monitor runs waits for the next power-on reset and never disturbs the filter. Each mode is a lowpass notch with its zero on the rate and a DC gain of -4, so the trip and release points are the same in every mode. One capacitor array serves all three: a capacitor that differs between modes is a base plus segments, a switched segment runs on phases gated by the select and parks both plates at vref when it is off, and the unswitched segment of I reaches the input through a static switch.

| Mode | Code | Poles | Notch tt, ss | Latency tt, ss | Recovery tt, ss |
|---|---|---|---|---|---|
| 1 MHz | 00, 11 | 650 kHz, Q 0.85 | 52.4, 53.1 dB | 0.644, 0.744 us | 0.842, 0.842 us |
| 500 kHz | 01 | 351.8 kHz, Q 0.95 | 55.0, 49.5 dB | 1.144, 1.144 us | 1.342, 1.342 us |
| 2 MHz | 10 | 650 kHz, Q 0.85 | 62.1, 53.7 dB | 0.644, 0.644 us | 0.742, 0.842 us |

The figures come from the clean-clone CI of commit 3e6e90b and the `signoff sim` records named in the results table. The 500 kHz mode's poles sit low, so its latency is longer, still 0.36 us inside the 1.5 us limit. Its recovery at ff reads 1.442 us, 58 ns inside the limit and one clock later than before OA1 took its larger current. At 2 MHz the fifth harmonic of a triangular ripple lies on the clock and aliases to DC; `make ripple-phase` on the one-channel monitor of commit 4976de7 moved the ripple half a clock against the clock and V3's mean moved by 0.19 mV, about 0.1 mV at the rail.

![biquad core layout](doc/biquad_core_layout.png)

## Commands

| Command | What it does |
|---|---|
| `make design typ` | synthesises the biquad from `design/target.toml` and runs the whole monitor at typical, schematic core, through the droop and ripple benches |
| `make layout pex` | draws the biquad core into `build/layout`, writes its LVS schematic, extracts it with `signoff extract` and checks its phase coupling |
| `make check` | the test command: synthesis, layout and extraction, unit tests of the synthesis, the layout tools and the measurements, then `signoff run` on every configuration in `signoff/` |
| `make corners`, `make mc` | every bench at every corner with the extracted core (`benches/corners.toml`), which records the own rows that CI runs at typical only or leaves out (the 500 kHz mode, the supply dip, the nominal trip at the extremes); the undervoltage threshold over 20 mismatch samples at each corner, and the notch and the overvoltage threshold over 20 at typical (`benches/mismatch.toml`) |
| `make crossings` | each block's shortest bench at the two passives crossings (`benches/crossings.toml`) |
| `make review` | the design-review variants, each on a patched copy |
| `make picture` | draws `doc/biquad_core_layout.png` from the drawn core with the kit's layer colours |
| `make model`, `make datasheet` | the error model from block simulations at every corner, and `doc/datasheet.rst` with its plots from the last sign-off run |
| `make ripple-phase` | the 2 MHz mode bench at two phases of the ripple against the clock, extracted core, typical |
| `make logic`, `make flow` | the RTL bench and reset test of the state machine in Icarus, and its OpenROAD flow on sky130hd |

You need the chip machine's tools on the path: ngspice 45 with d_cosim and Icarus (`ivlng`), Icarus Verilog, KLayout's Python module in `$PYTHON_EXE`, Magic and Netgen, and the sign-off command `signoff`. Python 3.11 needs numpy, scipy and pytest (`.ci/run` installs them).

`signoff` is the project's sign-off tool. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, with its reason.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | every block, logic included |
| vss | ground | 0 V | |
| vrail | analog input | 0 to 1.4 V | monitored rail, 25 uA into each of the two divider strings at 1.2 V |
| vref | analog input | 0.6 V | comparator reference, op-amp common mode and capacitor ground |
| clk | digital input | 10 MHz | switches, comparator and state machine |
| por_n | digital input | | asynchronous clear from the chip's power-on reset, low asserts reset and clears the filter |
| notch_sel1, notch_sel0 | digital inputs | | buck rate of the notch, read while por_n is low: 00 and 11 for 1 MHz, 01 for 500 kHz, 10 for 2 MHz |
| reset_n | digital output | | low below the undervoltage trip point (1.10 V) and for 64 clocks after the rail passes the release point (1.13 V) |
| ov_n | digital output | | low above the overvoltage trip point (1.32 V) and for 64 clocks after the rail falls below the release point (1.29 V) |

The state machine inside (`rtl/reset_hold.sv`) has these ports:

| Port | Direction | Function |
|---|---|---|
| clk | input | the IP's clock, sampled on its rising edge |
| por_n | input | low clears the state and the synchroniser asynchronously and asserts reset |
| below | input | undervoltage SR latch output, high while the filtered rail is below the threshold |
| above | input | overvoltage SR latch output, high while the filtered rail is above the threshold |
| bias_ok | input | bias ready flag of the bias block, low clears the state asynchronously like por_n |
| notch_sel[1:0] | input | buck rate code, passed by a latch that is open while por_n is low |
| reset_n | output | low while reset is asserted |
| hold | output | high while reset is asserted, selects the release tap of the undervoltage divider |
| ov_n | output | low while the overvoltage output is asserted |
| hold_ov | output | high while ov_n is asserted, selects the release tap of the overvoltage divider |
| slow | output | high in the 500 kHz mode (code 01), stops the gated phases of the 1 MHz and 2 MHz segments |
| fast | output | high in the 2 MHz mode (code 10), parks the input segment Is1 at vref |

reset_n falls as soon as por_n or bias_ok falls, and at any rising clk edge that samples below high, which restarts the count. ov_n follows the same rules with above, on a counter of its own behind the same synchroniser. por_n and bias_ok clear a two-flip-flop synchroniser, whose output releases the counter two rising edges after both are high again, so a release near a clock edge cannot split the count. reset_n rises at the 64th consecutive rising edge that samples below low after that, and ov_n at the 64th that samples above low. A bias that collapses, or a supply under the detector's trip (1.45 to 1.60 V at the tt, ss and ff corners), therefore resets the chip at once while the rail is healthy. At the skewed corners the trip leaves that band. With fast NMOS and slow PMOS at 125 C it lies so close under 1.62 V that mismatch can hold both outputs low at the bottom of the supply range, and with slow NMOS and fast PMOS at -40 C it lies under 1.45 V. The Icarus reset test starts every input and register unknown and counts unknown or floating values on reset_n, hold, ov_n and hold_ov from the assertion of por_n to the end of the run.

## Files

| Folder | Contents |
|---|---|
| `design/` | the biquad synthesis (`synthesize.py`) and its target |
| `netlist/` | one block a file as a SPICE subcircuit, `nag_droop.spice` at the top; `biquad_network.spice`, `divider.spice` and `divider_ov.spice` are generated by the scripts named in their first lines |
| `layout/` | the klayout.db script that draws the biquad core, its device and op-amp cells, and the reader of phase coupling from the extracted netlist |
| `rtl/` | the reset state machine, run in ngspice through d_cosim on Icarus |
| `benches/` | the ngspice decks and their measurement scripts, and the crossing, corner and mismatch configurations |
| `scripts/` | the LVS copy of the core's schematic, the finger merge of its extraction, and the review runs |
| `signoff/` | the sign-off configurations of the whole monitor and of the drawn core, the locked limits and the pending list |
| `doc/` | design notes, the design review and the layout picture |
