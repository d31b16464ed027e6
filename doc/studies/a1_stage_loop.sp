* A1 stage study: operating point, open loop behind an A0 stand-in, common-mode return ratio
.param vcm_bench=1.1 a0_cm=1.2 gm0=0.15 r0=20k c0=8p gcm=0.1

* supplies and the reference common mode
Vdd vdd 0 {vdd}
Vdd3 vdd3 0 {vdd3}
Iref iref 0 {iref}
Vss vss 0 0
Vcm vcm 0 {vcm_bench}
Vlev lev 0 {a0_cm}

* A0 stand-in: differential transconductance, output resistance and capacitance, common-mode load
Vin x 0 0 ac 1
Gp lev inp x 0 {gm0 / 2}
Gn inn lev x 0 {gm0 / 2}
Rp inp lev {r0}
Rn inn lev {r0}
C0p inp 0 {c0}
C0n inn 0 {c0}
Bmid mid 0 V = (v(inp) + v(inn)) / 2
Gcp inp lev mid lev {gcm}
Gcn inn lev mid lev {gcm}

Xa1 inp inn a1_p a1_n sense_p sense_n vcm iref vdd vdd3 vss a1_stage

* feedback network as seen by each output: Rf1 to Cd + Cin at vcm, and Cf2 in series with Cg
Rfp a1_p inx_p 500
Cdp inx_p vcm 355p
Cfp a1_p 0 17p
Rfn a1_n inx_n 500
Cdn inx_n vcm 355p
Cfn a1_n 0 17p

* common-mode loop broken at the sense pins
Lsp a1_p sense_p 1e9
Lsn a1_n sense_n 1e9
Csp inj sense_p 1
Csn inj sense_n 1
Vinj inj 0 0 ac 0

.control
set num_threads=1
op
let p_ = -1000 * i(vdd3)
echo "vdd3_ma = $&p_"
let p_ = -1000 * i(vdd)
echo "vdd_ma = $&p_"
let p_ = (v(a1_p) + v(a1_n)) / 2
echo "out_cm = $&p_"
let p_ = v(a1_p) - v(a1_n)
echo "out_diff = $&p_"
let p_ = v(xa1.n_tail)
echo "tail_v = $&p_"
let p_ = v(xa1.n_vclamp)
echo "vclamp_v = $&p_"
let p_ = v(xa1.n_cms)
echo "cms_v = $&p_"
* device probes
ac dec 40 1k 10g
let h = v(a1_p) - v(a1_n)
let stage = (v(a1_p) - v(a1_n)) / (v(inp) - v(inn))
wrdata open.txt h stage
alter @vin[acmag] = 0
alter @vinj[acmag] = 1
ac dec 40 1k 10g
let t = -(v(a1_p) + v(a1_n)) / 2
wrdata cm.txt t
.endc
.end
