nag-droop main function
.include dut.inc

* supplies and power-on reset
* vdd ramps in 10 us and por_n is released at 1.4 V of the ramp, while the rail is still at 0 V.
vdd vdd 0 pwl(0 0 10u {vdd})
vpor por_in 0 pwl(0 0 {10u*1.4/vdd} 0 {10u*1.4/vdd+10n} 1.4 10u {vdd})
rpor por_in por_n 1k

* rail
* Up at 11 us, droop at 22 us, back to 1.115 V (between the thresholds) for
* 90 clocks from 24.6 us, then to 1.145 V at 33.6 us.
vrail vrail_in 0 pwl(0 0 11u 0 13u 1.2 22u 1.2 22.01u 1.05 24.5u 1.05 24.6u 1.115 33.6u 1.115 33.7u 1.145)

.options reltol=1e-3 method=gear
.save v(vrail) v(reset_n) v(clk) v(xdut.below)
* ngspice cuts trtol from 7 to 1 for the whole circuit when it holds an XSPICE device,
* here the d_cosim logic; xtrtol keeps the default 7, at which the trip point, the
* latencies and the trips read the same and the notch within 1.1 dB, at half to two
* thirds of the CPU (design notes, Simulation time of the modes).
.control
set xtrtol=7
tran 1n 42u
set wr_singlescale
set wr_vecnames
wrdata monitor.dat v(vrail) v(reset_n) v(clk) v(xdut.below)
.endc
.end
