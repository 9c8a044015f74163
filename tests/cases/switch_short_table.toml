# Switch table with a figure missing from the standard gate

[filter]
response = "z"
numerator = [-1.396, 2.259, -1.396]
denominator = [1.0, -1.488, 0.621]
sample_hz = 10.0e6
notch_hz = 1.0e6

[switch]
tau_ns = 2.0
grid_um = 0.05
cap_ff_per_um2 = 2.0
cap_dw_um = 0.15
volts = [0.3, 0.6, 0.9, 1.1]

[switch.gate.standard]
cell = "tgate"
wn_ref = 1.0
wp_ref = 2.0
length_n = 0.15
length_p = 0.15
wn_max = 4.0
r_on_ohm = [1000, 2000, 5000]

[switch.gate.lvt]
cell = "tgate_lvt"
wn_ref = 1.0
wp_ref = 2.0
length_n = 0.15
length_p = 0.35
wn_max = 4.0
r_on_ohm = [500, 800, 8000, 3000]

[switch.node]
out1 = { low = 0.3, high = 1.1, gates = ["standard", "lvt"] }
out2 = { low = 0.3, high = 1.1, gates = ["lvt", "standard"] }
vin = { low = 0.6, high = 0.6, gates = ["standard"] }
vref = { low = 0.6, high = 0.6, gates = ["standard"] }
sum1 = { low = 0.6, high = 0.6, gates = ["standard"] }
sum2 = { low = 0.6, high = 0.6, gates = ["standard"] }
