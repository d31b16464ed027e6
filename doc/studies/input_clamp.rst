Input clamp study
=================

The preamplifier input ``in`` sits at ``vcm`` (0.86 to 1.25 V over the
corners and crossings) and drives the gates of the A0 inverters. A detector
can push up to 10 mA into ``in`` or pull it out, with ``vdd`` on or off, and
no 1.8 V device may then see 1.95 V or more (the locked row
``thin_oxide_voltage``). At ``vcm`` the clamp must leak less than 5 uA,
which is the budget's clamp line of 5 nA of ENI (remlay architecture,
sections Preamplifier, paragraph Protection, and Budgets).

We propose a triggered shunt to vss for currents into ``in`` and a source
follower from ``vdd`` for currents out of it. Every device is a kit device:
thick-oxide fets, ``res_high_po`` and MIM capacitors. It leaks at most
0.19 uA at ``vcm``, adds about 1 pF to ``in``, and keeps the A0 gates at
1.75 V or less in DC and 1.85 V or less in a 10 mA triangle at every corner.
This is a study on the schematic, not a signed-off bench.

Design
------

::

   vdd --Rtap--+-- tap                     vdd --Rn_top--+-- refn --Cn-- vss
               |                                         |
         replica pfet (gate = drain)                  Rn_bottom
               |                                         |
               +-- refp --Cp-- vss                      vss
               |
            Rreplica
               |
              vss

   in --+-- sense pfet (gate refp, well to vdd through Rwell) --> trig --Rtrigger-- vss
        +-- shunt nfet (drain in, gate trig, source vss)
        +-- negative nfet (source in, gate refn, drain vdd)

==============  =========================  =====================  ==============================================
Part            Kit device                 Size                   Connection
==============  =========================  =====================  ==============================================
sense           ``pfet_g5v0d10v5``         10 x 20 um / 0.5 um    source ``in``, drain ``trig``, gate ``refp``, well ``well``
replica         ``pfet_g5v0d10v5``         1 x 20 um / 0.5 um     source ``tap``, gate and drain ``refp``, well ``vdd``
shunt           ``nfet_g5v0d10v5``         25 x 20 um / 0.5 um    drain ``in``, gate ``trig``, source and body vss
negative        ``nfet_g5v0d10v5``         50 x 20 um / 0.5 um    drain ``vdd``, gate ``refn``, source ``in``, body vss
Rtap            ``res_high_po_0p35``       l = 10 um              ``vdd`` to ``tap``
Rreplica        ``res_high_po_0p35``       l = 50 um              ``refp`` to vss
Rtrigger        ``res_high_po_0p35``       l = 25 um              ``trig`` to vss
Rwell           ``res_high_po_0p35``       l = 3 um               ``vdd`` to ``well``
Rn_top          ``res_high_po_0p35``       l = 60 um              ``vdd`` to ``refn``
Rn_bottom       ``res_high_po_0p35``       l = 120 um             ``refn`` to vss
Cp, Cn          ``cap_mim_m3_1``           50 um x 50 um          ``refp`` and ``refn`` to vss
==============  =========================  =====================  ==============================================

The subcircuit is ``input_clamp`` in ``doc/studies/input_clamp_cell.inc``.

**Into in.** The replica pfet sits under a tap of ``vdd`` (about 0.93
``vdd``) and carries ``refp`` over Rreplica, so ``refp`` is the tap less one
thick pfet ``vsg``. The sense pfet has the same fingers, so it reaches the
replica's current per finger when ``in`` reaches the tap, whatever the
threshold of the corner and temperature. Its current into Rtrigger turns on
the shunt, which takes the 10 mA. The sense pfet only has to pass tens of
microamps, so it can be small and sit well below threshold at ``vcm``, and
the shunt adds the current gain.
For example, at tt and 1.8 V the tap is at 1.67 V and ``refp`` at 0.61 V,
so at ``vcm`` = 1.10 V the sense pfet has 0.49 V of ``vsg`` against a
threshold of about 0.95 V (A1 output stage study, section Topology), while 10 mA is clamped at 1.71 V at 0 C and 1.89 V. At
1.71 V, ``refp`` sits at 0.48 V at ss, 0 C and at 0.66 V at ff, 85 C, while
the tap moves by 0.04 V, so the gate follows the threshold.

