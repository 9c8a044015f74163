nag-droop droop latency
.include dut.inc

* supplies and power-on reset
vdd vdd 0 pwl(0 0 0.1u {vdd})
vpor por_in 0 pwl(0 0 1.5u 0 1.51u {vdd})
rpor por_in por_n 1k

* rail
* Released at 1.20 V, then a droop to 1.05 V with a 10 ns edge at 10 us. The rail
* is then held at 1.40 V, which drives V3 to its low limit, until reset releases,
* and falls to 1.05 V again at 19.5 us for the recovery latency.
vrail vrail_in 0 pwl(0 1.2 10u 1.2 10.01u 1.05 11.5u 1.05 11.51u 1.4 19.5u 1.4 19.51u 1.05)

.options reltol=1e-3 method=gear
.save v(vrail) v(reset_n)
* ngspice cuts trtol from 7 to 1 for the whole circuit when it holds an XSPICE device,
* here the d_cosim logic; xtrtol keeps the default 7, at which the trip point, the
* latencies and the trips read the same and the notch within 1.1 dB, at half to two
* thirds of the CPU (design notes, Simulation time of the modes).
.control
set xtrtol=7
tran 1n 21.1u
set wr_singlescale
set wr_vecnames
wrdata droop.dat v(vrail) v(reset_n)
.endc
.end
