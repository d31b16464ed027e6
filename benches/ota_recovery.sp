Shaper OTA recovery in stage 1: outputs and inputs released from vdd, output common mode after settling

* defaults for a run by hand (the corner values that signoff appends win)
.param vdd=1.8 iref=10u

* Stage 1 again, but started from the state where the outputs and inputs sit
* at vdd and the input pair is off. The operating point is solved with those
* nodes held, and the transient releases them.
Vdd vdd 0 {vdd}
Iref iref 0 {iref}
Vss vss 0 0
Vcm cm 0 {vdd / 2}
Vhalf half 0 {vdd / 2}
R1p cm mid_p 500
C1p mid_p inp 30.6p
R1n cm mid_n 500
C1n mid_n inn 30.6p
R2p outp inn 4k
C2p outp inn 3.83p
R2n outn inp 4k
C2n outn inp 3.83p
Xota inp inn outp outn outp outn iref vdd vss shaper_ota
.ic v(outp)={vdd} v(outn)={vdd} v(inp)={vdd} v(inn)={vdd}

.control
tran 1n 3u
meas tran level avg v(outp) from=2u to=3u
meas tran other avg v(outn) from=2u to=3u
meas tran target avg v(half) from=2u to=3u
let error = 1000 * ((level + other) / 2 - target)
echo "recovery_cm_error_mv = $&error"
.endc
.end
