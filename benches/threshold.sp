nag-droop trip threshold
.include dut.inc

* supplies and power-on reset
vdd vdd 0 pwl(0 0 0.1u {vdd})
vpor por_in 0 pwl(0 0 1u 0 1.01u {vdd})
rpor por_in por_n 1k

* time since release
* csince charges at 1 V a microsecond while reset_n is high, so the rail follows
* each sample's own release instead of a schedule set for the latest one.
bsince 0 since i={v(reset_n) > 0.5*vdd ? 1u : 0}
csince since 0 1p
rsince since 0 1t

* rail
* 1.20 V until 0.1 us after the release, then 1.116 V in 0.1 us, falling at
* 3 mV/us from 0.5 us after the release.
brail vrail_in 0 v={1.2 - 0.084*min(max((v(since) - 0.1)/0.1, 0), 1) - 3m*max(v(since) - 0.5, 0)}

* end of run
* The run stops once reset_n falls after the ramp has started.
btrip tripped 0 v={(v(since) > 0.5 && v(reset_n) < 0.5*vdd) ? 1 : 0}

.options reltol=1e-3 method=gear
.save v(vrail) v(reset_n) v(tripped)
.control
stop when v(tripped) > 0.5
tran 1n 30u
set wr_singlescale
set wr_vecnames
wrdata threshold.dat v(vrail) v(reset_n)
.endc
.end
