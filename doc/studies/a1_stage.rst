A1 output stage
===============

A1 is the second stage of the preamplifier. It takes the differential output
of A0, which is a high-impedance node on the 1.8 V supply, and drives the
feedback network (Rf1 to ``in``, Cf2 to ``vn``) and the shaper input from the
3.3 V supply ``vdd3``. A0 gives the gain, and A1 gives the drive, the
common-mode rejection and the Miller compensation of the pair. This study
draws a first schematic of A1 from remlay primitives and measures it at tt,
ss_hot and ff_cold with short ngspice runs. It is not the final cell. It
has no layout, and the benches around it hold ideal stand-ins.

Topology
--------

The input pair is ``nfet_g5v0d10v5`` with a common tail, as in the
architecture (remlay architecture, Preamplifier). The tail is what makes A1
reject the common mode that the pseudo-differential A0 passes on (Design
review of the first plan, finding 1). The loads are ``pfet_g5v0d10v5``
devices from ``vdd3``, and they copy a diode 20 to 1. A second thick pair
compares the output common mode with ``vcm`` and steers its tail current
between that diode and a matched dummy diode, so the output common mode is
held at ``vcm`` and no DC current flows in the feedback network. The output
common mode is sensed through 40 kohm from each of the pins ``sense_p`` and
``sense_n``, with 0.5 pF across each resistor. The preamplifier ties them to
``a1_p`` and ``a1_n``, so a bench can open the common-mode loop at those
pins without touching the outputs, as the shaper OTA does.

Each side is compensated by Cc (25.8 pF of MIM) from its output back to the
gate of the same side, through a nulling resistor Rz. With Rz above 1/gm of
the pair (42 ohm) the zero moves into the left half plane. We take 79 ohm.
93 ohm adds about 5 degrees but moves the crossing up by 10 MHz, and at
121 ohm the margin falls again while the crossing climbs to 140 MHz
(``python3 doc/studies/a1_stage.py nulling``, same working tree as the
figures below, output in ``build/a1_stage/nulling.txt``). The loop here is
the A0 stand-in and A1 with a feedback of 1/9 (see Benches).

========  ========  ========  ============  ============
Rz (ohm)  tt (MHz)  tt (deg)  ss_hot (MHz)  ss_hot (deg)
========  ========  ========  ============  ============
51        78        60.8      67            55.6
65        82        68.5      70            64.6
79        88        75.2      75            72.3
93        99        79.7      85            77.5
121       140       75.5      122           73.0
========  ========  ========  ============  ============

The bias comes from ``iref``. A thin ``pfet_01v8`` diode from ``vdd`` takes
the 10 uA (so the pin stays in the 1.8 V domain, see the Pins table of the
architecture) and feeds 100 uA to a thick nfet diode, which sets the A1
tail (30 times) and the common-mode tail (1.5 times).

The outputs are limited by a thick pfet clamp on each output. Its drain is
at vss, its gate at ``n_vclamp`` and its source and own n well on the
output, so it has no body effect. ``n_vclamp`` is the gate of a diode-connected
replica pfet from ``vdd``, loaded by 100 kohm to vss, so it sits one thick
pfet ``vsg`` below ``vdd`` (0.71 V at tt). The replica runs at about
2.4 uA/um and each clamp at about 2.3 uA/um with the largest current the
loads can deliver (20 times the common-mode tail, 2.8 mA), so a clamped
output settles at ``vdd`` whatever the threshold of the corner. At ``vcm``
the clamp's ``vsg`` is 0.39 V against a threshold of 0.95 V (tt).

Input common mode
-----------------

