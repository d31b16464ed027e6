Shaper OTA gain-bandwidth
=========================

The shaper is a CR-RC stage and an RC stage, each with a midband gain of 8
around a fully differential OTA, and all three of its time constants are
tau = 15.3 ns. Across the shaping band each OTA works at a noise gain of
about 5 to 9, so its loop gain there is small and a finite gain-bandwidth
(GBW) stretches the peak. The time-constant trim (``ttrim0`` to
``ttrim3``) can pull the peaking time back, but only within its range. This
study finds which GBW the OTAs need so that the trim still brings the
peaking time to 38 ns at ss_hot, and where the trim centre should sit. It
uses a behavioural model, so it sets a target for the OTA design rather
than checking one.

Model
-----

The detector current feeds 330 pF and an ideal 50 ohm termination, and a
controlled source turns the termination voltage into the differential PA
output. The PA is therefore an ideal transimpedance of 900 ohm behind the
detector pole of 16.5 ns. The two stages use the values below (per side).

=======  ==========  ============================================
Part     Value       Place
=======  ==========  ============================================
R1       500 ohm     stage 1 input, in series with C1
C1       30.6 pF     stage 1 input
R2       4 kohm      stage 1 feedback
C2       3.83 pF     stage 1 feedback, parallel to R2
R3       2 kohm      stage 2 input
R4       16 kohm     stage 2 feedback
C4       0.956 pF    stage 2 feedback, parallel to R4
Rpad     200 ohm     from each OTA output to ``hg_p`` or ``hg_n``
Cpad     10 pF       ``hg_p`` and ``hg_n`` to ground
Racross  10 kohm     across ``hg_p`` and ``hg_n``
=======  ==========  ============================================

Each OTA is a transconductance of 1 S into an RC node, which gives a DC
gain of 10^4 and a unity-gain frequency equal to GBW, followed by ideal
output sources whose common mode is held at 0. The OTA has no slew limit
and no output resistance. A second pole can be placed at a multiple of GBW
(parameter ``pole2``), and it is left at 1000 GBW everywhere except in the
model checks.

The RC corners scale C1, C2 and C4 by the RC factor (1.31 at ss_hot, 1.0 at
tt, 0.75 at ff_cold), and the trim scales them again by

    m = 0.7 + 0.65 code / 15,        code = 0 to 15,

in equal steps of 0.0433. Code 7 (m = 1.0033) is taken as the nominal code.
The resistors stay at their nominal values, because each stage's response,
with a finite GBW as well, depends only on its RC products and its resistor
ratio. The pad network also stays at nominal at every corner.

The input is the triangle of the ``peaking_time`` row, 40 uA with a 1 ns
rise and a 450 ns fall, starting at 0. The transient runs for 300 ns with
steps of at most 0.1 ns. The peak time is where the slope of
``hg_p - hg_n`` falls through zero, the 5 % time is where the rising edge
crosses 5 % of the peak, and the peaking time is their difference.

Model checks at tt and code 7 (``python3 doc/studies/shaper_gbw.py``):

=====================================  ==========  ==========  ============
Case                                   5 % (ns)    Peak (ns)   Peaking (ns)
=====================================  ==========  ==========  ============
As modelled, 300 MHz                   11.33       54.07       42.74
OTA DC gain 1000                       11.31       53.99       42.68
No pad network                         9.71        52.09       42.38
Second pole at 2 GBW, 300 MHz          11.46       54.08       42.61
Second pole at 2 GBW, 250 MHz          11.85       55.26       43.42
Step, no detector or pad pole, 50 GHz  2.82        30.80       27.97
=====================================  ==========  ==========  ============

The last row has a hand value. With fast OTAs the shaper's step response
is (t/tau)^2 exp(-t/tau)/2, which peaks at 2 tau and passes 5 % of its peak
at 0.180 tau, so the peaking time is 1.820 tau = 27.94 ns. The DC gain, the
pad network and a second pole at 2 GBW each move the result by 0.4 ns or
less, so the one-pole model is good enough to set the GBW.

Peaking time against GBW
------------------------

