PA feedback network
===================

The preamplifier's input resistance is set by passive parts only. Rf1 returns
``fb_n`` to the input, and a capacitive divider returns ``fb_p`` to the
reference input ``vn``: Cf2 from ``fb_p`` to ``vn`` and Cg from ``vn`` to vss.
With k = Cg/Cf2, counting the A0 input capacitance on ``vn`` as part of Cg, the
input resistance is Rin = Rf1/(2 + k). The cell ``pa_feedback`` holds Rf1, Cf2,
Cg with its four trim segments and their switches, and Rbias, which gives
``vn`` its DC level from ``vcm``.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Use
   * - ``fb_p``, ``fb_n``
     - feedback inputs, driven by the preamplifier outputs
   * - ``in``
     - detector input, the far end of Rf1
   * - ``vn``
     - reference input of A0, the top plates of Cf2 and Cg
   * - ``vcm``
     - DC level of ``vn`` through Rbias
   * - ``rtrim0`` to ``rtrim3``
     - trim code, static logic levels, bit 0 first
   * - ``vss``
     - ground, the bottom plates of Cg and the substrate

Rf1
---

This departs from the plan. The architecture (section Preamplifier) makes
Rf1 a ``res_high_po`` array. Here Rf1 is ``res_high_po`` in series with
``res_xhigh_po``, still 500 ohm at tt and 27 C and still between ``fb_n``
and ``in``. By the kit's coefficients the ``res_xhigh_po`` part, with its
negative temperature coefficient, cancels the drift of the ``res_high_po``
part, so that the code found at 27 C still holds Rin at 0 and 85 C. ngspice
drops the ``res_xhigh_po`` body's coefficient, so the benches see a smaller
gain than that (section Rf1 in the simulation).

.. list-table::
   :header-rows: 1

   * - Part
     - Units
     - At tt, 27 C
   * - ``res_xhigh_po``, next to ``fb_n``
     - eight units of 5.73 um by 1.0 um in parallel
     - 48.1 ohm
   * - ``res_high_po``
     - four units of 2.85 um by 12.925 um in parallel
     - 403.8 ohm
   * - ``res_xhigh_po``, next to ``in``
     - eight units of 5.73 um by 1.0 um in parallel
     - 48.1 ohm

The two ``res_xhigh_po`` halves are one cell, placed left and right of the
``res_high_po`` array in one row, so the centroid of the 16 ``res_xhigh_po``
units lies on the centre line of the ``res_high_po`` units. A
``ResistorArray`` holds one device only, so this is as close as the two
parts can be interleaved. Their centres lie 6.9 um apart vertically,
because the arrays differ in height and share their bottom edge. Each half
puts its eight units on two rows of four between dummies. The thermal noise
of Rf1 is 4kT/R and depends on its value alone, so the noise budget's line
for Rf1 does not change.

Sizing the parts
~~~~~~~~~~~~~~~~

The kit's combined library gives the ``res_high_po`` body tc1 = 0.514e-3/K
and tc2 = 1.22e-6/K2 from 30 C, and its head none. The ``res_xhigh_po`` body
has tc1 = -1.47e-3 - 5e-7 rsheet, which is -2.47e-3/K at tt (-2.62e-3 at
res high, -2.32e-3 at res low), and tc2 = 2.7e-6/K2 from 25 C. Its heads
have tc1 = -4.3e-4/K and tc2 = -1.3e-5/K2 from 25 C. The first-order slope
of Rf1 at 27 C and tt is then

* ``res_high_po`` body, 375.1 ohm at 0.508e-3/K: +0.190 ohm/K,
* ``res_xhigh_po`` bodies, 82.9 ohm at -2.459e-3/K: -0.204 ohm/K,
* ``res_xhigh_po`` heads, 13.3 ohm at -4.8e-4/K: -0.006 ohm/K,

