# Direct H(z) with a text coefficient

[filter]
response = "z"
numerator = [-1.396, "2.259", -1.396]
denominator = [1.0, -1.488, 0.621]
sample_hz = 10.0e6
