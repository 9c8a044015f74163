* Divider ratios, source resistance and anti-alias capacitor

.include {{header}}
.include {{netlist}}

* Name the default solver, because KLU breaks .noise.
.option sparse

vsup vdd 0 {vdd}
vlogic logic 0 {vdd}

* trip tap at the trip level, with a test current into the tap
vrail_trip rail_trip 0 dc {{trip_v}} ac 1
vhold_trip hold_trip_in 0 {vdd}
xhold_trip hold_trip_in 0 0 logic logic hold_trip sky130_fd_sc_hd__inv_1
xtrip rail_trip tap_trip hold_trip vdd 0 {{cell}}
itest 0 tap_trip dc 0

* release tap at the release level
vrail_release rail_release 0 {{release_v}}
vhold_release hold_release_in 0 0
xhold_release hold_release_in 0 0 logic logic hold_release sky130_fd_sc_hd__inv_1
xrelease rail_release tap_release hold_release vdd 0 {{cell}}

* anti-alias capacitor as drawn in the divider
vcaa caa 0 dc 0 ac 1
xcaa caa 0 sky130_fd_pr__cap_mim_m3_1 w={{caa_w}} l={{caa_l}}

.option noinit

.control
set num_threads=1
set numdgt=10
setplot const
let divider_trip_ratio = 0
let divider_release_ratio = 0
let divider_tap_unloaded_v = 0
let divider_r_thevenin_ohm = 0
let divider_c_aa_f = 0

* unloaded ratios
op
let divider_trip_ratio = v(tap_trip)/v(rail_trip)
let divider_release_ratio = v(tap_release)/v(rail_release)
let divider_tap_unloaded_v = v(tap_trip)

* source resistance from a 1 uA step into the tap
alter itest dc = 1e-6
op
let divider_r_thevenin_ohm = (v(tap_trip) - divider_tap_unloaded_v)/1e-6

* anti-alias capacitor from its current at 1 MHz
ac lin 1 1meg 1meg
let divider_c_aa_f = abs(imag(i(vcaa)))/(2*pi*1e6)

print divider_trip_ratio
print divider_release_ratio
print divider_r_thevenin_ohm
print divider_c_aa_f

* noise at the trip tap, well under the anti-alias corner
* The source resistors of the string are the kit's res_high_po, whose noise must show here.
alter itest dc = 0
noise v(tap_trip) vrail_trip dec 2 10k 100k
setplot previous
let divider_noise_density_v_rthz = onoise_spectrum[0]
print divider_noise_density_v_rthz
.endc

.end
