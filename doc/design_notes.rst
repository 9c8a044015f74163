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
   ss_n40C_1v62, because the device carries only 0.07 uA/um at a gate-source voltage of 1 V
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

Logic path lowered by ngspice
   The first agreement run held reset_n low for the whole 37.6 us at tt, and
   the bench found it only at its first droop. ngspice lowers the case of the
   path in a d_cosim model's sim_args, so Icarus could not open the logic in a
   run folder named after the corner (``tt_027C_1v80``), and ngspice went on
   with a state machine of no inputs and no outputs after printing only
   warnings. The bench now copies the logic into its run folder under a
   lower-case relative name and fails on any "unable to open" or
   "mismatched XSPICE/co-simulator" line in the log.

Own ngspice init in a command bench
   The agreement bench first wrote its own ``.spiceinit`` with one thread into
   its run folder. That file replaced the one that signoff provides, which
   also sets ``ngbehavior=hsa``, and the kit's models then stopped at ss with
   "Pclm is not positive" in the bias block. The bench writes no init of its
   own, so every run uses signoff's.

Comparator search step
   The comparator's trim search in the model's block simulations moved the
   offset by 1.4 mV when its transient step was 0.1 ns. At 20 ps and 10 ps the
   offsets agree, so the search runs at 20 ps.

Model fault not caught
   The first sign-off run with the op-amp mirror fault reported it as not
   caught. The faulty op-amp's offset made the model read the rail low at
   1.20 V at ss and ff, so the model stopped at its latency step and the
   ``model`` bench printed no notch there. The model now leaves out, with the
   reason printed, a latency, threshold or noise figure that is undefined
   (``--partial``, used by the ``model`` bench only), and the fault fails
   ``model_notch`` at every corner. The agreement bench still fails on any
   missing figure.

Threshold bench time
   The threshold bench now ramps at 3 mV/us instead of 2 mV/us, which ends
   each sample about 3 us earlier. The slower ramp read 1.09928 V at tt and the
   faster one 1.09882 V, the lag of the filter at the higher rate.

Drawn core
----------

``make layout`` draws ``biquad_core`` with ``layout/biquad_core.py`` from the
capacitor list of ``make design``, and ``make pex`` extracts it with
``signoff extract`` and checks its phase coupling. With the modes the core is
216.5 x 150.5 um (32,585 um^2), and it holds ten capacitors, the six of the
network and the segments FAs1, Is1, Cs1 and Gs1, and 27 switches. The
capacitor array is a 4 x 5 grid of the synthesised pieces (one slot faces a
dummy) inside a ring of dummy units whose plates are both tied to vref. The
fractional pieces take the centre slots, and the whole units of each capacitor
sit in pairs on slots mirrored about the array centre, segments as well as
base pieces. Top plates are jumped on met5 to met4 tracks, and sum1 and sum2 run
on met4 over the array. Bottom plates drop on met3 to met2 tracks and leave the
array on the left. The top-plate switches sit in a row above the array with the
early phases beside it, and the bottom-plate switches sit in a column on the
left with the late phases. The gated phase lines of the segments are rails of
their own, and each phase rail runs beside its complement.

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

======== ========== ========== =========== ===========
Net      p1 - p1b   p2 - p2b   p1e - p1eb  p2e - p2eb
======== ========== ========== =========== ===========
sum1     0.000      0.000      -0.054      0.000
sum2     0.000      0.000      -0.023      0.000
g_top    0.000      0.000      +0.035      +0.009
c_top    0.000      0.000      +0.052      +0.037
fa_top   0.000      0.000      +0.052      +0.037
======== ========== ========== =========== ===========

The figures are in fF, from the core before the modes. With the modes the test
reads 9 phase pairs, the five gated lines included, onto 8 nets (``make pex``
on the tree of commit 4976de7): the largest is -0.065 fF from p1eg to sum1, and the
segments' top plates take at most +0.038 fF. The early phases couple only at
the switches, where each gate line runs beside its complement.

Magic extracts every finger as a device of its own, 246 MOS devices in the core
against 60 in the schematic. The whole monitor then took about twice the CPU
time per simulated microsecond (12.5 against 5.7 minutes for the notch bench at
tt, both runs on a loaded machine). ``scripts/merge_fingers.py`` joins
parallel fingers into nf devices with their junction areas summed and drops
dummies whose four terminals are one net, and every extracted capacitance is
kept. The configurations simulate that netlist (``extracted`` in both), and
the sign-off checks that it matches the schematic. The notch bench reads
40.316 dB on it against 40.309 dB on Magic's netlist, in half the time.
Op-amp loads in the block benches
---------------------------------

OA2 drives V3, and V3 carries the 10 fF wire and the comparator with its
1 kOhm and 1 pF input section. The ``loop`` and ``settling`` benches now load
OA2 with that stage itself (``strongarm`` with its ``sr_latch``, inn at vref)
and the wire, in place of the 20 fF that ``settling`` used before and nothing
in ``loop``. In ``settling`` the comparator is clocked by ``fire`` of the
clock generator, as in the monitor. In ``loop`` its clock is held at the level
that it has in the phase under test (low in phase 1, high in phase 2). OA1
drives only the network, so its load in both benches was already the real
one.

The table gives both benches before and after the change, each from
``signoff sim signoff/nag_droop.toml loop --corner NAME`` and
``signoff sim signoff/nag_droop.toml settling --corner NAME``.

====================== ============= ============= ============= =============
Figure                 tt before     tt after      ss after      ff after
====================== ============= ============= ============= =============
OA1 phase margin       85.5 deg      85.5 deg      90.2 deg      80.9 deg
OA2 phase margin       79.3 deg      74.5 deg      75.4 deg      72.5 deg
OA1 settling           27.0 ns       27.6 ns       35.4 ns       24.7 ns
OA2 settling           29.6 ns       32.4 ns       35.6 ns       32.1 ns
====================== ============= ============= ============= =============

Before the change the ss figures were 90.2 deg, 80.0 deg, 35.4 ns and
36.1 ns, and the ff figures 80.9 deg, 77.1 deg, 21.8 ns and 30.4 ns. OA1
settles later at ff (21.8 to 24.7 ns) because C samples V3 in phase 1 while
OA2 is still moving. Every row still holds at all three corners.

Crossings of the ranges
-----------------------

The sign-off corners put the passives at the extreme that matches the
transistors. The crossings run each block's shortest bench where the ranges
cross. They live in ``benches/crossings.toml``, which includes the locked
limits, so every binding row is judged at the crossing corners as well.
``make crossings`` runs the two passives crossings. You run one bench at one
crossing with ``signoff sim benches/crossings.toml BENCH --corner NAME``.

===================== ======= ======= ====== ===============================
Corner                Process Temp    Supply Passives
===================== ======= ======= ====== ===============================
ss_n40C_1v62          ss      -40 C   1.62 V high (the sign-off corner)
ff_125C_1v62          ff      125 C   1.62 V low
ss_n40C_1v62_rc_low   ss      -40 C   1.62 V low
ff_125C_1v98_rc_high  ff      125 C   1.98 V high
===================== ======= ======= ====== ===============================

Every bench ran once at each corner. The droop and ripple figures at
ss_n40C_1v62 are those of the sign-off run in the README.

============================ ============ ============ ============ ============
Figure                       ss -40 C     ff 125 C     ss -40 C     ff 125 C
                             1.62 V       1.62 V       1.62 V, RC   1.98 V, RC
                                                       low          high
============================ ============ ============ ============ ============
opamp_ac DC gain             63.6 dB      57.8 dB      64.1 dB      59.7 dB
opamp_ac unity gain          136 MHz      238 MHz      213 MHz      199 MHz
opamp_ac margin, beta 0.8    74.1 deg     58.3 deg     61.4 deg     71.8 deg
opamp_ac offset              0.82 mV      -1.07 mV     0.68 mV      -0.52 mV
opamp_ac supply current      0.32 mA      0.82 mA      0.50 mA      0.59 mA
loop OA1 phase margin        90.2 deg     80.0 deg     82.7 deg     89.0 deg
loop OA2 phase margin        75.4 deg     69.5 deg     70.5 deg     79.3 deg
settling OA1                 35.4 ns      25.8 ns      29.4 ns      30.9 ns
settling OA2                 35.6 ns      30.8 ns      45.4 ns      32.9 ns
comparator decision, 1 mV    1.57 ns      0.68 ns      1.58 ns      0.52 ns
comparator kickback          4.1 mV       14.3 mV      5.2 mV       17.3 mV
clocks non-overlap           3.13 ns      2.76 ns      3.13 ns      2.02 ns
clocks shorter phase         46.3 ns      47.1 ns      46.3 ns      47.9 ns
clocks fire after p1         0.37 ns      0.43 ns      0.37 ns      0.31 ns
startup ready                0 us         0 us         0 us         0 us
startup bias current         8.2 uA       19.9 uA      12.9 uA      13.2 uA
droop latency                0.744 us     0.644 us     0.644 us     0.744 us
ripple false trips           0            0            0            0
============================ ============ ============ ============ ============

Every block works at every crossing, and every binding row holds except OA2
settling at ss_n40C_1v62_rc_low (45.4 ns against 40 ns). The comparator
offset reads 0.005 mV at every corner, which is the search step without
mismatch, and its output stays latched through each clock.

The fast and hot case at low supply is ff_125C_1v98 with the supply at
1.62 V, since the passives of that corner are already low. Its op-amp rows
are own rows of the sign-off run (``settling_opamp1_low_supply`` and the
three like it) on ``settling`` and ``loop``, where they read 25.8 ns,
30.8 ns, 80.0 deg and 69.5 deg.

OA2 settling at ss, -40 C, 1.62 V with the passives low
   OA2 does not enter the 0.1% band in the phase that follows the step to
   about 1 V, and the figure is the end of the phase. The op-amp is not the
   cause. Its DC gain at that corner is 64 dB at a 1 V output, and 63 dB
   even at 1.2 V, its loop crossover is 66 MHz with 70 deg of margin, and a
   wider current source and output device (1.5 times) left the figure at
   45.4 ns. The run fails the same way at 1.8 V (44.9 ns) and at 27 C
   (45.3 ns), so neither headroom nor bias current is the cause, and the
   output moves at under 0.02 V/ns, far from slewing. The cause is the
   transmission gates of the network. The 0.6/1.2 um gate measures 10 kOhm
   at 0.6 V but 0.47 MOhm at 0.8 V and 1.2 MOhm at 0.9 V at ss, -40 C,
   1.62 V, because the NMOS sees body effect and the PMOS too little gate
   drive. In the failing phase the bottom plate of FA is still 28 mV from
   V3 at the end of phase 1 and that of C 190 mV. With the passives high the
   largest step happens to end at 1.1 V with FA's plate at 1.45 V, where the
   PMOS conducts, so that corner passes at 35.6 ns, but C's plate is still
   53 mV short there too. With low-threshold devices in the gate (a trial
   copy of ``tgate`` only) the figure falls to 29.8 ns with the passives low
   and 33.2 ns with them high. The switches are sized by ``make design``
   from an on-resistance taken at 0.6 V only, so the mend belongs to the
   switch or its sizing, over the 0.3 to 1.1 V range of the budget, and not
   to the op-amp or the bias. In normal operation V3 stays near or below
   vref, where the gates conduct. The step to 1 V needs a rail near 0.8 V,
   far below the trip point.

Start-up beyond the 10 us ramp
------------------------------

The locked start-up row ramps the supply in 10 us, and the bias is within
its band before the ramp ends. The ``startup_stress`` bench adds three
copies of the bias with both op-amps as its load, each on its own supply: a
100 ns ramp, a 1 ms ramp, and a 10 us ramp followed by a dip to 1.0 V for
5 us and back. ``benches/startup_measure.py`` takes the final bias current
from the last 10 us of the run and prints two figures. ``ready_us`` is the
worst time from the supply rising through 1.62 V (10 mV under the final
supply where that is 1.62 V) to the bias within 5% of its final current for
at least 1 us. ``ok_outside_us`` is the longest time, from the supply first
rising through 1.62 V, that bias_ok is high while the bias is outside 5%.
Both are own rows at ss_n40C_1v62 and ff_125C_1v98, from
``signoff sim signoff/nag_droop.toml startup_stress --corner NAME``.

========================== ============ ============
Figure                     ss -40 C     ff 125 C
                           1.62 V       1.98 V
========================== ============ ============
final bias current         8.20 uA      21.7 uA
ready, 100 ns ramp         0.03 us      0.004 us
ready, 1 ms ramp           0 us         57.1 us
ready, after the dip       0 us         0.56 us
bias_ok outside, 100 ns    0.013 us     0.004 us
bias_ok outside, 1 ms      0 us         57.1 us
bias_ok outside, dip       5.13 us      5.72 us
bias in the dip at 1.0 V   3.99 uA      8.73 uA
========================== ============ ============

The start-up branch kicks on every ramp and after the dip, and the bias is
back within 5% at most 0.56 us after the supply returns. Two faults remain
in the bias and are not mended.

The bias current depends on the supply. At ff, 125 C it is 19.8 uA at
1.62 V, 8.7% under its value at 1.98 V, and it enters the 5% band only at
1.73 V. On the 1 ms ramp that takes 57 us, so ``startup_stress_ready``
fails at ff. At ss, -40 C the bias is within 5% from 1.45 V of supply.

bias_ok tells that the core conducts, not that its current is right. It
rises at 0.70 V of supply at ss with 0.19 uA in the core, stays high
through the dip to 1.0 V with the bias at 49% (ss) and 40% (ff) of its
final current, and stays high while the bias climbs from 1.62 V to 1.73 V
at ff. ``startup_stress_flag`` therefore fails at both corners. The locked
10 us ramp shows the same, with bias_ok high at 5 to 6 us and the bias in
its band only at 8.4 to 9.3 us.

