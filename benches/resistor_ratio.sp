Library resistor pair res_ratio: resistance of the second over the first at equal voltage

* defaults for a run by hand (the corner values that signoff appends win)
.param vdd=1.8

Vdd vdd 0 {vdd}
V0 b0 0 0
V1 b1 0 0
Vss vss 0 0
Xdut vdd b0 vdd b1 vss res_ratio

.control
op
let ratio = i(v0) / i(v1)
let error = 100 * (ratio - 1)
let error_size = abs(error)
echo "resistor_ratio = $&ratio"
echo "ratio_error_pct = $&error"
echo "ratio_error_abs_pct = $&error_size"
.endc
.end
