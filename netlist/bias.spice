* Constant-gm bias

.subckt bias ib1 ib2 bias_ok vdd vss

* beta multiplier core
xmn1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 pb nb rs vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmp1 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs rs vss vss sky130_fd_pr__res_high_po w=1.41 l=32

* reference outputs
xmo1 ib1 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo2 ib2 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* The long pull-up sources under 1 uA at every corner, and the detector sinks a quarter
* of the core current, so sense falls and releases pb once the core conducts.
xmsu sense vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsd sense nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmss pb sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Couple sense to vdd so that it rises with the supply ramp. The weak pull-up alone
* lags below 1 V of supply and would let bias_ok follow vdd up before the core runs.
xcsense sense vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* ready flag
xmip bias_ok sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmin bias_ok sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads (estimated)
cw_nb nb vss 5f
cw_pb pb vss 5f
cw_sense sense vss 2f
cw_ok bias_ok vss 5f
.ends bias
