* Behavioural shaper_ota for the loop benches, of ideal sources, resistors and capacitors
.subckt shaper_ota inp inn outp outn sense_p sense_n iref vdd vss dm_gain=1000 dm_p1=0.3meg dm_p2=200meg dm_p3=1e15
+ cm_gain=300 cm_p1=1meg cm_p2=200meg cm_p3=400meg cm_inside=0 rout=50
.param twopi=6.283185307179586

* reference branch
Rref vdd iref 50k

* differential path, three poles
Gdm1 vss dm1 inp inn {dm_gain * 1m}
Rdm1 dm1 vss 1k
Cdm1 dm1 vss {1 / (twopi * dm_p1 * 1k)}
Gdm2 vss dm2 dm1 vss 1m
Rdm2 dm2 vss 1k
Cdm2 dm2 vss {1 / (twopi * dm_p2 * 1k)}
Gdm3 vss dm3 dm2 vss 1m
Rdm3 dm3 vss 1k
Cdm3 dm3 vss {1 / (twopi * dm_p3 * 1k)}

* The common-mode loop senses the input common mode, which the feedback
* network ties to the output common mode. With cm_inside=1 it senses the
* sense pins instead, as the cell does. Either way it closes through the
* outputs, where the probe sees it.
Eref ref vss vdd vss 0.5
Ein_p sense_in_p vss inp vss {0.5 * (1 - cm_inside)}
Ein_n sense_in sense_in_p inn vss {0.5 * (1 - cm_inside)}
Eout_p sense_out_p sense_in sense_p vss {0.5 * cm_inside}
Eout_n sense sense_out_p sense_n vss {0.5 * cm_inside}
Gcm1 vss cm1 ref sense {cm_gain * 1m}
Rcm1 cm1 vss 1k
Ccm1 cm1 vss {1 / (twopi * cm_p1 * 1k)}
Gcm2 vss cm2 cm1 vss 1m
Rcm2 cm2 vss 1k
Ccm2 cm2 vss {1 / (twopi * cm_p2 * 1k)}
Gcm3 vss cm3 cm2 vss 1m
Rcm3 cm3 vss 1k
Ccm3 cm3 vss {1 / (twopi * cm_p3 * 1k)}
Ecm level ref cm3 vss 1

* outputs
Ep drive_p level dm3 vss 0.5
En drive_n level dm3 vss -0.5
Rp drive_p outp {rout}
Rn drive_n outn {rout}
.ends shaper_ota
