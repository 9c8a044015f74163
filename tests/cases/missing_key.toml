# Lowpass notch without its pole Q

[filter]
response = "lowpass_notch"
notch_hz = 1.0e6
pole_hz = 650.0e3
dc_gain = -4.0
sample_hz = 10.0e6
