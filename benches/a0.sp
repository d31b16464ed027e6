A0 input array: common-mode crossing, tail headroom and input noise

* defaults for a run by hand (the corner values that signoff appends win)
.param vdd=1.8 iref=10u

* supply and tail bias
Vdd vdd 0 {vdd}
Iref iref 0 {iref}
Xmirror iref vbn vdd 0 pa_tail_mirror

* inputs
* The signal source sits on top of the reference, so setting vvn moves both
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
* KLU: the extracted array holds about 190,000 wiring resistors, and an
* operating point with ngspice's default solver took 8.7 minutes, with KLU
* 1.3 minutes (most of it reading the netlist).
option klu

* Crossing: the input common mode where the pfets carry the whole tail
* current and the drain holds carry none. A secant search on operating
* points, each one started from the last solution, replaces a DC sweep
* (a 91-point sweep of the extracted array took 10.8 minutes). The search
* stops when a step is below 0.1 mV ($& keeps six digits, 10 uV here) and
* gives up after most_steps steps or outside lowest to highest; it then
* prints no figure at all, and the run fails for the missing figures.
set lowest = 0.5
set highest = 1.6
set most_steps = 12
set xa = 1.0
set xb = 1.2
alter vvn dc = $xa
op
let held = i(vdin) + i(vdvn)
set fa = "$&held"
alter vvn dc = $xb
op
let held = i(vdin) + i(vdvn)
set fb = "$&held"

* The held current falls as the input rises. Where it is already negative
* at the lower start point, the crossing lies below both points, and there
* the pfets are nearly off and the held current so curved that the secant
* leaps far past the lower bound (ss at 0 C and 1.71 V, with the crossing
* near 0.86 V). Both points then move down by 0.2 V, three times at most.
set moves = 0
while $moves < 3
  let fa = $fa
  if fa < 0
    let lower = $xa - 0.2
    let upper = $xb - 0.2
    let moves = $moves + 1
    set xa = "$&lower"
    set xb = "$&upper"
    set moves = "$&moves"
    alter vvn dc = $xa
    op
    let held = i(vdin) + i(vdvn)
    set fa = "$&held"
    alter vvn dc = $xb
    op
    let held = i(vdin) + i(vdvn)
    set fb = "$&held"
  else
    break
  end
end

set found = 0
set steps = 0
while $steps < $most_steps
  let xa = $xa
  let xb = $xb
  let fa = $fa
  let fb = $fb
  if fb = fa
    break
  end
  let xc = xb - fb*(xb - xa)/(fb - fa)
  if xc < $lowest
    break
  end
  if xc > $highest
    break
  end
  let step = abs(xc - xb)
  set xc = "$&xc"
  set step = "$&step"
  alter vvn dc = $xc
  op
  let held = i(vdin) + i(vdvn)
  let step = $step
  let steps = $steps + 1
  set steps = "$&steps"
  set xa = $xb
  set fa = $fb
  set xb = $xc
  set fb = "$&held"
  if step < 1e-4
    set found = 1
    break
  end
end

if $found = 1
  echo a0: crossing found in $steps steps
  let vcm_v = $xb
  let tail_v = v(tail)
  let itail_ma = i(vsink)*1e3
  print vcm_v tail_v itail_ma

* input noise at the crossing (ngspice's noise analysis refuses KLU); noise
* leaves two plots, the spectrum and then the integral, so step back one
  option sparse
  noise v(diff) vin lin 10 1meg 10meg
  setplot previous
  let density = inoise_spectrum*1e9
  let en_1mhz_nv = density[0]
  let en_3mhz_nv = density[2]
  let en_10mhz_nv = density[9]
  print en_1mhz_nv en_3mhz_nv en_10mhz_nv
else
  echo a0: no crossing found in $most_steps steps from $xa and $xb V, inside $lowest to $highest V
end
.endc

.end
