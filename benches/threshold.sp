nag-droop trip threshold
.include dut.inc

* supplies and power-on reset
vdd vdd 0 pwl(0 0 0.1u {vdd})
vpor por_in 0 pwl(0 0 0.3u 0 0.31u {vdd})
rpor por_in por_n 1k

* time since release
* csince charges at 1 V a microsecond while reset_n is high, so the rail follows
* each sample's own release instead of a schedule set for the latest one.
bsince 0 since i={v(reset_n) > 0.5*vdd ? 1u : 0}
csince since 0 1p
rsince since 0 1t

* rail
* 1.20 V until 0.2 us after the release, 1.155 V 0.1 us later, then 30 mV/us down
* to 1.115 V and 3 mV/us from there. A step straight to the ramp's start would
* ring through the filter and could trip a sample whose threshold is high early
* (10% of the step at Q = 0.85), so the step stays 40 mV above the ramp and the
* fast segment leaves under 0.1 mV of the change of lag by the time the filtered
* rail reaches 1.1115 V, the top of the 3 sigma band.
brail vrail_in 0 v={v(since) < 0.2 ? 1.2 : v(since) < 0.3 ? 1.2 - 0.45*(v(since) - 0.2) :
+ max(1.155 - 30m*(v(since) - 0.3), 1.115 - 3m*(v(since) - 0.3 - 40/30))}

* end of run
* The run stops once reset_n falls after the rail has left 1.20 V.
btrip tripped 0 v={(v(since) > 0.2 && v(reset_n) < 0.5*vdd) ? 1 : 0}

.options reltol=1e-3 method=gear
.save v(vrail) v(reset_n) v(tripped)
* ngspice cuts trtol from 7 to 1 for the whole circuit when it holds an XSPICE device,
* here the d_cosim logic; xtrtol keeps the default 7, at which the trip point, the
* latencies and the trips read the same and the notch within 1.1 dB, at half to two
* thirds of the CPU (design notes, Simulation time of the modes).
.control
set xtrtol=7
stop when v(tripped) > 0.5
tran 1n 30u
set wr_singlescale
set wr_vecnames
wrdata threshold.dat v(vrail) v(reset_n)
.endc
.end
