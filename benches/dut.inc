* Whole-monitor test fixture

.include ../netlist/nag_droop.spice

* solver
* KLU in place of the default sparse solver takes about a fifth off each run of the
* two-channel monitor with the same decisions (design notes, Simulation time of the
* window monitor).
.options klu

* reference
* 0.6 V from a 200 Ohm source with a 100 pF decoupling capacitor at the pin.
vref_source vref_in 0 0.6
rref vref_in vref 200
cref vref 0 100p

* clock
* 10 MHz with 1 ns edges through 100 Ohm; phase 1 is the high half.
* The clock swings to the supply of the moment, as it would from a gate of the
* chip's own domain, so supply ramps and dips reach it as well.
vclk_unit clk_unit 0 pulse(0 1 50n 1n 1n 49n 100n)
bclk_source clk_in 0 v={v(clk_unit)*v(vdd)}
rclk clk_in clk 100

* rail
rrail vrail_in vrail 1

* notch select
* 00 (1 MHz) unless a deck sets select1 and select0 after including this file.
* The pins follow the supply, like the clock.
.param select1=0 select0=0
bselect1 notch_sel1 0 v={select1*v(vdd)}
bselect0 notch_sel0 0 v={select0*v(vdd)}

* monitor
xdut vrail vref clk por_n notch_sel1 notch_sel0 reset_n ov_n vdd 0 nag_droop

* output loads
xload reset_n 0 0 vdd vdd reset_load sky130_fd_sc_hd__inv_2
cload reset_n 0 20f
xload_ov ov_n 0 0 vdd vdd ov_load sky130_fd_sc_hd__inv_2
cload_ov ov_n 0 20f
