* input clamp study: in and the A0 gate voltages for 10 mA into and out of in, vdd on and off
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include input_clamp_cell.inc

.param vsup = 1.8
.param vfb = 1.8

* supply and the detector
vdd vdd 0 {vsup}
idetector 0 in 0

* A1 output behind Rf1 (low corner), held at the level that adds most current
* to the clamp: vdd or vss with vdd up, vdd3 or vss with vdd off.
rf1 in fb 425
vfb fb 0 {vfb}

* A0 inverter with its tail sink
* The drains sit at vdd/2 as the cascodes would hold them, and the tail gate
* follows vdd, so both go to 0 V with vdd off.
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

set temps = ( 0 27 85 )

* Each case is vdd, the A1 output for a current into in, and the A1 output for
* a current out of it (-1: not run). vdd3 reaches in only through Rf1, so with
* vdd off a current out of in sees the same circuit with vdd3 on (3.465 V) or
* off, and that case is run once.
set cases = ( 1.71 1.71 0 1.8 1.8 0 1.89 1.89 0 0 3.465 0 0 0 -1 )

foreach celsius $temps
  let index = 1
  while index <= $#cases
    set supply = $cases[$&index]
    let index = index + 1
    set fb_in = $cases[$&index]
    let index = index + 1
    set fb_out = $cases[$&index]
    let index = index + 1

    foreach sign 1 -1
      if $sign = 1
        set fb = $fb_in
      else
        set fb = $fb_out
      end
      if $fb >= 0
        alterparam vsup = $supply
        alterparam vfb = $fb
        reset
        option temp = $celsius
        if $sign = 1
          dc idetector 0 10m 0.25m
          let extreme = vecmax(v(in))
        else
          dc idetector 0 -10m -0.25m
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
        echo "stress $sign $celsius $supply $fb $&extreme $&clamp_ma $&supply_ma $&pfet_gs $&pfet_gd $&nfet_gs $&nfet_gd $&nfet_gb $&tail_gs $&tail_gd"
        destroy all
      end
    end
  end
end
.endc
.end
