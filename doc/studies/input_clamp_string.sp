* input clamp study: two-diode string from in to vss, rs_int of 0 and a real series resistor
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vstring = 1.1
.param diode_resistance = 1.11

vstring top 0 {vstring}
x1 top x1_junction sky130_fd_pr__diode_pd2nw_05v5 area=1000 perim=126.5 rs_int=0
r1 x1_junction middle {diode_resistance}
x2 middle x2_junction sky130_fd_pr__diode_pd2nw_05v5 area=1000 perim=126.5 rs_int=0
r2 x2_junction 0 {diode_resistance}

.control
set num_threads=1

* operating points
set temps = ( 27 85 85 )
set volts = ( 1.10 1.06 1.25 )

let point = 1
while point <= $#temps
  set celsius = $temps[$&point]
  set volt = $volts[$&point]
  alterparam vstring = $volt
  reset
  option temp = $celsius
  op
  let current = -i(vstring)
  echo "string $celsius $volt $&current $&v(middle)"
  let point = point + 1
end

option temp = 27
alterparam vstring = 1.1
reset
dc vstring 1.0 1.3 0.05
let current = -i(vstring)
wrdata string_sweep.txt current
echo "sweep done"
.endc
.end
