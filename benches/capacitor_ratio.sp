Library capacitor pair cap_ratio: capacitance of the second over the first, tops driven together

* defaults for a run by hand (the corner values that signoff appends win)
.param vdd=1.8

* Each bottom plate is held at ground by its own source, so the current
* through that source is the top-to-bottom capacitance alone and no plate's
* capacitance to the substrate enters the ratio.
Vtop top 0 dc {vdd / 2} ac 1
V0 b0 0 0
V1 b1 0 0
Vss vss 0 0
Xdut top b0 top b1 vss cap_ratio

.control
ac lin 1 1meg 1meg
let first = imag(i(v0))
let second = imag(i(v1))
let ratio = second / first
let error = 100 * (ratio - 1)
let error_size = abs(error)
echo "capacitor_ratio = $&ratio"
echo "ratio_error_pct = $&error"
echo "ratio_error_abs_pct = $&error_size"
.endc
.end