Without trim (code 7) the peaking time grows quickly as the OTAs slow down.
With ideal OTAs the model gives 38.4 ns at tt, which agrees with the
behavioural figure in the remlay architecture (section Shaper). The 300 MHz asked of the OTA at tt
already adds 4.3 ns, and 100 MHz adds 12.4 ns.

=========  ===========  ========  =============
GBW (MHz)  ss_hot (ns)  tt (ns)   ff_cold (ns)
=========  ===========  ========  =============
100        58.9         50.8      43.8
125        56.5         48.5      41.5
150        54.9         46.9      40.0
175        53.8         45.7      38.8
200        52.9         44.8      37.9
225        52.2         44.1      37.2
250        51.6         43.6      36.7
275        51.2         43.1      36.2
300        50.8         42.7      35.8
325        50.5         42.4      35.5
350        50.2         42.1      35.2
375        49.9         41.9      34.9
400        49.7         41.7      34.7
ideal      46.6         38.4      31.4
=========  ===========  ========  =============

Trim at the three corners
-------------------------

Every code from 0 to 15 was run at each corner and GBW. The table gives the
code whose peaking time is nearest 38 ns, that peaking time, and the code at
which 38 ns would fall (interpolated, with the same steps continued beyond 0
and 15, so a negative value lies below the trim).

=========  ======  ======  =======  ====  =====  =======  =======  =======  =======
GBW        ss_hot                   tt                      ff_cold
---------  -----------------------  --------------------  -------------------------
(MHz)      code    ns      38 ns    code  ns     38 ns    code     ns       38 ns
=========  ======  ======  =======  ====  =====  =======  =======  =======  =======
100        0       48.5    -6.3     0     42.3   -3.2     1        37.9     1.1
125        0       46.2    -5.0     0     40.0   -1.6     3        37.7     3.3
150        0       44.6    -4.1     0     38.4   -0.4     5        38.1     4.9
175        0       43.4    -3.4     1     38.5   0.6      6        37.9     6.1
200        0       42.5    -2.9     1     37.7   1.3      7        37.9     7.1
225        0       41.8    -2.4     2     38.2   1.8      8        38.2     7.8
250        0       41.3    -2.1     2     37.6   2.3      8        37.6     8.4
275        0       40.8    -1.8     3     38.4   2.7      9        38.0     9.0
300        0       40.4    -1.5     3     38.0   3.0      9        37.7     9.4
325        0       40.1    -1.3     3     37.7   3.3      10       38.2     9.7
350        0       39.8    -1.1     4     38.6   3.5      10       37.9     10.1
375        0       39.5    -1.0     4     38.3   3.7      10       37.7     10.3
400        0       39.3    -0.9     4     38.1   3.9      11       38.4     10.6
ideal      1       37.6    1.2      7     38.4   6.6      14       37.8     14.2
=========  ======  ======  =======  ====  =====  =======  =======  =======  =======

The peaking time is close to linear in the code, about 1.4 ns per code at
ss_hot, 1.2 ns at tt and 0.95 ns at ff_cold.

=======  =========  ======  ======  ======  ======  =======  =======  =======
Corner   GBW (MHz)  Code 0  Code 2  Code 4  Code 7  Code 10  Code 13  Code 15
=======  =========  ======  ======  ======  ======  =======  =======  =======
ss_hot   150        44.6    47.6    50.6    54.9    59.1     63.2     65.9
ss_hot   200        42.5    45.6    48.5    52.9    57.1     61.2     63.9
ss_hot   250        41.3    44.3    47.3    51.6    55.9     60.0     62.7
ss_hot   300        40.4    43.5    46.4    50.8    55.0     59.2     61.9
ss_hot   350        39.8    42.9    45.8    50.2    54.4     58.6     61.3
ss_hot   400        39.3    42.4    45.4    49.7    54.0     58.1     60.8
tt       150        38.4    40.9    43.4    46.9    50.3     53.6     55.8
tt       200        36.4    38.9    41.3    44.8    48.3     51.6     53.8
tt       250        35.2    37.6    40.1    43.6    47.0     50.3     52.5
tt       300        34.3    36.8    39.2    42.7    46.2     49.5     51.7
tt       350        33.7    36.2    38.6    42.1    45.6     48.9     51.1
tt       400        33.2    35.7    38.1    41.7    45.1     48.4     50.6
ff_cold  150        33.1    35.2    37.1    40.0    42.7     45.4     47.1
ff_cold  200        31.1    33.1    35.1    37.9    40.7     43.3     45.1
ff_cold  250        29.9    31.9    33.8    36.7    39.4     42.1     43.8
ff_cold  300        29.0    31.0    33.0    35.8    38.6     41.2     43.0
ff_cold  350        28.4    30.4    32.4    35.2    37.9     40.6     42.4
ff_cold  400        27.9    29.9    31.9    34.7    37.5     40.2     41.9
=======  =========  ======  ======  ======  ======  =======  =======  =======

