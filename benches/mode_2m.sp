nag-droop 2 MHz notch mode
.include dut.inc
.param select1=1 select0=0
.param rate=2meg settle=2u window=2u ripple_delay=0
.include mode.inc

.options reltol=1e-3 method=gear
.save v(vrail) v(reset_n) v(xdut.v3) v(xdut.fire) v(xdut.slow) v(xdut.fast)
.control
tran 1n 39.1u
set wr_singlescale
set wr_vecnames
wrdata mode.dat v(vrail) v(reset_n) v(xdut.v3) v(xdut.fire) v(xdut.slow) v(xdut.fast)
.endc
.end
