A0 sizing
=========

The input stage A0 is two CMOS inverters, one on ``in`` and one on ``vn``.
Each is a wide ``pfet_01v8`` from ``vdd`` and a wide ``nfet_01v8`` whose
source is the common node of an NMOS tail. A0 sets most of the channel's
noise. The first input array (3000 um per device, 2.38 mA per side) gives
the pair 1.689 nV/rtHz at 1 MHz at ss_hot in the a0 bench, about 95 nA of
ENI from A0 alone, where the budget leaves A0 about 70 nA. This study sizes
the inverters again from a ``.noise`` sweep of one inverter over current,
width and length at tt and ss_hot, with the kit's flicker noise, and keeps
the tail at 0.15 V or more at ss, 0 C, 1.71 V.

We choose 9000 um per device at L = 0.15 um and 4 mA per side. That gives
69.4 nA of ENI from A0 at ss_hot and 57.8 nA at tt, costs 14.4 mW at tt and
leaves the tail 0.232 V at ss, 0 C. With the other lines of the noise budget
the channel comes to about 85 nA at ss_hot, under the design margin of
102 nA. With the input width halved and the bias following it, A0 rises to
96.5 nA and the channel to 109.7 nA.

Circuit
-------

We simulate the differential half circuit of A0, which is one inverter. Its
drain is held at vdd/2 as in the a0 bench, and the hold reads its current.
The nfet source is fed by an ideal current sink of one side's share with
1 kF to ground, so the tail node is an AC ground. In the pair the tail
carries no differential signal, and the difference of the two outputs sees
the same gm and the same device noise as this half circuit. The two
inverters' noise adds in power, so the pair's input noise is sqrt(2) times
one inverter's, and every density below is the pair's.

The gate is driven through 1 ohm and 1 kF by a current-controlled source of
1 MV/A on the hold current. One operating point then lands on the
common-mode crossing, where the pfet carries exactly the tail's share, and
the servo is open above about 1 mHz, well below the 10 kHz where ``.noise``
starts. Each case checks that both devices carry the side current to 0.1 %
and that the hold carries almost none.

The pfet and the nfet have the same width, as in the present array. Both
pairs are then drawn with one finger count in one common-centroid array,
and at L = 0.15 um vcm lands between 1.06 and 1.22 V at tt over the grid,
near the 1.1 V that the feedback network expects. The replica follows whatever density is
chosen. Every device is split into fingers of at most 20 um, the gate
resistance rule, and simulated as one kit instance with ``m`` equal to the
finger count, which the kit notes show to be exact.

The grid is 2.5, 3, 4 and 5 mA per side, 3000 to 18000 um per device in
steps of 3000 um, and L = 0.15, 0.2 and 0.3 um. Corner temperatures and
supplies come from the locked limits: tt at 27 C and 1.8 V, ss_hot at 85 C
and 1.71 V. The A0 current follows ``iref`` through the tail mirror, so at
ss_hot (``iref`` 9 uA) each side carries 0.9 times the grid current. The
operating point at ss, 0 C, 1.71 V is run at the grid current, as in the
plan's headroom table, and again at 1.1 times (``iref`` 11 uA).

The input capacitance Cin is read from an AC run at 1 MHz with the drain
and tail held, so it includes the overlaps and matches the way the plan
quotes it (about 25 pF for 12000 um). In the channel the tail follows the
input common mode and carries part of the nfet's gate charge, so the loaded
Cin should be somewhat lower. That was not simulated.

From input noise to ENI
-----------------------

The plan does not write the conversion down, so we derive it. With a high
loop gain the amplifier holds ``in`` at ``vn`` plus its input noise en. The
node ``in`` has Cd + Cin to ground and Rf1 to ``fb_n``, and solving the
network gives the same output for a detector current::

    i = en (1/Rf1 + s (Cd + Cin))

as for en itself. The noise of the ``vn`` side enters the same way, since
only the difference of the inputs counts. The signal and this current reach
the output through Rt, the detector pole Rin (Cd + Cin) and the CR-(RC)^2
shaper s tau/(1 + s tau)^3. The ENI is then computed as the ``eni`` row
measures it: the output noise integrated from 10 kHz to 1 GHz over the peak
output for a triangle of 1 ns rise and 450 ns fall. The gains cancel, and::

    ENI^2 = integral of en^2 |1/Rf1 + j w (Cd + Cin)|^2 |H|^2 df / peak^2

