# Lowpass notch of the Bermudez thesis, section 3.8 (f_p 2 kHz, Q 10, f_z 2.5 kHz, f_s 12.5 kHz)
# ACF inverts the delay-free term, so the sign of the printed H(z) is flipped here.

[filter]
response = "z"
numerator = [-0.6445473083905, 0.398354987, -0.6445473083905]
denominator = [1.0, -1.028244799797, 0.91898727228363]
sample_hz = 12.5e3

[network]
swing_tolerance = 0.0
