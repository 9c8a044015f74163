# Lowpass notch with a negative plate edge fringe

[filter]
response = "lowpass_notch"
notch_hz = 1.0e6
pole_hz = 650.0e3
pole_q = 0.85
dc_gain = -4.0
sample_hz = 10.0e6

[parasitics]
plate_edge_ff_per_um = -0.22
plate_edge_corner_um = 1.85
feedback_wire1_ff = 4.7
feedback_wire2_ff = 2.4