==================  =============  =============  =============
Point (at vcm)      tap (V)        refp (V)       refn (V)
==================  =============  =============  =============
tt, 27 C, 1.8 V     1.668          0.606-0.620    1.197
ss, 85 C, 1.71 V    1.585          0.571-0.587    1.137
ff, 0 C, 1.89 V     1.742          0.680-0.694    1.257
ff, 85 C, 1.71 V    1.568          0.653-0.669    1.137
ss, 0 C, 1.71 V     1.607          0.469-0.481    1.137
==================  =============  =============  =============

``refp`` moves with the resistor corner (low to high) by the ranges shown,
the tap by 2 mV and ``refn`` not at all.

The sense pfet's well is on ``vdd``, not on ``in``. At ``vcm`` its source
is 0.46 to 0.85 V below its well, and the body effect cuts its leakage (by
15 times for the plain pfet compared below), while at the trip point ``in``
is near ``vdd`` and the body effect is gone. The well goes to ``vdd``
through Rwell because with ``vdd`` off the source junction would otherwise
carry nearly all of the input current into the ``vdd`` rail. A run of this study with
the well tied to ``vdd`` put 15.1 of 15.7 mA into the rail (ss). Rwell
must stay small, because the well is coupled to ``in`` and a slow well
weakens the sense pfet during a fast edge (a well resistor of 20 um raised
the transient peak by 35 mV).

**Out of in.** The negative nfet is a source follower from ``vdd`` with its
gate at ``refn`` (about two thirds of ``vdd``). It conducts once ``in`` falls
about one threshold below ``refn``, which holds ``vdd - in``, the A0 pfet's
gate-to-source voltage, at 1.75 V or less. At ``vcm`` its gate is at most
0.28 V above its source, and its source is at least 0.86 V above its body,
so it is far below threshold.

**References.** Both references come from ``vdd`` through ``res_high_po``
and are decoupled by 5 pF each. In a scratch run of an earlier version of
the cell without them, the channel charge of the negative nfet pulled
``refn`` down by 0.46 V during a 10 mA triangle out of ``in``, and ``in``
reached -0.27 V at ss, 0 C, 1.89 V. The clamp draws 23 to 27 uA from
``vdd``.

**vdd off.** ``tap``, ``refp`` and ``refn`` fall to vss through their
resistors. The sense pfet then conducts once ``in`` passes about one
threshold (gate at 0 V), and the shunt holds ``in`` between 1.05 V
(10 mA, ff) and 1.31 V (15 mA with Rf1 returned to an A1 output at
``vdd3``, ss). A
current out of ``in`` is taken by the n+ junctions of the shunt and the
negative nfet to the substrate and by the negative nfet from the ``vdd``
rail, so ``in`` stops at -0.69 to -0.72 V. The A0 gates then see at most
1.31 V. With ``vdd`` off the clamp puts at most 0.16 mA into the ``vdd``
rail for a current into ``in`` and draws 3.1 to 4.8 mA out of it for a
current out of ``in``.

Operation at vcm
----------------

``in`` is driven at the ``vcm`` of the plan's input stack headroom table.
Each point runs at the resistor corners low, nominal and high, and the table
gives the corner with the most leakage and the worst of the other figures.
C and R are the clamp's admittance at 1 MHz, the noise is ngspice's current
noise density at 1 MHz, and 2qI is the full shot noise of the leakage. The
ENI column scales the larger of the two by the budget's own rate, 5 nA for
the shot noise of 5 uA. The last column is the ``vcm`` at which the leakage
would reach 5 uA at that corner.

=====================  ========  ============  ======  =========  ===============  ===============  ========  =============
Point                  vcm (V)   Leakage (uA)  C (pF)  R (kohm)   Noise (pA/rtHz)  2qI (pA/rtHz)    ENI (nA)  5 uA at (V)
=====================  ========  ============  ======  =========  ===============  ===============  ========  =============
tt, 27 C, 1.8 V        1.10      0.00022       1.01    13500      0.035            0.008            0.14      1.514
ss, 85 C, 1.71 V       1.06      0.0028        1.08    11400      0.044            0.030            0.17      1.414
ff, 0 C, 1.89 V        1.25      0.00020       0.94    12500      0.035            0.008            0.14      1.591
ff, 85 C, 1.71 V       1.25      0.19          0.95    216        0.178            0.247            0.98      1.390
ss, 0 C, 1.71 V        0.86      0.000049      1.08    14400      0.032            0.004            0.13      1.476
=====================  ========  ============  ======  =========  ===============  ===============  ========  =============

