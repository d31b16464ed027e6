* input clamp study: leakage, capacitance and current noise of the clamp at vcm
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include input_clamp_cell.inc

.param vsup = 1.8
.param vcm = 1.1

vdd vdd 0 {vsup}

* leakage and admittance, in driven at vcm
vin in 0 {vcm} ac 1
xclamp in vdd 0 input_clamp

* noise, a second clamp held at vcm by a noiseless 1 S conductance
vdd_noise vdd_noise 0 {vsup}
vcm_noise cm_noise 0 {vcm}
gbias noise_in 0 noise_in cm_noise 1
inoise 0 noise_in 0 ac 1
xclamp_noise noise_in vdd_noise 0 input_clamp

.control
set num_threads=1
set celsius = 27

reset
option temp = $celsius
op
let leak_ua = -i(vin)*1e6
let supply_ua = -i(vdd)*1e6
echo "bias op $&leak_ua $&supply_ua"

ac lin 1 1meg 1meg
let admittance = -i(vin)
let c_pf = imag(admittance)/(2*pi*1e6)*1e12
let r_kohm = 1/real(admittance)/1e3
echo "bias ac $&c_pf $&r_kohm"

noise v(noise_in) inoise lin 1 1meg 1meg
setplot noise1
let noise_pa = inoise_spectrum*1e12
echo "bias noise $&noise_pa"

* vcm at which the leakage reaches 5 uA
dc vin 0.6 1.95 0.005
let leak = -i(vin)
meas dc vcm_5ua when leak=5u rise=1
echo "bias limit $&vcm_5ua"
.endc
.end
