Leakage onto the summing nodes with their switches open

.include ../netlist/tgate.spice

vsup vdd 0 {vdd}
vlow off 0 0
vhigh offb 0 {vdd}
vref_source vref 0 0.6

* OA1's summing node in phase 2
* The op-amp holds sum1 at vref, so each source's current is what D integrates. C's and
* G's top plates sit at vref, and the clear switch sees out1.
vsum1 sum1 vref 0
vout1 out1 0 0.6
xsw_c_top_sum1 vref sum1 off offb vdd 0 tgate wn=0.65 wp=1.3
xsw_g_top_sum1 vref sum1 off offb vdd 0 tgate wn=2.45 wp=4.9
xclr1 sum1 out1 off offb vdd 0 tgate wn=2 wp=4

* OA2's summing node in phase 2
vsum2 sum2 vref 0
vout2 out2 0 0.6
xsw_fa_top_sum2 vref sum2 off offb vdd 0 tgate wn=0.65 wp=1.3
xclr2 sum2 out2 off offb vdd 0 tgate wn=2 wp=4

* the same summing-node switches as low-threshold gates, for comparison
vsum_lvt sum_lvt vref 0
vout_lvt out_lvt 0 0.6
xlvt_top sum_lvt vref off offb vdd 0 tgate_lvt wn=1.5 wp=3
xlvt_clear sum_lvt out_lvt off offb vdd 0 tgate_lvt wn=2 wp=4

.control
dc vout1 0.3 1.1 0.1 vout2 0.3 1.1 0.4
let i_sum1_pa = -1e12 * i(vsum1)
let i_sum2_pa = -1e12 * i(vsum2)
set width=200
print i_sum1_pa i_sum2_pa
alter vout_lvt dc=1.1
op
print -1e12*i(vsum_lvt)
alter vout_lvt dc=0.3
op
print -1e12*i(vsum_lvt)
echo "leakage: done"
.endc
.end