with H = s tau/(1 + s tau)^3 / (1 + s Rin (Cd + Cin)), Cd = 330 pF,
Rin = 50 ohm (trimmed), Rf1 = 500 ohm and tau = 15.3 ns (trimmed to 38 ns of
peaking). Near 10 MHz w Cd is close to 1/Rin, which is why the plan can
speak of a current e_n/Rin. The snubber and the clamp also load ``in`` and
would add their admittance to Cd + Cin in the same way. Like the plan, we
leave them out. For the chosen size, Cin adds 3.3 % to the A0 term and the
1/Rf1 part 0.5 %.

The conversion was checked three ways.

* A white-noise case by hand (T1). With Rin (Cd + Cin) = tau, H becomes
  s tau/(1 + s tau)^4, the noise power is en^2/(64 tau) (1/Rf1^2 +
  ((Cd + Cin)/tau)^2), and the triangle response is the sum of three ramp
  responses tau (1 - exp(-x) (1 + x + x^2/2 + x^3/6)). The post-processor
  agrees to 2e-6 in three cases, one of them with Rf1 alone.
* The first input array. At 3000 um and 2.5 mA the sweep gives the pair
  1.682, 1.223 and 0.969 nV/rtHz at ss_hot and 95.5 nA (R1), against 1.689,
  1.233 and 0.982 nV/rtHz from the a0 bench at its own tail current and the
  plan's "about 95 nA".
* The plan's sweep table (R2). With the current held at its grid value
  instead of following ``iref``, every entry is reproduced within 2.3 nA.

===========  =========  ===========  ===================  ================
W (um)       I (mA)     Plan (nA)    Held current (nA)    0.9 current (nA)
===========  =========  ===========  ===================  ================
3000         2          99           99.0                 102.3
6000         2          89           90.0                 93.7
6000         3          78           77.7                 80.6
6000         4          71           70.8                 73.1
12000        2          84           86.3                 90.4
12000        3          71           72.8                 76.0
12000        4          64           65.0                 67.7
===========  =========  ===========  ===================  ================

The current that follows ``iref`` costs 2.3 to 4.1 nA at ss_hot, and the
choice below is made with it.

Results
-------

A0's ENI at ss_hot in nA (R1). An asterisk marks a size whose tail falls
below 0.15 V at ss, 0 C, 1.71 V.

======  ======  ======  ======  ======  ======
L (um)  W (um)  2.5 mA  3 mA    4 mA    5 mA
======  ======  ======  ======  ======  ======
0.15    3000    95.5    90.7    84.4*   80.4*
0.15    6000    86.1    80.6    73.1    68.3
0.15    9000    83.2    77.3    69.4    64.1
0.15    12000   82.0    76.0    67.7    62.1
0.15    15000   81.6    75.4    66.8    61.1
0.15    18000   81.6    75.2    66.4    60.6
0.2     3000    96.6*   91.6*   84.9*   80.4*
0.2     6000    87.0*   81.6*   74.1*   69.2*
0.2     9000    83.8*   78.1*   70.3*   65.1*
0.2     12000   82.4    76.5    68.5*   63.1*
0.2     15000   81.8    75.8    67.5    62.0*
0.2     18000   81.6    75.5    67.1    61.4*
0.3     3000    96.8*   91.8*   85.0*   80.5*
0.3     6000    87.2*   81.9*   74.6*   69.7*
0.3     9000    83.9*   78.4*   70.8*   65.7*
0.3     12000   82.6*   76.9*   69.0*   63.8*
0.3     15000   82.0*   76.2*   68.2*   62.7*
0.3     18000   81.9*   76.0*   67.8*   62.2*
======  ======  ======  ======  ======  ======

Current is the main lever. From 3 to 4 mA the term falls by 6 to 9 nA,
while width beyond 12000 um gains 1.5 nA or less at the same current,
because both devices then run near weak inversion, where gm follows the
current rather than the width. A longer L lowers the flicker noise at 1 MHz but not the ENI at
ss_hot, and it costs headroom, since the pfet threshold rises and the
crossing drops by 0.12 to 0.28 V. L = 0.15 um is best, as the plan found.

Pair input noise, Cin and ENI at L = 0.15 um (R1). The densities are at
ss_hot, in nV/rtHz.

======  ======  =========  =====  =====  ======  =========  =============
W (um)  I (mA)  Cin, tt    en 1M  en 3M  en 10M  ENI, tt    ENI, ss_hot
        per     (pF)                             (nA)       (nA)
        side
