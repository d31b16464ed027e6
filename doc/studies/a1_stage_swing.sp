* A1 stage study: DC transfer into 500 ohm per side (the detector capacitance taken as a short), and a sweep of the input common mode
.param vcm_bench=1.1 a0_cm=1.2

Vdd vdd 0 {vdd}
Vdd3 vdd3 0 {vdd3}
Iref iref 0 {iref}
Vss vss 0 0
Vcm vcm 0 {vcm_bench}
Vlev lev 0 {a0_cm}

* differential input around the A0 output common mode
Vid d 0 0
Ep inp lev d 0 0.5
En inn lev d 0 -0.5

Xa1 inp inn a1_p a1_n a1_p a1_n vcm iref vdd vdd3 vss a1_stage
Rfp a1_p vcm 500
Rfn a1_n vcm 500

.control
set num_threads=1
dc Vid -0.3 0.3 0.002
let out = v(a1_p) - v(a1_n)
let top = v(a1_p)
wrdata swing.txt out top
dc Vlev 0.8 1.5 0.01
let tail = v(xa1.n_tail)
let cm = (v(a1_p) + v(a1_n)) / 2
wrdata incm.txt tail cm
.endc
.end
