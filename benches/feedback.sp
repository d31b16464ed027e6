PA feedback network alone: rtrim searched at 27 C and 1.8 V, then k and Rin = Rf1/(2 + k) at the corner

* defaults for a run by hand (the corner values that signoff appends win)
.param vdd=1.8 cin=21.8p

* The A0 input capacitance on vn is not in this cell, so the bench puts it
* there as a bench part; the trim has to absorb it as part of Cg.
Cin vn vss {cin}

Vss vss 0 0
Vcm vcm 0 1.1
Vfbp fb_p 0 dc 1.1 ac 1
Vfbn fb_n 0 dc 1.1 ac 1
Vin in 0 dc 1.1
Vlogic high 0 {vdd}
Vt0 rtrim0 0 0
Vt1 rtrim1 0 0
Vt2 rtrim2 0 0
Vt3 rtrim3 0 0

Xdut fb_p fb_n in vn vcm rtrim0 rtrim1 rtrim2 rtrim3 vss pa_feedback

.control
* The corner's temperature comes from the .temp line that signoff writes. A
* run without it would search and measure at the same 27 C, so it stops here.
if $?temp
else
  echo "feedback bench: no corner temperature, the deck needs a .temp line"
  quit 1
end
set cornertemp = $temp

* every figure kept across the runs lives in the const plot
setplot const
let searchtemp = 27
let nominal = 1.8
let level = 0
let search = vector(16)
let inverse = vector(16)
let best = vector(2)
let bestdev = 1e9
op
let const.level[0] = v(high)

* search at room temperature and nominal supply
option temp = $&searchtemp
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let rest = $code
  foreach bit 0 1 2 3
    let volts = const.nominal * (rest - 2 * floor(rest / 2))
    alter vt$bit dc = $&volts
    let rest = floor(rest / 2)
  end
  ac lin 1 1e6 1e6
  let rf1 = mag(v(fb_n) / i(vin))
  let rin = rf1 / (1 + mag(v(fb_p) / v(vn)))
  echo "search_rin_code$code = $&rin"
  let const.search[$code] = rin
  if abs(rin - 50) < const.bestdev
    let const.bestdev[0] = abs(rin - 50)
    let const.best[0] = $code
    let const.best[1] = rf1
  end
end
setplot const
let code = best[0]
let rf1 = best[1]
let rin = search[code]
echo "search_temp_c = $&searchtemp"
echo "rtrim_code = $&code"
echo "rf1_search_ohm = $&rf1"
echo "rin_search_ohm = $&rin"
let margin = code
if 15 - code < margin
  let margin = 15 - code
end
echo "rtrim_margin_codes = $&margin"

* every code again at the corner's own temperature and supply
option temp = $cornertemp
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let rest = $code
  foreach bit 0 1 2 3
    let volts = const.level * (rest - 2 * floor(rest / 2))
    alter vt$bit dc = $&volts
    let rest = floor(rest / 2)
  end
  ac lin 1 1e6 1e6
  let k = mag(v(fb_p) / v(vn)) - 1
  let rin = mag(v(fb_n) / i(vin)) / (2 + k)
  echo "k_code$code = $&k"
  echo "rin_code$code = $&rin"
  let const.inverse[$code] = 1 / rin
end

* the code found above, held at the corner
setplot const
let rest = code
foreach bit 0 1 2 3
  let volts = const.level * (rest - 2 * floor(rest / 2))
  alter vt$bit dc = $&volts
  let rest = floor(rest / 2)
end
ac lin 1 1e6 1e6
let corner = $cornertemp
let rf1 = mag(v(fb_n) / i(vin))
let rin = rf1 / (1 + mag(v(fb_p) / v(vn)))
echo "corner_temp_c = $&corner"
echo "rf1_ohm = $&rf1"
echo "rin_trimmed_ohm = $&rin"
setplot const

* 1/Rin at the corner against the line through the end codes
let slope = (inverse[15] - inverse[0]) / 15
let worst = 0
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let deviation = abs(inverse[$step] - inverse[0] - slope * $step) / slope
  if deviation > worst
    let worst = deviation
  end
end
echo "rtrim_inl_lsb = $&worst"
.endc
.end
