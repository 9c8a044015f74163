Design notes
============

These notes record the choices that differ from the plan in the architecture
document, and every design failure met so far with its cause and fix. Figures
name the run that produced them. All of them are schematic simulations unless
stated otherwise.

Filter synthesis
----------------

``make design`` realises the target with the ACF network of the Bermudez
thesis (Table 3.2, network 7). With the thesis's letters OA2, whose output V3
the comparator reads, carries B, F, A and the unswitched input capacitor I
(I = J, switching-network type 5), and OA1 carries D, C and G.

V2 is allowed to swing 10.8% above V3 instead of exactly equal. F then equals
A, and the two merge into one type-11 capacitor FA (a type-1 transformation of
section 4.4). C_T falls from 15.58 to 14.17 units and one capacitor goes. With
exactly equal swing the only merge on offer (type 3) would raise C_T plus
spread from 19.6 to 101.7, so the tool rejects it. The result is C_T = 14.17
units of 200 fF and a spread of 4.00, well inside the budget of 40 and 10.

In the ACF network with phase 1 as the even phase, both op-amps transfer
charge in phase 1, and OA1 settles behind OA2 because C samples V3 while OA2 is
still moving. OA1's highest feedback factor (0.63 with the measured op-amp
input capacitance) occurs in phase 2, not in phase 1 as the plan assumed. The
loop bench covers both phases, so the margin is checked either way.

Each switch meets R_on x C of 2 ns on its own, but a transfer path has two
switches in series, so the path constant is 3.8 to 4 ns. The settling bench
includes the real switches, so this is measured rather than budgeted.

The op-amp input capacitance measured 0.26 to 0.38 pF, against the 0.1 pF
first assumed in ``design/target.toml``. The target now uses 0.3 pF, which
lowers the printed feedback factors (OA1 0.295 and OA2 0.330 in the transfer
phase) without changing the capacitors.

Design failures
---------------

Logic input bridge counting two edges a clock
   The monitor bench at tt released reset_n after 32 clock edges instead of
   64. The adc_bridge at the state machine's inputs had separate low and high
   thresholds, so every clock edge passed through an unknown state, and
   Icarus takes both 0 to X and X to 1 as rising edges. The bridge now has a
   single threshold at vdd/2.

Fractional capacitor shapes
   The first fractional capacitors came out elongated (13.3 x 4.6 um) and did
   not fit the unit cell. Their shape is now limited to the cell, taking the
   squarest one within 0.01% of the value. A whole unit also came out as
   "0 + 1.0000" from a floating-point floor, so whole units are now counted
   with a tolerance of 1e-6.

Op-amp gain at ff, 125 C
   The input pair's tail fell to 0.9 V while the NMOS mirror and an output
   device of mismatched current density held the pair's drains at 0.84 V, so
   the pair went into triode and the gain fell to 31 to 48 dB. A low-threshold
   mirror and an output device of matched current density restored 57 dB.

Op-amp crossover at ss, -40 C
   The first input pair (W = 50 um, L = 2 um) ran in strong inversion and the
   loop crossover at ss was 34 MHz. A wide pair in weak inversion (W = 200 um,
   L = 1 um), a compensation capacitor cut to 0.58 pF and a shorter bias
   resistor brought it to 41 MHz.

bias_ok glitch during the supply ramp
   During the first 5 us of the vdd ramp bias_ok followed vdd up to about
   0.9 V with the core still off, because the weak pull-up on the sense node
   lags. A 98 fF capacitor from the sense node to vdd and a detector inverter
   biased toward its pull-down hold it low.

Op-amp offset over budget
   OA1's input offset sigma was 1.62 mV with a W = 24 um, L = 1.5 um mirror.
   A W = 32 um, L = 2 um mirror brought it to 1.44 mV (20 samples at tt).
   The kit's lvt PMOS mismatch makes the pair alone 1.54 mV at 100 um^2, so
   the pair is 200 um^2, twice the area in the plan.

