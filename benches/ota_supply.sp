Shaper OTA supply: quiescent current from vdd in stage 2 with the pad load, no signal

* defaults for a run by hand (the corner values that signoff appends win)
.param vdd=1.8 iref=10u

.include $ROOT/benches/hg_load.inc

Vdd vdd 0 {vdd}
Iref iref 0 {iref}
Vss vss 0 0

* stage 1's outputs, both at vdd/2
Vcm cm 0 {vdd / 2}

* stage 2, gain 8
R3p cm inp 2k
R3n cm inn 2k
R4p outp inn 16k
C4p outp inn 0.956p
R4n outn inp 16k
C4n outn inp 0.956p
Xota inp inn outp outn outp outn iref vdd vss shaper_ota

* series resistors to the pins, and the pad load
XRp outp hg_p vss sky130_fd_pr__res_high_po_5p73 l=2.25
XRn outn hg_n vss sky130_fd_pr__res_high_po_5p73 l=2.25
Xload hg_p hg_n vss hg_load

* The current from vdd includes iref, which the cell's diode draws from vdd.
.control
op
let idd = -1000 * i(vdd)
echo "idd_ma = $&idd"
.endc
.end