so -0.020 ohm/K, or -40 ppm/K, against +478 ppm/K for the earlier Rf1 of
four ``res_high_po`` units of 2.85 um by 16.3 um. The tc2 terms add a little
bow, which the choice of 1.0 um for the ``res_xhigh_po`` units shares out
between the hot and cold ends. With the kit's coefficients the new Rf1 moves
by at most 0.27 % between 27 C and either 0 or 85 C at any of the five passive
corners below, against 3.16 % for the earlier one. The ``res_xhigh_po`` part is
19 % of Rf1, a little more than the 17 % that the body tc1 alone would
need, because its heads (14 % of it) have a small tc. The length of the
``res_high_po`` units then sets 500 ohm at tt.

Both devices move alike with the resistor corner (``res_high_po`` +13.8/-14.8 %,
``res_xhigh_po`` +/-15 % in sheet resistance, heads +/-12.5 %), so Rf1 at
27 C spreads by +13.57/-14.35 % at ss_hot and ff_cold, against
+13.33/-14.31 % before. That moves the 50 ohm position of the trim by
0.07 codes at ss_hot and by less at ff_cold, and the same codes are found
(section Trim).

Rf1 in the simulation
~~~~~~~~~~~~~~~~~~~~~

ngspice applies no model tc1 or tc2 to a resistor whose value is an
expression of voltages, and the kit writes the ``res_xhigh_po`` body that
way (primitives, section ResistorArray). In every simulation of this project
the ``res_xhigh_po`` body therefore stays flat over temperature, and only its
heads move. The simulated Rf1 still drifts by about +2.3 % from 27 to 85 C
and by -0.95 % from 27 to 0 C, while with the kit's coefficients it drifts by -0.06
and +0.11 % at ss_hot and ff_cold. The sign-off benches see the first figure
and silicon that follows the kit's data would show the second. The kit's
issue tracker holds the fault as "ngspice does not apply tc1, tc2 to
resistors with equation for r" (google/skywater-pdk issue 169, open).

The study deck ``doc/studies/rf1_drift.sp`` holds the earlier and the new
Rf1 as the kit's subcircuits, with both ends at 1.1 V and the substrate at
0 V as in the feedback bench, and ``python3 doc/studies/rf1_drift.py`` runs
it at the five passive corners and at 0, 27 and 85 C (commit 4a1b4c6,
0.27 s of CPU for all five). Its hand formulas follow the combined library
term by term. With the body held flat they equal every ngspice figure of the new Rf1 to
better than 0.001 %, which confirms that the body's tc is the only
difference.

.. list-table:: Change of Rf1 from 27 C, in %
   :header-rows: 1

   * - Passive corner, temperature
     - Earlier Rf1
     - New Rf1 in ngspice
     - New Rf1, kit's coefficients
   * - tt, 0 C
     - -1.21
     - -0.95
     - +0.18
   * - tt, 85 C
     - +3.16
     - +2.33
     - +0.11
   * - ss, res high, 0 C
     - -1.21
     - -0.95
     - +0.27
   * - ss, res high, 85 C
     - +3.16
     - +2.32
     - -0.06
   * - ff, res low, 0 C
     - -1.21
     - -0.95
     - +0.11
   * - ff, res low, 85 C
     - +3.16
     - +2.32
     - +0.27
   * - ss, res low, 85 C
     - +3.16
     - +2.31
     - +0.25
   * - ff, res high, 0 C
     - -1.21
     - -0.95
     - +0.26

We sized Rf1 to the kit's coefficients, because they describe the device.
Two other splits were worked out with the study's hand formulas and not
built. They show that no mix of the two devices holds Rin over the whole Cin
range in both readings. Between the ends of the Cin range the code found
leaves Rin at 27 C anywhere from 49.33 to 50.68 ohm at ss_hot and from 49.19
to 50.77 ohm at ff_cold (the sweep in section Temperature drift), so the row
allows a drift of -1.7 to +1.6 % at ss_hot and 85 C and of -1.4 to +1.4 % at
ff_cold and 0 C.

