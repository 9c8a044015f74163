* two fingers of one pair half, the second turned round, a dummy and a lone device
.subckt cell a b g s vdd
X0 a g s vdd sky130_fd_pr__pfet_01v8_lvt ad=1.5 pd=10.3 as=0.75 ps=5.2 w=10 l=1
X1 s g a vdd sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=5.1 as=1.25 ps=10.1 w=10 l=1
X2 s s s s sky130_fd_pr__pfet_01v8_lvt ad=80 pd=500 as=1 ps=2 w=10 l=1
X3 b g s vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=3 ps=4 w=10 l=1
X4 a g s vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=2 as=3 ps=4 w=10 l=2
C0 a b 1.5e-15
.ends cell
