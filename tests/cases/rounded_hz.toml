# The notch target given directly as rounded H(z) coefficients

[filter]
response = "z"
numerator = [-1.396, 2.259, -1.396]
denominator = [1.0, -1.488, 0.621]
sample_hz = 10.0e6
notch_hz = 1.0e6
