Shaper OTA noise: input noise density in stage 2, and stage 1's share of the channel's noise current

* defaults for a run by hand (the corner values that signoff appends win)
.param vdd=1.8 iref=10u

.include $ROOT/benches/hg_load.inc

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vdd / 2}

* OTA in stage 2 with the pad load
* The feedback resistors are noiseless and a probe sits in series with inp,
* so the noise referred to the probe is the OTA's own input noise.
Iref iref 0 {iref}
Vdiff diff 0 0
Ep src_p cm diff 0 0.5
En src_n cm diff 0 -0.5
R3p src_p sum_p 2k noisy=0
R3n src_n inn 2k noisy=0
R4p outp inn 16k noisy=0
C4p outp inn 0.956p
R4n outn sum_p 16k noisy=0
C4n outn sum_p 0.956p
Vprobe sum_p inp dc 0 ac 1
Xota inp inn outp outn outp outn iref vdd vss shaper_ota
XRp outp hg_p vss sky130_fd_pr__res_high_po_5p73 l=2.25
XRn outn hg_n vss sky130_fd_pr__res_high_po_5p73 l=2.25
Xload hg_p hg_n vss hg_load

* ideal PA: 900 ohm with the detector pole, 16.5 ns
Iin 0 pa dc 0 ac 1 pwl(0 0 1n 4u 451n 0)
Rpa pa 0 900 noisy=0
Cpa pa 0 {16.5n / 900}
Efbp fb_p cm pa 0 0.5
Efbn fb_n cm pa 0 -0.5

* stage 1 around a second OTA
* R1 and R2 are the kit's res_high_po, 500 ohm and 4 kohm at tt and 27 C,
* so that their value and noise follow the resistor corner.
Iref1 iref1 0 {iref}
XR1p fb_p mid_p vss sky130_fd_pr__res_high_po_5p73 l=7.545
C1p mid_p first_inp 30.6p
XR1n fb_n mid_n vss sky130_fd_pr__res_high_po_5p73 l=7.545
C1n mid_n first_inn 30.6p
XR2p first_outp first_inn vss sky130_fd_pr__res_high_po_5p73 l=69.335
C2p first_outp first_inn 3.83p
XR2n first_outn first_inp vss sky130_fd_pr__res_high_po_5p73 l=69.335
C2n first_outn first_inp 3.83p
* The shaper's time-constant trim takes C1 and C2 with the resistor corner,
* so the noise run holds R1 C1 and R2 C2 at tt. One more unit of each reads
* the resistor's value at the operating point.
Vr1 r1_sense 0 1m
XR1 r1_sense 0 vss sky130_fd_pr__res_high_po_5p73 l=7.545
Vr2 r2_sense 0 1m
XR2 r2_sense 0 vss sky130_fd_pr__res_high_po_5p73 l=69.335
Xfirst first_inp first_inn first_outp first_outn first_outp first_outn iref1 vdd vss shaper_ota

* ideal noiseless stage 2
* R3 ends in virtual grounds held at cm. The difference of their currents
* flows into R4 parallel to C4, which is stage 2's output with gain R4/R3.
R3fp first_outp ground_p 2k noisy=0
R3fn first_outn ground_n 2k noisy=0
Vground_p ground_p cm 0
Vground_n ground_n cm 0
Fsum_p 0 shaped Vground_p 1
Fsum_n shaped 0 Vground_n 1
R4s shaped 0 16k noisy=0
C4s shaped 0 0.956p

.control
* OTA input noise density at 1, 3 and 10 MHz
* noise leaves two plots, the spectrum and then the integral, so step back one
noise v(outp, outn) vprobe lin 10 1meg 10meg
setplot previous
let density = inoise_spectrum * 1e9
let en_1mhz = density[0]
let en_3mhz = density[2]
let en_10mhz = density[9]
echo "en_1mhz_nv = $&en_1mhz"
echo "en_3mhz_nv = $&en_3mhz"
echo "en_10mhz_nv = $&en_10mhz"

* C1 and C2 trimmed to the resistors
op
let r1_ohm = abs(1m / i(vr1))
let r2_ohm = abs(1m / i(vr2))
let c1_farad = 30.6p * 500 / r1_ohm
let c2_farad = 3.83p * 4k / r2_ohm
alter c1p = c1_farad
alter c1n = c1_farad
alter c2p = c2_farad
alter c2n = c2_farad
echo "r1_ohm = $&r1_ohm"
echo "r2_ohm = $&r2_ohm"

* peak output per ampere of a 4 uA triangle
tran 0.05n 600n 0 0.1n
let shaped = v(shaped)
let per_ampere = (vecmax(shaped) - shaped[0]) / 4u
let per_kohm = per_ampere / 1000
set per_ampere = "$&per_ampere"
echo "peak_per_ampere_kohm = $&per_kohm"

* output noise from 10 kHz to 1 GHz, over the peak per ampere
* A stage with under 1 kohm (a working one has about 12) is not shaping,
* and its noise is not referred to the input.
if $per_ampere > 1000
  noise v(shaped) iin dec 20 10k 1g 1
  let eni = 1e9 * onoise_total / $per_ampere
  echo "eni_shaper_na = $&eni"
  * every generator's share, for benches/ota_noise_parts.py
  let per_ampere_ohm = $per_ampere
  set filetype=ascii
  write ota_noise_parts.raw
else
  echo ota_noise: the peak at the output of stage 2 is under 1 kohm per ampere
end
.endc
.end