A0's outputs are the drains of cascoded inverters on ``vdd``. From ``vdd``
down, the input pfet and its cascode each need about 0.2 V, and from the
tail (0.39 to 0.57 V over the corners, remlay architecture, Budgets) up,
the input nfet and its cascode need as much. A0 can therefore hold its
output common mode anywhere from about 0.8 to 1.3 V at 1.71 V. We assume
that A0's slow common-mode feedback holds it at 1.2 V at every corner.
The A0 bench took 0.9 V (vdd/2) for its drains (A0 input array bench, How
the bench works), but an ``nfet_g5v0d10v5`` pair at 1.4 mA per side needs
0.9 V of ``vgs`` with its source 0.3 V above vss. With the inputs at 0.9 V
the tail node sits at 0.08 V (tt), and the tail is in its linear region. A
sweep of the input common mode puts the lowest level that still leaves the
tail 0.1 V above its ``vdsat`` (taken at 1.2 V) at 1.11 V (tt),
1.11 V (ss_hot) and 1.08 V (ff_cold), so 1.2 V keeps about 90 mV in hand.
This is a requirement on A0's common-mode reference.

Sizes and operating point at tt
-------------------------------

Units of a mirror are two fingers. The operating point is at tt, 27 C,
with the inputs at 1.2 V and ``vcm`` at 1.1 V. Voltages are magnitudes.

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - Size
     - Id
     - vgs (V)
     - vds (V)
     - vdsat (V)
   * - feed
     - pfet_01v8
     - 5/1.0 um, 2 fingers (diode) and 20
     - 10 uA, 99 uA
     - 1.157
     - 1.157, 0.875
     - 0.164
   * - sinks, diode
     - nfet_g5v0d10v5
     - 20/1.0 um, 4 fingers
     - 99 uA
     - 0.925
     - 0.925
     - 0.129
   * - sinks, A1 tail
     - nfet_g5v0d10v5
     - 20/1.0 um, 120 fingers
     - 2.81 mA
     - 0.925
     - 0.301
     - 0.129
   * - sinks, common-mode tail
     - nfet_g5v0d10v5
     - 20/1.0 um, 6 fingers
     - 141 uA
     - 0.925
     - 0.314
     - 0.129
   * - pair
     - nfet_g5v0d10v5
     - 10/0.5 um, 160 fingers a side
     - 1.41 mA
     - 0.899
     - 0.805
     - 0.068
   * - loads
     - pfet_g5v0d10v5
     - 10/1.0 um, 2 fingers (diode), 40 a side
     - 67 uA, 1.41 mA
     - 1.380
     - 1.380, 2.193
     - 0.326
   * - cmdiode
     - pfet_g5v0d10v5
     - 10/1.0 um, 2 fingers
     - 74 uA
     - 1.400
     - 1.400
     - 0.341
   * - cmpair
     - nfet_g5v0d10v5
     - 10/0.5 um, 40 fingers a side
     - 74 uA, 67 uA
     - 0.791, 0.786
     - 1.584, 1.605
     - 0.047
   * - rs
     - res_high_po
     - 0.35 x 39.2 um, one a side
     - 40 kohm
     -
     -
     -
   * - cs
     - cap_mim_m3_1
     - 16 x 16 um, one a side
     - 0.5 pF
     -
     -
     -
   * - cc
     - cap_mim_m3_1
     - 40 x 40 um, 8 a side
     - 25.8 pF
     -
     -
     -
   * - rz
     - res_high_po
     - 5.73 x 1.5 um, 2 in parallel a side
     - 79 ohm
     -
     -
     -
   * - replica
     - pfet_g5v0d10v5
     - 1.5/0.5 um, 2 fingers
     - 7.1 uA
     - 1.085
     - 1.085
     - 0.205
   * - rrep
     - res_high_po
     - 0.35 x 49.3 um, 2 in series
     - 100 kohm
     -
     -
     -
   * - clamp_p, clamp_n
     - pfet_g5v0d10v5
     - 10/0.5 um, 120 fingers each
     - 3.2 nA
     - 0.391
     - 1.106
     - 0.041

