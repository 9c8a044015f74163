.subckt cell a g s vdd
X0 a g s vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=x as=1 ps=2 w=10 l=1
.ends cell