Bias supply sensitivity attempts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt below changes ``netlist/bias.spice`` only, on a copy, and is run with
``signoff sim signoff/nag_droop.toml startup startup_stress --corner
tt_027C_1v80,ss_n40C_1v62,ff_125C_1v98 -j 3``. The bias current is ``ibias_ua``
of the ``startup`` bench at each corner's own supply, against 8.20 uA (ss),
12.76 uA (tt) and 21.71 uA (ff) before the change. The locked ``bias_startup``
row stays at 0 us at tt, ss and ff in every attempt.

1. Longer channels. The NMOS devices go from W/L = 4/2 to 8/4 um (xmn2 32/4 um),
   and the PMOS pair from 4/2 to 32/8 um. The wider PMOS lowers its overdrive,
   so xmp1 stays saturated at the low end of the supply. The PMOS size does not
   set the current of a beta multiplier, and doubling the NMOS length at the
   same W/L moves it by about 1%. At ff the current at 1.62 V is 0.970 of its
   value at 1.98 V, against 0.917 before. The start-up overshoot on the 100 ns
   ramp now takes 0.38 us to settle, because the gate capacitance is larger.
2. Supply detector. A divider puts half of vdd on an NMOS that is a quarter of
   xmn1, against a PMOS that is a quarter of xmp2. bias_ok now also needs the
   supply above about twice nb, and it rises through a long pull-up into a
   10 x 10 um capacitor. It falls in the dip, but one sample with bias_ok at 0.63 V at the
   bottom of the dip counts at ss (trapezoidal ringing on the small output
   nodes), and at ff the flag rises 0.1 us before the 100 ns ramp settles.
3. Last gate driven by the detector. bias_ok is a NOR of the detector and the
   delayed flag, the detector devices are half of xmn1 and xmp2, the delay
   capacitor is 16 x 16 um, and the output nodes carry small capacitors that
   damp the ringing. Both rows are met, but the detector trips at 1.62 V at
   ff, so bias_ok would stay low there at 1.62 V.
4. Divider at 0.53 without a lower capacitor. The ff trip falls to 1.53 V, and
   the capacitor on the upper leg speeds up the detector in the dip. Both rows
   are met, but bias_ok falls in the same sample in which the bias leaves its
   band at all three corners.
5. Divider at 0.52, a 16 x 16 um upper capacitor, an 18 x 18 um delay
   capacitor, and xrs shortened from 32 to 31.8 um to centre the current.
   It was kept as a review variant and became the starting point of the
   bias of the next revision (Bias supply detector, below).

======= ============ ============ ============ ============ =====================
Attempt Ready, ss    Ready, ff    Flag, ss     Flag, ff     Current ss / tt / ff
======= ============ ============ ============ ============ =====================
before  0.031 us     57.12 us     5.126 us     57.12 us     0 / 0 / 0%
1       0.377 us     0.386 us     5.120 us     5.301 us     -0.8 / -1.4 / -0.9%
2       0.416 us     0.442 us     0.004 us     0.122 us     -0.8 / -1.4 / -0.9%
3       0.458 us     0.475 us     0 us         0 us         -0.8 / -1.4 / -0.9%
4       0.455 us     0.467 us     0 us         0 us         -0.8 / -1.4 / -0.9%
5       0.463 us     0.465 us     0 us         0 us         +0.1 / -0.4 / +0.3%
======= ============ ============ ============ ============ =====================

Ready is ``startup_stress.ready_us`` (at most 5 us) and flag is
``startup_stress.ok_outside_us`` (at most 0 us). With the fifth version the
detector lets bias_ok rise on the 1 ms ramp at 1.48 V (ss and tt) and
1.57 V (ff), with the bias at 98%, 97% and 96% of its final current. In the dip
bias_ok falls 8 ns (ss), 12 ns (tt) and 21 ns (ff) before the bias leaves its
band, which is about one of the bench's samples at ss. On the 100 ns ramp it
rises 1.8 us (ss), 0.67 us (tt) and 0.29 us (ff) after the bias is within 5%.
bias_ok stays under 35 mV whenever vdd is below 1.4 V, so it is never high
before the core conducts.

On the locked 10 us ramp bias_ok now rises at 11.4 us (ss), 9.8 us (tt) and
9.0 us (ff), against 5 to 6 us before. The monitor bench's rail passes the
release point at about 12.9 us, so the 64-clock hold should still count from
the rail. With ``--at vdd=1.62`` bias_ok rises at ff and tt as well, and at ss
with ``--at vdd=1.98``. The detector and flag add 19 uA to the supply current
at tt (1111 uA against 1092 uA in the ``startup`` bench).

The fifth version is not adopted yet, for three reasons. The detector trips at
1.57 V at ff, 54 mV under the lowest supply, and its trip point has not been
run over mismatch or at the passives crossings, where a sample that trips
above 1.62 V would hold reset for good. No whole-monitor bench has run with it.
The later bias_ok also moves the release of every bench that ramps vdd in 1 us,
and the threshold bench steps the rail to 1.12 V 0.45 us after the latest
release seen so far. Both start-up stress rows stay in ``signoff/pending``
until those runs are made.


Notch depth at ss
-----------------

The notch reads 38.8 dB at ss_n40C_1v62 against 46.1 dB at tt and 45.6 dB at
ff. The ``notch_nodes`` bench is the notch bench with the whole notch path
written out (the tap, both summing nodes, OA1's output, V3, the clock phases
and the bottom plates of FA, C and G). Its script
``benches/notch_residual.py`` fits the 1 MHz component of V3 at the
comparator instant, and that of each node 1 ns before p1 falls, over the
sine window, and refers each to the tap. The table comes from
``signoff sim benches/crossings.toml notch_nodes --corner NAME`` at the
three sign-off corners. The op-amp DC gain comes from ``opamp_ac`` in the
same configuration, and the loop crossover from ``loop`` (case c).

========================================== ============ ============ ============
Figure                                     ss           tt           ff
========================================== ============ ============ ============
tap amplitude                              16.9 mV      20.3 mV      22.1 mV
V3 residual at the comparator instant      1.05 mV      0.49 mV      0.52 mV
V3 residual phase against the tap          -101 deg     -124 deg     -148 deg
sum2 at the end of phase 1                 0.20 mV      0.15 mV      0.12 mV
sum2 phase against the tap                 81 deg       82 deg       82 deg
sum2 error as a lag of the tap             1.91 ns      1.20 ns      0.85 ns
largest bottom-plate error                 8 uV         5 uV         20 uV
OA2 loop crossover in phase 1              42 MHz       64 MHz       80 MHz
early phase lead of p1                     2.43 ns      1.63 ns      1.33 ns
fire after p1 falls                        0.51 ns      0.46 ns      0.44 ns
op-amp DC gain                             63.6 dB      63.6 dB      57.3 dB
========================================== ============ ============ ============

Finite op-amp gain is not the cause, because the DC gain is the same at ss
and tt and lowest at ff, where the notch is deep. Incomplete settling is not
the cause either. At the end of every phase the bottom plates of FA, C and G
are within 8 uV of the node they follow at ss, and OA1's summing node moves
by 31 uV. V3 and OA1's output stay between 0.38 and 0.45 V, where the
switches conduct well. Charge injection would follow the signal level and
lie in phase with the tap, but the ss residual lies in quadrature with it,
which marks a timing error.

The tap reaches OA2 continuously through the unswitched I, while G is frozen
when p1e falls and V3 is read when fire rises. OA2 tracks the tap through I
with a lag set by its loop crossover, so its summing node is off at the end
of phase 1 by the tap's slope times 1.9 ns at ss, against 1.2 ns at tt.
Referred to V3 (divided by OA2's feedback factor of 0.33), that error alone
gives 0.61 mV of the 1.05 mV at ss, in the same phase. The rest (0.44 mV) is
in quadrature too and is consistent with the longer early-phase lead at ss,
so the direct path sees the tap about 2.9 ns after G is frozen, against
2.1 ns at tt. The notch at ss is therefore set by timing on the direct path,
mostly OA2's slower tracking. A faster OA2 in phase 1 at ss or a shorter
early-phase lead would deepen it. Neither is made, because the 40 dB row is
a stretch aim.

Corners and mismatch
--------------------

``make corners`` runs every bench of ``signoff/nag_droop.toml`` at tt, ss and
ff without mismatch, which is the same set of runs that the sign-off run makes
for its rows. Its figures are those of the README, from the sign-off run on
commit 6972964, and every row is met at every corner there. ``make corners``
itself was not run as a separate command in this revision.

``make mc`` ran on commit 7fe3fad with the extracted core. Its threshold runs
are the sign-off bench with 20 fixed-seed samples at each corner, and the 20
samples at tt gave the same 20 trip points as the sign-off run of 6972964,
whose whole-monitor netlists are the same. The sigma is the sample standard
deviation, as the sign-off computes it.

============ ========= ========== ======== ======================= ===================
Corner       Nominal   Mean       Sigma    Mean +- 3 sigma         Least to greatest
============ ========= ========== ======== ======================= ===================
tt 1.8 V     1.0993 V  1.0986 V   3.83 mV  1.0871 to 1.1101 V      1.0901 to 1.1065 V
ss 1.62 V    1.1011 V  1.1004 V   4.01 mV  1.0884 to 1.1124 V      1.0909 to 1.1087 V
ff 1.98 V    1.0949 V  1.0941 V   4.19 mV  1.0815 to 1.1067 V      1.0865 to 1.1017 V
============ ========= ========== ======== ======================= ===================

Every band lies inside the specification's 1.07 to 1.13 V, with the least
margin at ss (6 mV to the upper limit) and ff (11.5 mV to the lower). The ff
nominal sits 4.4 mV below tt, and the own row at ss and ff holds the nominal
between 1.082 and 1.118 V in every CI run.

The notch over 20 fixed-seed samples at tt (``benches/mismatch.toml``, same
``make mc`` run) has a mean of 44.77 dB and a sigma of 0.52 dB, so the mean
less 3 sigma is 43.22 dB. The samples lie between 43.80 and 45.83 dB, against
44.66 dB without mismatch, so MIM ratio mismatch moves the zero far less than
the 5.5% that would bring the notch down to 26 dB. ``make mc`` took 112
minutes on 8 cores (570 minutes of CPU), partly beside the sign-off run.

Error and noise model
---------------------

The model in ``model/`` steps the charge equations of the synthesised network
once a half period, with the divider and the anti-alias capacitor integrated
exactly between switch events, each op-amp holding its summing node at its
offset less its output over its gain, the comparator deciding at the end of
phase 1 with its offset, and reset asserted at the next rising clk edge.
``model/characterise.py`` takes its parameters from block simulations at the
same corner, made through signoff's header and netlist: the divider's ratios,
Thevenin resistance and C_aa, the op-amp's gain, unity-gain frequency, offset
and ``.noise`` density, the comparator's offset from a trim search with a
resolution of 78 uV, and the unit capacitor. Every sigma comes from 16
fixed-seed mismatch runs of the block (seeds 1 to 16). The figures below are
from the sign-off run of the clean-clone ``.ci/run`` of commit 4976de7, from the
block simulations of its ``model`` bench and the transistor droops of its
``agreement`` bench.

====================== ============= ============= ==============
Figure                 tt            ss            ff
====================== ============= ============= ==============
Op-amp DC gain         63.6 dB       63.6 dB       57.3 dB
Op-amp unity gain      198 MHz       133 MHz       263 MHz
Op-amp offset, sigma   0.21, 1.34 mV 0.82, 1.43 mV -1.49, 1.26 mV
Comparator sigma       1.66 mV       1.78 mV       1.71 mV
Divider ratio sigma    0.232%        0.234%        0.228%
Unit capacitor sigma   0.051%        0.050%        0.051%
Model notch            55.94 dB      54.72 dB      51.38 dB
Model threshold        1.1005 V      1.1019 V      1.0966 V
Model sigma            4.07 mV       4.28 mV       3.89 mV
Model latency, 4 edges 0.684 us      0.709 us      0.684 us
Transistor latency     0.682 us      0.707 us      0.682 us
Agreement              0.38%         0.36%         0.39%
====================== ============= ============= ==============

The latency agrees to 0.4% at every corner, and so does each of the four
edges (0.647, 0.722, 0.697 and 0.672 us against 0.644, 0.719, 0.694 and
0.669 us at tt). A review run with every edge 50 ns later in the clock
period (``tests/cases/agreement_edges_50ns.patch``, ``make review``) gave
0.39% at tt on an earlier revision and was not rerun here. The model's
threshold sigma at tt is 15% under the transistors' 4.77 mV over the 20
samples of the same run, and the model's nominal threshold lies within 2.6 mV
of the transistors' at every corner. The divider's mismatch (2.6 mV at the
rail) is the largest term, above the 1.6 mV of the budget.

The model's notch carries the timing of the sampled network. Four terms come
from block simulations at the same corner (``model/decks/clocks.sp`` and
``model/decks/switches.sp``):

- each op-amp's tracking error at the end of a phase, its output's slope over
  2 pi times its gain-bandwidth times that phase's feedback factor (OA2 through
  I in phase 1 is the delay-free path);
- the charge lag of each capacitor through its phase-1 switches, R_on x C from
  the switch table at the plate's voltage, weighed by each piece's share of
  the charge (0.96 ns for G at tt and 2.73 ns at ss);
- the clock edges of the clock generator: the early phase opens 0.39 ns (tt)
  and 0.62 ns (ss) after clk, the comparator fires 0.38 and 0.63 ns after
  that, and the gated early phase follows by 0.10 and 0.13 ns;
- the rail read at the comparator instant, not at the clock edge.

With every term set to zero the model agrees with the continuous-time
reference of the target within 0.1 dB. The figures below come from the
sign-off run of the clean-clone ``.ci/run`` of commit 4976de7, the model's from its
``model`` bench and the transistors' from the ``notch`` and mode benches, with
the extracted core and the decks at trtol 7.

=========== ======= ============= ================== ==========
Mode        Corner  Model notch   Transistor notch   Gap
=========== ======= ============= ================== ==========
1 MHz       tt      55.94 dB      51.07 dB           4.9 dB
1 MHz       ss      54.72 dB      50.54 dB           4.2 dB
500 kHz     tt      49.11 dB      57.01 dB           -7.9 dB
500 kHz     ss      50.45 dB      49.88 dB           0.6 dB
2 MHz       tt      76.01 dB      58.88 dB           17.1 dB
2 MHz       ss      56.50 dB      51.90 dB           4.6 dB
=========== ======= ============= ================== ==========

