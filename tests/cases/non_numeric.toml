# Lowpass notch with a pole frequency written as text

[filter]
response = "lowpass_notch"
notch_hz = 1.0e6
pole_hz = "650 kHz"
pole_q = 0.85
dc_gain = -4.0
sample_hz = 10.0e6
