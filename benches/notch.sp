nag-droop notch depth
.include dut.inc

* supplies and power-on reset
vdd vdd 0 pwl(0 0 0.1u {vdd})
vpor por_in 0 pwl(0 0 1.5u 0 1.51u {vdd})
rpor por_in por_n 1k

* rail
* DC at 1.25 V, then 1.20 V from 11 us, then a 50 mV 1 MHz sine on 1.20 V
* from 13.5 us. The rail stays above the release threshold throughout.
vrail vrail_dc 0 pwl(0 1.25 11u 1.25 11.01u 1.2)
vsine vrail_in vrail_dc sin(0 0.05 1meg 13.5u)

.options reltol=1e-3 method=gear
.save v(xdut.v3) v(xdut.fire) v(reset_n)
* ngspice cuts trtol from 7 to 1 for the whole circuit when it holds an XSPICE device,
* here the d_cosim logic; xtrtol keeps the default 7, at which the trip point, the
* latencies and the trips read the same and the notch within 1.1 dB, at half to two
* thirds of the CPU (design notes, Simulation time of the modes).
.control
set xtrtol=7
tran 1n 23.5u
set wr_singlescale
set wr_vecnames
wrdata notch.dat v(xdut.v3) v(xdut.fire) v(reset_n)
.endc
.end
