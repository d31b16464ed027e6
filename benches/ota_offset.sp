Shaper OTA offset: differential input at zero differential output in stage 2, and the output common mode

* defaults for a run by hand (the corner values that signoff appends win)
.param vdd=1.8 iref=10u

.include $ROOT/benches/hg_load.inc

Vdd vdd 0 {vdd}
Iref iref 0 {iref}
Vss vss 0 0

* stage 1's outputs, differential around vdd/2
Vcm cm 0 {vdd / 2}
Vdiff diff 0 0
Ep src_p cm diff 0 0.5
En src_n cm diff 0 -0.5

* stage 2, gain 8
R3p src_p inp 2k
R3n src_n inn 2k
R4p outp inn 16k
C4p outp inn 0.956p
R4n outn inp 16k
C4n outn inp 0.956p
Xota inp inn outp outn outp outn iref vdd vss shaper_ota

* series resistors to the pins, and the pad load
XRp outp hg_p vss sky130_fd_pr__res_high_po_5p73 l=2.25
XRn outn hg_n vss sky130_fd_pr__res_high_po_5p73 l=2.25
Xload hg_p hg_n vss hg_load

.control
* output common mode with no input
op
let vocm = (v(outp) + v(outn)) / 2
echo "vocm_v = $&vocm"

* The offset is read at the OTA's own inputs where the differential output
* would cross zero, so neither the loop gain nor R4/R3 enters it. Two
* operating points, with the source at 0 and at 1 mV, give the local slope,
* and the crossing follows by a straight line. A sweep would cost minutes per
* mismatch sample.
let od0 = v(outp) - v(outn)
let id0 = v(inp) - v(inn)
set od0 = "$&od0"
set id0 = "$&id0"
alter vdiff dc = 1m
op
let od1 = v(outp) - v(outn)
let id1 = v(inp) - v(inn)
if abs(od1 - $od0) > 1e-6
  let offset = 1000 * ($id0 - $od0 * (id1 - $id0) / (od1 - $od0))
  if abs(offset) < 35
    echo "offset_mv = $&offset"
  else
    echo ota_offset: the crossing lies further than 35 mV from zero
  end
else
  echo ota_offset: the output does not follow the input
end
.endc
.end