The pair has a gm of 24 mS a side. The tail carries 2.81 mA instead of
3 mA, because the feed gives 99 uA and the tail sits at 0.30 V against
0.93 V on its diode. The least margin of a device that must be saturated
is the A1 tail's at every corner (0.17 V at tt).

Benches
-------

The decks are ``a1_stage_loop.sp``, ``a1_stage_swing.sp``,
``a1_stage_clamp.sp`` and ``a1_stage_step.sp`` beside the generator. The
generator writes the cell and the feedback network (``pa_feedback``, from
its own generator) into ``build/a1_stage/`` and puts the corner header in
front of each deck, as ``signoff`` writes it (the combined library's
parameter, model, corner and res/cap files). Every ideal element sits in a
bench.

* ``vcm`` is an ideal 1.1 V source at every corner, and the A1 inputs sit at
  an ideal 1.2 V.
* A0 is a stand-in in the loop bench: a transconductance of 0.15 S a side,
  20 kohm and 8 pF on each output, and 0.1 S for the common mode only (the
  common-mode load of A0). The 0.15 S is our estimate for 12000 um at 4 mA
  a side, from the 84 mS of one 3000 um inverter at 2.5 mA (A0 input array
  bench), and the rest are guesses until A0 is drawn.
* The feedback network is R and C on each output, both sides alike: Rf1
  (500 ohm) to a node held at ``vcm`` through Cd + Cin (355 pF), and 17 pF
  to ground for Cf2 in series with Cg. The shaper input is left out.
* The swing bench puts 500 ohm from each output to ``vcm``, which is Cd seen
  as a short at the signal frequencies, and sweeps the input difference.
* The clamp and step benches drive the outputs with the real ``pa_feedback``
  cell (trim code 5) and 330 pF on ``in``, without the input clamp, so
  ``in`` follows ``fb_n`` at DC.

The open loop is read from the stand-in's input to the A1 outputs, and the
figures with the reference feedback take the loop gain as that gain times
1/9. "A1 alone" is the ratio of A1's output to its input voltage, which
does not depend on how the input is driven. The common-mode loop is opened at
the sense pins with 1 GH and 1 F, and its return ratio is read there.

Figures
-------

All figures below and in the sections above, except the Rz table, come from
one run of ``python3 doc/studies/a1_stage.py`` at the repository root
(working tree of 2026-12-22 on commit 408db41, 10 s with two ngspice
processes). Its output is ``build/a1_stage/report.txt``.

========================================  =========  =========  =========
Figure                                    tt         ss_hot     ff_cold
========================================  =========  =========  =========
``vdd3`` current                          2.956 mA   2.677 mA   3.262 mA
``vdd3`` power                            9.75 mW    8.39 mW    11.30 mW
``vdd`` current (bias and clamp replica)  0.117 mA   0.104 mA   0.130 mA
output common mode (``vcm`` = 1.1 V)      1.1056 V   1.1061 V   1.1060 V
A1 tail node                              0.301 V    0.314 V    0.317 V
least vds - vdsat (A1 tail)               0.171 V    0.167 V    0.195 V
lowest input common mode, tail 0.1 V      1.108 V    1.113 V    1.080 V
A1 alone, differential gain               25.8       24.9       25.3
A1 alone, unity-gain frequency            83 MHz     58 MHz     107 MHz
A1 alone, margin in unity feedback        99.6 deg   99.7 deg   97.6 deg
stand-in and A1, DC gain                  97.8 dB    97.4 dB    97.6 dB
stand-in and A1, unity feedback           469 MHz,   390 MHz,   515 MHz,
                                          16.1 deg   13.8 deg   17.6 deg
stand-in and A1, feedback 1/9             88 MHz,    75 MHz,    98 MHz,
                                          75.2 deg   72.3 deg   73.8 deg
common-mode loop                          20 MHz,    15 MHz,    24 MHz,
                                          74.3 deg   82.2 deg   67.6 deg
