# Truncated target file

[filter
response = "lowpass_notch"
notch_hz = 1.0e6
