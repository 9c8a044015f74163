* Two-stage Miller op-amp

.subckt opamp inp inn out ib vdd vss

* bias mirror
xmb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmt tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* input pair
* The n-well of each half is tied to the tail to avoid body effect at the 0.6 V common mode.
xm1 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=0.6 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
xm2 x inp tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=0.6 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54

* mirror load
xm3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xm4 x d1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* output stage
xm6 out x vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xm7 out ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18

* compensation
xrz out cz vss sky130_fd_pr__res_high_po w=1.41 l=6
xcc cz x sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire loads (estimated)
cw_tail tail vss 5f
cw_x x vss 5f
cw_d1 d1 vss 3f
cw_out out vss 10f
.ends opamp