======  ======  =========  =====  =====  ======  =========  =============
3000    2.5     6.0        1.682  1.223  0.969   82.5       95.5
3000    4       6.2        1.632  1.145  0.862   75.4       84.4
6000    2.5     11.6       1.294  1.005  0.855   71.4       86.1
6000    3       11.7       1.259  0.960  0.802   67.5       80.6
6000    4       11.9       1.215  0.901  0.731   62.3       73.1
6000    5       12.1       1.189  0.865  0.685   59.0       68.3
9000    3       17.2       1.098  0.873  0.759   63.6       77.3
9000    4       17.5       1.046  0.807  0.683   57.8       69.4
9000    5       17.7       1.014  0.765  0.633   54.1       64.1
12000   3       22.5       1.008  0.826  0.737   61.8       76.0
12000   4       22.9       0.951  0.756  0.657   55.7       67.7
12000   5       23.2       0.915  0.710  0.605   51.6       62.1
18000   4       33.6       0.846  0.701  0.631   53.9       66.4
======  ======  =========  =====  =====  ======  =========  =============

Every other entry of the grid, with vcm, is in the output of R1. Cin is
about 1.9 pF per 1000 um at L = 0.15 um and grows with L (about 3.3 pF
per 1000 um at 0.3 um).

Tail voltage in V at ss, 0 C, 1.71 V with the grid current (R1):

======  ======  ======  ======  ======  ======
L (um)  W (um)  2.5 mA  3 mA    4 mA    5 mA
======  ======  ======  ======  ======  ======
0.15    3000    0.178   0.162   0.135   0.114
0.15    6000    0.237   0.222   0.197   0.178
0.15    9000    0.270   0.255   0.232   0.213
0.15    12000   0.294   0.279   0.255   0.237
0.15    15000   0.312   0.297   0.274   0.255
0.15    18000   0.327   0.312   0.289   0.270
0.2     3000    0.057   0.041   0.016   -0.005
0.2     6000    0.114   0.099   0.075   0.057
0.2     9000    0.147   0.132   0.109   0.090
0.2     12000   0.170   0.155   0.132   0.114
0.2     15000   0.187   0.173   0.150   0.132
0.2     18000   0.202   0.187   0.164   0.147
0.3     3000    -0.007  -0.023  -0.050  -0.071
0.3     6000    0.051   0.036   0.012   -0.007
0.3     9000    0.084   0.069   0.046   0.027
0.3     12000   0.106   0.092   0.069   0.051
0.3     15000   0.124   0.110   0.087   0.069
0.3     18000   0.138   0.124   0.101   0.084
======  ======  ======  ======  ======  ======

A negative value means that no tail device fits at all. The ideal sink of
the half circuit then pulls the node below ground. At 1.1 times the current
every tail is 7 to 10 mV lower. With the drains at vdd/2 both input devices
stay well in saturation over the whole grid: vds exceeds vdsat by at least
0.73 V in the pfet and 0.49 V in the nfet. The tail's own device needs
about 0.1 V of vdsat (A0 input array bench, section Tail headroom and
sizing), which the 0.15 V limit covers.

Choice
------

A size holds when its A0 term at ss_hot is 70 nA or less, its tail keeps
0.15 V at ss, 0 C, 1.71 V, both devices are saturated there, and it draws at
most 4 mA per side. The last condition is the power budget's A0 line
(2 x 4 mA, 14.4 mW at tt). At 5 mA per side the tt total would be 45.8 mW
and ff_cold about 53 mW, against 50 mW. Among the sizes that hold we take
the narrowest, because the width sets the instance count, then the least
current, then the lowest ENI.

The sizes that hold, in that order (R1). The channel column adds the A0
term with 3 % for its wiring in quadrature to the budget's other lines
(Rf1 27 nA, shaper stage 1 35 nA, snubber 12 nA, clamp 5 nA, Rbias 5 nA,
together 46.3 nA).

======  ======  ======  ==========  ===========  ========  ===========  ============  =========
W (um)  L (um)  I (mA)  A0, ss_hot  Channel,     Tail,     Halved A0    Halved        Instances
                        (nA)        ss_hot (nA)  ss 0 C    (nA)         channel (nA)
                                                 (V)
======  ======  ======  ==========  ===========  ========  ===========  ============  =========
9000    0.15    4       69.4        85.2         0.232     96.5         109.7         3,010
12000   0.15    4       67.7        83.7         0.255     93.7         107.1         3,874
15000   0.15    4       66.8        83.0         0.274     92.2         105.6         4,786
18000   0.15    4       66.4        82.7         0.289     91.3         104.8         5,698
18000   0.2     4       67.1        83.2         0.164     91.6         105.1         5,698
======  ======  ======  ==========  ===========  ========  ===========  ============  =========

Without the power condition the narrowest size would be 6000 um at 5 mA
(68.3 nA).

