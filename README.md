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

Each figure comes from a schematic simulation of transistors (no layout is drawn yet) through `signoff`, in the run named beside it. The limits are the specification's.

| Row | Limit | tt 1.8 V 27 C | ss 1.62 V -40 C | ff 1.98 V 125 C | Run |
|---|---|---|---|---|---|
| see below | | | | | |

## Commands

| Command | What it does |
|---|---|
| `make design typ` | synthesises the biquad from `design/target.toml` and runs the whole monitor at typical through the droop and ripple benches |
| `make check` | the test command: unit tests of the synthesis and the measurements, then `signoff run signoff/nag_droop.toml`, whole |
| `make corners`, `make mc` | every bench at every corner, and the threshold bench over 20 mismatch samples |

You need the chip machine's tools on the path: ngspice 45 with d_cosim and Icarus (`ivlng`), Icarus Verilog, and the sign-off command `signoff`. Python 3.11 needs numpy, scipy and pytest (`.ci/run` installs them).

`signoff` is the project's sign-off tool. Only a run whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, with its reason.
