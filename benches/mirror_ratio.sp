Library mirror c28: output to reference current ratio at equal drain voltages

* defaults for a run by hand (the corner values that signoff appends win)
.param vdd=1.8 iref=10u

Vdd vdd 0 {vdd}
Vref ref sink 0
Iref sink 0 {iref}

* The output drain follows the diode's voltage, so the ratio holds no
* channel-length modulation and reads the drawn widths alone.
Eout hold 0 ref 0 1
Vout out hold 0
Xdut ref out vdd vdd c28

.control
op
let ratio = i(vout) / i(vref)
let error = 100 * abs(ratio / 6 - 1)
echo "mirror_ratio = $&ratio"
echo "ratio_error_pct = $&error"
.endc
.end
