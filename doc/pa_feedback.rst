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
     - four res_high_po units of 2.85 um by 16.3 um in parallel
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
+17.5 % in 2.5 % steps does not reach Rf1 at ss_hot, which is 567 ohm there
at 27 C (13.3 % high, the high resistor corner). The A0 capacitance also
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
input. That is covered by the margin below, about 6 pF at the low end.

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
run. The change is also seen in Rf1 by hand. Its body (93 % of Rf1) has
tc1 = 0.514e-3/K and tc2 = 1.22e-6/K2 from 30 C, and its heads have none, so
Rf1 should rise by a factor 1.0312 from 27 to 85 C and fall by 0.9881 from
27 to 0 C. The bench reads 566.61 and 584.53 ohm at ss (1.0316) and 428.41
and 423.25 ohm at ff (0.9880). As a second check, the deck of the ss_hot run
at 21.8 pF was run again with its ``.temp`` line set to 27 (``ngspice -b
run.sp`` in a copy of that run's folder, with its ``.spiceinit``). Its
figures at the corner, 566.61 ohm for Rf1 and 49.98 ohm at code 12, equal
the search figures of the 85 C run to the last printed digit, although its
trim bits stay at the corner's 1.71 V.

The figures below are from ``signoff sim signoff/channel_hg50.toml feedback
--at cin=16.9p,21.8p -j 2`` on the extracted cell (capacitance only), commit
bd85f50, and the same again at commit 9bebda8. Each run takes 0.5 to 0.6 s of ngspice CPU, against 0.4 s for the
bench before the search moved to 27 C (each deck run again with ``/usr/bin/time
ngspice -b run.sp`` in a copy of its folder).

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
     - 67.99
     - 65.83
     - 78.34
     - 76.05
     - 57.16
     - 55.16
   * - 1
     - 65.25
     - 63.25
     - 75.11
     - 73.01
     - 54.91
     - 53.06
   * - 2
     - 62.52
     - 60.68
     - 71.92
     - 69.99
     - 52.65
     - 50.95
   * - 3
     - 60.25
     - 58.54
     - 69.25
     - 67.46
     - **50.79**
     - **49.21**
   * - 4
     - 57.82
     - 56.25
     - 66.43
     - 64.78
     - 48.77
     - 47.31
   * - 5
     - 55.83
     - 54.36
     - 64.09
     - 62.56
     - 47.13
     - 45.76
   * - 6
     - 53.86
     - 52.49
     - 61.80
     - 60.37
     - 45.50
     - 44.22
   * - 7
     - 52.17
     - **50.89**
     - 59.82
     - 58.48
     - 44.10
     - 42.90
   * - 8
     - **50.28**
     - 49.08
     - 57.63
     - 56.39
     - 42.51
     - 41.39
   * - 9
     - 48.76
     - 47.64
     - 55.87
     - 54.70
     - 41.25
     - 40.20
   * - 10
     - 47.22
     - 46.16
     - 54.08
     - 52.98
     - 39.96
     - 38.98
   * - 11
     - 45.91
     - 44.91
     - 52.56
     - 51.52
     - 38.88
     - 37.95
   * - 12
     - 44.53
     - 43.59
     - 50.96
     - **49.98**
     - 37.72
     - 36.84
   * - 13
     - 43.34
     - 42.45
     - **49.57**
     - 48.65
     - 36.73
     - 35.90
   * - 14
     - 42.14
     - 41.30
     - 48.19
     - 47.31
     - 35.73
     - 34.94
   * - 15
     - 41.10
     - 40.30
     - 46.97
     - 46.14
     - 34.87
     - 34.11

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
     - 499.95
     - 499.95
     - 50.28
     - 0.086
   * - tt, 21.8 pF
     - 7
     - 7
     - 499.95
     - 499.95
     - 50.89
     - 0.086
   * - ss_hot, 16.9 pF
     - 13
     - 2
     - 566.61
     - 584.53
     - 51.14
     - 0.078
   * - ss_hot, 21.8 pF
     - 12
     - 3
     - 566.61
     - 584.53
     - **51.56**
     - 0.078
   * - ff_cold, 16.9 pF
     - 3
     - 3
     - 428.41
     - 423.25
     - 50.18
     - 0.095
   * - ff_cold, 21.8 pF
     - 3
     - 3
     - 428.41
     - 423.25
     - 48.62
     - 0.095

Because Rin falls as Cin grows, the code found can only step down from the
low end of the range to the high end, so the two ends bound the margin for
every Cin between them. Interpolating 1/Rin between codes, 50 ohm falls at
code 12.69 at ss_hot with 16.9 pF and at code 2.54 at ff_cold with 21.8 pF.
The nearest code leaves two codes at each end for every position from 1.5 to
13.5, so 0.81 codes are left at the ss_hot end and 1.04 at the ff_cold end.
One code moves with 7 pF of Cin at ss_hot and 6 pF at ff_cold, so the range
could grow by about 6 pF at either end.

Cg keeps its 25 fixed units and its step of two units. Before the search
moved to 27 C the bench searched at the corner's own temperature, and ss_hot
needed code 14 with one code of margin at 19 pF (``signoff sim
signoff/channel_hg50.toml feedback --schematic --corner ss_hot --at cin=19p
-j 1`` on commit 280f89e). At 27 C Rf1 is 3.2 % lower, so ss_hot needs 1.1
codes less (12.69 against 13.79 at 16.9 pF) and ff_cold 0.3 more, which puts
the range nearly in the middle of the trim. One unit
more or less in the fixed part moves every position by half a code and would
leave 0.31 or 0.54 codes at one end instead of 0.81. A larger step would
widen the margin but make the quantisation coarser, and at ff_cold, where k
is lowest, one code is already 3.9 % of Rin.

1/Rin stays within 0.10 LSB of the straight line through codes 0 and 15 at
every corner, so the rtrim search can interpolate between the end codes. On
the schematic every step is equal to within 0.006 LSB, and the rest comes
from the layout's parasitics.

Temperature drift
-----------------

The search holds Rin at 27 C within half a step of 50 ohm, but at 85 C Rf1
is 3.2 % higher and Rin with it. At ss_hot the held code gives 51.14 ohm at
16.9 pF and 51.56 ohm at 21.8 pF, over the own row's 51.5 ohm. A sweep of
Cin from 16.9 to 21.8 pF in 0.1 pF steps (``signoff sim
signoff/channel_hg50.toml feedback --at cin=16.9p,17.0p,...,21.8p -j 2``,
same commit, 150 runs) finds the worst at 18.3 pF, where the code changes
from 13 to 12, with 52.28 ohm, and 36 of the 50 values at ss_hot over
51.5 ohm. tt and ff_cold stay between 48.62 and 50.89 ohm over the sweep.
The row is open in the pending list.

No Cg can meet the row with four bits. For every corner to pass, Rin at 27 C
must lie between 48.5/0.9880 = 49.09 ohm (ff_cold at 0 C) and
51.5/1.0316 = 49.92 ohm (ss_hot at 85 C). A search aimed at the middle of
that window (49.5 ohm) would need steps of 1.7 % of Rin or less, which is
0.146 in k at ff_cold, where k is lowest. The corners and the Cin range span
10.15 codes of 1/3, or 3.38 in k, so the trim would need about 27 codes with
two to spare at each end, which is five bits. The other way out is an Rf1 with a smaller temperature coefficient.
The kit's res_xhigh_po body has tc1 = -2.47e-3/K at tt, so about 17 % of Rf1
made of it would cancel the first-order drift of res_high_po. Either change
is outside the feedback cell's present pins and primitives.

Hand checks
-----------

Rf1 at tt. One Rf1 unit is 16.3/2.85 = 5.72 squares of 325 ohm, which is
1859 ohm, plus 143 ohm for its two heads (the combined library's end term),
so four in parallel make 500.5 ohm against 499.95 in the bench.

k and Rin at tt, on the schematic with 16.9 pF on ``vn`` (``signoff sim
signoff/channel_hg50.toml feedback --schematic --corner tt --at
cin=16.9p,21.8p -j 2``, commit bd85f50). At code 0, k is (25 x 3.224 +
16.9)/(6 x 3.224) = 5.040 by hand and 5.052 in the bench (0.2 %). At code 9,
which switches in 2 + 16 units, k is (43 x 3.224 + 16.9)/(6 x 3.224) = 8.040
and Rin = 500.5/10.040 = 49.85 ohm by hand, against 49.77 ohm in the bench
(0.2 %). The extracted cell reads k = 5.353 at code 0 and finds code 8,
because the wiring of ``vn`` and its shields add about 6 pF from ``vn`` to
vss. That is part of Cg like the A0 capacitance, and the fixed part of Cg was
sized with it in place.