The hot ff crossing is the worst point, as for the diode strings. There the
clamp leaks 0.19 uA and keeps 0.14 V between ``vcm`` and the 5 uA point. Its
216 kohm moves a 50 ohm input by 0.01 ohm.

Overload
--------

The DC bench (``input_clamp_stress.sp``) sweeps a current source on ``in``
from 0 to +10 mA and from 0 to -10 mA. The A0 inverter is a ``pfet_01v8``
from ``vdd`` and an ``nfet_01v8`` to a tail node, 12000 um each at
L = 0.15 um, with a tail sink whose gate follows ``vdd`` and drains held at
``vdd``/2. The bench prints the largest gate-to-source, gate-to-drain and
gate-to-body voltage of each of these devices over the sweep. Rf1 (425 ohm,
its low corner) returns ``in`` to the A1 output held at the level that adds
most current to the clamp: ``vdd`` or vss with ``vdd`` up, ``vdd3``
(3.465 V) or vss with ``vdd`` off. The A1 output stage study (section
Output limit and thin oxide) keeps its outputs at 0.24 to 0.45 V with
``vdd`` off, so the ``vdd3`` case is a bound. Every corner runs at 0, 27
and 85 C and at 1.71, 1.8 and 1.89 V.

Largest thin-oxide voltage, DC (V), with the device and the case where it
occurs:

============  ============================  ============================  ===================  ====================  ==========
Corner        vdd on, +10 mA                vdd on, -10 mA                vdd off, vdd3 on, +  vdd off, vdd3 off, +  vdd off, -
============  ============================  ============================  ===================  ====================  ==========
tt            1.712 (nfet gb, 0 C, 1.89 V)  1.703 (pfet gs, 0 C, 1.89 V)  1.247                1.104                 0.703
ss, res high  1.727 (nfet gb, 0 C, 1.89 V)  1.750 (pfet gs, 0 C, 1.89 V)  1.305                1.158                 0.715
ss, res low   1.728 (nfet gb, 0 C, 1.89 V)  1.750 (pfet gs, 0 C, 1.89 V)  1.307                1.160                 0.715
ff, res low   1.697 (nfet gb, 0 C, 1.89 V)  1.656 (pfet gs, 0 C, 1.89 V)  1.188                1.050                 0.685
ff, res high  1.696 (nfet gb, 0 C, 1.89 V)  1.656 (pfet gs, 0 C, 1.89 V)  1.187                1.048                 0.685
============  ============================  ============================  ===================  ====================  ==========

With ``vdd`` up the worst case is the nfet's gate-to-body voltage, which
is ``in`` itself, for a current into ``in``, and the pfet's gate-to-source
voltage ``vdd - in`` for a current out of it. Both are worst at 0 C and
1.89 V. With ``vdd`` off the worst device is the pfet, whose source is at
0 V. The clamp carries 15.1 to 15.4 mA with ``vdd`` off and Rf1 at
``vdd3``.

The transient bench (``input_clamp_tran.sp``) drives the ``peaking_time``
triangle at 10 mA (1 ns rise, 450 ns fall) into ``in`` with Cd = 330 pF,
the 50 ohm and 40 pF snubber and the A0 inverter in place, from ``in``
resting at 1.1 V (0 V with ``vdd`` off), for 600 ns. Rf1 is left out with
``vdd`` up, so the clamp takes the whole current, and returns to 3.465 V
with ``vdd`` off and ``vdd3`` on. It runs at 0 and 85 C, 1.71 and 1.89 V and
with ``vdd`` off.

