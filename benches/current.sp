nag-droop supply current
.include dut.inc

* supplies and power-on reset
vdd vdd 0 pwl(0 0 0.1u {vdd})
vpor por_in 0 pwl(0 0 1.5u 0 1.51u {vdd})
rpor por_in por_n 1k

* rail
* The divider hangs on vrail, so the vdd current leaves it out.
vrail vrail_in 0 1.2

.options reltol=1e-3 method=gear
.save i(vdd)
* ngspice cuts trtol from 7 to 1 for the whole circuit when it holds an XSPICE device,
* here the d_cosim logic; xtrtol keeps the default 7 (design notes, Simulation time
* of the modes).
.control
set xtrtol=7
tran 1n 8u
meas tran idd_avg avg i(vdd) from=6u to=8u
let idd_ma = -idd_avg*1000
print idd_ma
.endc
.end
