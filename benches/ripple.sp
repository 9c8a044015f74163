nag-droop ripple immunity
.include dut.inc

* supplies and power-on reset
vdd vdd 0 pwl(0 0 0.1u {vdd})
vpor por_in 0 pwl(0 0 1.5u 0 1.51u {vdd})
rpor por_in por_n 1k

* rail
* Released at 1.20 V first, so a trip point high in its range still releases.
* From 9.5 us the mean is 1.15 V with a 100 mV peak-to-peak 1 MHz triangle,
* and trips are counted from 10.5 us to 20.5 us.
vrail vrail_in 0 pwl(0 1.2 9u 1.2 9.5u 1.15 9.75u 1.2 10.25u 1.1 10.75u 1.2 r=9.75u)

.options reltol=1e-3 method=gear
.save v(vrail) v(reset_n)
* ngspice cuts trtol from 7 to 1 for the whole circuit when it holds an XSPICE device,
* here the d_cosim logic; xtrtol keeps the default 7, at which the trip point, the
* latencies and the trips read the same and the notch within 1.1 dB, at half to two
* thirds of the CPU (design notes, Simulation time of the modes).
.control
set xtrtol=7
tran 1n 20.5u
set wr_singlescale
set wr_vecnames
wrdata ripple.dat v(vrail) v(reset_n)
.endc
.end
