nag-droop overvoltage trip threshold
.include dut.inc

* supplies and power-on reset
vdd vdd 0 pwl(0 0 0.1u {vdd})
vpor por_in 0 pwl(0 0 0.3u 0 0.31u {vdd})
rpor por_in por_n 1k

* time since release
* csince charges at 1 V a microsecond while ov_n is high, so the rail follows
* each sample's own release.
bsince 0 since i={v(ov_n) > 0.5*vdd ? 1u : 0}
csince since 0 1p
rsince since 0 1t

* rail
* The falling ramp of the undervoltage bench mirrored: 1.20 V until 0.2 us after
* the release, 1.265 V 0.1 us later, then 30 mV/us up to 1.305 V and 3 mV/us from
* there, so the step stays 40 mV below the slow ramp.
brail vrail_in 0 v={v(since) < 0.2 ? 1.2 : v(since) < 0.3 ? 1.2 + 0.65*(v(since) - 0.2) :
+ min(1.265 + 30m*(v(since) - 0.3), 1.305 + 3m*(v(since) - 0.3 - 40/30))}

* end of run
* The run stops once ov_n falls after the rail has left 1.20 V.
btrip tripped 0 v={(v(since) > 0.2 && v(ov_n) < 0.5*vdd) ? 1 : 0}

.options reltol=1e-3 method=gear
.save v(vrail) v(ov_n) v(tripped)
* ngspice cuts trtol from 7 to 1 for the whole circuit when it holds an XSPICE device,
* here the d_cosim logic; xtrtol keeps the default 7 (design notes, Simulation time
* of the modes).
.control
set xtrtol=7
stop when v(tripped) > 0.5
tran 1n 30u
set wr_singlescale
set wr_vecnames
wrdata ov_threshold.dat v(vrail) v(ov_n)
.endc
.end
