Bias supply detector trip

* supply
* The bias starts at the corner's supply, which then steps to 1.65 V and falls at
* 50 mV/us through the lowest supply of the range and the detector's trip.
vramp ramp 0 pwl(0 0 1u {vdd} 7u {vdd} 8u 1.65 15u 1.3)
rsup ramp vdd 1

vref vref 0 0.6

* bias with the four op-amps of both channels as its load
xbias ib1p ib2 ib3 ib4 bias_ok vdd 0 bias
vprobe ib1p ib1 0
xoa1 vref out1 out1 ib1 vdd 0 opamp
xoa2 vref out2 out2 ib2 vdd 0 opamp
xoa3 vref out3 out3 ib3 vdd 0 opamp
xoa4 vref out4 out4 ib4 vdd 0 opamp
cload1 out1 0 1p
cload2 out2 0 1p
cload3 out3 0 1p
cload4 out4 0 1p
cok bias_ok 0 5f

.control
save vdd bias_ok i(vprobe)
tran 2n 15u 0 5n

* bias_ok at the lowest supply of the range
let share = v(bias_ok)/v(vdd)
meas tran t_low when v(vdd)=1.62 fall=last
meas tran share_at_low find share at=t_low
meas tran t_trip when share=0.5 fall=last
meas tran vdd_trip find v(vdd) at=t_trip

* bias at the trip against its value at the corner's supply
let ibias = -i(vprobe)
meas tran ibias_start avg ibias from=6u to=7u
meas tran ibias_trip find ibias at=t_trip
let bias_error_pct = abs(ibias_trip/ibias_start - 1)*100

* A flag that is low at 1.62 V has no trip, and its figure is forced out of the range.
if share_at_low > 0.9
  let trip_v = vdd_trip
else
  let trip_v = 0
end
let ok_share = share_at_low
print ok_share trip_v bias_error_pct
.endc
.end
