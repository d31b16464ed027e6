* A1 stage study: input steps of +-0.6 V that drive each output into its clamp through the feedback network
.param vcm_bench=1.1 a0_cm=1.2

Vdd vdd 0 {vdd}
Vdd3 vdd3 0 {vdd3}
Iref iref 0 {iref}
Vss vss 0 0
Vcm vcm 0 {vcm_bench}
Vlev lev 0 {a0_cm}
Vid d 0 pwl(0 0 100n 0 101n 0.6 700n 0.6 701n -0.6)
Ep inp lev d 0 0.5
En inn lev d 0 -0.5

Xa1 inp inn a1_p a1_n a1_p a1_n vcm iref vdd vdd3 vss a1_stage
Xfb a1_p a1_n in vn vcm rtrim0 rtrim1 rtrim2 rtrim3 vss pa_feedback
Cd in vss 330p
Vt0 rtrim0 0 {vdd}
Vt1 rtrim1 0 0
Vt2 rtrim2 0 {vdd}
Vt3 rtrim3 0 0

.control
set num_threads=1
tran 0.2n 1.5u 0 0.5n
let top = v(a1_p) * (v(a1_p) ge v(a1_n)) + v(a1_n) * (v(a1_n) gt v(a1_p))
meas tran step_top max top
meas tran step_in max v(in)
meas tran step_vn max v(vn)
echo "step_out_max = $&step_top"
echo "step_in_max = $&step_in"
echo "step_vn_max = $&step_vn"
.endc
.end