One of six figures lies within the 3 dB aimed at. At these depths the
residual at the rate is 0.1 to 0.35% of the DC gain, and the model shows how
finely it is balanced: a 0.1% change of a single capacitor of the delay-free
path (I, D, FA or G) moves the model's notch by 0.5 to 1 dB in the 1 MHz mode
and by 2.6 dB in the 2 MHz mode at tt, where the model's own terms cancel to
76 dB. The transistors add terms that the model leaves out: the switches'
signal-dependent charge injection, the extracted capacitor ratios, whose edge
estimate matches the extraction only to about 1% on the small pieces
(Design failures met on the way), the MIM voltage coefficient and the
op-amps' slewing. The transient's own tolerance moves the transistor figure as
well: the 1 MHz notch at tt reads 51.07 dB with trtol 7 against 52.16 dB with
trtol 1, and the 2 MHz notch moves by 0.9 dB when only the ripple before it
moves (Simulation time of the modes, 2 MHz ripple against the clock). The gap stays in ``signoff/pending``.

The latencies agree within a clock step in every mode: 0.684, 1.059 and
0.634 us from the model at tt (mean of four droop edges) against 0.644,
1.144 and 0.644 us from the transistors (one edge), and the recovery 0.832,
1.332 and 0.757 us against 0.842, 1.342 and 0.742 us.

The noise figures are estimates from ``.noise``, because ngspice has no
periodic noise analysis and its devices are silent in transient. Each op-amp's
input density (9.7 nV per root Hz at tt) is sampled once a phase over its
closed-loop noise bandwidth, pi/2 times that phase's feedback factor times the
gain-bandwidth, and carried to the comparator instant through the network of
each phase. The op-amp term is 204 uV rms at the rail at tt and 169 uV at ss,
against 1.69 mV before, when the input noise to 1 GHz was drawn afresh every
half period. kT/C of the switched capacitors gives 76 uV, the comparator 100
uV and the divider 24 uV, 241 uV in all at tt (193 uV at ss), 5.9% of the
threshold sigma in power. The divider deck checks that the poly resistors make
noise in ``.noise``: its density is 0.994 (tt) and 0.979 (ss) of the 4kTR of
the tap's Thevenin resistance. The transistor threshold samples carry no noise
at all.

Simulation time
---------------

Every bench runs on one thread. A whole-monitor run spends its time at the
clock edges. In a 4 us droop run at tt (``rusage all``), 540 of the 620
timepoints of each clock period fall in the 8 ns after the two edges, where
the clock generator's chains, the switches and the comparator move one after
another, and the steps between edges are held at 1 ns by the transient's step.
28% of the timepoints were rejected, there were 3.5 Newton iterations a
timepoint, and device evaluation took 67% of the time against 6% for the
matrix solution. Tolerances do not help. ``chgtol=1e-13`` halves the
timepoints but moves V3 by 0.8 mV and the notch by 1 dB, ``reltol=2e-3`` moves
V3 by 0.1 mV at a similar count, and ``vntol`` and ``trtol`` change nothing.
The per-run cost therefore rests on the device count and on the simulated
time.

Two changes keep the cost down. Magic's extraction of the core holds 246 MOS
fingers against 60 devices in the schematic, which doubled the time of every
whole-monitor run, so the fingers are joined into nf devices before the runs
(Drawn core, above). The threshold bench now steps to 1.12 V at 8.5 us and
ramps from 9 us, 0.5 us after the latest release seen at any corner, which
ends the run 3.5 us earlier (19.35 against 22.85 us at tt) with the same
trip point to 0.01 mV (1.09928 V in both, extracted core at tt).

The table gives the time of each bench in the whole-monitor sign-off run that
``.ci/run`` made on a clean clone of commit e30f202 with nothing else running
(8 cores, one run a core), summed over its runs. The whole ``.ci/run`` took
33.8 minutes and 219 minutes of CPU. An earlier run of commit 6972964 with
``make mc`` beside it took 74 minutes and 267 minutes of CPU, with the same
figures.

============== ====== ============== =========== ========= ==========
Bench          Runs   Simulated time CPU minutes Share     s/us
============== ====== ============== =========== ========= ==========
threshold      22     434 us         130.1       62%       18.0
monitor        3      126 us         31.6        15%       15.1
notch          3      70.5 us        17.6        8.4%      15.0
ripple         3      61.5 us        15.5        7.4%      15.2
droop          3      36 us          10.6        5.0%      17.6
settling       4      5.6 us         2.4         1.2%      26.1
current        1      8 us           1.9         0.9%
other          9                     0.7         0.3%
============== ====== ============== =========== ========= ==========

The core's own configuration adds three ``core`` runs of 17.5 us (7.6 minutes
in all, 8.6 s per simulated us), DRC, LVS and the two faults take under a
minute, and the unit tests 12 s. The whole run is over the 135 minutes of CPU
aimed at. The 20 threshold samples are 62% of it, because each sample must
power up, release after 64 clocks and ramp 20 mV at 2 mV/us. The overrun is
listed in ``signoff/pending``.

Switches at the op-amp outputs
------------------------------

Every switch of the network is now sized by ``make design`` against the tgate
budget: R_on x C at most 2 ns over the voltages its node takes, at ss, -40 C,
1.62 V with the passives low (``ss_n40C_1v62_rc_low``). C is the capacitor the
switch charges, its pieces taken at the kit's low MIM corner (1.78 fF/um^2,
0.055 um edge growth) with the plate fringe and routing as built. R_on comes
from the ``tgate_ron`` bench of the crossings configuration, which passes 1 mV
through each gate fully on at 0.3 to 1.1 V. The figures of two reference gates
are typed into ``design/target.toml`` with the run that made them, and the
synthesis scales them by width. It never sizes a gate below its reference,
because a narrow channel loses more than its width. Each node has a range and a
list of allowed gates, and the gate with the smaller gate area that meets the
budget is taken. The synthesis prints the check for every switch and exits with
an error on a miss.

======== ============= ===================================== =============
Node     Range         Why                                   Gates allowed
======== ============= ===================================== =============
out1     0.3 to 1.1 V  the budget's range; the overvoltage   standard, lvt
                       channel's OA1 sits at 0.7 to 1.1 V
out2     0.3 to 1.1 V  the budget's range                    standard, lvt
vin      0.3 to 0.72 V tap of a rail up to 1.32 V (notch     standard, lvt
                       bench at 1.25 V with its ripple peak)
vref     0.6 V         vref                                  standard
sum1,    0.6 V         held at vref by the op-amp            standard
sum2
======== ============= ===================================== =============

The standard gate is ``tgate`` (nfet_01v8 and pfet_01v8, 0.15 um). The
low-threshold gate is ``tgate_lvt`` in the same file, with nfet_01v8_lvt at
0.15 um and pfet_01v8_lvt at 0.35 um, the shortest the kit models. At the
crossing the standard 0.6/1.2 um gate reads 11.1 kOhm at 0.6 V and 1.54 MOhm at
0.85 V, and the low-threshold 1.5/3.0 um gate reads 1.5 kOhm and 10.4 kOhm.

The synthesis gives this network (run of ``make design`` on the committed
target):

================= ==== ========== ========= ======== ========== ======== ========
Switch            Node Gate       wn/wp um  Worst at R_on       C        R_on x C
================= ==== ========== ========= ======== ========== ======== ========
xsw_fa_bot_out2   out2 tgate_lvt  1.50/3.00 0.850 V  10.38 kOhm 183.3 fF 1.90 ns
xsw_fa_bot_out1   out1 tgate_lvt  1.50/3.00 0.850 V  10.38 kOhm 183.3 fF 1.90 ns
xsw_c_bot_out2    out2 tgate_lvt  1.50/3.00 0.850 V  10.38 kOhm 183.3 fF 1.90 ns
xsw_c_bot_vref    vref tgate      0.65/1.30 0.600 V  10.23 kOhm 183.3 fF 1.87 ns
xsw_g_bot_vin     vin  tgate_lvt  2.05/4.10 0.720 V  2.70 kOhm  733.2 fF 1.98 ns
xsw_g_bot_vref    vref tgate      2.45/4.90 0.600 V  2.71 kOhm  733.2 fF 1.99 ns
xsw_fa_top_sum2,  sum2 tgate      0.65/1.30 0.600 V  10.23 kOhm 183.3 fF 1.87 ns
xsw_fa_top_vref   vref
xsw_c_top_sum1,   sum1 tgate      0.65/1.30 0.600 V  10.23 kOhm 183.3 fF 1.87 ns
xsw_c_top_vref    vref
xsw_g_top_sum1,   sum1 tgate      2.45/4.90 0.600 V  2.71 kOhm  733.2 fF 1.99 ns
xsw_g_top_vref    vref
================= ==== ========== ========= ======== ========== ======== ========

Before, every switch was sized from one R_on at 0.6 V: 0.6/1.2 um on FA and C
and 2.3/4.6 um on G, all standard. The same bench checks the drawn sizes on a
5 mV step. The low-threshold 1.5/3.0 um gate peaks at 10.49 kOhm at 0.84 V,
1% above the table's 25 mV points, which is 1.92 ns. The standard gates measure
9.58 kOhm (0.65/1.30 um, 1.76 ns) and the low-threshold input gate 2.48 kOhm
at 0.72 V (1.82 ns), both below the table's scaling, because each table is
made at its family's narrowest gate and a wider gate loses less to the narrow
channel.

The drawn core places each gate as a cell of its own. A low-threshold cell has
one lvtn box over both devices, at least 0.18 um around each channel, because
two boxes would sit closer than lvtn.2 allows. The core grows from 185.1 x 142.1
to 185.3 x 142.2 um (26,354 um^2).

Results
~~~~~~~

Settling and the notch were run on commit c1c093d (``signoff sim
signoff/nag_droop.toml settling`` and ``notch``, core extracted after ``make
pex``; ``signoff sim signoff/biquad_core.toml core``; the crossings on the
schematic with ``signoff sim benches/crossings.toml settling``). The figures before are those of the README and of Crossings of
the ranges, above.

============================ =========== ========== ==========
Figure                       Corner      Before     Now
============================ =========== ========== ==========
OA1 settling, extracted      tt          27.5 ns    26.7 ns
                             ss          36.2 ns    35.4 ns
                             ff          20.1 ns    19.5 ns
OA2 settling, extracted      tt          32.1 ns    31.4 ns
                             ss          37.4 ns    32.9 ns
                             ff          31.8 ns    31.9 ns
OA1, OA2 at ff, 1.62 V       ff          25.2, 31.0 23.6, 30.3
OA1 settling, schematic      ss RC low   29.4 ns    27.7 ns
                             ff RC high  30.9 ns    31.2 ns
OA2 settling, schematic      ss RC low   45.4 ns    31.0 ns
                             ff RC high  32.9 ns    33.0 ns
Notch at 1 MHz, extracted    tt          44.7 dB    45.9 dB
                             ss          36.1 dB    40.7 dB
                             ff          44.4 dB    45.0 dB
Core notch, extracted core   tt          44.1 dB    45.2 dB
                             ss          34.5 dB    39.4 dB
Trip point, extracted        tt          1.09928 V  1.09882 V
============================ =========== ========== ==========

Every figure keeps its margin, and no settling time loses more than 0.3 ns
(OA1 at the fast crossing). The notch at ss now meets its 40 dB stretch goal
(40.7 dB), which it missed at 36.1 dB. Most of that gain comes from the input
gate. With the standard input gate (first cut, below) the notch at ss was
37.3 dB, because the notch bench holds the rail at 1.25 V, where that gate
charged G with 3.2 ns.

DRC finds no error in the kit's KLayout deck or in Magic's full rules, and LVS
matches 63 devices and 17 ports (``signoff run signoff/biquad_core.toml --only
drc,lvs``). The net phase coupling of the extracted core is unchanged to
0.002 fF (sum1 -0.056 fF and sum2 -0.023 fF to p1e minus p1eb, 0.000 fF to
every late phase), against the 1 fF budget.

Cost on the summing nodes
~~~~~~~~~~~~~~~~~~~~~~~~~

The low-threshold gates are all bottom-plate switches on the late phases. They
open after the top-plate switches on the early phases have isolated the
summing nodes, so their channel charge and gate overlap land on driven nodes,
and the extracted coupling from p1 and p2 to sum1 and sum2 is 0.000 fF. The
summing nodes see only the standard top-plate gates, which grow by 0.05 um of
nfet width on sum2 and 0.20 um on sum1. Their net overlap (0.245 fF/um of nfet
against 0.0525 fF/um of twice as much pfet) rises by 0.03 fF on sum1, and their
channel charge at 0.6 V by about 0.08 fC a period, together about 0.07 fF of
phase coupling or 0.4 mV of trip point at 6 mV per fF. The threshold bench at
tt (``signoff sim signoff/nag_droop.toml threshold --samples 0``, extracted)
reads 1.09882 V against 1.09928 V before, 0.46 mV lower.

The phase lines carry more gate. The bottom-plate gates add about 21 fF to
p1b, 8 fF to p2b and 2 fF each to p1 and p2, mostly the 0.35 um pfet_01v8_lvt
channels. The clocks bench loads each phase with 0.5 pF, and the settling and
notch runs above take the real load from the clock generator.

