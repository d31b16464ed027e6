A0 input array bench
====================

The A0 input stage is two CMOS inverters, one on ``in`` and one on ``vn``.
Each has a 3000 um ``pfet_01v8`` from ``vdd`` and a 3000 um ``nfet_01v8``
whose source is the shared tail node (drawn as 160 fingers of 18.75 um, L = 0.15 um; the stand-ins of
S1 to S5 had 150 fingers of 20 um). The
tail is an nfet of 150 fingers of 10/0.5 um, biased by ``pa_tail_mirror``: a
1:10 pfet mirror turns ``iref`` (10 uA) into 100 uA for a 3-finger nfet
diode, and the tail copies that diode 50 times, so it should carry 5 mA.

The bench ``a0`` (``benches/a0.sp``) finds the input common-mode voltage at
which the pfets carry the whole tail current, and measures the tail there.
It then runs ``.noise`` at that bias to give the input noise of the pair.

How the bench works
-------------------

The inverter drains ``d_in`` and ``d_vn`` are held at vdd/2 by ideal
sources, which also read the current that each inverter pushes out. In the
PA the drains will be held by cascodes at a level not chosen yet, and vdd/2
leaves the two sides equal room. The result depends on this level through
DIBL. With the drains at 0.7 V and 1.1 V instead of 0.9 V, the crossing at
tt moves to 1.135 V and 1.085 V, about -0.13 V per volt (run S3).

The crossing ``vcm`` is where the sum of the two held currents is zero,
which keeps it the common-mode point when a mismatch sample makes the
inverters differ. Both inputs move together, and a secant search on
operating points finds the crossing. It starts from 1.0 and 1.2 V, and each
operating point starts from the last solution. The search stops when a step
falls below 0.1 mV, and it took 7 steps at tt on the schematic views (S7).
The first runs used a DC sweep from 0.5 to 1.6 V in 5 mV steps. On the
extraction with wiring resistance, 91 points of that sweep took 10.8 minutes
(S6), so the sweep was replaced. The tail current is read through a
zero-volt source in the array's ``vss``.

For the noise, the signal source sits on top of the reference source, so the
signal input is driven and ``vn`` stays at ``vcm``. The output is the
difference of the two held currents, formed by two current-controlled
voltage sources at 1 V/A, so ``inoise_spectrum`` is the input noise of the
whole pair. The common-mode noise of the tail and the mirror cancels in that
difference.

The search gives up after 12 steps, or when a step would leave 0.5 to
1.6 V. The deck then prints no figure at all, and signoff fails the run for
the missing figures. No figure is printed at a wrong bias. The bound applies
to every step and not only to the crossing. Steps overshoot by up to 50 mV,
so a crossing within about 50 mV of a bound can be refused. A test holds
this case as a listed miss.

+-----------------+----------+-----------------------------------------------+
| Figure          | Unit     | Meaning                                       |
+=================+==========+===============================================+
| ``vcm_v``       | V        | input common mode at the crossing             |
+-----------------+----------+-----------------------------------------------+
| ``tail_v``      | V        | tail drain voltage at the crossing            |
+-----------------+----------+-----------------------------------------------+
| ``itail_ma``    | mA       | tail current at the crossing                  |
+-----------------+----------+-----------------------------------------------+
| ``en_1mhz_nv``  | nV/rtHz  | input noise of the pair at 1 MHz              |
+-----------------+----------+-----------------------------------------------+
| ``en_3mhz_nv``  | nV/rtHz  | the same at 3 MHz                             |
+-----------------+----------+-----------------------------------------------+
| ``en_10mhz_nv`` | nV/rtHz  | the same at 10 MHz                            |
+-----------------+----------+-----------------------------------------------+

Runs behind the figures
-----------------------

Until the extracted netlists exist, every figure here comes from stand-in
subcircuits of the two cells written from the device lists, one device
instance per transistor with ``m`` equal to its fingers (one per finger in
S5), no dummies and no junction areas. They will be replaced by the
extracted cells.

S1
  ``signoff sim signoff/scratch.toml a0 --schematic -j 2`` in a scratch
  project that holds ``benches/a0.sp`` and the stand-ins as schematics,
  with the three locked corners and two crossings (ss, 0 C, 1.71 V,
  iref 9 uA, and ff, 85 C, 1.71 V, iref 11 uA).
S2
  ``benches/a0.sp`` with an ``op`` at the crossing, device values printed
  with ``@m.<device>[gm]`` and the like, and the per-device ``.noise``
  contributions written out, run by ngspice on the same stand-ins and the
  kit's ``sky130.lib.spice`` at each corner of S1.
