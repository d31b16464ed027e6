* shaper OTA gain-bandwidth study: ideal PA, CR-RC^2 shaper of one-pole OTAs, peaking time

* OTA, corner and trim
.param gbw = 300e6
.param gain_dc = 1e4
.param pole2 = 1e3
.param rc = 1
.param code = 7
.param trim = {0.7 + 0.65*code/15}

* input and PA
.param ipk = 40u
.param trise = 1n
.param tfall = 450n
.param cd = 330p
.param rin = 50
.param rt = 900

* shaping network at tt before trim (tau 15.3 ns)
.param r1 = 500
.param c1 = 30.6p
.param r2 = 4k
.param c2 = 3.83p
.param r3 = 2k
.param r4 = 16k
.param c4 = 0.956p

* series resistors and pad load on hg
.param rpad = 200
.param cpad = 10p
.param racross = 10k

* Only the capacitors are scaled by the corner. The response of each stage
* depends on its RC products and R ratio alone, whatever the OTA's GBW.
.param scale = {rc*trim}

* fully differential OTA, output common mode held at 0
* The second pole sits at pole2 times GBW. The default of 1000 leaves the
* OTA one-pole, and a value near 2 stands in for a Miller OTA.
.subckt ota inp inn outp outn
gin 0 x inp inn 1
rout x 0 {gain_dc}
cout x 0 {1/(6.283185307*gbw)}
ebuffer y0 0 x 0 1
rpole y0 y 1
cpole y 0 {1/(6.283185307*gbw*pole2)}
ep outp 0 y 0 0.5
en outn 0 y 0 -0.5
.ends

* detector and PA
iin 0 in pwl(0 0 {trise} {ipk} {trise + tfall} 0)
ccd in 0 {cd}
rrin in 0 {rin}
epa pa_p pa_n in 0 {rt/rin}
rpa pa_n 0 1

* stage 1, CR-RC
rs1p pa_p s1p {r1}
cs1p s1p x1n {c1*scale}
rf1p x1n o1p {r2}
cf1p x1n o1p {c2*scale}
rs1n pa_n s1n {r1}
cs1n s1n x1p {c1*scale}
rf1n x1p o1n {r2}
cf1n x1p o1n {c2*scale}
xota1 x1p x1n o1p o1n ota

* stage 2, RC
rs2p o1p x2n {r3}
rf2p x2n o2p {r4}
cf2p x2n o2p {c4*scale}
rs2n o1n x2p {r3}
rf2n x2p o2n {r4}
cf2n x2p o2n {c4*scale}
xota2 x2p x2n o2p o2n ota

* output
rpadp o2p hg_p {rpad}
rpadn o2n hg_n {rpad}
cpadp hg_p 0 {cpad}
cpadn hg_n 0 {cpad}
racr hg_p hg_n {racross}

.control
set num_threads=1

* cases, corner outermost
set corners = ( 1 )
set gbws = ( 300e6 )
set codes = ( 7 )

echo "rc gbw_hz code t5_ns tpeak_ns peaking_ns peak_mv"
foreach corner $corners
  alterparam rc = $corner
  foreach bandwidth $gbws
    alterparam gbw = $bandwidth
    foreach step $codes
      alterparam code = $step
      reset
      tran 0.1n 300n 0 0.1n
      let out = v(hg_p) - v(hg_n)
      let slope = deriv(out)
      let peak = vecmax(out)
      let level = 0.05*peak
      meas tran t5 when out=$&level rise=1
      meas tran tpeak when slope=0 fall=1 td=$&t5
      let t5_ns = t5*1e9
      let tpeak_ns = tpeak*1e9
      let peaking_ns = tpeak_ns - t5_ns
      let peak_mv = peak*1e3
      echo "case $corner $bandwidth $step $&t5_ns $&tpeak_ns $&peaking_ns $&peak_mv"
      destroy all
    end
  end
end
.endc
.end
