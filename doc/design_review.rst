Design review
=============

The plan was reviewed before any circuit was designed, by working concrete
cases through it by hand. A second reading of the plan and the specification
added two more cases (rows 11 and 12). A review of the first cut, rerun from a
clean clone and read as netlists and waveforms, added rows 13 to 21. A review
of the first sign-off, rerun from a clean clone, added rows 22 to 26, its findings on the
selectable notch rows 27 and 28, and its findings on the overvoltage channel rows 29 to 32. Each finding below is kept with the
test or run that now covers it and the result of that run. Results of rows 1 to 12 are from
schematic simulations from the sign-off run on commit 14b2316 unless the
last column names another run. Rows 13 to 33 name their own runs. A finding whose test is not built yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - 1
     - The settling budget used a feedback factor of 0.5. The unswitched input
       capacitor on OA2's summing node holds it at 0.42 at most, about 0.33
       with parasitics, so 0.1% settling takes 48 to 59 ns at 70 MHz.
     - high
     - ACF network only. The op-amp is sized for a loop crossover of at least
       40 MHz at ss_n40C_1v62 (41 MHz measured). ``make design`` prints the
       feedback factor of each op-amp in each phase with parasitics.
     - ``settling`` bench at every corner, both edges, largest step (OA1 27.0, 35.4 and 21.8 ns, OA2 29.6, 36.1 and 30.4 ns at tt, ss and ff, all within 40 ns).
       The synthesis test bounds the printed factors (at least 0.25 in the
       transfer phase); ``make design`` prints 0.295 and 0.330.
   * - 2
     - Phase margin checked in the transfer phase alone. A higher feedback
       factor in the other phase lowers the margin.
     - medium
     - The op-amp is designed for 60 degrees at a feedback factor of 0.8. The
       synthesis showed that OA1's high-factor phase is phase 2.
     - ``loop`` bench with the switch states of both phases, the smaller margin
       of each op-amp (OA1 85.5, 90.2 and 80.9 degrees, OA2 79.3, 80.0 and 77.1 degrees at tt, ss and ff).
   * - 3
     - The ripple bench released at a 1.15 V mean. A trip point at 1.12 V puts
       release at 1.15 V, reset never releases, and zero trips tests nothing.
     - medium
     - Release at 1.20 V first, then move the mean to 1.15 V and start the
       ripple. The measurement fails unless reset_n is high when counting
       starts (tested in ``tests/test_measure.py``).
     - ``ripple`` bench at every corner (0 trips at tt, ss and ff). A copy with the trip tap
       moved to 1.125 V (0 trips at tt, reset_n released before counting; ``make review``, 2026-12-23).
   * - 4
     - A notch needs a delay-free input term. The plan also claimed that OA2
       holds V3 through phase 2, which is wrong because V3 follows the tap
       through the unswitched capacitor.
     - high if wrong
     - The unswitched input capacitor I (type 5) gives the direct term. V3 is
       read only at the end of phase 1, and no capacitor samples V3 at the end
       of phase 2.
     - The synthesis test steps the charge equations with a continuous input
       taken at both half-period instants: poles and zeros within 1e-14 of the
       target (passes). ``notch`` bench at every corner (46.1, 38.8 and 45.6 dB at tt, ss and ff).
   * - 5
     - The notch figure depends on where V3 is read. A late aperture gives a
       floor near -35 dB.
     - low
     - The notch bench reads V3 at the rising edge of the StrongARM clock,
       0.3 ns after phase 1 ends.
     - The measurement's known-answer test with the zero shifted 2% reads
       35.1 dB (passes).
   * - 6
     - The threshold budget left out OA1's offset gain of 1.25 at the tap and
       the loading of the tap by the switched input capacitance. 3 sigma came
       to 20.7 mV plus 15 mV systematic.
     - medium
     - Divider at 25 uA on res_high_po 1.41 um wide, switched input capacitance
       0.80 pF, OA1 offset sigma 1.44 mV (20 samples), comparator offset sigma
       2.28 mV (20 samples).
     - ``threshold`` bench, 20 mismatch samples at tt (mean 1.1001 V, sigma 3.9 mV, 3 sigma from 1.088 to 1.112 V). The
       model's prediction of the spread is not built yet.
   * - 7
     - Latency moves in 100 ns clock steps, so a correct model can miss 15%
       agreement when a small threshold difference flips the crossing sample.
     - medium
     - The model will step the same sampled equations at the bench's clock
       phase, and both sides average four droop edges 25 ns apart.
     - ``agreement`` bench: not built yet (pending).
   * - 8
     - At power-up the op-amps are unbiased until the bias starts. An unbiased
       V3 reads as a healthy rail, so reset_n can release with the rail at 0 V.
     - medium-high
     - Clear switches across both integrating capacitors while por_n is low,
       and reset_hold counts only with bias_ok high.
     - ``monitor`` bench from a 0 V rail with por_n released at 1.4 V of the
       supply ramp, at every corner (works at tt, ss and ff). A copy with the bias
       start-up held off for 8 us (``make review`` at tt: the core starts at 8.01 us, bias_ok rises at 8.04 us, reset_n first rises at 19.75 us after the rail is up, works and 64 clocks. por_n is released at 7.78 us in this bench, so the hold-off overlaps it by only 0.26 us).
   * - 9
     - hold_clocks measured as a time reads 63.5 periods against exactly 64.
     - low
     - hold_clocks counts the rising clk edges that sampled below low, up to and
       including the one that raised reset_n.
     - The ``monitor`` bench prints an integer (64 at tt, ss and ff). The measurement's
       tests cover 63, 64 and 65 edges. The RTL bench is not built yet
       (pending).
   * - 10
     - The plan's notch numbers were optimistic, and the latency table counted
       the anti-alias RC twice.
     - low
     - Zero within 1% for 40 dB.
     - ``make design`` prints 40.7 dB at 1% and 34.6 dB at 2% zero error.
   * - 11
     - Trip threshold and notch are bound to the extracted core, but the plan
       has only a schematic configuration. 3 fF of layout coupling from a
       phase line onto G's switched plate adds up to 19 mV of trip error at the
       rail.
     - high
     - The drawn core gets a configuration of kind analog with DRC and LVS,
       and the threshold and notch benches then run on its extracted netlist.
     - ``signoff run signoff/biquad_core.toml``: no DRC error, LVS match,
       ``core_notch`` met at every corner. Every whole-monitor row of
       ``signoff/nag_droop.toml`` simulates the extracted core (README).
   * - 12
     - No row checks that release is 30 mV above trip. A mux stuck on the trip
       tap releases at 1.115 V and still passes every row.
     - medium
     - The monitor bench recovers first to 1.115 V for 90 clocks, where reset_n
       must stay low, and then to 1.145 V, where it must release. ``works``
       needs both.
     - ``monitor`` bench (works at tt, ss and ff).

   * - 13
     - OA2 drives the V3 wire and the comparator's 1 kOhm and 1 pF input
       sections, but the ``loop`` bench left it unloaded and ``settling``
       loaded it with 20 fF. With the comparator as its load the margin fell
       from 79.3 to 74.5 degrees at tt.
     - medium
     - Both benches load OA2 with ``strongarm`` and ``sr_latch`` themselves
       and the 10 fF V3 wire. OA1 drives only the network, which both
       benches already held.
     - ``loop`` and ``settling`` at every corner (sign-off run of 6972964: OA2 margin 73.0, 74.2 and 71.1 degrees and settling 32.1, 37.4 and 31.8 ns at tt, ss and ff, the settling on the extracted core).
   * - 14
     - The threshold ran its 20 samples at tt only, so a systematic shift at
       ss or ff was never seen. A nominal 1.122 V at ss passes a plain 1.07
       to 1.13 V row while its 3 sigma band does not.
     - medium
     - An own row holds the nominal threshold at ss and ff between 1.082 and
       1.118 V (1.07 V plus and 1.13 V minus the 11.7 mV 3 sigma of tt). The
       20-sample runs at ss and ff are ``make mc`` records.
     - ``trip_threshold_nominal_corners`` (1.1011 V at ss and 1.0949 V at ff, sign-off run of 6972964). ``make mc``
       records in the design notes.
   * - 15
     - At ss, -40 C, 1.62 V with res and cap low, OA2 does not settle within
       the phase after the settling bench's step to about 1 V (45.4 ns).
     - high
     - Not mended. The cause is the network's 0.6/1.2 um transmission gates
       at out2, which measure 0.47 to 1.2 MOhm between 0.8 and 0.9 V at that
       crossing. V3 sits near vref at the trip point, where they conduct.
       Low-threshold switches gave 29.8 ns in a trial copy.
     - ``make crossings`` (45.4 ns), listed in ``signoff/pending``. Every
       other crossing run holds its row (design notes).
   * - 16
     - The start-up figure is clipped at zero because the bias settles before
       the 10 us ramp ends, so a start-up branch that fails to kick is never
       seen.
     - medium
     - An own bench with a 100 ns ramp, a 1 ms ramp and a dip to 1.0 V for
       5 us, timed from the supply passing 1.62 V, and a second figure for
       ``bias_ok`` high while the bias is outside 5%.
     - ``startup_stress`` at ss and ff. The branch kicks in every case, but
       both rows miss: the bias at ff is 8.7% lower at 1.62 V than at 1.98 V,
       and ``bias_ok`` stays high in the dip. Listed in ``signoff/pending``.
   * - 17
     - The synthesis died with a traceback on a valid target with pole Q 30,
       and it wrote the product's netlist for any target.
     - medium
     - A sliver is shared with one whole unit between two pieces, a value
       under the smallest plate stops with a message, and the netlist is
       written only for the default target or an explicit ``--spice``.
     - ``tests/test_synthesize.py`` with ``tests/cases/high_q_notch.toml``
       (passes).
   * - 18
     - Net phase coupling onto sum1, sum2 or a switched top plate moves the
       trip point by about 6 mV per fF, and the notch row is blind to a DC
       shift.
     - medium
     - At most 1 fF of net coupling. Each phase runs beside its complement,
       outside the array.
     - ``tests/test_phase_coupling.py`` on the extracted netlist (worst
       0.054 fF, ``make pex``). The threshold row runs on the extracted core.
   * - 19
     - The core's schematic holds estimated wire capacitors, and the sign-off
       LVS refuses ideal elements.
     - medium
     - ``scripts/lvs_schematic.py`` writes a copy without them into
       ``build/lvs``. Every simulated schematic keeps its loads.
     - ``signoff run signoff/biquad_core.toml`` (LVS match).
   * - 20
     - The extracted core lost about 6 dB of notch (40.0, 32.4 and 39.9 dB
       at tt, ss and ff). Fringe between the plates of every piece and
       routing across D and B move the capacitor ratios by up to 1%.
     - medium
     - The synthesis sizes the fractional pieces so that device, fringe and
       routing keep every ratio, and the network carries both as estimated
       loads.
     - ``core_notch`` on the extracted core (44.1, 34.5 and 44.5 dB at tt, ss and ff, sign-off run of 6972964; the whole monitor reads 44.7, 36.1 and 44.4 dB).
   * - 21
     - CI ran 183 CPU minutes before any extracted run. The extracted core as
       Magic writes it, with every finger a device, doubled the CPU time of
       every whole-monitor run.
     - high
     - Faults are aimed at short checks (LVS and ``loop``). The fingers of the
       extracted core are joined into nf devices with every capacitance
       kept, and the threshold bench starts its ramp 1 us earlier from
       1.12 V, which cuts it by 15% with the same figure.
     - ``.ci/run`` on a clean clone of commit e30f202: 219 CPU minutes in 33.8 minutes on 8 cores, the threshold samples 62% of it (design notes). Over 135, listed in ``signoff/pending``.
   * - 22
     - The clean-clone CI took 294 CPU minutes on 8 cores, about 147 minutes
       on a 2-core machine against the 120 minutes in which a run must end.
       The clock generator alone set about 300 of the 620 timepoints of each
       period and held about half the MOS devices.
     - high
     - The clock generator was redrawn with one NOR loop stage per phase, a
       single non-overlap delay and two-stage drivers (56 MOS devices against
       128). The threshold bench ramps from each sample's own release, the
       agreement droops follow each release sooner, and the agreement's
       characterisation takes two mismatch samples.
     - ``clocks`` bench: 294 against 433 timepoints a period at tt. ``droop``
       at tt side by side: 8.8 against 20.0 s of CPU a simulated us. ``.ci/run`` on a
       clean clone of commit 79613e7: 134 CPU minutes in 28.3 minutes on 8 cores
       (design notes, Simulation time after the repairs).
   * - 23
     - With vdd dipping to 1.0 V for 5 us and the rail falling to 1.05 V 1 us
       into the dip, reset_n stayed high for 4.65 us, because ``bias_ok``
       showed only that the bias conducts.
     - high
     - A supply detector clears ``bias_ok`` below 1.45 to 1.60 V, and the
       ready flag waits for the bias to be within 5%. reset_hold takes a low
       flag as an asynchronous reset with a synchronised release.
     - ``dip`` bench at tt and ss (unsafe 0 us at both, release 6.97 and
       7.25 us). ``supply_trip`` over 20 samples at tt, ss and ff (1.478 to
       1.538 V, schematic bias). ``startup_stress`` at ss
       and ff (ready 0.461 and 0.468 us, flag 0 us). Clean-clone CI of commit
       79613e7.
   * - 24
     - por_n's release and ``bias_ok`` reached the 7-bit counter without a
       synchroniser, so a release near a rising edge could split the count.
     - medium
     - por_n and ``bias_ok`` clear a two-flip-flop synchroniser at once, and
       its output releases the counter. The flow times that release as
       recovery and removal.
     - ``logic`` bench with releases 5, 1 and 0.1 ns before and after an edge
       and a 20 ns ``bias_ok`` glitch (0 failures); reset test (0 unknown);
       ``flow`` (recovery 96.7 ns and removal 1.83 ns slack slow, 98.7 and
       0.53 ns fast; worst 1.42 and 0.28 ns).
   * - 25
     - The model's notch is 61.5 dB at tt against 44.7 dB on the extracted
       transistors, because it has no timing on the delay-free path, and its
       op-amp noise term is about 7 times too high.
     - medium
     - The model takes each op-amp's tracking error with each phase's
       feedback factor, each capacitor's charge lag through its phase-1
       switches and the clock edges, all from block runs at the same corner,
       and samples the op-amp noise over each phase's closed-loop bandwidth.
     - Clean-clone CI of commit 4976de7: model against transistors 55.9/51.1 dB
       (1 MHz tt), 54.7/50.5 (1 MHz ss), 49.1/57.0 (500 kHz tt), 50.5/49.9
       (500 kHz ss), 76.0/58.9 (2 MHz tt), 56.5/51.9 dB (2 MHz ss); within
       3 dB in one of six, the gap and its cause listed in
       ``signoff/pending`` (design notes, Error and noise model). Op-amp noise
       204 uV rms at tt against 1691 uV, an estimate from ``.noise``.
   * - 26
     - The 0.6/1.2 um switches at out1 and out2 measure 0.47 to 1.2 MOhm near
       0.85 V at ss, -40 C, 1.62 V with the passives low, and OA2 settled in
       45.4 ns there.
     - high
     - Low-threshold switches of 1.5/3 um on every op-amp output, and
       ``make design`` checks R_on x C of every switch over its node's range.
     - ``make design`` (worst 1.99 ns). ``make crossings`` settling at
       ss_n40C_1v62_rc_low: OA1 28.0 ns, OA2 32.2 ns. ``leakage`` at ff:
       4.9 uV a period on out1.
   * - 27
     - The modes add devices to every whole-monitor run, and their rows at
       tt and ss with a fault rerun at each corner could take the CI past its
       budget (third review, finding 24, for the modes).
     - high
     - Each bench priced before it went in (design notes, Simulation time of
       the modes). The whole-monitor decks keep ngspice's default trtol of 7,
       which the d_cosim logic had cut to 1, with every decision the same and
       the notches within 1.1 dB.
     - Clean-clone ``.ci/run`` of commit 4976de7: 144.9 CPU minutes in 26.5
       minutes on 8 cores, with the mode rows at tt and ss and the two select
       faults.
   * - 28
     - The 500 kHz mode's poles at 325 kHz were judged on the 1.20 to 1.05 V
       droop; a recovery from 1.40 V needs about 86% of the step and would
       take about 1.55 us at ss (third review, finding 25).
     - medium
     - Poles chosen on the recovery: 351.79 kHz at Q 0.95, where I to B
       keeps the default mode's ratio and no segment of B is needed (design
       notes, Poles of the 500 kHz mode). A recovery row in every mode.
     - Clean-clone CI of commit 4976de7, extracted core: recovery 1.342 us at tt and
       ss in the 500 kHz mode, 0.742 and 0.842 us in the 2 MHz mode, 0.842 us
       in the default mode at tt, ss and ff; 1.342 us at ff (``signoff sim``).
   * - 29
     - One divider string with four taps: each channel's switched input draws
       about 0.8 uA from its tap while the other decides, which would move the
       undervoltage trip by -14 mV and the overvoltage trip by +21 mV at tt,
       and the second anti-alias capacitor would slow the undervoltage tap
       from 99 to about 180 ns (third review, finding 23).
     - high
     - A second string of its own, ``divider_ov``, 198 units of a third of the
       first string's unit, taps 90 and 92, with the same Thevenin resistance
       and anti-alias capacitor.
     - ``signoff sim`` of ``threshold`` at tt, nominal, extracted core: the
       undervoltage trip reads 1.09795 V with both channels against 1.09798 V
       with one. Clean-clone CI of commit b0f5509: latency 0.644, 0.744 and
       0.644 us at tt, ss and ff, overvoltage latency 0.744 us at tt.
   * - 30
     - The second channel adds about 80 MOS devices to every whole-monitor
       run, and its rows with an overvoltage ramp in every threshold sample
       would take the CI to about 270 CPU minutes (third review, finding 24).
     - high
     - Each bench priced on the two-channel netlist (design notes, Simulation
       time of the window monitor). The overvoltage spread over 20 samples is
       a ``make mc`` record, and CI holds the nominal overvoltage trip at tt
       and the model's spread at every corner. KLU in place of the default
       solver, and own rows moved to ``make corners`` before any locked row
       was touched.
     - The CPU table in the design notes (Simulation time of the window
       monitor). Clean-clone ``.ci/run``: 216.5 CPU minutes for commit
       5625c13 and 206.4 for b0f5509, both over the budget, then 187.6 CPU
       minutes in 40.3 minutes on 8 cores for commit 8c5815c, with the own
       rows at ss, the 500 kHz mode, the supply dip and the nominal trip at
       the extremes in ``make corners``.
   * - 31
     - The overvoltage channel's OA1 works at 0.7 to 1.1 V, where the switch
       at out1 was weakest (third review, finding 26, for the second channel).
     - medium
     - Every switch on an op-amp output is checked over 0.3 to 1.1 V by
       ``make design`` (row 26). The settling bench steps the second core's
       tap to 120 mV below vref, where its OA1 heads for 1.1 V.
     - Clean-clone CI of commit b0f5509: the second channel's OA1 settles in
       28.0, 36.6 and 25.4 ns and its OA2 in 33.7, 32.8 and 34.6 ns at tt, ss
       and ff; ``make crossings`` (settling): 28.4 and 32.4 ns at
       ss_n40C_1v62_rc_low, 32.4 and 35.2 ns at ff_125C_1v98_rc_high.
   * - 32
     - The plan gave the second channel 0.4 mA; each op-amp draws about
       0.5 mA at tt, so the total is about 2.2 mA (third review, finding 27).
     - low
     - Budget corrected; the supply current row covers both channels.
     - Clean-clone CI of commit b0f5509: 2.22 mA at tt with both channels,
       against 3.0 mA.
   * - 33
     - A stiff tap stepped mid-phase showed OA1 settling in 41.2 ns at ss;
       the drift-line reading showed 36.5 ns.
     - high
     - OA1 on 1.5 times the current; each phase read against its end value.
     - ``settling``, clean-clone CI of 3e6e90b: 37.8 ns at ss.
