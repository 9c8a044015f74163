* Op-amp open-loop gain and input-referred noise

.include {{header}}
.include {{netlist}}

* Name the default solver, because KLU breaks .noise.
.option sparse

vsup vdd 0 {vdd}
vref vref 0 0.6

xbias ib1 ib2 ib3 ib4 bias_ok vdd 0 bias

* open loop, closed at DC by the choke
* OA1 runs on ib1 and OA2 on ib2, which carries two thirds of its current.
xopamp vref inn out ib1 vdd 0 opamp
lchoke out inn 1e9
cdrive inn drive 1
vdrive drive vref dc 0 ac 1
cload out vref 1.5p
xopamp2 vref inn2 out2 ib2 vdd 0 opamp
lchoke2 out2 inn2 1e9
cdrive2 inn2 drive 1
cload2 out2 vref 1.5p

.option noinit

.control
set num_threads=1
set numdgt=10
setplot const
let opamp_dc_gain_db = 0
let opamp_unity_gain_hz = 0
let opamp_noise_rms_v = 0
let opamp_gain_bandwidth_hz = 0
let opamp2_dc_gain_db = 0
let opamp2_gain_bandwidth_hz = 0

* open-loop gain
ac dec 20 10 5g
let gain_db = vdb(out)
meas ac dc_gain_db find gain_db at=10
meas ac unity_hz when gain_db=0 fall=1
let gain2_db = vdb(out2)
meas ac dc_gain2_db find gain2_db at=10
let opamp2_dc_gain_db = dc_gain2_db
let opamp_dc_gain_db = dc_gain_db
let opamp_unity_gain_hz = unity_hz
print opamp_dc_gain_db
print opamp_unity_gain_hz

* gain-bandwidth of the dominant pole
* A closed loop tracks a ramp 1/(2 pi beta GBW) late whatever the second pole, so the
* product of DC gain and first pole is taken, from the gain at DC and at 2 MHz, rather
* than the unity-gain point.
ac lin 1 2meg 2meg
let dc_gain = 10^(opamp_dc_gain_db/20)
let gain_2m = mag(v(out))
let pole_hz = gain_2m*2e6/sqrt(dc_gain^2 - gain_2m^2)
let opamp_gain_bandwidth_hz = dc_gain*pole_hz
print opamp_gain_bandwidth_hz
let dc_gain2 = 10^(opamp2_dc_gain_db/20)
let gain2_2m = mag(v(out2))
let pole2_hz = gain2_2m*2e6/sqrt(dc_gain2^2 - gain2_2m^2)
let opamp2_gain_bandwidth_hz = dc_gain2*pole2_hz
print opamp2_gain_bandwidth_hz

* input-referred noise
noise v(out) vdrive dec 20 1k 1g
let opamp_noise_rms_v = inoise_total
setplot previous
wrdata {{spectrum}} inoise_spectrum
print opamp_noise_rms_v
.endc

.end
