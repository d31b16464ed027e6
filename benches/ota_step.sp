Shaper OTA small-signal step response: overshoot of a differential input step in unity gain

* defaults for a run by hand (the corner values that signoff appends win)
.param vdd=1.8 iref=10u step=10m

* The stage 2 network (R4 = 16 kohm, C4 = 0.956 pF) gives the closed loop a
* pole-zero pair near 10 MHz whose slow tail hides the overshoot, so the
* step runs in unity gain (R4 = R3, no C4), where the loop is second order
* and the overshoot gives its phase margin. ota_loop run with the same three
* values gives the margin to compare.
.param r3=2k r4=2k c4=0

Vdd vdd 0 {vdd}
Vss vss 0 0

* stage 1 output, stepped by step differentially at 1 ns
Vsource_p source_p 0 pwl(0 {vdd/2} 1n {vdd/2} 1.01n {vdd/2 + step/2})
Vsource_n source_n 0 pwl(0 {vdd/2} 1n {vdd/2} 1.01n {vdd/2 - step/2})

Iref iref 0 {iref}
Xota in_p in_n out_p out_n out_p out_n iref vdd vss shaper_ota
R3p source_p in_p {r3}
R3n source_n in_n {r3}
R4p out_p in_n {r4}
C4p out_p in_n {c4}
R4n out_n in_p {r4}
C4n out_n in_p {c4}

.control
tran 10p 200n 0 20p
let output = v(out_p) - v(out_n)
let input = v(source_p) - v(source_n)
let last = length(output) - 1
let swing = output[last] - output[0]

* Each output is fed back to the opposite input, so outp - outn follows
* sourcep - sourcen with a gain of +R4/R3. A response of the wrong sign or
* of less than half the step means a broken loop, and nothing is printed.
if swing * input[last] <= 0
  echo ota_step: the output does not follow the input step
else
  if abs(swing) < abs(input[last]) / 2
    echo ota_step: the output moves by less than half the step
  else
    let settled = (output - output[0]) / swing
    let overshoot = 100 * (vecmax(settled) - 1)

* Below 0.01 % the overshoot is the solver's rounding, and the implied margin
* would read as the 76 degrees of a critically damped loop.
    if overshoot < 0.01
      let overshoot = 0
    end
    echo "overshoot_pct = $&overshoot"

* phase margin of a second-order loop (integrator and one pole) with the
* same overshoot
    if overshoot > 0
      let decay = -ln(overshoot / 100)
      let damping = decay / sqrt(pi ^ 2 + decay ^ 2)
      let implied = 180 / pi * atan(2 * damping / sqrt(sqrt(1 + 4 * damping ^ 4) - 2 * damping ^ 2))
      echo "pm_step_deg = $&implied"
    end
  end
end
.endc
.end