StrongARM kickback on V3
   With the comparator's 80 um input pair the trip point read 1.117 V at tt
   in the threshold bench, 17 mV high, and the monitor bench failed to
   release at 1.145 V. V3 sampled just before the comparator clock put the
   filter's own trip point at 1.103 V, but 0.25 ns after the clock V3 jumped
   44 mV (84 mV at ff, 125 C) while the decision was being made. The tail's
   rise couples through the pair's gate capacitance into both inputs, and
   only V3, driven by OA2, moves, because the reference is decoupled. Equal
   1 kOhm and 1 pF sections at both comparator inputs make the kick common
   mode.

First StrongARM input pair
   A pfet_01v8 pair at L = 0.5 um did not decide within 24 ns at
   ss_n40C_1v62, because the device carries only 0.07 uA/um at |Vgs| = 1 V
   there. A pfet_01v8_lvt pair at 8/0.5 um decided, but its offset sigma was
   6.8 mV. The pair is now pfet_01v8 at 80/0.15 um with larger latch
   devices, for 2.28 mV (20 samples at tt).

Clock phases overlapping
   The first generator, with L = 0.5 um delay stages, gave 0.68 ns of
   non-overlap at tt and raised fire 0.15 ns before p1 fell. Longer delay
   stages (L = 0.95 um for the early-phase lead, 1.3 um in the feedback) and
   two long-channel stages at the head of the fire path fixed both.

Synthesis crash on a sliver
   A valid high-Q target (pole Q 30, f_s / f_p 12.5, f_z / f_p 1.25) stopped
   ``make design`` with a traceback, because a sliver under the smallest plate
   was folded into one piece of 1.014 units, which fits no unit cell. Such a
   sliver is now shared with one whole unit between two equal pieces, a value
   below the smallest plate stops the tool with a message, and the product's
   netlist is written only for the default target or an explicit ``--spice``.
   The target is kept as ``tests/cases/high_q_notch.toml``.

Layout rules met while drawing
   The first op-amp cell failed LVS because each half of the input pair was
   drawn as 40 fingers instead of 20. DRC then flagged via2 under the Miller
   capacitor's capm and dummy gate contacts too close to p-diffusion. In the
   core, Magic flagged a via4 over a capm contact, so the top-plate jumpers
   leave out via3 under their via4, and a met3 branch off the vref ring beside
   a dummy plate broke met3.3c, so vref reaches each op-amp input through met2.
   Two transmission gates with touching boundaries fail Magic's nwell.1, so
   the switches are placed at least 0.3 um apart.

Notch lost in the extracted core
   The extracted core notched 40.0, 32.4 and 39.9 dB at tt, ss and ff,
   against 46.6, 37.2 and 46.2 dB on the schematic. With the extracted
   parasitics added one at a time to the schematic core at tt, the
   capacitors' own extra capacitance cost most of it. Routing of 4.7 fF from sum1 to out1 and 2.4 fF from sum2
   to out2 lies across D and B (41.5 dB alone), and every piece has a fringe
   between its plates of 0.22 fF per um of capm perimeter (44.4 dB alone),
   which is larger in proportion on a small fractional piece. The extra
   summing-node wiring and the small couplings onto the summing nodes cost
   0.2 and 0.7 dB. The synthesis now sizes the fractional pieces so that
   devices, fringe and routing together keep every ratio
   (plate_edge_ff_per_um, feedback_wire1_ff and feedback_wire2_ff in the
   target), and the network carries both as estimated loads. The extracted
   core now notches 44.1, 34.5 and 44.5 dB at tt, ss and ff. The schematic
   core with the new loads gives 46.3 dB at tt and 37.2 dB at ss, so the ss
   shortfall against 40 dB is not set by the layout.

Drawn core
----------

