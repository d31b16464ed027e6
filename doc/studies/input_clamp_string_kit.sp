* input clamp study: two-diode string from in to vss, kit diodes as the kit gives them
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vstring = 1.1

vstring top 0 {vstring}
x1 top middle sky130_fd_pr__diode_pd2nw_05v5 area=1000 perim=126.5
x2 middle 0 sky130_fd_pr__diode_pd2nw_05v5 area=1000 perim=126.5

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