The chosen A0 (R1):

==============================================  ==========================
Quantity                                        Value
==============================================  ==========================
Input devices                                   9000 um each, L = 0.15 um
Current per side at tt                          4 mA (14.4 mW for A0)
A0 ENI at tt and ss_hot                         57.8 nA and 69.4 nA
Pair noise at ss_hot, 1, 3 and 10 MHz           1.046, 0.807, 0.683 nV/rtHz
Pair noise at tt, 1, 3 and 10 MHz               0.959, 0.708, 0.572 nV/rtHz
Cin at tt and ss_hot                            17.5 pF and 16.9 pF
vcm at tt, ss_hot and ss, 0 C                   1.148, 1.121 and 0.908 V
Tail at ss, 0 C, 1.71 V (iref 10 and 11 uA)     0.232 V and 0.224 V
Saturation margin at ss, 0 C (pfet, nfet)       0.790 V and 0.581 V
Channel ENI at ss_hot, budget lines elsewhere   85.2 nA
==============================================  ==========================

The pair densities also meet the present a0 noise rows (1.54, 1.06 and
0.83 nV/rtHz) at both corners. The A0 term is only 0.6 nA under its share,
and 12000 um at 4 mA would buy 1.7 nA for 29 % more instances. The channel
figure assumes that stage 1 of the shaper reaches its budget line of
35 nA. It stands at 80.9 nA on the schematic today, and its own row of
68 nA was derived with A0 at 67 nA. With stage 1 at 68 nA the sum would be
103.2 nA with this A0 and 102.0 nA with 12000 um, both at the design margin,
so either the stage-1 row comes down by about 1 nA or A0 grows.

The generator needs the new density (``current_per_side_ma`` 4 at
``reference_width_um`` 9000), which gives a tail of 240 fingers. At 20 um
the 9000 um does not divide into a multiple of 2 x rows, so the drawn array
needs 456 fingers of at most 20 um (9000 um exactly at 480 fingers of
18.75 um, the present finger width).

Halved-width fault
------------------

The fault ``halved_input_width`` draws the input devices at half width with
the bias following, which is 4500 um at 2 mA per side for the chosen size.
The sweep predicts 96.5 nA from A0 at ss_hot and 109.7 nA for the channel
with the other lines at their budget (R1). That is under the 120 nA of
``spec:eni``, so the fault will not fail that row and stays a listed miss
with both figures. It is over the design-margin row of 102 nA, which
reports it. The plan expected 89 and 106 nA for a 12000 um A0, and the
narrower choice makes the fault easier to see.

Instances and CI time
---------------------

Drawn in fingers of at most 20 um in four rows, the chosen A0 extracts to
3,010 transistor instances (1,824 input fingers, 936 dummy fingers and 250
in the tail), against 1,144 today. At about 30 us per instance and
timepoint, the planned short transients of about 110 runs of 2,000 points
would spend about 330 CPU-minutes on A0 alone, which is nearly all of the
45 minutes on 8 cores and well beyond a 2-core projection of 60 minutes, so
the merged-finger extraction and shorter transients must be in place before
the channel benches are written.

Runs
----

R1
  ``python3 doc/studies/a0_sizing.py`` on the working tree of 2026-12-22
  (commit 63fd302 with this study added), ngspice-45 and the kit's combined
  library, one thread per run and two runs at a time. Decks and logs are
  written to ``build/a0_sizing/``. ngspice took 9.2 s of CPU at tt
  (72 cases), 12.1 s at ss_hot (135 cases, the grid and its halved sizes)
  and 9.4 s at ss, 0 C (144 operating points). The whole script took 46 s
  of CPU, most of it in the ENI post-processing.
R2
  ``python3 doc/studies/a0_sizing.py --plan`` on the same tree, the plan's
  sweep table at ss_hot with the current held and at 0.9 times, 6.2 s of
  ngspice CPU.
T1
  ``python3 -m pytest tests/test_a0_sizing.py`` on the same tree, 41 tests
  in 13 s. It holds the white-noise hand calculation, the limits of the
  choice, both orders of every tie, a one-case run at tt against the kit
  notes (one inverter of two 3000 um devices at 2.5 mA within 8 % of 1.10,
  0.76 and 0.59 nV/rtHz), and missing or garbled ngspice output.

Not run: the pair with its drawn tail and mirror, the extracted or
resistance-extracted array, mismatch, the ff corners and the hot crossing
(ff, 85 C, 1.71 V), the halved size at tt, and the a0 bench on the new
size, since ``pa_input_array`` is unchanged.
