Shaper OTA start-up in stage 1: supplies and iref ramped from zero, output common mode and its ripple after settling

* defaults for a run by hand (the corner values that signoff appends win)
.param vdd=1.8 iref=10u

* Stage 1 is the hard case: C1 blocks DC, so the inputs sit at the output
* common mode through R2, and with the outputs low the input pair is off.
Vdd vdd 0 pwl(0 0 1u {vdd})
Iref iref 0 pwl(0 0 1u {iref})
Vss vss 0 0
Vcm cm 0 pwl(0 0 1u {vdd / 2})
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

.control
tran 1n 3u uic
meas tran level avg v(outp) from=2u to=3u
meas tran other avg v(outn) from=2u to=3u
meas tran highest max v(outp) from=2u to=3u
meas tran lowest min v(outp) from=2u to=3u
meas tran highest_n max v(outn) from=2u to=3u
meas tran lowest_n min v(outn) from=2u to=3u
meas tran target avg v(half) from=2u to=3u
let common = (level + other) / 2
let error = 1000 * (common - target)
let ripple = 1000 * (highest - lowest)
if highest_n - lowest_n > highest - lowest
  let ripple = 1000 * (highest_n - lowest_n)
end
echo "startup_cm_error_mv = $&error"
echo "startup_ripple_mv = $&ripple"
.endc
.end