Leakage onto sum1 and sum2 at ff_125C_1v98 was simulated with every switch on
the node open (``signoff sim benches/crossings.toml leakage --corner
ff_125C_1v98``). The op-amp holds the node at vref, the top plates sit at vref
and the clear switch sees its op-amp output at 0.3 to 1.1 V. The nodes take
28.0 pA (sum1, C and G top-plate gates and the clear switch) and 15.6 pA
(sum2), nearly all junction current, within 0.1 pA over the output range, so
the clear switches add no channel leakage across their open gates. Over the
100 ns that the integrators hold, this moves out1 by 4.9 uV (D, 568 fF) and
out2 by 4.8 uV (B, 328 fF), about 1% of the 0.1% settling band of a 0.4 V
step. At DC only sum1's current moves V3, as an input error of I T / G =
3.5 uV at the tap, or 6.4 uV at the rail, against the 18 mV from the nominal
trip point to either limit of its own row. The same gates as 1.5/3.0 um
low-threshold ones leak 30 to 31 pA at out voltages of 1.1 and 0.3 V, because
with both terminals above 0.3 V and below 1.1 V each device is held off with a
reverse gate bias. Leakage is therefore no reason to keep the standard gate on
the summing nodes. The standard gate stays there because it is the smaller one
at vref, and its injected charge is the one characterised.

Design failures met on the way
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Gate length named ``ln``
   The first ``tgate_lvt`` named its lengths ``ln`` and ``lp``, and ngspice
   failed with undefined parameters inside the kit's subcircuit, because
   ``ln`` is its natural logarithm. The parameters are ``lengthn`` and
   ``lengthp``.

Library brings in one subcircuit
   A cell library gives a run only the subcircuit named after the cell, so
   ``tgate_lvt`` was unknown in every schematic run of the core. The generated
   network includes ``tgate.spice`` itself. The extracted core needs no
   subcircuit, and the LVS schematic concatenates the whole file.

Width scaling from a wide device
   A first table per micron, from 4 um devices, put the 0.6/1.2 um standard
   gate at 6.1 kOhm at 0.6 V, against 11.1 kOhm measured. Each gate family's
   table is therefore taken at the narrowest width the network uses, and no
   gate is sized below it.

Vref-side and summing-node gates at the crossing
   With R_on measured at the crossing, the 0.6/1.2 um gates on FA and C read
   2.03 ns at 0.6 V with C at cap low and its fringe. The check sizes them to
   0.65/1.30 um (1.87 ns), and G's gates from 2.3/4.6 to 2.45/4.90 um.

Input gate at the normal rail
   With the input checked at 0.6 V only, as before, the standard 2.45/4.90 um
   input gate met the budget there (1.21 ns measured) but reached 2.21 ns at
   the tap of a 1.2 V rail (0.655 V) and 3.18 ns at 1.25 V, where the notch is
   measured. Its range now runs to 0.72 V, and the check takes a 2.05/4.10 um
   low-threshold gate (1.82 ns measured at 0.72 V). The first cut with the
   standard input gate (commit 8a196a0) gave, extracted, OA1 settling of
   26.8, 35.6 and 19.5 ns and OA2 of 31.4, 32.8 and 31.9 ns at tt, ss and
   ff, the notch 45.5 and 37.3 dB at tt and ss, the core notch 45.1 and
   35.8 dB, and 28.0 and 31.0 ns at the slow crossing on the schematic.

High-Q trial target
   The high-Q trial target of the synthesis tests has a 26-unit A, which no
   gate of at most 4 um switches within 2 ns. The synthesis now exits with
   the switch check missed there, and its tests expect that.

Bias supply detector
--------------------

``bias_ok`` is high only when the beta multiplier has settled and vdd is above
the supply detector's trip. The bias core takes the longer channels of the
first supply sensitivity attempt (above), so its current at 1.62 V is within 3%
of its value at 1.98 V at every corner, and xrs is 31.8 um long to hold ib1 and
ib2 at their earlier values. The detector compares 0.4626 of vdd, from a
res_high_po divider, on the gate of xmdn against the current of xmdp, a half
copy of xmp2. xmdn is drawn as xmn1 and carries half of its current, so det
rises when the divider's tap falls under Vth plus 0.71 of xmn1's overdrive. A
NOR of det and the delayed ready flag drives ``bias_ok``, so a low supply
clears it at once while the ready flag still waits out the start-up overshoot.
There is no hysteresis, because with a falling trip of up to 1.60 V the rising
trip must stay under 1.62 V, which leaves no room for a useful amount. A
24 x 24 um MIM capacitor across the upper leg makes the tap follow a fast dip
by more than the divider's share, which trips the detector before the bias
leaves its band.

Choice of the reference
~~~~~~~~~~~~~~~~~~~~~~~

The candidate of the review variant put xmdn at half of xmn1's size, so its
reference was xmn1's gate voltage, Vth plus the whole overdrive. The overdrive
of a constant-gm bias scales with one over the mobility and the resistor, so it
rises with temperature and falls with the resistor corner, while Vth falls with
temperature. With the whole overdrive the rise wins at 125 C, and the ff trip
sat 90 mV above ss. Giving xmdn xmn1's width at half the current weights the
overdrive by 0.71, which cancels the temperature slope at the sign-off corners.
The divider was then set to centre the trip in 1.45 to 1.60 V and shifted 15 mV
lower (0.4578 to 0.4626), because a low resistor corner with slow transistors
raises the trip towards 1.62 V.

Every figure below is from the schematic (bias and both op-amps, no layout)
with ``signoff sim signoff/nag_droop.toml BENCH --corner NAME --schematic``, in
the commit that adds this section, on top of commit cb990f1. The trip comes
from the ``supply_trip`` bench, and the crossings from
``benches/crossings.toml`` with the same benches added.

======================================== ========= ========= ========= ============= =============
Attempt (nominal trip)                   tt        ss        ff        ss, R low     ff, R high
======================================== ========= ========= ========= ============= =============
candidate, xmdn 4/4 um, tap 0.520        1.4702 V  1.4683 V  1.5580 V  1.5508 V      1.3907 V
xmdn 8/4 um, tap 0.520                   1.3252 V  1.3588 V  1.3356 V  1.4182 V      1.2245 V
xmdn 16/4 um, tap 0.520                  1.2257 V  1.2834 V  1.1775 V  1.3308 V      1.1018 V
xmdn 8/4 um, tap 0.4578                  1.5056 V  1.5431 V  1.5222 V  1.6107 V      1.3925 V
xmdn 8/4 um, tap 0.4626 (adopted)        1.4910 V  1.5283 V  1.5071 V  1.5948 V      1.3794 V
xmdn 7/4 um, tap 0.4626                  1.5162 V  1.5470 V  1.5457 V                1.4094 V
xmdn 6/4 um, tap 0.4626                  1.5497 V  1.5732 V  1.5953 V                1.4469 V
======================================== ========= ========= ========= ============= =============

The two narrower devices were tried to narrow the spread between the resistor
crossings. With the tap scaled so that ss with the resistors low sits at the
same trip, xmdn 6/4 um would raise the trip at ff with the resistors high by
about 27 mV only, still under 1.45 V, while ff would move to 2.9% above tt, so
8/4 um was kept. The empty cells had no trip, because ``bias_ok`` was already
low at 1.62 V there.

The candidate's trip against temperature shows where the spread came from
(``--at temp``). At ss it stays within 9 mV from -40 to 125 C, at tt it rises
by 31 mV, and at ff by 81 mV (1.4766, 1.4990 and 1.5580 V at -40, 27 and 125
C).

Trip over mismatch
~~~~~~~~~~~~~~~~~~

The ``supply_trip`` row runs 20 fixed-seed samples at each of the three
corners, because a row with samples and no corners runs them at typical only.
The sigma is the sample standard deviation.

=========== ========= ========= ======== ======================= ===================
Corner      Nominal   Mean      Sigma    Mean +- 3 sigma         Least to greatest
=========== ========= ========= ======== ======================= ===================
tt 1.8 V    1.4910 V  1.4902 V  6.68 mV  1.4702 to 1.5102 V      1.4775 to 1.4994 V
ss 1.62 V   1.5283 V  1.5277 V  6.86 mV  1.5071 to 1.5483 V      1.5141 to 1.5368 V
ff 1.98 V   1.5071 V  1.5059 V  6.86 mV  1.4853 to 1.5265 V      1.4944 to 1.5168 V
=========== ========= ========= ======== ======================= ===================

Every sample lies in 1.45 to 1.60 V, with 27.5 mV to spare at tt and 63 mV at
ss. The candidate gave a sigma of 6.3 to 6.9 mV over the same seeds, so the
wider xmdn does not add to the mismatch. In every sample ``bias_ok`` was high
at 1.62 V (``ok_share`` of 1.000 at 1.62 V). The tap of 0.4578 gave the same
sigma (6.8 to 7.0 mV) with either capacitor.

Start-up and the dip
~~~~~~~~~~~~~~~~~~~~

================================= ============ ============ ============
Figure                            tt 27 C      ss -40 C     ff 125 C
                                  1.80 V       1.62 V       1.98 V
================================= ============ ============ ============
ib1 (``startup``)                 12.71 uA     8.211 uA     21.78 uA
ib1 change against the old bias   -0.4%        +0.1%        +0.3%
bias supply current, own          49.0 uA      35.2 uA      74.5 uA
``bias_startup`` (locked)         0 us         0 us         0 us
bias_ok rise on the 10 us ramp    9.85 us      11.66 us     8.76 us
``startup_stress.ready_us``       0.481 us     0.447 us     0.479 us
``startup_stress.ok_outside_us``  0 us         0 us         0 us
bias_ok rise, 1 ms ramp           1.500 V      1.540 V      1.514 V
bias at that rise                 96.8%        98.9%        95.8%
bias_ok fall ahead of the band    10.4 ns      8.3 ns       21.4 ns
================================= ============ ============ ============

The ``supply_trip`` bench also prints ``bias_error_pct``, the bias current
where ``bias_ok`` falls against its value at the corner's supply, judged by the
own row ``supply_trip_bias`` (at most 5%) over the same 60 samples. It reads
3.15 to 3.47% at tt, 1.21 to 1.58% at ss and 4.19 to 4.51% at ff (nominal 3.28,
1.35 and 4.30%). At ff the bias at 1.50 V is 4.3% under its value at 1.98 V, so
that corner has 0.5% to spare.

The row on the fall ahead of the band is the time from ``bias_ok`` falling
through half of vdd to the bias leaving its 5% band in the dip to 1.0 V, at the
bench's 2 ns step. A finer run at ff (0.5 ns step) put it at 9 ns with the 16 x
16 um capacitor and 14 ns with the 24 x 24 um one, which is why the capacitor
was enlarged. The bias supply current excludes ib1 and ib2, and its divider
draws about 20 uA at 1.98 V.

At the passives crossings, run once without mismatch, the trip is 1.5948 V at
ss with the resistors low, 1.5071 V at ff and 1.62 V, and 1.3794 V at ff with
the resistors high, where the bias has fallen 5.15% by the trip. The locked
start-up row reads 0 us at all three, ``ready_us`` is 0.396, 0.430 and 0.585 us
and ``ok_outside_us`` 0 us. The trip at ff with the resistors high lies under
1.45 V, and at ss with the resistors low it lies 25 mV under 1.62 V, so about
3.7 sigma of mismatch separate a sample there from holding ``bias_ok`` low in
the supply range. The reference still follows the resistor corner through the
overdrive, which moves the trip by +4.4% (ss) and -8.5% (ff) against the
sign-off corners. A reference that does not depend on the resistor, such as a
PTAT and CTAT mix with a bipolar device, would remove it.

The ``supply_trip`` bench starts the bias at the corner's supply, steps it to
1.65 V, and ramps it down at 50 mV/us to 1.3 V (15 us). It prints ``trip_v``,
the supply at which ``bias_ok`` falls through half of vdd, and forces it to 0
when ``bias_ok`` is not high at 1.62 V, so a detector that trips above the
range fails the row. One run takes 1.3 s of CPU, including signoff's own work,
so the 60 runs of a sign-off cost about 80 s.

Whole monitor with the detector
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The state machine of this revision is unchanged, and the whole-monitor benches
ran with the extracted core (``signoff sim signoff/nag_droop.toml BENCH
--corner NAME --samples 0``). The ``monitor`` bench works at tt, ss and ff
(``works`` 1, ``hold_clocks`` 64), because its 10 us ramp ends before the rail
rises. The ``threshold`` bench reads 1.0988 V at tt and 1.0943 V at ff, but at
ss reset_n never rises, so the bench finds no falling edge after 9 us. Its
supply ramps in 1 us and the rail steps from 1.2 to 1.12 V at 8.5 us, between
the trip and the release thresholds, so the 64 clocks must have been counted
by then.

The delayed ready flag moves ``bias_ok`` by 1.0 to 2.3 us on a 1 us ramp. The
table is from a bias-level deck with the old and the new bias side by side,
each with its two op-amp loads.

============================== ========= ========= =========
Figure, 1 us ramp              tt        ss        ff
============================== ========= ========= =========
bias within 5%, old            0.86 us   0.88 us   0.87 us
bias within 5%, new            0.95 us   1.13 us   0.96 us
bias_ok rise, old              0.57 us   0.72 us   0.45 us
bias_ok rise, new              1.93 us   3.06 us   1.49 us
============================== ========= ========= =========

The old flag rose before the bias was within its band, which is what the
start-up stress rows now forbid. Even a flag that rose as the bias entered its
band would be 0.41 us later than the old one at ss, which would use nearly all
of the 0.45 us of slack in the threshold schedule. The flag rises 1.93 us after
the bias enters its band at ss and 0.53 us after at ff, because the ready node
charges through a long pull-up whose current follows the process, temperature
and supply. It cannot simply be made faster, because the 100 ns ramp at ff
leaves only 0.24 us between the bias entering its band and ``bias_ok`` rising.
A weaker start-up device (xmss 0.42/4 um instead of 1/1 um) was tried to cut
the start-up overshoot (5 times the final current at ss 50 ns after the 100 ns
ramp), but the bias then entered its band after 0.59 us (ss) and 0.43 us (ff)
against 0.45 and 0.48 us, so it was not kept. The threshold bench's schedule,
and that of any bench that ramps vdd in 1 us, must therefore move by about 2.5
us with this bias.

Release after a dip
~~~~~~~~~~~~~~~~~~~