S3
  S2's runner on ``benches/a0.sp`` with the drain hold at 0.7 V and 1.1 V,
  tt.
S4
  S2 with the tail and its mirror diode at 20/1 um or 20/0.5 um per finger,
  finger counts unchanged, tt and ss at 0 C.
S5
  The S1 decks run by ngspice with a stand-in of one instance per finger
  (775 transistors, as Magic extracts them), for the CPU time.
S6
  ngspice-45 on one core at tt, on the netlists that ``signoff run
  signoff/channel_hg50.toml --only pex`` wrote while ``pa_input_array`` had
  ``parasitics = "rc"`` (193,929 wiring resistors). It ran one operating
  point with the default solver and one with KLU, then a 91-point DC sweep
  with KLU, and finally an earlier form of the present ``benches/a0.sp``.
  That form differed only in its stopping step, 10 uV instead of 0.1 mV.
S7
  The present ``benches/a0.sp`` on the committed schematic views at tt, run
  the way ``tests/test_a0_bench.py`` runs it.

Results at the corners
----------------------

The figures of S1, with the plan's estimates from a single-inverter
operating point in brackets. The noise columns are in nV/rtHz at 1, 3 and
10 MHz. The plan's noise estimate is 1.4 times its single inverter, which is
1.54, 1.06 and 0.83 nV/rtHz at tt.

+------------------------+---------------+---------------+----------+-------+-------+--------+
| Corner                 | vcm (V)       | tail (V)      | itail    | en 1M | en 3M | en 10M |
|                        |               |               | (mA)     |       |       |        |
+========================+===============+===============+==========+=======+=======+========+
| tt, 27 C, 1.8 V        | 1.110 (1.10)  | 0.433 (0.43)  | 4.77     | 1.61  | 1.13  | 0.85   |
+------------------------+---------------+---------------+----------+-------+-------+--------+
| ss, 85 C, 1.71 V       | 1.077 (1.06)  | 0.408 (0.39)  | 4.29     | 1.69  | 1.23  | 0.98   |
+------------------------+---------------+---------------+----------+-------+-------+--------+
| ff, 0 C, 1.89 V        | 1.238 (1.25)  | 0.559 (0.57)  | 5.36     | 1.67  | 1.14  | 0.82   |
+------------------------+---------------+---------------+----------+-------+-------+--------+
| ss, 0 C, 1.71 V        | 0.884 (0.86)  | 0.198 (0.18)  | 3.98     | 1.52  | 1.07  | 0.82   |
+------------------------+---------------+---------------+----------+-------+-------+--------+
| ff, 85 C, 1.71 V       | 1.257 (1.25)  | 0.611 (0.62)  | 5.44     | 1.78  | 1.26  | 0.97   |
+------------------------+---------------+---------------+----------+-------+-------+--------+

The bench agrees with the plan within 25 mV on every voltage. The noise at
tt is 2 to 7 % above the plan's. Note that each side carries 2.38 mA here,
where the plan's inverter had 2.5 mA. At ss, 0 C the tail keeps 0.198 V, above the 0.15 V of
the budget.

Operating point at tt
---------------------

From S2 at the crossing (``vcm`` = 1.110 V, drains at 0.900 V, tail at
0.433 V). Voltages are magnitudes, and gm and Id are for the whole device.

+----------------------------+--------+--------+-------+-------+-------+-------+
| Device                     | Id     | gm     | gm/Id | vgs   | vds   | vdsat |
|                            | (mA)   | (mS)   | (1/V) | (V)   | (V)   | (V)   |
+============================+========+========+=======+=======+=======+=======+
| input pfet, 150 x 20/0.15  | 2.384  | 35.6   | 14.9  | 0.690 | 0.900 | 0.084 |
+----------------------------+--------+--------+-------+-------+-------+-------+
| input nfet, 150 x 20/0.15  | 2.385  | 48.5   | 20.3  | 0.677 | 0.466 | 0.049 |
+----------------------------+--------+--------+-------+-------+-------+-------+
| tail, 150 x 10/0.5         | 4.769  | 70.7   | 14.8  | 0.715 | 0.433 | 0.107 |
+----------------------------+--------+--------+-------+-------+-------+-------+
| mirror nfet diode, 3 x     | 0.0998 | 1.47   | 14.7  | 0.715 | 0.715 | 0.107 |
| 10/0.5                     |        |        |       |       |       |       |
+----------------------------+--------+--------+-------+-------+-------+-------+
| mirror pfet diode, 2 x 4/1 | 0.0100 | 0.097  | 9.7   | 1.174 | 1.174 | 0.182 |
+----------------------------+--------+--------+-------+-------+-------+-------+
| mirror pfet, 20 x 4/1      | 0.0998 | 0.972  | 9.7   | 1.174 | 1.084 | 0.182 |
+----------------------------+--------+--------+-------+-------+-------+-------+

