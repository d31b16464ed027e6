Library pair: input offset voltage, the gate difference that equalises the drain currents at equal drain voltages

* defaults for a run by hand (the corner values that signoff appends win)
.param vdd=1.8 iref=10u

Vdd vdd 0 {vdd}
Vcm cm 0 {vdd / 2}
Vid ga cm 0
Va vdd da 0
Vb vdd db 0
Itail s 0 {2 * iref}
Xdut da ga db cm s 0 pair

* The sweep spans about twenty sigma of the expected offset, so a crossing
* outside it is a fault of the cell and voids the run.
.control
dc Vid -20m 20m 0.05m
let unequal = i(va) - i(vb)
meas dc crossing when unequal=0
let offset = 1000 * crossing
let offset_size = abs(offset)
echo "offset_mv = $&offset"
echo "offset_abs_mv = $&offset_size"
.endc
.end