The ready timer above was restarted by the detector in every dip, so after a
dip ``bias_ok`` waited out the whole timer again. In the ``dip`` bench at ss
reset_n rose 8.65 us after vdd came back through 1.62 V, over the 8 us that
the release may take, and on a 1 us ramp the flag rose 3.06 us into the run,
so every whole-monitor bench had to wait for it. The timer now starts only
from the start-up sense node, with a 15 x 15 um capacitor (12 x 12 um let
``bias_ok`` rise 0.09 us before the bias was in its band on the 100 ns ramp at
ff). A dip is covered by the detector alone, through a delay of its own on its
release: detb falls at once when det rises and recharges through a 0.42/20 um
pull-up into an 11 x 11 um capacitor. det still acts on ``bias_ok`` directly,
so the flag falls as fast as before. The first cut drove the delay stage's
gates from det itself, and their 70 fF slowed det so that ``bias_ok`` fell 3
to 9 ns after vdd passed 1.45 V on the 100 ns edge (8 to 20 ns of unsafe time
in the ``dip`` bench), against 4 to 11 ns ahead of it before. Two minimum
inverters now buffer det, and the flag falls 5.0, 7.5 and 11.7 ns ahead of
vdd passing 1.45 V at ss, tt and ff.

Every figure in the table is from the schematic bias with its two op-amp
loads, except the release, which is from the whole monitor (``dip``, extracted
core).

=================================================== ========= ========= =========
Figure                                              tt        ss        ff
=================================================== ========= ========= =========
``startup_stress.ready_us``                         0.477 us  0.461 us  0.468 us
``startup_stress.ok_outside_us``                    0 us      0 us      0 us
bias within 5% after the dip (``dip_ready_us``)     0 us      0 us      0.222 us
``bias_ok`` rise on a 1 us ramp                     1.60 us   2.34 us   1.28 us
``bias_ok`` rise on a 100 ns ramp                   0.89 us   1.61 us   0.60 us
=================================================== ========= ========= =========

The whole-monitor benches now ramp vdd in 100 ns, so reset_n is released by
8.3 us at ss as well, and their schedules stay as they were.

Clock generator with fewer stages
---------------------------------

The clock generator sets most of the timepoints of every whole-monitor run,
because its stages switch one after another after each clock edge. It was
redrawn with one NOR of the cross-coupled loop per phase, and every output is
taken from that NOR through at most one more gate and a two-stage driver.

============ =============================================== ================================================
Node         Gate                                            Function
============ =============================================== ================================================
s1, s2       NOR of f2 and inverted clk, NOR of f1 and clk   the non-overlap loop
p1e, p1eb    driver on s1                                    early phase and its complement
l1           NOR of s1 and p1e                               late phase, low while on, rises after p1e falls
p1, p1b      driver on l1                                    late phase and its complement
f1           inverter with a 2.5 um nfet on p1b, MIM load    non-overlap delay into the other NOR
fire         inverter on p1                                  comparator clock
============ =============================================== ================================================

Phase 2 is built the same way. Each driver is an inverter beside an always-on
transmission gate, followed by two 3/6 um inverters, so the true and
complement outputs leave together. The late phase cannot fall before its early
phase, so the lead is positive at every corner by construction, and the weaker
pull-up of the late NOR (1.68 um against 3.36 um in the loop) sets its size.
The non-overlap comes from one stage, the long nfet discharging the MIM
capacitor (3.5 um square) once the late complement has risen. The generator
holds 56 MOS devices and two MIM capacitors against 128 MOS devices before,
and about 12 stages switch in sequence after each edge against about 25. The
whole monitor falls from 222 to 150 MOS devices (extracted core with joined
fingers).

The ``clocks`` testbench (``benches/crossings.toml``) loads each phase line
with 150 fF, the upper end of the switch gates and routing of the core, and
fire with 50 fF. It first runs 21 periods with the whole monitor's step and
tolerances (1 ns, ``reltol=1e-3``, gear), so the timepoints are those the
monitor pays, and ``benches/clock_cost.py`` divides ngspice's ``rusage``
statistics by the periods. It then reruns four periods with a 20 ps step for
the timing figures, because the 1 ns step moves the crossings by up to 50 ps.
The CPU per period is ngspice's own transient time. It varies by up to a
factor of two with the load of the machine, so compare timepoints first.

The table gives the ``clocks`` figures on the schematic, before (the generator
of commit cb990f1 on this testbench) and after (commit 8da1274).

====================== ========== ========== ========== ========== ========== ==========
Figure                 tt before  tt after   ss before  ss after   ff before  ff after
====================== ========== ========== ========== ========== ========== ==========
non-overlap            2.35 ns    2.34 ns    3.24 ns    3.56 ns    2.03 ns    1.88 ns
shorter late phase     47.5 ns    47.6 ns    46.5 ns    46.2 ns    47.9 ns    48.0 ns
shorter early phase    46.0 ns    47.2 ns    44.2 ns    45.6 ns    46.6 ns    47.7 ns
early-phase lead, min  1.56 ns    0.47 ns    2.32 ns    0.73 ns    1.28 ns    0.36 ns
early-phase lead, max  1.63 ns    0.48 ns    2.43 ns    0.74 ns    1.33 ns    0.36 ns
complement skew        0.009 ns   0.006 ns   0.017 ns   0.042 ns   0.011 ns   0.019 ns
edge, 10 to 90%        0.16 ns    0.33 ns    0.23 ns    0.47 ns    0.14 ns    0.29 ns
fire after p1 falls    0.47 ns    0.25 ns    0.54 ns    0.40 ns    0.44 ns    0.19 ns
fire high              52.7 ns    52.4 ns    53.8 ns    53.5 ns    52.3 ns    52.0 ns
supply current         36 uA      30 uA      32 uA      26 uA      56 uA      40 uA
accepted timepoints    319        231        312        230        310        215
rejected timepoints    114        63         109        72         103        53
CPU per period         379 ms     201 ms     436 ms     200 ms     436 ms     132 ms
====================== ========== ========== ========== ========== ========== ==========

Timepoints and CPU are per 100 ns period. At the crossings of
``benches/crossings.toml`` the new generator gives:

====================== ==================== ==================== ====================
Figure                 ss -40 C 1.62 V,     ff 125 C 1.62 V      ff 125 C 1.98 V,
                       RC low                                    RC high
====================== ==================== ==================== ====================
non-overlap            2.97 ns (3.24)       2.41 ns (2.79)       2.26 ns (2.03)
shorter late phase     46.8 ns (46.5)       47.4 ns (47.1)       47.6 ns (47.9)
shorter early phase    46.2 ns (44.2)       47.0 ns (45.3)       47.3 ns (46.6)
early-phase lead, min  0.73 ns (2.32)       0.48 ns (1.82)       0.36 ns (1.28)
complement skew        0.042 ns (0.017)     0.016 ns (0.009)     0.019 ns (0.011)
edge, 10 to 90%        0.47 ns (0.23)       0.34 ns (0.17)       0.31 ns (0.14)
fire after p1 falls    0.40 ns (0.54)       0.25 ns (0.58)       0.19 ns (0.44)
timepoints per period  300 (421)            277 (385)            266 (414)
====================== ==================== ==================== ====================

The figures in parentheses are the generator of cb990f1. Every budget of the
generator holds at every corner: non-overlap at least 1.5 ns at ff_125C_1v98,
phases at least 44 ns at ss_n40C_1v62, a positive lead, fire within 2 ns of
p1 and a supply current far below 0.3 mA. The edges are twice as slow as
before, because the old output stages (6/12 um) were sized for 0.5 pF.

The whole monitor was run with ``signoff sim signoff/nag_droop.toml`` on the
extracted core, before on commit cb990f1 and after on commit 8da1274. The core
rows come from ``signoff sim signoff/biquad_core.toml core``.

================================ ========== ========== ========== ==========
Figure                           tt before  tt after   ss before  ss after
================================ ========== ========== ========== ==========
droop latency                    0.6441 us  0.6442 us  0.7442 us  0.7442 us
notch at 1 MHz                   44.7 dB    52.2 dB    36.1 dB    39.0 dB
OA1 settling                     27.5 ns    27.7 ns    36.2 ns    37.5 ns
OA2 settling                     32.1 ns    33.8 ns    37.4 ns    38.6 ns
OA1 settling at 1.62 V           31.9 ns    32.3 ns
OA2 settling at 1.62 V           37.7 ns    38.9 ns
droop timepoints (12 us)         68,944     41,316     71,457     43,699
droop user CPU                   184 s      110 s      214 s      103 s
droop, both side by side         240 s      105 s
notch timepoints (23.5 us)       138,188    82,671     143,391    87,463
notch user CPU                   386 s      195 s      507 s      210 s
core notch (``core``)            44.1 dB    51.0 dB    34.5 dB    37.5 dB
core user CPU (17.5 us)          164 s      84 s       181 s      69 s
================================ ========== ========== ========== ==========

User CPU is ``/usr/bin/time`` of the whole ``signoff sim`` command, one run a
core. Runs at different times saw different loads from other jobs, so the droop
bench at tt was also run before and after side by side: 240 s against 105 s,
or 20.0 against 8.8 s per simulated us (0.44). The timepoints fall to 0.60 and
the device count to 0.68 of before. The shorter lead deepens the notch by 7.5
dB at tt and 3.0 dB at ss, which agrees with the timing on the delay-free path
found under Notch depth at ss, above.

Attempts
   The first cut had a 2 um nfet with a 20 fF wire load as the non-overlap
   delay and the late NOR's pull-up as wide as the loop's. It gave 1.46 ns of
   non-overlap at ff_125C_1v98 and a lead of 0.54 ns at ss. A 2.5 um nfet and
   a pull-up of 1.68 um gave 1.72 ns and 0.73 ns. The delay capacitor was
   then drawn as a MIM capacitor instead of a wire load. A 3 um square gave
   1.61 ns at ff, a 4 um square 2.17 ns at ff with the early phases at 45.0 ns
   at ss, and 3.5 um was kept (1.88 ns, 45.6 ns). Output stages of 4/8 um
   gave 0.26 ns edges at tt but 8% more timepoints, so 3/6 um was kept.
   Driving the complement straight from the driver's input with one inverter
   less, without the transmission gate, saved 8 devices but gave 0.11 ns of
   skew and 0.70 ns edges at ss, so the transmission gate stays.

Settling figure against the lead
   The settling rows read 0.2 to 1.7 ns longer (OA2 33.8 against 32.1 ns at
   tt, 38.6 against 37.4 ns at ss), although the op-amps settle no later
   before the sample. The figure runs from the fall of the previous late
   phase to the last entry into the 0.1% band around a straight line through
   the end of the phase (``benches/opamp_measure.py``). With the shorter lead
   the previous late phase falls 1.5 to 2.2 ns earlier against the clock, so
   the window from that edge to the end of the phase is 1.3 ns (tt) to 1.9
   ns (ss) longer, and the entry stays tied to the end of the window. OA2
   enters the band 15.9 ns before the end of phase 1 at tt (16.3 ns before),
   11.0 ns at ss (10.3 ns) and 10.8 ns at tt and 1.62 V (10.3 ns). Variants
   that started phase 1 0.37 ns later (4 um MIM), fired the comparator 0.5 ns
   later, or drove the phases from 6/12 um stages moved the entry by 0.1 ns
   or less against the end of the phase, and a lead 0.51 ns longer shortened
   the figure by 0.55 ns. Keeping the figure within 1 ns of before would need
   a lead of about 1.1 ns at tt (about 1.8 ns at ss with this lead path),
   which gives back much of the notch. A late NOR with a 0.42 um pull-up gave
   leads of 1.08, 1.93 and 0.74 ns at tt, ss and ff, OA2 at 33.3 ns (tt),
   38.4 ns (tt, 1.62 V) and 37.8 ns (ss), and a notch of 37.5 dB at ss
   against 39.0 dB. Its slow late edge also gave 0.30 ns of complement skew
   at ss, so it was not kept. The settling rows still hold with 1.1 ns (OA2
   at tt and 1.62 V) and 1.4 ns (OA2 at ss) to spare.

OA2 settling at ss_n40C_1v62_rc_low
   ``signoff sim benches/crossings.toml settling`` at ss_n40C_1v62_rc_low
   reads OA2 at 47.2 ns after (commit 8da1274) against 31.8 ns before, over
   the 40 ns row. The failure is the one recorded under Crossings of the
   ranges, above, which the switches at the op-amp outputs cause. Both
   generators give two phase-1 steps of nearly equal size, at 0.75 and 0.85
   us. Before, the step at 0.85 us was 2% larger and was judged (31.8 ns),
   while the one at 0.75 us settled in 45.4 ns. After, the step at 0.75 us is
   the larger and settles in 47.2 ns, which is the 45.4 ns of before plus the
   longer window of the shorter lead. The switch repair, not the generator,
   must clear it.

Reset synchroniser
------------------

por_n and ``bias_ok`` have no relation to clk, and both used to reach the
counter's flip-flops directly. Either one low now clears a two-flip-flop
synchroniser at once, and the synchroniser's output is the asynchronous clear
of the counter and of ``hold``. reset_n therefore falls as soon as either
input falls, and the counter starts two rising edges after both are high
again. A release that lands on a clock edge can only move the release of
reset_n by one period, never split the count. The ``hold_clocks`` figure of the
``monitor`` bench counts the edges after the last release of the rail, so it
still reads 64.

The reference model of the ``logic`` bench counts the two synchroniser edges
before the clean edges, and the bench releases por_n and ``bias_ok`` in turn
5, 1 and 0.1 ns before and after a rising edge and pulses ``bias_ok`` low for
20 ns inside a period. It makes 104,606 checks with no failure, and the reset
test has no unknown output. The planted fault that releases at the 65th edge
is still caught (516 failures). The old RTL without the synchroniser fails the
new bench (627 failures).

The flow still declares the paths from the por_n and ``bias_ok`` ports as
false, because they end at the synchroniser's clear pins. The synchroniser's
output to the counter is a timed path, which OpenSTA checks as recovery and
removal. The routed block (``make flow``) has 22 endpoints and these figures,
with a 5% derate:

=============================== ============= =============
Check                           ss 100 C 1.60 V ff -40 C 1.95 V
=============================== ============= =============
recovery, synchroniser to hold  96.74 ns      98.67 ns
removal, synchroniser to count  1.83 ns       0.53 ns
setup, worst                    42.59 ns      44.09 ns
hold, worst                     1.42 ns       0.28 ns
=============================== ============= =============

Supply dip bench
----------------

The ``dip`` bench runs the whole monitor through three supply events after a
release at 1.20 V. vdd dips to 1.0 V for 5 us with 100 ns edges at 9 us with
the rail at 1.20 V, dips again at 23 us with the rail falling to 1.05 V 1 us
into the dip and staying there, and from 29 us ramps from the corner's supply
down to 1.0 V and back over 20 us. The clock and por_n swing to the supply of
the moment, as they would from gates of the chip's own domain, so every bench
now drives clk from the supply through its 100 Ohm source. ``unsafe_us`` is the
time from 8.8 us in which reset_n is above half of the supply of the moment
while vdd is under 1.45 V or the rail has been under 1.10 V for over 1.5 us.
``release_us`` is the time from vdd rising back through 1.62 V after the first
dip (10 mV under the corner's supply at ss) to reset_n rising. The bench is
49.5 us long and runs at tt and ss.

Note that the state machine's input bridge has a fixed threshold at half of
the corner's supply, so below a supply of about 0.9 V at tt the simulated
logic would read a high ``bias_ok`` or ``below`` as low. The bench stays at
1.0 V and above.

Threshold bench
---------------

Each threshold sample powers up, waits for the release and then ramps, so the
waiting is most of a run. The supply now ramps in 100 ns and por_n is released
at 1 us, and the rail follows each sample's own release instead of a fixed
schedule. A capacitor in the bench integrates the time that reset_n has been
high. From 0.2 us after the release the rail steps to 1.155 V, falls at 30
mV/us to 1.12 V and then at 3 mV/us. At tt the release comes at 7.55 us and the
run ends at about 16.1 us, as long as before, so the threshold bench gains only
from the cheaper clock generator. The 9 us of the old schedule had no margin
left once the bias flag waits for the bias to settle.

The first cut stepped the rail straight to 1.116 V and ramped from 0.5 us
after the release. The filter rings by about 10% of a step (Q = 0.85), so the
84 mV step showed the comparator a rail 5.6 mV under the real one for a
moment, and sample 7 at tt tripped 1.1 us after the step at 1.1136 V (clean
clone CI of commit 4514463). A model of the anti-alias RC and the synthesised
H(z) was stepped over candidate profiles, and the adopted one keeps the
filtered rail within 0.1 mV of the steady ramp from 1.1165 V down. Sample 7
then reads 1.1121 V, 4.1 us after its release in the clean part of the ramp.

A ramp reads the trip point late by the slope times the monitor's delay to a
slow ramp, which is the filter's group delay, the anti-alias RC and the wait
for the next comparator edge. The runs of the same bench at tt with the ramp
started at 1.116 V read 1.0997, 1.0993, 1.0987 and 1.0977 V at 1, 2, 3 and 5
mV/us (working copy of commit b6e5c16), about 0.50 mV for each mV/us, so the
delay is about 0.5 us. With the present design the 1 mV/us reference reads
1.0996 V and the 3 mV/us bench 1.0986 V (working copy of commit 8618e73, ramp
started at 1.116 V). The
bench therefore still reads 1.0 mV under the slow reference, as the bench
before it did. A slope within 0.3 mV of the reference would have to be at
most about 1.6 mV/us, which lengthens every sample by about 4 us, so the
3 mV/us ramp is kept and the difference is listed in ``signoff/pending``. The
offset is the same for every sample, so it moves the mean and not the sigma.

The 20 samples at tt read a mean of 1.09952 V and a sigma of 4.71 mV, so the
3 sigma band is 1.0854 to 1.1136 V (working copy of commit 4514463 with this
schedule, extracted core). Without sample 7 (1.11208 V) the sigma is 3.76 mV,
against 3.83 mV in the sign-off run of commit 6972964, and the least and
greatest samples are 1.09288 and 1.10698 V. Sample 7 alone moved by about 10 mV
with the changes of this revision (switches, clock generator, bias), and its
cause has not been found. The band lost 2.3 mV of margin at the low limit and
3.5 mV at the high one against the README of commit cb990f1, which is listed in
``signoff/pending``.

Agreement bench
---------------

The agreement bench keeps its four droop edges 25 ns apart after one
power-up. Each droop now follows the release after the one before by 0.3 us
(the release comes 6.95 us after the rail returns at ss, agreement run at ss on
commit b6e5c16), so the droops are 8.325 us apart instead of 8.825 us, and the
transient is 36.2 us long against 37.7 us. The latency of the model rests on
the nominal blocks alone, so the characterisation for the droops takes two
mismatch samples, the fewest it accepts, and the ``model`` bench keeps all 16.

Notch at ss against the 40 dB goal
----------------------------------

The notch at ss_n40C_1v62 read 36.1 dB against the 40 dB stretch goal, because
of the timing on the delay-free path through I (Notch depth at ss, above). Three
attempts were recorded on the whole monitor with the extracted core
(``signoff sim signoff/nag_droop.toml notch``).

======================================================= ========= ========= =========
Attempt                                                 tt        ss        ff
======================================================= ========= ========= =========
before (README of commit cb990f1)                       44.7 dB   36.1 dB   44.4 dB
1. clock generator with the shorter early-phase lead    52.2 dB   39.0 dB
2. low-threshold switches on the op-amp outputs and     45.9 dB   40.7 dB   45.0 dB
   the input, OA2 faster in phase 1
3. both (clean-clone CI of commit 79613e7)              55.3 dB   46.2 dB   49.9 dB
======================================================= ========= ========= =========

Attempt 1 ran on commit 8da1274 and attempt 2 on commit c1c093d, each on its
own. The shorter lead leaves less of phase 1 between the early and the late
switch, and the faster switches let OA2 follow the tap through I with less
lag, so the two add up. The third attempt meets the goal at every corner.

Simulation time after the repairs
---------------------------------

The clean-clone ``.ci/run`` of commit 79613e7 took 28.3 minutes on 8 cores and
133.7 minutes of CPU (``/usr/bin/time``), against 48.6 minutes and 294 minutes
for commit cb990f1, with both configurations signed off. The earlier run of
commit eb13198, whose threshold ramp was 1.8 us shorter a sample, took 22.7
minutes and 126.9 minutes of CPU. The table splits the CPU of the run of
79613e7 over the benches in proportion to the time from the first to the last
file of each run, because the runs keep no CPU time of their own. It is an
estimate, since the two configurations ran side by side on more runs than
cores. The unit tests, the synthesis, the layout and the extraction take under
two minutes.

============== ====== ========= ==========
Bench          Runs   Share     CPU min
============== ====== ========= ==========
threshold      22      51.7%       69.2
monitor        3        8.3%       11.1
agreement      3        8.2%       11.0
dip            2        6.8%        9.1
core           3        5.2%        7.0
notch          3        5.1%        6.9
ripple         3        4.7%        6.3
droop          3        4.1%        5.5
model          3        2.1%        2.8
settling       4        1.2%        1.6
other          72       2.5%        3.4
============== ====== ========= ==========

The ``droop`` bench at tt costs 8.8 s of CPU a simulated microsecond against
20.0 s before, run side by side (Clock generator with fewer stages, above). The
new ``dip`` bench (2 runs of 49.5 us) and the detector's 60 bias-level runs add
about 9 minutes. The threshold samples remain the largest share, because each
must count 64 clocks after its power-up.

Selectable notch
----------------

``notch_sel[1:0]`` picks the buck rate at the same 10 MHz clock: 00 and 11 give
the 1 MHz response of the sections above, 01 gives 500 kHz and 10 gives 2 MHz.
``design/target.toml`` holds the three targets, the default in ``[filter]`` and
the others as ``[[mode]]`` tables, each a lowpass notch with its zero on the
rate and a DC gain of -4. ``make design`` fits every mode to the default
network. F and A stay merged, so each summing node keeps one scale, and each
scale is the largest that holds every capacitor of its node within its default
value. The default mode therefore uses the whole array and keeps its loading,
betas and switches. A capacitor whose value differs between modes becomes its
smallest value plus one segment for each step up.

======== ======= =================== ========================================
Piece    Units   Enabled in          Switching
======== ======= =================== ========================================
B        1.6403  every mode          unswitched
FA       0.4279  every mode          phases
FAs1     0.5721  1 MHz, 2 MHz        gated phases, bottom to vref on slow
I        1.0190  every mode          unswitched
Is1      2.6678  1 MHz, 500 kHz      static switch to vin, to vref on fast
D        2.8405  every mode          unswitched
C        0.5989  every mode          phases
Cs1      0.4011  1 MHz, 2 MHz        gated phases
G        2.3956  every mode          phases
Gs1      1.6044  1 MHz, 2 MHz        gated phases
======== ======= =================== ========================================

The whole array stays at C_T = 14.17 units (2.83 pF), and the spread of its
pieces is 7.08. The modes print these figures (``make design``):

=========== ======= ======= ============= ============= ============= =============
Mode        C_T     Spread  OA1 phase 1   OA1 phase 2   OA2 phase 1   OA2 phase 2
=========== ======= ======= ============= ============= ============= =============
1 MHz       14.17   4.00    0.290         0.615         0.324         0.231
500 kHz     11.59   8.62    0.368         0.615         0.274         0.231
2 MHz       11.50   4.00    0.290         0.615         0.324         0.231
=========== ======= ======= ============= ============= ============= =============

The feedback factors include the estimated summing-node parasitics. OA1's
highest factor stays the 0.615 of phase 2 in every mode, so the ``loop`` bench
of the default mode still holds the lowest margin. The 2 MHz mode shares the
default mode's poles at 650 kHz and Q 0.85 and differs only in I, whose
segment Is1 is parked at vref. The synthesis test steps the charge equations
of each mode's pieces and rebuilds its H(z) within 0.1%, and a segment turned
on or off in the wrong mode misses by more than 1%.

A switched segment has its own switches, on phases that ``netlist/phase_gate.spice``
gates with ``slow``. Each true phase is a NOR of its complement and ``slow``,
and each complement a NAND of the true phase and ``slowb``, so both follow their
clock edge by one gate and the early-phase lead and the non-overlap carry over.
The vref phases of a segment stay on while ``slow`` is high, which parks a
disabled segment's plates at vref. Is1 keeps its plate on sum2 and reaches vin
through a static low-threshold switch of 4/8 um, the widest that the budget
allows, because its R_on x C (0.68 ns at ss) adds a lag on the delay-free
path. ``make design`` checks every switch of every segment against the 2 ns
budget (worst 1.97 ns, the vref switch of Is1).

Poles of the 500 kHz mode
~~~~~~~~~~~~~~~~~~~~~~~~~

The slowest step that a row asks for is the recovery from a rail held at
1.40 V, where V3 sits at its low limit and the filtered tap must cover about
86% of the step to 1.05 V. The poles must therefore sit well above 0.65 of the
rate. Four choices were tried with ``make design`` on a copy of the target:

=================== ============== ================ ==========================================
Poles               OA2 beta       Piece spread     Result
=================== ============== ================ ==========================================
325 kHz, Q 0.85     \-             \-               refused: a capacitor needs a segment in the
                                                    1 MHz mode alone, which no mode line gives
400 kHz, Q 0.85     0.218          7.28             OA2 under the 0.25 budget in phase 1
375 kHz, Q 0.85     0.245          12.25            both budgets missed (B needs a 0.23 segment)
360 kHz, Q 0.90     0.263          31.56            spread missed (B needs a 0.09 segment)
351.79 kHz, Q 0.95  0.274          7.08             kept: I to B as in the default mode
=================== ============== ================ ==========================================

At 351.79 kHz the ratio of I to B equals the default mode's, so B needs no
segment, and Q 0.95 buys back speed. The recovery latency of the 500 kHz mode
is 1.342 us at both tt and ss on the extracted core (mode benches below), 0.16
us inside the 1.5 us row.

Select capture
~~~~~~~~~~~~~~

``rtl/reset_hold.sv`` passes ``notch_sel`` through a latch that is open while
por_n is low and decodes ``slow`` (01) and ``fast`` (10). The latch needs no
clock at power-up, and a change while the monitor runs waits for the next
por_n. ``bias_ok`` is left out of the latch on purpose, so a bias dropout keeps
the buck rate. The ``logic`` bench changes the code while the monitor runs and
checks that ``slow`` and ``fast`` hold until por_n falls, and that a code held
through por_n is taken (209,397 checks, 0 failures). The reset test counts no
unknown value, and the flow declares the select path false, like por_n, with 0
violations and a worst slack of 1.39 ns slow and 0.28 ns fast.

Mode benches
~~~~~~~~~~~~

``benches/mode_500k.sp`` and ``benches/mode_2m.sp`` power up once with the code
on the pins and then give, in one run: the false trips of a 100 mV peak-to-peak
triangle at the rate on a 1.15 V mean over 10 us, the latency of a 1.20 to
1.05 V droop, the notch of a 50 mV sine at the rate on a 1.09 V mean while reset
is held, and the latency of a droop from 1.40 to 1.05 V after the rail has been
held at 1.40 V until reset released. The measurement checks that ``slow`` and
``fast`` read the mode's code. The ``droop`` bench gives the recovery of the
default mode in the same way. Figures from the sign-off run of the clean-clone
``.ci/run`` of commit 4976de7, extracted core:

================= ========== ========== ========== ==========
Figure            500 kHz tt 500 kHz ss 2 MHz tt   2 MHz ss
================= ========== ========== ========== ==========
Notch             57.01 dB   49.88 dB   58.88 dB   51.90 dB
False trips       0          0          0          0
Latency           1.144 us   1.144 us   0.644 us   0.644 us
Recovery          1.342 us   1.342 us   0.742 us   0.842 us
================= ========== ========== ========== ==========

The latencies move in clock steps, so tt and ss agree to 0.1 ns. The default
mode's recovery is 0.842 us at tt, ss and ff (``droop`` bench, the same run).

At ff_125C_1v98 (``signoff sim signoff/nag_droop.toml mode_500k mode_2m --corner
ff_125C_1v98``, the same runs that ``make corners`` makes, on the working tree
with the decks at trtol 7) every mode row is met: the 500 kHz mode reads a
notch of 43.34 dB, 0 false trips, a latency of 1.144 us and a recovery of
1.342 us, and the 2 MHz mode 57.76 dB, 0, 0.644 us and 0.742 us.

2 MHz ripple against the clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fifth harmonic of a 2 MHz triangle lies on the 10 MHz clock and aliases to
DC, so the mean of V3 under the ripple depends on where the triangle sits
against the clock. ``make ripple-phase`` runs the 2 MHz mode bench twice at
tt, once with the triangle of the CI bench and once started half a clock later
(``benches/ripple_phase.toml``). The mean of V3 at the comparator instants of the 10 us count reads
0.49959 V and 0.49940 V, a DC shift of -0.19 mV at V3, about 0.1 mV at the
rail through the DC gain of 1.98, and neither run trips. The same pair gives
notches of 58.88 and 57.96 dB, whose sine is the same in both runs, which
shows how far the transient alone moves a notch of this depth.

Simulation time of the modes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The modes add the phase gating (40 MOS devices) and 7 switches to the core,
and every whole-monitor run became about two thirds dearer a simulated
microsecond. The droop bench cut to 12 us at tt, three runs side by side with
``signoff sim`` on the extracted core (``/usr/bin/time``, user CPU):

=================================================== ========== ===========
Netlist                                             CPU        Timepoints
=================================================== ========== ===========
commit f20fba9, before the modes                    66.1 s     42,650
with the modes                                      111.2 s    44,593
with the modes, phase gating replaced by wires      88.1 s     42,134
with the modes, trtol 7                             76.7 s     25,960
=================================================== ========== ===========

The wired gating is a diagnostic copy outside the tree, and it shows that the
gates cost about a fifth of each run through their device count alone, with 6%
more timepoints. The timepoints themselves were held down by a tolerance that
the benches never set: ngspice cuts trtol from 7 to 1 for the whole circuit
when it holds an XSPICE device, and the d_cosim logic is one. The note
"Simulation time" above found that trtol changed nothing, because that cut
overrode it. ``set xtrtol=7`` keeps the default, and it was checked against
trtol 1 on the same tree at tt:

=============== ========================= =========================== ==============
Bench           trtol 1                   trtol 7                     CPU
=============== ========================= =========================== ==============
threshold       1.09798 V                 1.09798 V                   146.0 to 95.0 s
droop, 12 us    latency 0.6438 us         0.6433 us                   111.2 to 76.7 s
notch           52.16 dB                  51.07 dB                    209.1 to 148.0 s
mode_500k       56.40 dB, 0 trips,        57.01 dB, 0 trips,          566 to 290 s
                1.1441 / 1.3422 us        1.1442 / 1.3423 us
mode_2m         58.42 dB, 0 trips,        58.88 dB, 0 trips,          511 to 251 s
                0.6441 / 0.7422 us        0.6442 / 0.7423 us
=============== ========================= =========================== ==============

The decisions read the same to 0.01 mV and 0.5 ns, and the notches move by
-1.1, +0.6 and +0.5 dB at depths where the residual is 0.1 to 0.3% of the DC
gain, against a limit of 26 dB. Every whole-monitor deck now sets
``xtrtol=7``; the block benches hold no XSPICE device and run at 7 already.
A larger maximum step helps little: the notch bench with a 4 ns limit in
place of the 1 ns step took 195.1 s against 209.1 s, because the steps
crowd at the clock edges.

The clean-clone ``.ci/run`` of commit 4976de7 took 26.5 minutes on 8 cores and
144.9 minutes of CPU (``/usr/bin/time``, user and system), against 134
minutes for commit 79613e7 before the modes. The drawn core's configuration
signed off, and the whole monitor's is open on its one listed fault. The runs
keep no CPU time of their own, so the run is not split by bench here; the
priced runs above give the proportions. On a 2-core CI machine the run needs
about 73 minutes, inside the 120 minutes in which a run must end. Two earlier
clean-clone runs gave the same figures: commit ae42443 in 29.2 minutes and
152.8 minutes of CPU, and commit 7af09a5 (the model's switch table still 0.3
to 1.1 V, so the mirror fault was not caught) in 30.0 and 160.7 minutes.

Failures met in the modes
~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawn core with the segments read ``core_notch`` 42.7, 42.5 and
38.9 dB at tt, ss and ff (``signoff run signoff/biquad_core.toml``), against
52.3, 44.7 and 50.3 dB before the modes. The segments split the small pieces,
and the fringe that the extraction gave them lay 1.2 to 2.3% below the flat
0.22 fF per um of capm edge with which the synthesis had sized them, so the
ratios on the delay-free path were off by about 1%. The edge estimate now
counts no fringe in the last 1.85 um at each end of an edge and 0.346 fF per
um between (``[parasitics]`` of the target, fit to the ten pieces of the drawn
core within 0.16 fF). After the fix the same run reads 51.59, 49.19 and
43.07 dB and signs off (393 s of CPU).

The first clean-clone ``.ci/run`` of the modes (commit 7af09a5) did not catch
the planted diode-connected mirror (``tests/cases/fault_opamp_mirror.patch``):
the model read 23.6 and 18.5 dB at tt and ss, under the 26 dB of
``model_notch``, but stopped at ff with an error, because the faulty op-amp
left a plate at 0.256 V and the switch table of the plate-lag term spanned
only 0.3 to 1.1 V. An error is not a catch. The table now spans 0 V to the
corner's supply, rounded up onto its 50 mV grid, where every plate must lie,
and the same fault reads 23.0 dB at ff (``signoff sim`` of ``model`` on a
patched copy), while every figure of the model without it is unchanged
(55.94, 54.72 and 51.38 dB), because the old grid points are kept.

``make design typ``, the README's main command, failed on a clean clone: the
whole monitor's configuration takes the core's schematic from the LVS copy in
``build/lvs``, which only ``make layout`` writes, and ``.ci/run`` had never
run the command, so no run had shown it. ``make typ`` now draws the core
first, and ``.ci/run`` runs ``make design typ`` before the test command.

The planted select slip that the plan suggested, the segments' phases gated
by the 2 MHz line in place of the 500 kHz one, gives the 2 MHz mode the 500 kHz
mode's poles but keeps its zero near 2 MHz, so its notch still reads 26.03 dB
at tt and 27.32 dB at ss and its latencies stay under 1.5 us: no row catches
it, and it stays a listed miss. A slip of the other select path, the core's
fast and fastb pins swapped at its instance, moves the zero and reads 14.19 dB
at tt (the model predicted 14.1 dB), and ``mode_2m_notch`` catches it.

The schematic core at ff reads 42.6 dB with the modes against 47.1 dB before
them. Runs with Is1's static switch taken out and with the gated phases
driven straight from the clock generator did not bring it back, so neither is
the cause, and the cause has not been found. The extracted core, which the
row judges, meets it with 17 dB to spare.

Window monitor
--------------

The overvoltage channel is a second copy of the undervoltage channel on a
string of its own. ``ov_n`` is low while the rail is above 1.32 V and for 64
clocks after it falls below 1.291 V, and from por_n or a low ``bias_ok`` until
the channel has counted 64 clean clocks. Both channels share the clock phases,
the segment gating, the filter clear, the bias (two more mirror outputs, ib3 and
ib4) and the synchroniser of ``reset_hold``, whose second counter runs on the
overvoltage comparator's ``above``.

Divider of the overvoltage channel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

0.6 V is 30 units of 66 at 1.32 V and 30.7 units at 1.29 V, so the release
point needs a finer string. ``divider_ov`` has 198 units with the trip tap at
90 (1.320 V) and the release tap at 92 (1.2913 V). Its unit is 5.73 x 3.0 um,
238.5 Ohm at tt against 715.4 Ohm for the 1.41 x 1.95 um unit of the
undervoltage string, a third within 0.1%, so the string draws the same 25 uA at
1.2 V and its tap has the same 11.7 kOhm Thevenin resistance and the same
8.3 pF anti-alias capacitor (R C near 100 ns). A single string with four taps
was not used, because each channel's switched input draws charge from its tap
while the other decides, and a second capacitor on one string slows both taps.

With both channels in the netlist the undervoltage trip at tt, nominal,
reads 1.09795 V against 1.09798 V before (``signoff sim`` of ``threshold``,
extracted core), so the second string and channel do not move it.

The string's 198 units cost about 5% of each whole-monitor run: the droop
bench cut to 12 us took 122.7 s of CPU with a 66-unit copy of the string in
place of the 198-unit one, against 129.8 s (diagnostic copies outside the
tree).

Overvoltage comparator and decision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The second core sees the tap fall below vref as the rail rises, so V3_ov falls
below vref over the trip. The second StrongARM takes vref on its positive input
and V3_ov on its negative one, so its latch output is high while the rail is
above the trip point, in the same sense as ``below``. Above the overvoltage
point the undervoltage channel's V3 is driven to its low limit, and below
about 0.9 V the overvoltage channel's V3_ov is driven to its high limit, so the
``overvoltage`` bench runs a droop straight after an overshoot to 1.40 V and an
overshoot straight after a droop to 0.7 V.

Clock and gating drivers
~~~~~~~~~~~~~~~~~~~~~~~~

The phase lines and the gated segment lines now carry the switch gates of two
cores. The output stages of ``clock_phases_driver`` were doubled to 6/12 um,
and the first stage was kept, so the loop NORs see no more load. The gates of
``phase_gate`` were doubled as well, and the comparator clock inverter drives
two StrongARMs. Only widths changed, so the device count stays. The ``clocks``
bench, now loaded with 300 fF a phase line and 100 fF on fire, reads these
against the one-core generator with its own loads (``signoff sim
benches/crossings.toml clocks``, schematic):

============================== ========= ========= =========
Figure                         tt        ss        ff
============================== ========= ========= =========
non-overlap, one core          2.42 ns   3.67 ns   1.95 ns
non-overlap, two cores         2.57 ns   3.81 ns   2.08 ns
early-phase lead, one core     0.48 ns   0.73 ns   0.36 ns
early-phase lead, two cores    0.60 ns   0.94 ns   0.45 ns
clock generator current        29.5 uA   26.3 uA   40.3 uA
same, two cores                55.7 uA   49.6 uA   75.8 uA
============================== ========= ========= =========

The first stage now drives a fanout of about 7, which lengthens the lead by
0.1 to 0.2 ns, and the non-overlap stays above 1.5 ns at ff.

Settling with two cores
~~~~~~~~~~~~~~~~~~~~~~~

The settling bench now holds both cores on the same phases, bias and
reference, as in the monitor. The second core's tap sits 120 mV below vref,
the tap of a 1.056 V rail on the upper string, where its OA1 steps from vref to
near 1.1 V, the top of that channel's working range (third review, finding
26). With the second core on the same 200 Ohm reference, every undervoltage
figure moved (``signoff sim`` of ``settling``, schematic blocks, against the
clean-clone CI of commit 4976de7):

