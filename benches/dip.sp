nag-droop supply dip
.include dut.inc

* supplies and power-on reset
* Released at 1.20 V by about 8.3 us at ss. The first dip to 1.0 V (100 ns edges)
* starts at 9 us with the rail at 1.20 V. The second starts at 23 us, and the rail
* droops to 1.05 V 1 us into it and stays there. From 29 us vdd ramps down to
* 1.0 V and back over 20 us.
vdd vdd 0 pwl(0 0 0.1u {vdd} 9u {vdd} 9.1u 1.0 14.1u 1.0 14.2u {vdd}
+ 23u {vdd} 23.1u 1.0 28.1u 1.0 28.2u {vdd} 29u {vdd} 39u 1.0 49u {vdd})
vpor por_in 0 pwl(0 0 1.5u 0 1.51u 1)
bpor por_n_src 0 v={v(por_in)*v(vdd)}
rpor por_n_src por_n 1k

* rail
vrail vrail_in 0 pwl(0 1.2 24u 1.2 24.01u 1.05)

.options reltol=1e-3 method=gear
.save v(vdd) v(vrail) v(reset_n)
* ngspice cuts trtol from 7 to 1 for the whole circuit when it holds an XSPICE device,
* here the d_cosim logic; xtrtol keeps the default 7, at which the trip point, the
* latencies and the trips read the same and the notch within 1.1 dB, at half to two
* thirds of the CPU (design notes, Simulation time of the modes).
.control
set xtrtol=7
tran 1n 49.5u
set wr_singlescale
set wr_vecnames
wrdata dip.dat v(vdd) v(vrail) v(reset_n)
.endc
.end
