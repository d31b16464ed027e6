* input clamp study: rail diodes against two-diode strings, 10 mA triangle at in
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

.param area = 100
.param perim = {4*sqrt(area)}
.param wellarea = {2*area}
.param wellperim = {4*sqrt(wellarea)}
.param ipk = 10m
.param vsup = 1.89
.param rsup = 1m
.param vfb = 1.1

* The kit's diode series resistance comes out below 1e-11 ohm, which leaves the
* diode currents unresolved (steps of about 10 uA) and stalls the transients.
* We give every diode 100 ohm um2 instead, 1 ohm at 100 um2.
.param rdiode = 100

* detector, saturated feedback and supply
.subckt front in vdd
cd in 0 330p
rf1 in fb 500
vfb fb 0 {vfb}
idet 0 in pwl(0 0 1n {ipk} 451n 0)
vsup source 0 {vsup}
rsup source vdd {rsup}
cdecouple vdd 0 1n
.ends

* (a) one diode to each rail
xa ina vdda front
xap ina vdda sky130_fd_pr__diode_pd2nw_05v5 area={area} perim={perim} rs_int={rdiode}
xan 0 ina sky130_fd_pr__diode_pw2nd_05v5 area={area} perim={perim} rs_int={rdiode}

* (b) two p+/nwell diodes from in to vss and two from vdd to in
* Each diode has its own nwell, so midp and inb also carry a well junction to
* the substrate. The well junction of midn is left out because with it the
* vdd-off transients stop at midn (timestep too small). It would only feed
* midn from vss, so without it in swings no less far negative.
xb inb vddb front
xbp1 inb midp sky130_fd_pr__diode_pd2nw_05v5 area={area} perim={perim} rs_int={rdiode}
xbp2 midp 0 sky130_fd_pr__diode_pd2nw_05v5 area={area} perim={perim} rs_int={rdiode}
xbn1 vddb midn sky130_fd_pr__diode_pd2nw_05v5 area={area} perim={perim} rs_int={rdiode}
xbn2 midn inb sky130_fd_pr__diode_pd2nw_05v5 area={area} perim={perim} rs_int={rdiode}
xwp 0 midp sky130_fd_pr__model__parasitic__diode_pd2nw area={wellarea} perim={wellperim}
xwi 0 inb sky130_fd_pr__model__parasitic__diode_pd2nw area={wellarea} perim={wellperim}

.control
set num_threads=1
option reltol=1e-4

* leakage near vcm
echo "leakage into the clamps, vdd 1.89 V (uA)"
echo "area_um2 in_V rail strings"
foreach a 100 1000
  alterparam area = $a
  foreach v 1.1 1.25
    alterparam vfb = $v
    reset
    altermod xwp:diodeint rs=100
    altermod xwi:diodeint rs=100
    op
    let leak_a = (v(xa.fb) - v(ina))/500*1e6
    let leak_b = (v(xb.fb) - v(inb))/500*1e6
    echo "$a $v $&leak_a $&leak_b"
  end
end
alterparam vfb = 1.1

* overload
* supply 1: vdd at 1.89 V, 2: vdd off, held at 0 V through 1 ohm,
* 3: vdd off and floating on its 1 nF decoupling
* The nfet source sits at 0.5 V with vdd up and at vss with vdd off.
echo "overload, 10 mA triangle (V)"
echo "area_um2 ipk supply clamp t_end in_max in_min vdd_max nfet_gs pfet_gs"
foreach a 100 1000
  alterparam area = $a
  foreach p 10m -10m
    alterparam ipk = $p
    foreach supply 1 2 3
      if $supply = 1
        alterparam vsup = 1.89
        alterparam rsup = 1m
      else
        alterparam vsup = 0
        alterparam rsup = 1
      end
      if $supply = 3
        alterparam rsup = 1T
      end
      reset
      altermod xwp:diodeint rs=100
      altermod xwi:diodeint rs=100
      tran 0.2n 600n
      let t_end = time[length(time) - 1]
      foreach c a b
        let vin = v(in$c)
        let vdd = v(vdd$c)
        let in_max = vecmax(vin)
        let in_min = vecmin(vin)
        let vdd_max = vecmax(vdd)
        let nfet_gs = in_max
        if $supply = 1
          let nfet_gs = in_max - 0.5
        end
        let pfet_gs = vecmax(abs(vdd - vin))
        echo "$a $p $supply $c $&t_end $&in_max $&in_min $&vdd_max $&nfet_gs $&pfet_gs"
      end
    end
  end
end
.endc
.end