============================== ========= ========= =========
Figure                         tt        ss        ff
============================== ========= ========= =========
OA1, one core                  26.85 ns  36.53 ns  19.58 ns
OA1, two cores                 27.62 ns  36.50 ns  23.13 ns
OA2, one core                  32.85 ns  33.24 ns  33.13 ns
OA2, two cores                 33.40 ns  32.95 ns  34.13 ns
OA1 of the overvoltage channel 28.03 ns  36.61 ns  25.42 ns
OA2 of the overvoltage channel 33.73 ns  32.77 ns  34.59 ns
============================== ========= ========= =========

These figures come from the earlier reading against a drift line, which read
OA1 at ss several ns short (OA1 settling in the transfer phase, below). The
cause of the 1 to 3.5 ns at ff was not
separated between the doubled charge that both cores draw from vref at each
phase edge and the heavier phase lines. At the passives crossings (``signoff
sim benches/crossings.toml settling``, the settling run of ``make
crossings``) the overvoltage channel's OA1 and OA2 read 28.42 and 32.39 ns at
ss_n40C_1v62_rc_low and 32.42 and 35.16 ns at ff_125C_1v98_rc_high, against
28.11, 32.22, 32.13 and 34.79 ns for the undervoltage channel.

Second counter
~~~~~~~~~~~~~~

``reset_hold`` holds one ``hold_count`` module a channel, each with the rules of
the first counter, behind the one synchroniser, so both outputs leave on the
same edge after por_n or ``bias_ok``. The ``logic`` bench's reference model
counts both channels, and its directed cases restart each channel alone at
every count from 1 to 63, trip both at once and overlap their faults, so that
each channel releases 64 edges after its own last fault (412,771 checks against
209,397 before, 0 failures). The reset test starts ``above`` unknown as well and
counts no unknown value on either output over 39,064 samples. Four planted
faults of the second counter (it reads below, it bypasses the synchroniser,
ov_n comes from hold, it holds for 65 clocks) fail both benches in the unit
tests. The flow constrains ``above`` like ``below`` and the new outputs like
reset_n. Two counters filled the 60 x 60 um die to 90%, so the die is now
80 x 80 um with a 60 x 60 um core (41% utilisation). The routed block has no
violation, and its worst slacks are 1.013 ns at the slow corner and 0.243 ns
(hold, the synchroniser into the second counter) at the fast corner.

Model of the overvoltage channel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block characterisation measures ``divider_ov`` (both tap ratios, the
Thevenin resistance, C_aa, noise and the ratio sigma) and, in
``model/decks/offsets_ov.sp``, that channel's op-amp on ib3 and a comparator with
its inputs swapped, nominal and 16 seeds. The overvoltage decision sets when V3
falls below the comparator's level, and its Monte Carlo draws only that
channel's sigmas, from a random stream of its own derived from the same seed.
Every undervoltage figure of the model at tt is bit-identical to the run
before, compared in ``model.json``. The model's notch at ss moved from 54.72 to
53.19 dB and at ff from 51.38 to 51.28 dB, which follows the clock edges of the
doubled phase drivers that the model takes from the ``clocks`` runs.

