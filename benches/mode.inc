* Notch mode bench

* supplies and power-on reset
vdd vdd 0 pwl(0 0 0.1u {vdd})
vpor por_in 0 pwl(0 0 1.5u 0 1.51u {vdd})
rpor por_in por_n 1k

* schedule
* Released at 1.20 V, the triangle ripple on a 1.15 V mean is counted from 10.5 us
* for 10 us, then the droop, the notch while reset is held, a rail held at 1.40 V
* until it releases again, and the recovery droop from 1.40 V. Each deck stops
* 1.6 us after the recovery droop.
.param t_count=10.5u t_droop=21u
.param t_dc1=t_droop+settle t_sine=t_dc1+1u
.param t_window=t_sine+settle+1.5u t_high=t_window+window
.param t_recover=t_high+8u

* rail
* The sine sits on 1.09 V, under the release point, so reset stays held while the
* notch is read, and the mean over its window is the second DC point.
vrail vrail_base 0 pwl(0 1.2 9.5u 1.2 9.51u 1.15 20u 1.15 20.01u 1.2 {t_droop} 1.2 {t_droop+10n} 1.05
+ {t_sine} 1.05 {t_sine+10n} 1.09 {t_high} 1.09 {t_high+10n} 1.4 {t_recover} 1.4 {t_recover+10n} 1.05)
bripple vrail_ripple vrail_base v={(time > 9.75u + ripple_delay && time < 20u) ?
+ 0.05 * (4 * abs((time - 9.75u - ripple_delay) * rate - floor((time - 9.75u - ripple_delay) * rate) - 0.5) - 1) : 0}
bsine vrail_in vrail_ripple v={(time > t_sine && time < t_high) ? 0.05 * sin(2 * pi * rate * (time - t_sine)) : 0}