.. list-table:: Splits of Rf1, change from 27 C to 85 C at ss_hot, in %
   :header-rows: 1

   * - Split
     - ``res_xhigh_po`` share
     - In ngspice
     - Kit's coefficients
   * - chosen: 16 units of 5.73 x 1.0 um in two halves
     - 19 %
     - +2.32
     - -0.06
   * - two units of 5.73 x 0.8 um in parallel, 10.825 um ``res_high_po``
     - 31 %
     - +1.73
     - -2.02
   * - one unit of 5.73 x 0.8 um, 5.33 um ``res_high_po``
     - 63 %
     - +0.31
     - -7.17

The last split would meet the rows in ngspice by its heads alone, and by the
kit's coefficients it would leave Rin below 47.1 ohm at ss_hot. The middle
one misses in both readings.

Sizing
------

Every capacitor is made of one MIM unit of 40 um by 40 um, which is 3.22 pF
at tt (2.00 fF/um2 over the unit grown by 75 nm per edge, as the simulation
library models it). The top plates of all units go to ``vn``, so the bottom plates, with
their larger parasitic to the substrate, sit on the driven or grounded side.

.. list-table::
   :header-rows: 1

   * - Part
     - Units
     - Value at tt
     - Bottom plate
   * - Cf2
     - 6
     - 19.4 pF
     - ``fb_p``
   * - Cg, fixed part
     - 25
     - 80.6 pF
     - vss
   * - trim segments 0 to 3
     - 2, 4, 8, 16
     - 6.5 to 51.6 pF
     - their switch drains
   * - Rf1
     - res_xhigh_po, res_high_po and res_xhigh_po in series (section Rf1)
     - 500 ohm
     - (``fb_n`` to ``in``)
   * - Rbias
     - 22 res_high_po units of 0.35 um by 45 um in series
     - 1.01 Mohm
     - (``vcm`` to ``vn``)

The A0 input capacitance on ``vn`` (16.9 to 21.8 pF, section A0 on ``vn``)
counts as part of Cg. With Cg at 81 pF plus the switched-in segments, it is
about 9 to 21 % of Cg.

One trim step adds two units to Cg, so k moves by 2/6 = 1/3 per code and
1/Rin moves by about 3.3 % of its nominal value. The plan's range of -20 to
+17.5 % in 2.5 % steps does not reach Rf1 at ss_hot, which is 568 ohm there
at 27 C (13.6 % high, the high resistor corner). The A0 capacitance also
moves k the wrong way at both extreme corners, because the MIM corners scale
Cf2 and Cg but not the transistors. The wider step keeps two codes of margin
at both ends, at the cost of a 1.7 % quantisation error instead of 1.25 %.

Each switch is an ``nfet_01v8`` of 20 um fingers at L = 0.15 um, one finger
per two units. Every segment then sees the same on-resistance time constant,
and the junction capacitance of an open switch scales with the
segment, which keeps 1/Rin linear in the code. An open segment would float,
so a 1 Mohm resistor from each switch drain to vss holds it at 0 V. Above a
few kHz that resistor is in series with the segment and loads ``vn`` with
about 1 uS, no more than Rbias does.

Rbias with the 125 to 225 pF on ``vn`` puts the corner near 1 kHz, well below
the 0.1 MHz where the input resistance is specified.

A0 on ``vn``
------------

The A0 sizing study (section Choice) chose input devices of 9000 um at
L = 0.15 um. Their input capacitance is 17.5 pF at tt and 16.9 pF at ss_hot
in that study (run R1). The study did not run ff_cold, so we ran its deck for
the chosen size at the three corners with its own ``run()``. That gave 17.47,
16.92 and 17.95 pF at tt, ss_hot and ff_cold, which reproduces the study's
two figures.

The wiring that the extraction will add on the input net is estimated from
the present array. In ``pa_input_array`` (3000 um per device, 160 fingers of
18.75 um in four rows) the extracted ``vn`` net carries 1.26 pF to its
neighbours (0.38 pF to ``in``, 0.48 pF to the drains, 0.40 pF to the
supplies, tail and ``vbn``). The chosen size has 480 fingers in the same four
rows, so the rows are three times longer and we take three times the wiring,
3.8 pF. Every neighbour is counted as a ground, which is high for ``in``,
since the loop holds it at ``vn``.