The model's overvoltage trip is 1.32057, 1.32234 and 1.31582 V at tt, ss and ff,
with a sigma of 3.13, 3.39 and 3.07 mV (3 sigma band 1.3112 to 1.3300 V at
tt), and the string's ratio sigma is 0.060% against 0.232% for the
undervoltage string, whose units are smaller. The 20 transistor samples of
``make mc`` (``signoff sim benches/mismatch.toml ov_threshold``, extracted core,
commit 07b7ac1's netlists) lie between 1.3156 and 1.3270 V with a sigma of
3.58 mV, a 3 sigma band of 1.3107 to 1.3322 V against the 1.29 to 1.35 V of
the row. The model's sigma is 13% under the transistors', as the undervoltage
one was. The nominal transistor trips are 1.3210, 1.3237 and 1.3162 V
(``signoff sim`` of ``ov_threshold``).

The agreement deck puts one overvoltage step into each wait for a release, 2 us
after each of the first three droops' recovery: 1.20 to 1.37 V in 10 ns, held
1 us, so the phase moves 25 ns with the droops. ov_n is released 6.8 us after a
step ends, 0.48 us before the next step, and the undervoltage channel has 4.3 us
at 1.20 V before its next droop. The undervoltage edges moved by under 0.05 ns
with the steps (and the solver change below), and ``latency_error_pct`` reads
0.38% at tt as before. The overvoltage latency agrees within 0.36, 3.96 and
0.39% at tt, ss and ff; at ss the transistors decide one clock later than the
model on the second edge (0.8088 against 0.7114 us).

Simulation time of the window monitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The second channel made every whole-monitor microsecond about 1.85 times dearer.
The droop bench cut to 12 us at tt took 70.0 s of CPU on the one-channel
netlist and 129.8 s on the two-channel one, side by side (``signoff sim``,
``/usr/bin/time``, extracted core). The timepoints rose by 4% only, so the cost
follows the devices: the second core alone accounts for about 42 s, its string,
comparator and logic outputs for the rest. A profile of the same run
(``rusage all``) gave 65% of the time to device loading, 16% to factoring and
5% to solving, with 3.9 Newton iterations a timepoint.

The solver is the one free lever. KLU (``.options klu`` in ``benches/dut.inc``)
took the same run to 106.2 s with the same latency to 0.1 ns. Device bypass
(``bypass=1``) took another 17% off the notch bench but moved its notch from
52.86 to 46.13 dB, so it was not used.

A ``make check`` of the two-channel tree (the working tree that became commit
07b7ac1, with the model of commit 5f242f5) took 48.3 minutes on 8 cores and
283.6 minutes of CPU (``/usr/bin/time``), with every row at the corners it had
then. Its whole-monitor runs simulated about 1,440 us in all:

================================ ====== ===========
Bench                            Runs   Simulated
================================ ====== ===========
threshold                        22     354 us
monitor                          3      126 us
agreement                        3      109 us
dip                              2      99 us
mode_500k, mode_2m               4      168 us
select faults                    4      156 us
notch, droop, ripple             9      195 us
overvoltage                      2      67 us
overvoltage fault                2      67 us
ov_threshold                     3      48 us
current, typ                     3      50 us
================================ ====== ===========

That is about 10.9 s of CPU a simulated microsecond with 8 runs side by side,
against 8.9 s for one run alone. The run is over the 200 minutes in which the
CI must stay, so, as the plan sets out, the project's own rows at ss moved to
``make corners`` before any locked row: the rows of the 500 kHz and 2 MHz modes
and of the supply dip now run in CI at tt only, and with them the two select
faults. The threshold decks
release por_n at 0.3 us in place of 1 us, since the state machine waits for
``bias_ok`` in any case, and start the slow ramp 5 mV nearer the trip (1.115 and
1.305 V). The lag left by the fast segment settles within 0.1 mV 3.5 mV past
each start, which is beyond every sample so far (the highest undervoltage sample
of the clean-clone CI of commit b0f5509 is 1.1079 V, the lowest overvoltage
sample of ``make mc`` 1.3156 V), though the top of the undervoltage 3 sigma
band, 1.1122 V, lies 0.7 mV inside that span. The overvoltage deck stops
at the start of its count when ov_n is still low there, which only a faulty
monitor gives, so the planted comparator fault costs 10.6 us a corner in place
of 33.6 us. The README's main command, ``make typ``, ran the ``overvoltage``
bench in these runs, in place of the droop and ripple benches.

The clean-clone ``.ci/run`` of commit 5625c13, with these changes and the
overvoltage rows still at tt and ss, passed in 38.4 minutes on 8 cores but took
216.5 minutes of CPU (``/usr/bin/time``, user and system), still over the
budget. Its whole-monitor runs simulated 1,085 us, 10.3 s of CPU a
microsecond. Two more cuts followed. The overvoltage rows and the nominal
undervoltage trip at ss moved to ``make corners`` as well, so every own row at
ss is now a record, and CI runs the overvoltage rows at tt only. And ``make
check`` no longer lets its two sign-off runs outnumber the cores: the drawn
core's runs on 2 of them and the whole monitor's on the rest (1 and 1 on a
machine of 4 cores or fewer), because every simulation that shares a core
takes more CPU time.

The clean-clone ``.ci/run`` of commit b0f5509 passed in 43.5 minutes on 8 cores
and took 206.4 minutes of CPU: about 1,000 us of whole-monitor time at 10.5 s
a microsecond, so sharing the cores had saved little. The README's main
command, which the specification sets as the droop and ripple benches, went
back to them from the ``overvoltage`` bench, and three groups of own rows left
CI for ``benches/corners.toml``, the configuration of ``make corners``: the
500 kHz mode (its 2 MHz twin and the select faults stay in CI), the supply dip
and the nominal undervoltage trip at ss and ff. Together these are about 109 us
of simulation, some 19 minutes of CPU. The clean-clone ``.ci/run`` of commit
8c5815c then passed in 40.3 minutes on 8 cores and 187.6 minutes of CPU
(``/usr/bin/time``, user and system), within the 200 minutes, and every
figure that it shares with the run of b0f5509 reads the same. On a 2-core
machine it needs about 94 minutes, inside the 120 minutes in which a run must
end.

Failures met in the window monitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ``make check`` of the two channels failed ``startup_stress_flag`` at
ff_125C_1v98: bias_ok was high for 13.9 ns while the bias was outside 5% of its
final current. The bias had gained two mirror outputs for the second channel's
op-amps, but the start-up benches still loaded only ib1 and ib2, so the new
legs ran without their op-amps' diodes. With all four op-amps on the bias, as
in the monitor, the ``startup``, ``startup_stress`` and ``supply_trip`` benches
read 0 us outside the band at tt, ss and ff (``signoff sim`` of
``startup_stress``), and the bias is ready 0.51 to 0.55 us after the supply.

The same run did not count the planted swap of the overvoltage comparator's
inputs as caught: ov_n never rose, the measurement of the false trips stopped
with an error at the start of its count, and an error is not a failing
figure. An ov_n that is low at a healthy 1.25 V rail when the count starts is
a false overvoltage output, so the measurement now counts it as one trip and
leaves the other figures of the run unmeasured.

OA1 settling in the transfer phase
----------------------------------

The settling bench now drives each tap from vref through 1 Ohm and steps it in
the middle of a phase 2, by +50 mV on the undervoltage core and -50 mV on the
overvoltage core, then by -200 mV and -70 mV four periods later. The deck runs
twice, with and without the steps, and ``benches/opamp_measure.py`` subtracts
the second run, so the disturbance that the clock repeats every period drops
out. Every phase after a step is timed from the 50% rise of its late line to
the last exit from 0.1% of its own step around the output's value 0.5 ns before
the early line falls through 90%. A phase in which the op-amp moves by less
than a tenth of the largest step after the same tap step only holds, and it is
read against 0.1% of that largest step. The tap follows vref, so the 20 ns
recovery of the reference behind its 200 Ohm stays common to the tap and the
op-amps. A run at reltol 1e-4 gave the same figures within 0.01 ns at
ss_n40C_1v62 and cost 37% more CPU, so the deck keeps the default.

OA1 settling at ss, -40 C, 1.62 V
   With the stiff tap OA1 settled to 0.1% of its 45.7 mV phase-1 step in
   41.24 ns at ss_n40C_1v62, and the overvoltage OA1 in 39.82 ns (extracted
   core, ``signoff sim`` of ``settling``). The error fell as one exponential
   with a time constant of about 5.7 ns, while the loop crossover alone gives
   about 3.5 ns, so the transfer switches' resistance in series with G and
   Gs1 took the rest. The earlier bench read 36.5 ns there, because its tap
   sat behind 12 kOhm and 8.3 pF and drifted, and its final value was a line
   through the end of the phase and the point 8 ns before it, which counted
   the op-amp's own tail as drift. OA1 of each channel now takes 1.5 times
   the core current from the bias (``xmo1`` and ``xmo3`` at 12 um in place of
   8 um), and reads 37.82 ns, with a time constant of 4.9 ns. Doubling the
   four top-plate switches on sum1 as well gave 32.4 ns on the schematic core
   against 36.5 ns for the current alone, but it would redraw the switch row
   and double their charge injection onto sum1, so it was not taken. OA2
   keeps its current.

================================ ======== ======== ======== ======== ==========
Figure                           tt       ss       ff       ff 1.62V ss, wider
                                                                     switches
================================ ======== ======== ======== ======== ==========
OA1 settling                     19.10 ns 37.82 ns 26.47 ns 26.90 ns 32.38 ns
OA2 settling                     25.22 ns 31.70 ns 25.07 ns 25.37 ns 28.64 ns
Overvoltage OA1 settling         18.75 ns 35.56 ns 25.11 ns 25.23 ns 29.22 ns
Overvoltage OA2 settling         28.33 ns 30.44 ns 29.52 ns 29.76 ns 31.25 ns
OA1 phase margin, worse phase    84.8 deg 92.1 deg 82.1 deg 81.2 deg
OA2 phase margin, worse phase    77.2 deg 77.7 deg 74.8 deg 73.0 deg
Supply current, both channels    2.72 mA
================================ ======== ======== ======== ======== ==========

Each figure is a ``signoff sim`` run of ``settling`` or ``loop`` on the
extracted core, and the current is the ``current`` bench. The last column is
the schematic core at ss_n40C_1v62 with the current and the doubled switches
together, against 40.29 ns for the schematic core before either.
At the crossings of 1.62 and 1.98 V with -40 and 125 C at tt, ss and ff (12
runs, ``--at``), OA1 reads at most 37.82 ns (ss, -40 C, 1.62 V), then
34.94 ns (ss, 125 C, 1.62 V), and at most 26.90 ns at tt and ff. OA2 reads at
most 31.70 ns, the overvoltage OA1 35.56 ns and its OA2 30.44 ns.

The model took one op-amp's gain-bandwidth for both. Its ``opamp`` deck now
measures OA1 on ib1 and OA2 on ib2 (258.5 and 193.3 MHz at tt), and each
op-amp's tracking lag and noise use its own. OA2's figure is the one that both
took before. The noise density is still OA1's, 8.4 nV per root Hz at 10 MHz,
which puts OA2's noise, on two thirds of the current, a little low in the
estimate.

Bias flag after a dip with the larger OA1 current
   The first clean-clone CI with OA1 on 1.5 times the core current failed
   ``startup_stress_flag`` at ff_125C_1v98: after the 5 us dip to 1.0 V,
   bias_ok rose 17 ns before ib1 was back within 5%, with ib1 at 94.96% of
   its final value. The larger ``xmo1`` and ``xmo3`` add gate capacitance on
   the core's gate node, which recovers more slowly after the dip. The
   release capacitor ``xcdet`` grew from 11 to 13 um square, so bias_ok now
   rises with ib1 at 97.0% (12 um gave 95.9%), and both start-up stress runs
   read 0 us outside the band at ss and ff (``signoff sim`` of
   ``startup_stress``).

The clean-clone ``.ci/run`` of commit 3e6e90b passed (the core SIGNOFF PASS,
the monitor SIGNOFF OPEN on the listed ``select_slip``) in 64.3 minutes on 8
cores and 310.1 minutes of CPU (``/usr/bin/time``, user and system), against
187.6 for commit 8c5815c. The machine was slow that day. The droop bench at tt
took 329 and 365 s of CPU on the tree of commit 9941dce and 332 and 358 s on
this tree, in two pairs of runs side by side, so OA1's larger current costs no
simulation time that the runs can resolve, and the second settling run adds
about 0.9 us of a two-core run a corner (two runs of 1.13 us in place of one of 1.4 us). The droop bench cut to 12 us at tt,
timed at 106.2 s of CPU above, took 183.0 s alone on this tree that day, 1.72
times as long. The overrun is listed in ``signoff/pending``. With the larger current, the notch at ff fell from 43.1
to 40.5 dB (the 40 dB stretch goal still holds), the undervoltage latency at ff
rose by one clock to 0.744 us, and the model's latency agreement at ff reads
3.05%. The 500 kHz mode's recovery at ff rose by one clock as well, to
1.442 us against the 1.5 us limit (``signoff sim`` of ``mode_500k`` on the
tree of commit 3e6e90b).

The larger current moves the nominal trips at ff. ``signoff sim`` of
``threshold`` and ``ov_threshold`` on the tree of commit 3e6e90b read 1.0890 V
and 1.3099 V at ff_125C_1v98, against 1.0944 V and 1.3162 V before, and 1.0998
and 1.3232 V at ss_n40C_1v62. The model, whose OA1 offset comes from the
``offsets`` deck on ib1, moves its nominal trip at ff from 1.0965 to 1.0920 V
as well, so the shift is OA1's systematic offset at the higher current and
125 C. Both own rows hold (1.082 to 1.118 V and 1.301 to 1.339 V), and the
model's 3 sigma band at ff stays inside the specification's 1.07 to 1.13 V.
Which device of OA1 sets that offset was not found.