Both input devices run in moderate inversion. The input nfet's threshold is
0.79 V because its source sits 0.43 V above its body, so its vgs of 0.68 V
is below threshold.

Hand calculation
----------------

Tail current. The pfet mirror gives 10 x 10 uA = 100 uA, and S2 shows
99.8 uA (the output pfet sits at 90 mV less vds than its diode). The tail
copies the nfet diode 150/3 = 50 times, which is 4.99 mA at equal drain
voltages. The tail's drain is at 0.433 V and the diode's at 0.715 V, and
with the tail's gds of 0.94 mS that costs 0.94 mS x 0.28 V = 0.27 mA, so we
expect 4.72 mA. The bench prints 4.77 mA (S1).

Noise at 10 MHz. The input of one inverter sees gm = gm_p + gm_n =
84.1 mS, and the ``.noise`` gain from ``in`` to the output current is
83.9 mS (S2), so the output is formed as intended. For the channel thermal
noise we take gamma = 1 in moderate inversion. The kit uses BSIM4's holistic
thermal noise (``tnoimod = 1``), which has no single gamma. One inverter then
gives sqrt(4kT / 84.1 mS) = 0.444 nV/rtHz at 27 C, and the pair, whose two
halves add in power, 0.628 nV/rtHz. The S2 breakdown at 10 MHz has 0.643
nV/rtHz of thermal noise for the pair, which is an effective gamma of 0.91
for the pfet and 1.14 for the nfet. The rest is flicker noise, mostly the
nfet's. It is 0.393 nV/rtHz per inverter at 10 MHz and falls as f^-0.42
(the kit's nfet ``ef = 0.84``) from 1.03 nV/rtHz at 1 MHz. With the pfet's
0.047 nV/rtHz it makes 0.396 nV/rtHz per inverter. Adding thermal and flicker
noise in power gives sqrt(0.643^2 + 2 x 0.396^2) = 0.852 nV/rtHz, and the
bench prints 0.852 nV/rtHz at tt (S1). The series and body resistances of the
devices add less than 0.001 nV/rtHz.

Tail headroom and sizing
------------------------

The tail stays in saturation at every corner, with vds at least twice its
vdsat (S2).

+------------------------+-----------+-----------+----------+--------------------+
| Corner                 | vds (V)   | vdsat (V) | gds (mS) | itail against 50   |
|                        |           |           |          | times the diode    |
+========================+===========+===========+==========+====================+
| tt, 27 C, 1.8 V        | 0.433     | 0.107     | 0.94     | -4.4 %             |
+------------------------+-----------+-----------+----------+--------------------+
| ss, 85 C, 1.71 V       | 0.408     | 0.124     | 0.86     | -4.5 %             |
+------------------------+-----------+-----------+----------+--------------------+
| ff, 0 C, 1.89 V        | 0.558     | 0.100     | 0.90     | -2.4 %             |
+------------------------+-----------+-----------+----------+--------------------+
| ss, 0 C, 1.71 V        | 0.197     | 0.095     | 2.06     | -11.1 %            |
+------------------------+-----------+-----------+----------+--------------------+
| ff, 85 C, 1.71 V       | 0.611     | 0.131     | 0.80     | -1.0 %             |
+------------------------+-----------+-----------+----------+--------------------+

The tail's vds is set by the input stack (vcm less the input nfet's vgs),
not by the tail's own size. At ss, 0 C the tail is close to the edge, and
its output conductance doubles and its current falls 11 % short of the
mirror. The sizing is adequate and we keep it. Should the budget need a
stiffer tail, there are two options. Fingers of 20/1 um (diode 3 x 20/1 um) keep vdsat at
0.10 V, lower gds at ss, 0 C from 2.06 to 1.49 mS and the shortfall from 11
to 7 %, at four times the gate area. Fingers of 20/0.5 um lower vdsat to
0.074 V but leave gds at 1.83 mS (S4). The shortfall itself comes from the
diode sitting at 0.74 V while the tail sits at 0.2 V, so biasing the diode at
the tail's drain voltage in the mirror would remove most of it. The bench
depends on no size and measures whichever is drawn.

Signed-off run
--------------

S8 is ``.ci/run`` on a fresh clone of commit 9e8fac9 beside the checkout,
which ends with ``signoff run signoff/channel_hg50.toml`` and
``pa_input_array`` extracted with capacitance only. It printed:

+------------------------+-----------+-------+-------+--------+
| Corner                 | tail (V)  | en 1M | en 3M | en 10M |
+========================+===========+=======+=======+========+
| tt                     | 0.4335    | 1.610 | 1.130 | 0.852  |
+------------------------+-----------+-------+-------+--------+
| ss_hot                 | 0.4082    | 1.689 | 1.233 | 0.982  |
+------------------------+-----------+-------+-------+--------+
| ff_cold                | 0.5588    | 1.671 | 1.139 | 0.819  |
+------------------------+-----------+-------+-------+--------+

The tail row (at least 0.15 V) is met at every corner. The noise stretch
rows are missed at every corner, except the 10 MHz row at ff_cold. These figures agree with the
schematic views to every printed digit at tt (S7). With capacitance only, every
node that carries extracted capacitance is either held by an ideal source
or common to both inverters. So the capacitance-only extraction cannot show
a layout effect in this bench, and the run with wiring resistance below is
the one that does.

At the crossings
----------------

The configuration ``signoff/crossings.toml`` adds the four crossings of the
operating range to the locked corners (architecture, section Corners and
mismatch). The bench was run there once outside CI, on the extraction with
capacitance only (S9: ``signoff sim signoff/crossings.toml a0 --corner
ss_cold,ff_hot,ss_passives_low,ff_passives_high -j 2`` at commit be0fb2a).

+------------------------+---------+-----------+------------+-------+-------+--------+
| Crossing               | vcm (V) | tail (V)  | itail (mA) | en 1M | en 3M | en 10M |
+========================+=========+===========+============+=======+=======+========+
| ss, 0 C, 1.71 V        | 0.884   | 0.198     | 3.98       | 1.520 | 1.074 | 0.819  |
+------------------------+---------+-----------+------------+-------+-------+--------+
| ff, 85 C, 1.71 V       | 1.257   | 0.611     | 5.44       | 1.775 | 1.264 | 0.974  |
+------------------------+---------+-----------+------------+-------+-------+--------+
| ss_hot, passives low   | 1.077   | 0.408     | 4.29       | 1.689 | 1.233 | 0.982  |
+------------------------+---------+-----------+------------+-------+-------+--------+
| ff_cold, passives high | 1.238   | 0.559     | 5.36       | 1.671 | 1.139 | 0.819  |
+------------------------+---------+-----------+------------+-------+-------+--------+

The tail row holds at every crossing, with 0.198 V at ss, 0 C. The passives
do not reach this bench, so the passive crossings repeat ss_hot and ff_cold.

The first run at ss, 0 C printed nothing. The search starts at 1.0 and
1.2 V, and there both points lie above the crossing, where the pfets are
nearly off and the held current bends so sharply that the first secant step
landed at -0.02 V, outside the search's bounds. The bench now moves both
start points down by 0.2 V while the held current at the lower one is
negative, three times at most. At the locked corners the held current at
1.0 V is positive, so their search is unchanged. The test
``test_crossing_found_at_the_cold_slow_crossing`` runs the schematic views
at that crossing (0.884 V, tail 0.198 V), and
``test_start_moves_just_past_the_limit`` shows that one move is needed
there.

Extracted netlist with wiring resistance
----------------------------------------

At tt on the extraction with wiring resistance (S6), the bench printed
``vcm`` 1.108 V, tail 0.433 V, ``itail``
4.54 mA and 1.67, 1.22 and 0.967 nV/rtHz at 1, 3 and 10 MHz. On the
schematic views (S7) it prints 1.110 V, 0.434 V, 4.77 mA and 1.61, 1.13 and
0.852 nV/rtHz. The operating point barely moves. The wiring takes 5 % off the
tail current and adds 13 % to the noise at 10 MHz. Which wires cause it, such
as the gate poly or the vss rails under the tail, has not been found yet.

That run took 14.7 minutes of CPU, against 3.6 s for S7. The operating
points with KLU take about a minute, most of it spent reading the netlist.
``.noise`` refuses KLU and runs with Sparse 1.3, and that takes most of the
time. One operating point with Sparse 1.3 alone took 8.7 minutes (S6). Until a
run fits the CI time, ``pa_input_array`` is signed off with
capacitance only (``parasitics = "c"``), which leaves these two losses
out of its figures.

CPU time
--------

The first runs used a 221-point DC sweep and ten ``.noise`` points. On the stand-ins
with ``m`` it takes 0.2 s of CPU per corner, and on the per-finger stand-in
(775 transistors) 5 to 7 s per corner on one core (S5). The extracted cells
will have about as many transistors, plus their wiring.
