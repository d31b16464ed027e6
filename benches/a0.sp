A0 input array: common-mode crossing, tail headroom and input noise

* defaults for a run by hand (the corner values that signoff appends win)
.param vdd=1.8 iref=10u

* supply and tail bias
Vdd vdd 0 {vdd}
Iref iref 0 {iref}
Xmirror iref vbn vdd 0 pa_tail_mirror

* inputs
* The signal source sits on top of the reference, so one DC sweep moves both
* inputs and .noise drives the signal input alone.
Vvn vn 0 1.1
Vin in vn 0 ac 1

* drains held at vdd/2
* The PA will hold them with cascodes at a level not chosen yet. The middle
* of the supply leaves the pfet and nfet sides equal room. The crossing moves
* by about -0.13 V per volt of this level (DIBL at L = 0.15 um).
Vhold hold 0 {vdd/2}
Vdin d_in hold 0
Vdvn d_vn hold 0

* array, with a vss of its own so that the tail current can be read
Vsink sink 0 0
Xarray in vn d_in d_vn tail vbn vdd sink pa_input_array

* differential output current, 1 V per A
Hin diff half vdin 1
Hvn half 0 vdvn -1

.control
dc vvn 0.5 1.6 5m
let tail_current = i(vsink)*1e3
let held_current = i(vdin) + i(vdvn)

* crossing where the pfets carry the whole tail current and the holds carry none
* A crossing outside the sweep leaves vcm_v at -1. The noise run is then
* skipped, so no noise figure is printed at a wrong bias.
let vcm_v = -1
meas dc vcm_v when held_current=0
meas dc tail_v find v(tail) when held_current=0
meas dc itail_ma find tail_current when held_current=0

* input noise at the crossing
if vcm_v > 0
  alter vvn dc = $&vcm_v
  noise v(diff) vin lin 10 1meg 10meg
  setplot noise1
  let density = inoise_spectrum*1e9
  let en_1mhz_nv = density[0]
  let en_3mhz_nv = density[2]
  let en_10mhz_nv = density[9]
  print en_1mhz_nv en_3mhz_nv en_10mhz_nv
end
.endc

.end
