* Two-stage Miller op-amp

.subckt opamp inp inn out ib vdd vss

* bias mirror
xmb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.7 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.7 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* input pair
* The n-well of each half is tied to the tail to avoid body effect at the 0.6 V common mode.
xm1 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
xm2 x inp tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

* mirror load
* Low-threshold devices keep the pair's drains low enough for saturation at ff and
* 125 C, where the pair's tail falls to about 0.9 V.
xm3 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xm4 x d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* output stage
xm6 out x vss vss sky130_fd_pr__nfet_01v8_lvt w=84 l=0.5 nf=12 ad=12.18 as=14.21 pd=87.48 ps=102.06
xm7 out ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=140 l=0.7 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7

* compensation
* The nulling resistor is the bias resistor's type, so R x gm of the output stage
* holds over corners.
xrz out cz vss sky130_fd_pr__res_high_po w=1.41 l=6
xcc cz x sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* wire loads (estimated)
* Totals of each net in the extraction of the drawn op-amp. The tail carries the
* pair's own n-well. x also couples 25 fF to cz, in parallel with the Miller capacitor.
cw_tail tail vss 178f
cw_x x vss 69f
cw_x_cz x cz 25f
cw_d1 d1 vss 63f
cw_out out vss 45f
.ends opamp