``make layout`` draws ``biquad_core`` with ``layout/biquad_core.py`` from the
capacitor list of ``make design``, and ``make pex`` extracts it with
``signoff extract`` and checks its phase coupling. The core is 185 x 142 um
(26,305 um^2). The capacitor array is a 4 x 4 grid of the synthesised pieces
inside a ring of 20 dummy units whose plates are both tied to vref. The three
fractional pieces take the centre slots, and the whole units of each capacitor
sit on mirrored slots, so that every capacitor's centroid lies within 0.31 of a
slot pitch of the array centre. Top plates are jumped on met5 to met4 tracks,
and sum1 and sum2 run on met4 over the array. Bottom plates drop on met3 to met2
tracks and leave the array on the left. The six top-plate switches sit in a row
above the array with the early phases beside it, and the six bottom-plate
switches sit in a column on the left with the late phases. Each phase rail runs
beside its complement.

The two op-amps are one cell (``layout/opamp.py``, 54.9 x 47.4 um). The input
pair is two rows of ABBA fingers, the second row mirrored, with shorted dummy
fingers at both ends and its own n-well tied to the tail. The mirror pair is
interdigitated (AABBBBAA), and the op-amp sits in a p-tap guard ring tied to
vss. The Miller capacitor and the nulling resistor are drawn beside the output
stage.

``signoff run signoff/biquad_core.toml`` finds no DRC error in the kit's
KLayout deck or in Magic's full rules, and LVS matches. LVS reads a copy of the
core's schematic that ``scripts/lvs_schematic.py`` writes into ``build/lvs``
without the estimated wire capacitors, because the tool refuses ideal
elements. The simulated schematics keep them.

Net coupling from each phase minus its complement, read from the extracted
netlist by ``tests/test_phase_coupling.py`` (``make pex``), stays far inside
the 1 fF budget:

========== ======== ======== ========= =========
Net        p1 - p1b p2 - p2b p1e - p1eb p2e - p2eb
========== ======== ======== ========= =========
sum1       0.000    0.000    -0.054    0.000
sum2       0.000    0.000    -0.023    0.000
g_top      0.000    0.000    +0.035    +0.009
c_top      0.000    0.000    +0.052    +0.037
fa_top     0.000    0.000    +0.052    +0.037
========== ======== ======== ========= =========

The figures are in fF. The early phases couple only at the switches, where each
gate line runs beside its complement.

Magic extracts every finger as a device of its own, 246 MOS devices in the core
against 60 in the schematic. The whole monitor then took about twice the CPU
time per simulated microsecond (12.5 against 5.7 minutes for the notch bench at
tt, both runs on a loaded machine). ``scripts/merge_fingers.py`` joins
parallel fingers into nf devices with their junction areas summed and drops
dummies whose four terminals are one net, and every extracted capacitance is
kept. The configurations simulate that netlist (``extracted`` in both), and
the sign-off checks that it matches the schematic. The notch bench reads
40.316 dB on it against 40.309 dB on Magic's netlist, in half the time.

Simulation time
---------------

Every bench runs on one thread. The table gives the time of one run of each
bench in the sign-off run of 2026-12-23 (eight runs side by side on eight
cores), per microsecond of simulated time. The whole-monitor benches cost 14
to 17 s per simulated microsecond, a little over the plan's 10 to 15 s.

======== ================ ============= ============= =============
Bench    Simulated time   tt (s/us)     ss (s/us)     ff (s/us)
======== ================ ============= ============= =============
monitor  46 us            15.2          16.2          15.3
droop    14 us            16.0          16.7          15.0
ripple   22 us            15.3          16.1          14.4
notch    28 us            16.0          17.4          14.8
current  8 us             14.4
threshold about 23 us     15 to 21 a sample (20 samples at tt)
settling 1.4 us           23.6          24.3          22.9
loop     AC only          1 s a run
startup  30 us            under 1 s a run (bias and op-amp loads only)
======== ================ ============= ============= =============

That run took 34 minutes on eight cores (219 minutes of CPU), with the 20
threshold samples taking the first 17. The benches now start their stimulus
as soon as the monitor has released, about 8 us after the supply ramp, which
shortens them by 9 to 18%. With those schedules the sign-off run on commit
14b2316 took 28 minutes on eight cores (181 minutes of CPU), and every figure
stayed within 0.2 dB or 0.1 mV of the longer run.