The feedback rows therefore run at the two ends of 16.9 pF (ss_hot, no
wiring) and 21.8 pF (ff_cold plus the wiring) at every corner. The study
notes that the loaded Cin is somewhat lower, because the tail follows the
input. That is covered by the margin below, about 5 pF at the low end.

.. list-table:: Runs of this section
   :header-rows: 1

   * - Figure
     - Command, on commit 280f89e
   * - Cin at the three corners
     - ``python3 -c "import sys; sys.path[:0] = ['doc/studies', '.']; import a0_sizing as s;
       from pathlib import Path; [print(n, s.run(c, [s.Case(s.Size(9000, 4.0, 0.15), c.bias)],
       Path('build/a0_cin') / n)[0][0].cin_pf) for n, c in s.locked_corners().items()]"``,
       3.3 to 3.8 s of ngspice CPU per corner
   * - wiring of ``vn``
     - ``signoff extract signoff/channel_hg50.toml pa_input_array``, then the sum of
       every capacitor on ``vn`` in ``build/extracted/pa_input_array.spice``

Trim
----

The channel is trimmed once, at room temperature, and then runs anywhere
from 0 to 85 C, and the bench ``feedback`` follows that. It drives ``fb_p`` and ``fb_n`` from ideal
sources at 1 MHz with ``in`` held, and puts ``cin`` on ``vn`` for A0. It reads
k from v(fb_p)/v(vn) and Rf1 from the current into ``in``, so Rin =
Rf1/(2 + k). The run goes in three steps.

1. Every code is run at 27 C with the trim bits at 1.8 V, keeping the
   corner's process, resistor and capacitor corners and the run's mismatch
   sample. The code nearest 50 ohm is kept (``rtrim_code``), and its margin
   to either end is counted.
2. The temperature and the logic level go back to the corner's, and every
   code is run again for the linearity of 1/Rin.
3. The code from step 1 is held, and ``rin_trimmed_ohm`` and ``rf1_ohm`` are
   read at the corner.

