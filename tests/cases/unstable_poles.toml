# Poles outside the unit circle, which the synthesis must refuse

[filter]
response = "z"
numerator = [-1.0, 1.5, -1.0]
denominator = [1.0, -1.9, 1.05]
sample_hz = 10.0e6