============  ===============  ====================  ==============  ====================  ===============
Corner        in peak, +10 mA  Thin oxide, +10 mA    in low, -10 mA  Thin oxide, -10 mA    vdd off
============  ===============  ====================  ==============  ====================  ===============
tt            1.824            1.824 (0 C, 1.89 V)   0.035           1.754 (0 C, 1.89 V)   1.237
ss, res high  1.844            1.844 (0 C, 1.89 V)   -0.010          1.801 (0 C, 1.89 V)   1.294
ss, res low   1.834            1.834 (0 C, 1.89 V)   -0.008          1.799 (0 C, 1.89 V)   1.296
ff, res low   1.802            1.802 (0 C, 1.89 V)   0.082           1.705 (0 C, 1.89 V)   1.179
ff, res high  1.812            1.812 (0 C, 1.89 V)   0.080           1.707 (0 C, 1.89 V)   1.178
============  ===============  ====================  ==============  ====================  ===============

The edge overshoots the DC level by about 0.1 V, because ``in`` rises at
up to 30 mV/ns while the shunt's gate charges through the sense pfet. The
worst case, 1.844 V at ss, 0 C, 1.89 V, leaves 0.106 V to the limit.

Cases from the review
---------------------

These are cases 2 and 3 of the issue "Cases from a review of the revised
plan" (findings 20 and 21 of the design review).

**Case 2, clamp strings in ngspice.** The deck ``input_clamp_string_kit.sp``
is the shortest that fails: two 1000 um2 ``diode_pd2nw_05v5`` in series on a
voltage source, as the kit gives them. The model card's series resistance
is ``rs_int`` = 600e-12 ohm, so the current through the source is a
difference of nearly equal large numbers and comes out as 0 or 244 uA.
``input_clamp_string.sp`` is the same string with ``rs_int`` = 0 and a
resistor of 1.11 ohm per diode, the value of the kit's ESD wrapper. The hand figure is ngspice's level-3 diode law with the
parameters read from the kit's model file: the bottom current
``js area (exp(v / n vt) - 1)`` with the high-injection knee ``ik area``,
plus the sidewall ``jsw perim (exp(v / n vt) - 1)``, both scaled from
``tref`` = 30 C by ``eg`` and ``xti``, the sidewall at an emission
coefficient of 1 in that scaling (ngspice's default ``ns``).

==============  ==========  ==============  =========================  ======================  =======
Point           Hand, no R  Hand, 1.11 ohm  rs_int 0 and 1.11 ohm      Kit as given (tt)       Plan
==============  ==========  ==============  =========================  ======================  =======
27 C, 1.10 V    0.476 uA    0.476 uA        0.4761 uA, middle 0.550 V  0, middle 0.689 V       0.48 uA
85 C, 1.06 V    35.4 uA     35.37 uA        35.39 uA, middle 0.530 V   244.1 uA, middle 0.463  35 uA
85 C, 1.25 V    337.1 uA    334.2 uA        335.8 uA, middle 0.625 V   0, middle 0.625 V       339 uA
==============  ==========  ==============  =========================  ======================  =======

The fixed string ran at tt, ss and ff for the three points, and the kit
string at tt only, because the diode's current does not depend on the
process corner and the kit deck takes about three minutes to fail. In a DC
sweep from 1.0 to 1.3 V at 27 C the fixed string is within 0.60 % of the
hand figure, and the kit string is off by up to 8.6e4 times. ngspice logged
six failed gmin or source stepping attempts on the kit string. The fix
holds, and the middle node then splits the voltage evenly, as it must.

**Case 3, leakage of the strings.** The plan's clamp, two such strings
(``in`` to vss and ``vdd`` to ``in``) with 1.11 ohm per diode, at the same
operating points:

=====================  ========  ============  =========  ==============  ========  ===========
Point                  vcm (V)   Leakage (uA)  R (kohm)   50 ohm with R   ENI (nA)  5 uA at (V)
=====================  ========  ============  =========  ==============  ========  ===========
tt, 27 C, 1.8 V        1.10      0.474         148        50.0            1.5       1.266
ss, 85 C, 1.71 V       1.06      35.1          2.36       49.0            13        0.917
ff, 0 C, 1.89 V        1.25      0.369         174        50.0            1.4       1.417
ff, 85 C, 1.71 V       1.25      336           0.253      41.7            41        0.917
ss, 0 C, 1.71 V        0.86      0.00012       40700      50.0            0.06      1.417
=====================  ========  ============  =========  ==============  ========  ===========

The case holds: 0.47, 35 and 336 uA, and 253 ohm at the hot ff crossing.
Our ENI figure there (41 nA) is the budget's rate applied to 2qI. The
string's own current noise is lower (7.3 pA/rtHz against 10.4), because two
diodes in series halve the shot noise power, and with it the rate gives
29 nA. The plan's 49 nA was not reproduced. The strings also clamp only
marginally. They reach 1.926 V with ``vdd`` up and 1.955 V with ``vdd``
off, which fails the row.

**The suggested pfet.** A ``pfet_g5v0d10v5`` from ``in`` to vss with its
gate on a divider at 0.444 ``vdd`` (0.8 V at 1.8 V) has to carry 10 mA at
ss, 0 C, 1.89 V and leak under 5 uA at ff, 85 C, 1.71 V, and with a fixed
gate its threshold moves between the two. At 1500 fingers of 20 um
(30000 um) it clamps at 1.90 V in DC and:

==================  =========================  ===========  ============
Well                Leakage, ff, 85 C, 1.71 V  5 uA at (V)  C at tt (pF)
==================  =========================  ===========  ============
on ``in`` (source)  47.6 uA                    1.129        18.2
on ``vdd``          3.19 uA                    1.267        17.0
==================  =========================  ===========  ============

With the well on ``vdd`` it just meets the leakage, but with 17 mV between
``vcm`` and the 5 uA point, 50 mV to the thin-oxide limit in DC and 17 pF
on ``in``. The triggered shunt keeps the pfet's idea (a thick pfet gated
from a ``vdd`` reference, which still protects with ``vdd`` off) but makes
its gate follow the threshold and lets a small pfet trigger a shunt.
Holding ``vcm`` near 1.1 V at every corner, the other way the review
offers, is not needed for this clamp.