ngspice changes the circuit temperature inside one ``.control`` run with
``option temp = 27``, and every following analysis evaluates the devices at
it. The corner's own value comes from the ``.temp`` line that signoff writes,
read as ``$temp`` before the change. A run without that line stops before
any figure. The log shows 16 analyses at 27 C and 18 at 85 C in an ss_hot
run. The change is also seen in Rf1. The study's hand formulas, with the
``res_xhigh_po`` body flat as ngspice has it, give 567.83 and 581.03 ohm at
ss for 27 and 85 C and 428.23 and 424.16 ohm at ff for 27 and 0 C, and the
bench reads 567.83, 581.03, 428.23 and 424.16 ohm (section Hand checks). As a
second check on the earlier Rf1 (commit bd85f50), the deck of the ss_hot run
at 21.8 pF was run again with its ``.temp`` line set to 27 (``ngspice -b
run.sp`` in a copy of that run's folder). Its figures at the corner, 566.61
ohm for Rf1 and 49.98 ohm at code 12, equal the search figures of the 85 C
run to the last printed digit, although its trim bits stay at the corner's
1.71 V.

The figures below are from ``signoff sim signoff/channel_hg50.toml feedback
--at cin=16.9p,21.8p -j 2`` on the extracted cell (capacitance only), commit
dd2d9c6. Each run takes 1.3 to 2.6 s of ngspice CPU (user and system),
against 0.9 to 1.6 s for the earlier Rf1 at commit 08acba4, measured back to
back with ``/usr/bin/time ngspice -b run.sp`` in a copy of each run's folder.
The 16 ``res_xhigh_po`` units are behavioural resistors, which cost more than
the plain ones.

.. list-table:: Rin in ohm at 27 C against the code, code found in bold
   :header-rows: 1

   * - Code
     - tt, 16.9 pF
     - tt, 21.8 pF
     - ss_hot, 16.9 pF
     - ss_hot, 21.8 pF
     - ff_cold, 16.9 pF
     - ff_cold, 21.8 pF
   * - 0
     - 68.00
     - 65.83
     - 78.50
     - 76.22
     - 57.13
     - 55.13
   * - 1
     - 65.25
     - 63.26
     - 75.27
     - 73.17
     - 54.89
     - 53.04
   * - 2
     - 62.52
     - 60.69
     - 72.07
     - 70.14
     - 52.63
     - 50.93
   * - 3
     - 60.26
     - 58.55
     - 69.40
     - 67.60
     - **50.77**
     - **49.19**
   * - 4
     - 57.82
     - 56.25
     - 66.57
     - 64.92
     - 48.75
     - 47.29
   * - 5
     - 55.83
     - 54.36
     - 64.23
     - 62.69
     - 47.11
     - 45.74
   * - 6
     - 53.87
     - 52.50
     - 61.93
     - 60.50
     - 45.48
     - 44.20
   * - 7
     - 52.18
     - **50.89**
     - 59.95
     - 58.61
     - 44.08
     - 42.88
   * - 8
     - **50.28**
     - 49.08
     - 57.76
     - 56.51
     - 42.49
     - 41.37
   * - 9
     - 48.76
     - 47.64
     - 55.99
     - 54.81
     - 41.24
     - 40.18
   * - 10
     - 47.22
     - 46.16
     - 54.19
     - 53.09
     - 39.95
     - 38.96
   * - 11
     - 45.91
     - 44.91
     - 52.67
     - 51.63
     - 38.87
     - 37.93
   * - 12
     - 44.53
     - 43.59
     - 51.07
     - **50.09**
     - 37.71
     - 36.83
   * - 13
     - 43.34
     - 42.45
     - **49.68**
     - 48.75
     - 36.72
     - 35.88
   * - 14
     - 42.14
     - 41.30
     - 48.29
     - 47.41
     - 35.72
     - 34.92
   * - 15
     - 41.10
     - 40.30
     - 47.08
     - 46.24
     - 34.85
     - 34.10

.. list-table:: The code held at the corner (same run)
   :header-rows: 1

   * - Corner, Cin
     - Code
     - Margin (codes)
     - Rf1 at 27 C (ohm)
     - Rf1 at the corner (ohm)
     - Rin at the corner (ohm)
     - 1/Rin linearity (LSB)
   * - tt, 16.9 pF
     - 8
     - 7
     - 499.98
     - 499.98
     - 50.28
     - 0.086
   * - tt, 21.8 pF
     - 7
     - 7
     - 499.98
     - 499.98
     - 50.89
     - 0.086
   * - ss_hot, 16.9 pF
     - 13
     - 2
     - 567.83
     - 581.03
     - 50.83
     - 0.078
   * - ss_hot, 21.8 pF
     - 12
     - 3
     - 567.83
     - 581.03
     - 51.25
     - 0.078
   * - ff_cold, 16.9 pF
     - 3
     - 3
     - 428.23
     - 424.16
     - 50.29
     - 0.095
   * - ff_cold, 21.8 pF
     - 3
     - 3
     - 428.23
     - 424.16
     - 48.72
     - 0.095

Every row of the feedback bench is met at both ends of the Cin range. The
highest Rin is 51.25 ohm at ss_hot with 21.8 pF, against 51.56 ohm with the
earlier Rf1 (the same command on commit 08acba4), and the lowest is
48.72 ohm at ff_cold with 21.8 pF.

Because Rin falls as Cin grows, the code found can only step down from the
low end of the range to the high end, so the two ends bound the margin for
every Cin between them. Interpolating 1/Rin between codes, 50 ohm falls at
code 12.76 at ss_hot with 16.9 pF and at code 2.53 at ff_cold with 21.8 pF.
The nearest code leaves two codes at each end for every position from 1.5 to
13.5, so 0.74 codes are left at the ss_hot end and 1.03 at the ff_cold end.
One code moves with 7 pF of Cin at ss_hot and 6 pF at ff_cold, so the range
could grow by about 5 pF at the ss_hot end and 6 pF at the other.

Cg keeps its 25 fixed units and its step of two units. Before the search
moved to 27 C the bench searched at the corner's own temperature, and ss_hot
needed code 14 with one code of margin at 19 pF (``signoff sim
signoff/channel_hg50.toml feedback --schematic --corner ss_hot --at cin=19p
-j 1`` on commit 280f89e). At 27 C Rf1 is lower than at 85 C, so ss_hot
needs about one code less, which puts the range nearly in the middle of the
trim. One unit more or less in the fixed part moves every position by half a
code and would leave 0.24 or 0.53 codes at one end instead of 0.74. A larger
step would widen the margin but make the quantisation coarser, and at
ff_cold, where k is lowest, one code is already 3.9 % of Rin.

1/Rin stays within 0.10 LSB of the straight line through codes 0 and 15 at
every corner, so the rtrim search can interpolate between the end codes. On
the schematic every step is equal to within 0.006 LSB, and the rest comes
from the layout's parasitics.

Temperature drift
-----------------

The search holds Rin at 27 C within half a step of 50 ohm, and Rin then
follows Rf1 to the corner's temperature. With the earlier Rf1, which was
3.2 % higher at 85 C, the held code gave 51.14 ohm at ss_hot with 16.9 pF and
51.56 ohm with 21.8 pF, over the own row's 51.5 ohm. The new Rf1 drifts by
+2.32 % in ngspice, and the same ends read 50.83 and 51.25 ohm.

A sweep of Cin from 16.9 to 21.8 pF in 0.1 pF steps at ss_hot and ff_cold
finds the worst Rin where the code found changes (``signoff sim
signoff/channel_hg50.toml feedback --corner ss_hot,ff_cold --at
cin=16.9p,17.0p,...,21.8p -j 2``, 100 runs, 72 s at two jobs and 136 s of
CPU, commit dd2d9c6 for the new Rf1 and 08acba4 for the earlier one).

.. list-table:: Rin over the 0.1 pF sweep of Cin, in ohm
   :header-rows: 1

   * - Corner
     - Earlier Rf1
     - New Rf1 in ngspice
     - New Rf1, kit's coefficients
   * - ss_hot, highest
     - 52.28 at 18.3 pF, 36 of 50 over 51.5
     - 51.86 at 18.8 pF, 18 of 50 over 51.5
     - 50.65 at 18.8 pF
   * - ff_cold, range
     - 48.62 to 50.18
     - 48.72 to 50.29
     - 49.24 to 50.83

The last column scales each simulated Rin by the ratio of Rf1's drift with
the kit's coefficients to its drift in ngspice (0.97667 at ss_hot, 85 C and
1.01068 at ff_cold, 0 C, from the study's hand formulas). It takes the code
found to be the same, since Rf1 at 27 C differs by 0.08 % between the two
readings. It is an estimate and was not simulated.

In the simulation, then, the own row is met at both ends of the Cin range
and still missed between them at ss_hot, because the ``res_xhigh_po`` body
does not drift there. With the kit's coefficients every Cin of the range
holds Rin between 49.2 and 50.9 ohm at ss_hot and ff_cold. The row itself is
judged at the two ends, as specified, and no limit was changed.

Crossings
~~~~~~~~~

The crossings of the operating range (``signoff sim signoff/crossings.toml
feedback --corner ss_cold,ff_hot,ss_passives_low,ff_passives_high --at
cin=16.9p,21.8p -j 2``, 9.5 s at two jobs and 13.7 s of CPU for the eight
runs, commit dd2d9c6, and the same on commit 08acba4 for the earlier Rf1) are
outside CI. The hot crossings carry the low passives, so their code found sits
at the ff_cold end of the trim, where a step is widest, and their drift in
ngspice lifts Rin over 51.5 ohm at three of the four hot points.

.. list-table:: The code held at the crossings
   :header-rows: 1

   * - Crossing, Cin
     - Code
     - Margin (codes)
     - Rin, earlier Rf1 (ohm)
     - Rin, new Rf1 in ngspice (ohm)
     - Rin, new Rf1, kit's coefficients (ohm)
     - 1/Rin linearity (LSB)
   * - ss_cold, 16.9 pF
     - 13
     - 2
     - 48.97
     - 49.21
     - 49.81
     - 0.078
   * - ss_cold, 21.8 pF
     - 12
     - 3
     - 49.38
     - 49.61
     - 50.22
     - 0.078
   * - ff_hot, 16.9 pF
     - 3
     - 3
     - 52.40
     - 51.95
     - 50.91
     - 0.095
   * - ff_hot, 21.8 pF
     - 3
     - 3
     - 50.76
     - 50.33
     - 49.32
     - 0.096
   * - ss_passives_low, 16.9 pF
     - 3
     - 3
     - 51.98
     - 51.61
     - 50.57
     - 0.096
   * - ss_passives_low, 21.8 pF
     - 2
     - 2
     - 52.14
     - 51.77
     - 50.72
     - 0.096
   * - ff_passives_high, 16.9 pF
     - 13
     - 2
     - 49.35
     - 49.51
     - 50.12
     - 0.077
   * - ff_passives_high, 21.8 pF
     - 12
     - 3
     - 49.76
     - 49.92
     - 50.53
     - 0.077

The last Rin column is scaled as in the sweep above (0.97993 and 0.97981 at
ff and ss with the low passives at 85 C, 1.01227 and 1.01219 at ss and ff
with the high passives at 0 C). The margin and the linearity rows hold at
every crossing.

Hand checks
-----------

Rf1 at tt and 27 C. One ``res_high_po`` unit is a head of
345.83/(2.849 + 0.156) = 115.1 ohm and a body of 325 x (12.925 + 0.247)/2.849
= 1502.6 ohm at 30 C, 1500.3 ohm at 27 C, so 1615.4 ohm, and four in parallel
make 403.8 ohm. One ``res_xhigh_po`` unit is two heads of 188.2/(5.674 + 1.41)
= 26.57 ohm and a body of 2000 x 0.9408/5.674 = 331.6 ohm at 25 C (331.4 ohm
with the substrate term at 1.1 V), so eight in parallel make 48.06 ohm with
the body flat and 47.86 ohm with its tc at 27 C. Rf1 is then 499.98 ohm as
ngspice has it and 499.57 ohm with the kit's coefficients, and the bench
reads 499.975 ohm.

Rf1 at 0, 27 and 85 C. The study's hand formulas give these values in ohm
with the body flat (the kit's coefficients in parentheses), against the
bench's ``rf1_search_ohm`` and ``rf1_ohm`` on commit dd2d9c6.

.. list-table::
   :header-rows: 1

   * - Corner, temperature
     - By hand
     - Bench
   * - tt, 27 C
     - 499.98 (499.57)
     - 499.975
   * - ss_hot, 27 C
     - 567.83 (567.33)
     - 567.832
   * - ss_hot, 85 C
     - 581.03 (566.98)
     - 581.029
   * - ff_cold, 27 C
     - 428.23 (427.90)
     - 428.227
   * - ff_cold, 0 C
     - 424.16 (428.36)
     - 424.157

Every bench value lies within 0.01 % of the hand value with the body flat,
and the hot value lies 2.4 % above the hand value with the kit's
coefficients. The study's test (``tests/test_rf1_drift_study.py``) also
holds the hand formulas to the bench's figures of the earlier Rf1 within
0.02 %.

k and Rin at tt, on the schematic with 16.9 pF on ``vn`` (``signoff sim
signoff/channel_hg50.toml feedback --schematic --corner tt --at
cin=16.9p,21.8p -j 2``, commit dd2d9c6). At code 0, k is (25 x 3.224 +
16.9)/(6 x 3.224) = 5.040 by hand and 5.052 in the bench (0.2 %). At code 9,
which switches in 2 + 16 units, k is (43 x 3.224 + 16.9)/(6 x 3.224) = 8.040
and Rin = 499.98/10.040 = 49.80 ohm by hand, against 49.77 ohm in the bench
(0.06 %). The extracted cell reads k = 5.353 at code 0 and finds code 8,
because the wiring of ``vn`` and its shields add about 6 pF from ``vn`` to
vss. That is part of Cg like the A0 capacitance, and the fixed part of Cg was
sized with it in place.
