* Constant-gm bias

.subckt bias ib1 ib2 ib3 ib4 bias_ok vdd vss

* beta multiplier core
* Channels of 4 um (NMOS) and 8 um (PMOS) hold the current at 1.62 V within 3% of
* its value at 1.98 V. xrs is trimmed from 32 um to keep ib1 and ib2 at their values.
xmn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn2 pb nb rs vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xmp1 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xmp2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xrs rs vss vss sky130_fd_pr__res_high_po w=1.41 l=31.8

* reference outputs
* OA1 of each channel takes 1.5 times the core current. Its loop is the slower one in
* the transfer phase, and at ss, -40 C, 1.62 V it needs the wider crossover to settle
* to 0.1% within 40 ns.
xmo1 ib1 nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmo2 ib2 nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the overvoltage channel's op-amps
xmo3 ib3 nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmo4 ib4 nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* The long pull-up sources under 1 uA at every corner, and the detector sinks a quarter
* of the core current, so sense falls and releases pb once the core conducts.
xmsu sense vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsd sense nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmss pb sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Couple sense to vdd so that it rises with the supply ramp. The weak pull-up alone
* lags below 1 V of supply and would let bias_ok follow vdd up before the core runs.
xcsense sense vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* supply detector
* xmdn is xmn1's size at half its current, so det rises once 0.4626 of vdd falls under
* Vth plus 0.71 of xmn1's overdrive. At that share the overdrive's rise with
* temperature offsets the fall of Vth, and the trip lies at 1.49 to 1.53 V at tt, ss
* and ff. The divider draws about 20 uA at 1.98 V.
xrdt vdd div vss sky130_fd_pr__res_high_po w=0.35 l=56
xrdb div vss vss sky130_fd_pr__res_high_po w=0.35 l=48.2

* Couple div to vdd so that it falls faster than the divider's share in a fast dip,
* which lowers det's trip ahead of the bias leaving its band.
xcdt vdd div sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* half of xmp2's current
xmdp det pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmdn det div vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ready flag
* ready rises slowly through the long pull-up into xcready once the core conducts,
* so bias_ok waits out the start-up of the bias on a fast supply ramp.
xmru1 ready sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrd1 ready sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcready ready vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xmbp readyb ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbn readyb ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcreadyb readyb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* supply release delay
* detb falls at once when det rises and climbs back through the long pull-up into
* xcdet, so after a dip bias_ok returns only once the bias is back in its band. Two
* small inverters keep the delay stage's gates off det, which must stay fast. The
* ready timer is not restarted by a dip, which keeps the release after one short.
xmip1 detn det vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmin1 detn det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip2 detp detn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmin2 detp detn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhp detb detp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhn detb detp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* xcdet holds the release until OA1's larger mirror is back within 3% after a dip at ff.
xcdet detb vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xmgp detd detb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgn detd detb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias_ok, a NOR of the ready flag, the delayed detector and the detector itself
* det acts on bias_ok directly as well, so a dip clears it without waiting for the
* delay stages.
xmop1 okup readyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmop2 okdet detd okup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmop3 bias_ok det okdet vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon1 bias_ok readyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon2 bias_ok detd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmon3 bias_ok det vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcok bias_ok vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* wire loads (estimated)
cw_nb nb vss 5f
cw_pb pb vss 5f
cw_sense sense vss 2f
cw_div div vss 2f
cw_det det vss 2f
cw_ready ready vss 2f
cw_readyb readyb vss 2f
cw_detn detn vss 2f
cw_detp detp vss 2f
cw_detb detb vss 2f
cw_detd detd vss 2f
cw_ok bias_ok vss 5f
.ends bias
