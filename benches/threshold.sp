nag-droop trip threshold
.include dut.inc

* supplies and power-on reset
vdd vdd 0 pwl(0 0 1u {vdd})
vpor por_in 0 pwl(0 0 1.5u 0 1.51u {vdd})
rpor por_in por_n 1k

* rail
* Released at 1.20 V (reset_n rises by 8.05 us at every corner), stepped to 1.12 V
* at 8.5 us, then falling at 3 mV/us from 9 us.
vrail vrail_in 0 pwl(0 1.2 8.5u 1.2 8.6u 1.12 9u 1.12 28u 1.063)

* end of run
* The run stops once reset_n falls after the ramp has started.
btrip tripped 0 v={(time > 9u && v(reset_n) < 0.5*vdd) ? 1 : 0}

.options reltol=1e-3 method=gear
.save v(vrail) v(reset_n) v(tripped)
.control
stop when v(tripped) > 0.5
tran 1n 28u
set wr_singlescale
set wr_vecnames
wrdata threshold.dat v(vrail) v(reset_n)
.endc
.end