Runs
----

Every figure above comes from one run from the repository root, started at
22:31 UTC in the working tree of 2026-12-22 on commit 97d9926, with
ngspice-45 and at most two ngspice processes of one thread each. It took
7.6 minutes (12 CPU-minutes), about three of them for the kit string:

    python3 doc/studies/input_clamp.py

It runs the string decks for case 2 (``--parts case2``), the DC stress and
the bias decks for the four clamps in ``input_clamp_cell.inc``
(``--parts stress``), and the transient deck for the chosen clamp
(``--parts tran``). The driver sets the corner in the ``.lib`` line, adds the
kit's ``parameters_res_high.spice`` or ``parameters_res_low.spice`` for the
resistor corner, and places the clamp named by ``--variants``. It prints
every table, flags any thin-oxide voltage of 1.95 V or more and any leakage
of 5 uA or more of the chosen clamp, and exits with 1 if it flags one. The
corners are tt, ss with resistors high and low, and ff with resistors low
and high. Each deck also runs alone, at tt, with
``ngspice -b`` in a folder that holds ``input_clamp_cell.inc``. The tests
run with ``python3 -m pytest tests/test_input_clamp_study.py``.

The figure above for the well tied straight to ``vdd`` comes from a whole
run of the same command at 22:02 UTC with that cell. The 20 um well resistor
and the missing reference capacitors were scratch runs of this study's
decks with the cell changed. Neither cell is kept.

Not covered
-----------

* The clamp is a schematic. Wells, guard rings, latch-up spacing and the
  wiring resistance at ``in`` are not drawn.
* Junctions that the kit models without a usable series resistance are left
  out: the n well of the sense pfet to the substrate, and the wells of the
  string diodes. The p+/n well junctions have no vertical pnp in the model.
* Only 10 mA triangles and DC sweeps were run. Power-up in either order,
  a floating ``vdd`` with ``vdd`` off (the clamp draws up to a few mA out of
  the ``vdd`` rail for a current out of ``in``), ESD pulses and the
  mismatch between the sense and replica pfets were not.
* The MIM corner was not varied, and the noise is given at 1 MHz only.
* The A0 model is one inverter with ideal drain and tail-gate sources, so
  its supply current during an overload is not meaningful.
