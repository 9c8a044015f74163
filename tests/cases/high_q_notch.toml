# High-Q lowpass notch: pole Q 30, f_s / f_p 12.5, f_z / f_p 1.25
# One capacitor lands just above one unit of 200 fF.

[filter]
response = "lowpass_notch"
notch_hz = 1.0e6
pole_hz = 800.0e3
pole_q = 30.0
dc_gain = -4.0
sample_hz = 10.0e6

[network]
unit_ff = 200.0
swing_tolerance = 0.15
