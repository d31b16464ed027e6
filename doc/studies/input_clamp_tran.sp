* input clamp study: 10 mA triangle into and out of in with the detector and snubber in place
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include input_clamp_cell.inc

.param vsup = 1.8
.param vrest = 1.1
.param peak = 10m
.param rfb = 1e9
.param vfb = 0

vdd vdd 0 {vsup}

* detector, snubber and the slow DC hold of in
idetector 0 in pwl(0 0 1n {peak} 451n 0)
cdetector in 0 330p
rsnubber in snubber 50
csnubber snubber 0 40p
vrest rest 0 {vrest}
rrest rest in 1meg

* Rf1 is left out (1 Gohm) with vdd up, so the clamp takes the whole current.
* With vdd off it returns to an A1 output at vdd3.
rf1 in fb {rfb}
vfb fb 0 {vfb}

* A0 inverter, 12000 um per device, with its tail sink
edrain drain 0 vdd 0 0.5
etail_bias tail_bias 0 vdd 0 0.35
xa0p drain in vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 m=600
xa0n drain in tail 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 m=600
xtail tail tail_bias 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 m=100

* clamp
vclamp in clamp_in 0
xclamp clamp_in vdd 0 input_clamp

.control
set num_threads=1

set temps = ( 0 85 )

* Each case is vdd, the rest level of in, and the A1 output behind Rf1 (-1: Rf1 left out).
set cases = ( 1.71 1.1 -1 1.89 1.1 -1 0 0 3.465 0 0 -1 )

foreach celsius $temps
  let index = 1
  while index <= $#cases
    set supply = $cases[$&index]
    let index = index + 1
    set rest = $cases[$&index]
    let index = index + 1
    set fb = $cases[$&index]
    let index = index + 1

    alterparam vsup = $supply
    alterparam vrest = $rest
    if $fb >= 0
      alterparam rfb = 425
      alterparam vfb = $fb
    else
      alterparam rfb = 1e9
      alterparam vfb = 0
    end

    foreach sign 1 -1
      if $sign = 1
        alterparam peak = 10m
      else
        alterparam peak = -10m
      end
      reset
      option temp = $celsius
      tran 0.2n 600n
      if $sign = 1
        let extreme = vecmax(v(in))
      else
        let extreme = vecmin(v(in))
      end
      let clamp_ma = vecmax(abs(i(vclamp)))*1e3
      let supply_ma = vecmax(abs(i(vdd)))*1e3
      let pfet_gs = vecmax(abs(v(in) - v(vdd)))
      let pfet_gd = vecmax(abs(v(in) - v(drain)))
      let nfet_gs = vecmax(abs(v(in) - v(tail)))
      let nfet_gd = vecmax(abs(v(in) - v(drain)))
      let nfet_gb = vecmax(abs(v(in)))
      let tail_gs = vecmax(abs(v(tail_bias)))
      let tail_gd = vecmax(abs(v(tail_bias) - v(tail)))
      let end_ns = time[length(time) - 1]*1e9
      echo "tran $sign $celsius $supply $fb $&extreme $&clamp_ma $&supply_ma $&pfet_gs $&pfet_gd $&nfet_gs $&nfet_gd $&nfet_gb $&tail_gs $&tail_gd $&end_ns"
      destroy all
    end
  end
end
.endc
.end