linear output swing, differential         +-0.487 V  +-0.403 V  +-0.545 V
clamp leakage at ``vcm``, per side        3.2 nA     116 nA     0.17 nA
``n_vclamp``                              0.714 V    0.667 V    0.800 V
========================================  =========  =========  =========

The linear swing is the range over which the slope of the DC transfer stays
at 90 % of its value at the centre. The HG full scale is 80 uA through Rt,
which is 72 mV differential at the PA output at tt and about 85 mV at
ss_hot (remlay architecture, Budgets), so the ``+-0.6 V`` of the HG output
is the shaper's and not A1's. A1 has about five times the range it needs.
The 10x HG case (0.8 mA, 0.72 V at tt) lies beyond the linear range.

Output limit and thin oxide
---------------------------

The clamp bench sweeps the input difference from -0.6 to +0.6 V with
``vdd`` up, which drives each output into its clamp. It reads the outputs,
``in`` and ``vn`` (the A0 gates) and every trim switch of ``pa_feedback``
(drain to source and drain to gate). It then takes ``vdd``, ``iref``,
``vcm``, the A0 outputs and the trim bits to 0 and sweeps ``vdd3`` from 0 to
3.5 V. The step bench drives the input difference from 0 to +0.6 V and then
to -0.6 V in 1 ns, for 1.5 us.

==============================================  =======  =======  =======
Largest voltage                                 tt       ss_hot   ff_cold
==============================================  =======  =======  =======
output, ``vdd`` up, DC                          1.800 V  1.718 V  1.866 V
output, step                                    1.804 V  1.722 V  1.870 V
``in``, step                                    1.779 V  1.682 V  1.856 V
``vn``, step                                    1.201 V  1.189 V  1.210 V
``in``, ``vn`` and the trim switches, DC        1.800 V  1.718 V  1.890 V
output and ``in``, ``vdd`` off, ``vdd3`` swept  0.407 V  0.238 V  0.446 V
==============================================  =======  =======  =======

With ``vdd`` up the outputs stop at ``vdd`` within 10 mV, and the largest
voltage on a thin device is the switches' own gate drive (``vdd``), which is
under the 1.95 V of the thin_oxide_voltage row at every corner. With
``vdd`` off nothing in A1 is biased, because ``iref`` and its feed are on
``vdd``. The clamp gates then fall to vss, so a clamp conducts once its
output passes about one threshold (0.95 V at tt), and the outputs stayed at
0.24 to 0.45 V up to ``vdd3`` = 3.5 V.

Open problems
-------------

* A0 must hold its output common mode at 1.2 V (at least 1.11 V). The A0
  common-mode reference is not designed, and with 1.2 V the A0 pfet and
  its cascode share 0.51 V at 1.71 V.
* The stand-in and A1 have 14 to 18 degrees in unity feedback, so the pair
  is stable only with the loop's own feedback factor, 1/9 on the reference
  side. That matches the plan's loop model, but the margin with the real A0,
  Cd, the cable cases and the snubber comes from the loop bench, not from
  here.
* The common-mode loop crosses at 15 to 24 MHz, below the preamplifier's
  30 to 60 MHz. Whether the core's closed-loop common-mode gain stays below
  0.2 up to 10 MHz needs a run of the whole preamplifier, and a faster loop
  costs common-mode tail current.
* The clamp leaks 116 nA per side at ss_hot at 1.1 V, and more at the
  ff_cold ``vcm`` of 1.25 V, which was not run. Each clamp's n well sits on
  its output and adds junction capacitance there, which is not in the
  schematic.
* ``vdd3`` at 3.465 V costs 11.3 mW at ff_cold, the full budget share of
  A1. The tail follows ``iref``, so a lower A1 current or a reference that
  does not follow ``iref`` is what would relieve the ff_cold power.
* Not run: mismatch, noise, the crossings, ``vdd3`` off with ``vdd`` up, a
  power-up in either order as a transient, the shaper's input as a load, the
  input clamp in the clamp bench, and any layout or extraction.
