Shaper OTA swing: gain compression in stage 2 with the pad load, outputs 0.65 V from their common mode

* defaults for a run by hand (the corner values that signoff appends win)
.param vdd=1.8 iref=10u

.include $ROOT/benches/hg_load.inc

Vdd vdd 0 {vdd}
Iref iref 0 {iref}
Vss vss 0 0

* stage 1's outputs, differential around vdd/2
Vcm cm 0 {vdd / 2}
Vdiff diff 0 dc 0 ac 1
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

* A DC sweep stands for the HG pulse. The pulse takes 38 ns to its peak,
* slow against the OTA, and at the peak no current flows in C4 or the pad
* capacitors, so the outputs sit on this transfer curve.
.control
* small-signal gains at zero input
ac lin 1 1 1
let gain = real(v(outp) - v(outn))
let gain_p = real(v(outp))
let gain_n = -real(v(outn))
set gain = "$&gain"
set gain_p = "$&gain_p"
set gain_n = "$&gain_n"

* input that would give 0.65 V a side at the small-signal gain
let target = 2 * 0.65 / $gain
set target = "$&target"

* The sweep ends at 0.25 V, room for a closed-loop gain down to 5.2. A
* target beyond it fails the measures below, and then no figure is printed.
dc Vdiff 0 0.25 0.25m
let outd = v(outp) - v(outn)
let outp_base = v(outp)
let outn_base = v(outn)
meas dc outd_peak_v find outd at=$target
meas dc outp_peak_v find v(outp) at=$target
meas dc outn_peak_v find v(outn) at=$target
meas dc hgp_peak_v find v(hg_p) at=$target
meas dc hgn_peak_v find v(hg_n) at=$target

* Expansion of the differential gain counts as much as compression. A side
* counts only when it falls short, because the other side then goes further.
let diff_pct = 100 * abs(1 - (outd_peak_v - outd[0]) / ($gain * $target))
let side_p_pct = 100 * (1 - (outp_peak_v - outp_base[0]) / ($gain_p * $target))
let side_n_pct = 100 * (1 - (outn_base[0] - outn_peak_v) / ($gain_n * $target))
let worst = diff_pct
if side_p_pct > worst
  let worst = side_p_pct
end
if side_n_pct > worst
  let worst = side_n_pct
end
echo "compression_diff_pct = $&diff_pct"
echo "compression_p_pct = $&side_p_pct"
echo "compression_n_pct = $&side_n_pct"
echo "compression_pct = $&worst"
.endc
.end
