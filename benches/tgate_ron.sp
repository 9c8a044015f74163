Transmission gate on-resistance against the passed voltage

.include ../netlist/tgate.spice

vsup vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0

* Each gate carries 1 mV from a to b, fully on, with its bodies at the rails.
vcommon a 0 0.6

* reference gates of the synthesis
vstd_delta b_std a 1m
xstd a b_std en enb vdd 0 tgate wn=0.6 wp=1.2
vlvt_delta b_lvt a 1m
xlvt a b_lvt en enb vdd 0 tgate_lvt wn=1.5 wp=3

* gates of the network
vout_delta b_out a 1m
xout a b_out en enb vdd 0 tgate_lvt wn={wn_out} wp={wp_out}
vsum_delta b_sum a 1m
xsum a b_sum en enb vdd 0 tgate wn={wn_sum} wp={wp_sum}
vin_delta b_in a 1m
xin a b_in en enb vdd 0 tgate_lvt wn={wn_in} wp={wp_in}

.param wn_out=1.5 wp_out=3 wn_sum=0.65 wp_sum=1.3 wn_in=2.05 wp_in=4.1

.control
* table of the reference gates, as the synthesis reads it
dc vcommon 0.3 1.1 0.025
let r_std = 1m / abs(i(vstd_delta))
let r_lvt = 1m / abs(i(vlvt_delta))
set width=200
print r_std r_lvt

* network gates on a fine step, to catch a peak between table points
dc vcommon 0.3 1.1 0.005
let r_out = 1m / abs(i(vout_delta))
let r_sum = 1m / abs(i(vsum_delta))
let r_in = 1m / abs(i(vin_delta))
print r_out r_sum r_in
let r_out_worst = vecmax(r_out)
print r_out_worst
echo "tgate_ron: sweep done"
.endc
.end
