nag-droop overvoltage channel
.include dut.inc

* supplies and power-on reset
vdd vdd 0 pwl(0 0 0.1u {vdd})
vpor por_in 0 pwl(0 0 1.5u 0 1.51u {vdd})
rpor por_in por_n 1k

* rail
* Both outputs are released at 1.20 V. A 100 mV peak-to-peak 1 MHz triangle on a
* 1.25 V mean is counted from 10.5 us for 10 us. The step to 1.37 V at 21 us gives
* the latency, and the rail goes on to 1.40 V, which drives V3 of the undervoltage
* channel to its low limit, before it falls to 1.05 V at 24 us. The rail then sits
* at 0.7 V, which drives V3_ov to its high limit, until ov_n has been released, and
* rises to 1.37 V at 32 us.
vrail vrail_base 0 pwl(0 1.2 9.5u 1.2 9.51u 1.25 20u 1.25 20.01u 1.2 21u 1.2 21.01u 1.37
+ 22.5u 1.37 22.51u 1.4 24u 1.4 24.01u 1.05 25u 1.05 25.01u 0.7 32u 0.7 32.01u 1.37)
bripple vrail_in vrail_base v={(time > 9.75u && time < 20u) ?
+ 0.05 * (4 * abs((time - 9.75u) * 1meg - floor((time - 9.75u) * 1meg) - 0.5) - 1) : 0}

* early end
* ov_n still low when the count starts is a false overvoltage output at a healthy
* rail, which fails the run, so the deck stops there.
bearly early 0 v={(time > 10.5u && time < 10.6u && v(ov_n) < 0.5*vdd) ? 1 : 0}

.options reltol=1e-3 method=gear
.save v(vrail) v(reset_n) v(ov_n) v(clk) v(xdut.above) v(early)
* ngspice cuts trtol from 7 to 1 for the whole circuit when it holds an XSPICE device,
* here the d_cosim logic; xtrtol keeps the default 7 (design notes, Simulation time
* of the modes).
.control
set xtrtol=7
stop when v(early) > 0.5
tran 1n 33.6u
set wr_singlescale
set wr_vecnames
wrdata overvoltage.dat v(vrail) v(reset_n) v(ov_n) v(clk) v(xdut.above)
.endc
.end
