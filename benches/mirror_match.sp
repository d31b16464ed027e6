Library mirror mirror: 1:1 nfet output current over the reference at equal drain voltages

* defaults for a run by hand (the corner values that signoff appends win)
.param vdd=1.8 iref=10u

Vdd vdd 0 {vdd}
Iref vdd sink {iref}
Vref sink ref 0
Vss vss 0 0

* The output drain follows the diode's voltage, so only the devices' mismatch
* moves the ratio, not their output conductance.
Eout hold 0 ref 0 1
Vout hold out 0
Xdut ref out vss mirror

.control
op
let ratio = i(vout) / i(vref)
let error = 100 * (ratio - 1)
echo "mirror_ratio = $&ratio"
echo "ratio_error_pct = $&error"
.endc
.end