The lowest GBW at which a code reaches 38 ns, found by bisection to 1 MHz:

=======  ===========  ===========  ===========
Corner   Code 0       Code 2       Code 7
=======  ===========  ===========  ===========
ss_hot   679 MHz      never        never
tt       159 MHz      234 MHz      never
ff_cold  100 or less  110 MHz      198 MHz
=======  ===========  ===========  ===========

Result
------

With the trim as planned, no GBW brings ss_hot to 38 ns with the code two
steps from the end. Even ideal OTAs need code 1.2 there, because 1/1.31 =
0.763 lies only 1.5 steps above the bottom of the trim. A finite GBW moves
the code further down, to -1.5 at 300 MHz and -2.1 at 250 MHz. At ss_hot,
38 ns is reached at all only from 679 MHz, with code 0.

250 MHz at ss_hot is therefore not enough for 38 ns with this trim. Code 0
gives 41.3 ns, which meets the 43 ns limit in this model with 1.7 ns to
spare, but leaves no code for mismatch or for anything the model leaves
out. A faster OTA does not solve this, because the trim range and its centre
are the limit.

The multiplier that gives 38 ns is the tt value divided by the RC factor,
so the corners only shift the need and GBW sets its centre:

=========  ========  ========  =========
GBW (MHz)  ss_hot    tt        ff_cold
=========  ========  ========  =========
200        0.576     0.755     1.007
250        0.610     0.799     1.066
300        0.634     0.830     1.106
350        0.650     0.852     1.136
400        0.663     0.869     1.158
ideal      0.754     0.987     1.316
=========  ========  ========  =========

With 300 MHz at tt the trim centre belongs near 0.83 of the present
capacitors (tau near 12.7 ns), not at 1.0. The span is also too narrow.
The RC spread alone asks for a ratio of 1.31/0.75 = 1.75 between the ends,
while two codes inside either end of 0.7 to 1.35 leave 1.61. The slower OTA
at ss_hot widens the need further. Sixteen equal steps that hold ss_hot at
250 MHz and ff_cold at its own GBW, each two codes inside the range, would
be:

=================  ======  =======  ======  ====================
ff_cold GBW (MHz)  Code 0  Code 15  Step    tt code at 300 MHz
=================  ======  =======  ======  ====================
300                0.520   1.197    0.0451  6.9
350                0.515   1.231    0.0478  6.6
400                0.511   1.258    0.0498  6.4
=================  ======  =======  ======  ====================

The GBW that the OTA reaches at ff_cold is not known yet, and 350 MHz is a
fair middle. With 0.515 to 1.231 of the present capacitors (C1 from 15.8 to
37.7 pF) the step is 10 % larger than now, so a code moves the peaking time
by about 1.6 ns at ss_hot and the trim still lands within 0.8 ns of 38 ns.
With such a range, 300 MHz at tt and 250 MHz at ss_hot are enough, with two
codes to spare at either end.

Runs
----

Every table and figure above comes from one run from the repository root,
which takes about 30 s and keeps two ngspice processes at most:

    python3 doc/studies/shaper_gbw.py

``ngspice -b doc/studies/shaper_gbw.sp`` runs the deck alone at tt, code 7
and 300 MHz and prints one case (42.74 ns). The driver changes the lists
of corners, GBW values and codes in the deck's control block and sets other
parameters with ``alterparam``. The tests run with
``python3 -m pytest tests/test_shaper_gbw_study.py``.
