nag-droop 2 MHz notch mode
.include dut.inc
.param select1=1 select0=0
.param rate=2meg settle=2u window=2u ripple_delay=0
.include mode.inc

.options reltol=1e-3 method=gear
.save v(vrail) v(reset_n) v(xdut.v3) v(xdut.fire) v(xdut.slow) v(xdut.fast)
* ngspice cuts trtol from 7 to 1 for the whole circuit when it holds an XSPICE device,
* here the d_cosim logic; xtrtol keeps the default 7, at which the trip point, the
* latencies and the trips read the same and the notch within 1.1 dB, at half to two
* thirds of the CPU (design notes, Simulation time of the modes).
.control
set xtrtol=7
tran 1n 39.1u
set wr_singlescale
set wr_vecnames
wrdata mode.dat v(vrail) v(reset_n) v(xdut.v3) v(xdut.fire) v(xdut.slow) v(xdut.fast)
.endc
.end
