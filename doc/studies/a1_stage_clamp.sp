* A1 stage study: outputs overdriven into the feedback network with vdd up, then vdd3 swept with vdd off
.param vcm_bench=1.1 a0_cm=1.2

Vdd vdd 0 {vdd}
Vdd3 vdd3 0 {vdd3}
Iref iref 0 {iref}
Vss vss 0 0
Vcm vcm 0 {vcm_bench}
Vlev lev 0 {a0_cm}
Vid d 0 0
Ep inp lev d 0 0.5
En inn lev d 0 -0.5

Xa1 inp inn a1_p a1_n a1_p a1_n vcm iref vdd vdd3 vss a1_stage

* the real feedback network, trim code 5, no input clamp so that in follows fb_n
Xfb a1_p a1_n in vn vcm rtrim0 rtrim1 rtrim2 rtrim3 vss pa_feedback
Cd in vss 330p
Vt0 rtrim0 0 {vdd}
Vt1 rtrim1 0 0
Vt2 rtrim2 0 {vdd}
Vt3 rtrim3 0 0

.control
set num_threads=1
dc Vid -0.6 0.6 0.01
let s0 = abs(v(xfb.n_seg0))
let s1 = abs(v(xfb.n_seg1))
let s2 = abs(v(xfb.n_seg2))
let s3 = abs(v(xfb.n_seg3))
let g0 = abs(v(xfb.n_seg0) - v(rtrim0))
let g1 = abs(v(xfb.n_seg1) - v(rtrim1))
let g2 = abs(v(xfb.n_seg2) - v(rtrim2))
let g3 = abs(v(xfb.n_seg3) - v(rtrim3))
let pin = v(in)
let pvn = v(vn)
wrdata clamp_on.txt a1_p a1_n pin pvn s0 s1 s2 s3 g0 g1 g2 g3

* vdd, iref, vcm, the trim bits and the A0 outputs down
alter Vdd dc = 0
alter Iref dc = 0
alter Vcm dc = 0
alter Vlev dc = 0
alter Vt0 dc = 0
alter Vt2 dc = 0
dc Vdd3 0 3.5 0.05
let s0 = abs(v(xfb.n_seg0))
let s1 = abs(v(xfb.n_seg1))
let s2 = abs(v(xfb.n_seg2))
let s3 = abs(v(xfb.n_seg3))
let g0 = abs(v(xfb.n_seg0) - v(rtrim0))
let g1 = abs(v(xfb.n_seg1) - v(rtrim1))
let g2 = abs(v(xfb.n_seg2) - v(rtrim2))
let g3 = abs(v(xfb.n_seg3) - v(rtrim3))
let pin = v(in)
let pvn = v(vn)
wrdata clamp_off.txt a1_p a1_n pin pvn s0 s1 s2 s3 g0 g1 g2 g3
.endc
.end
