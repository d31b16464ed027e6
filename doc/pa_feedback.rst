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

The A0 input capacitance on ``vn`` is about 25 pF for 12000 um input devices
(the architecture, section Budgets). With Cg at 81 pF plus the switched-in
segments, it is 14 to 24 % of the total on ``vn``. The bench puts 25 pF there,
since A0 is not drawn yet.

One trim step adds two units to Cg, so k moves by 2/6 = 1/3 per code and
1/Rin moves by about 3.3 % of its nominal value. The plan's range of -20 to +17.5 %
in 2.5 % steps does not reach Rf1 at ss_hot, which is 589 ohm there (17.8 %
high: the high resistor corner and 58 K above room temperature), and the
A0 capacitance moves k the wrong way at both extreme corners because the MIM
corners scale Cf2 and Cg but not the transistors. The wider step keeps two
codes of margin at both ends, at the cost of a 1.7 % quantisation error
instead of 1.25 %.

Each switch is an ``nfet_01v8`` of 20 um fingers at L = 0.15 um, one finger
per two units. Every segment then sees the same on-resistance time constant,
and the junction capacitance of an open switch scales with the
segment, which keeps 1/Rin linear in the code. An open segment would float,
so a 1 Mohm resistor from each switch drain to vss holds it at 0 V. Above a
few kHz that resistor is in series with the segment and loads ``vn`` with
about 1 uS, no more than Rbias does.

Rbias with the 130 to 190 pF on ``vn`` puts the corner near 1 kHz, well below
the 0.1 MHz where the input resistance is specified.

Trim
----

The bench ``feedback`` drives ``fb_p`` and ``fb_n`` from ideal sources at
1 MHz with ``in`` held, and puts 25 pF on ``vn`` for A0. It reads k from
v(fb_p)/v(vn) and Rf1 from the current into ``in``, and prints Rin =
Rf1/(2 + k) for every code. The figures below are from ``signoff sim
signoff/channel_hg50.toml feedback`` on the extracted cell (capacitance only),
at the commit that adds this table.

.. list-table:: Rin in ohm against the code
   :header-rows: 1

   * - Code
     - tt
     - ss_hot
     - ff_cold
   * - 0
     - 64.48
     - 76.99
     - 53.28
   * - 1
     - 62.01
     - 73.96
     - 51.30
   * - 2
     - 59.54
     - 70.96
     - **49.30**
   * - 3
     - 57.48
     - 68.43
     - 47.64
   * - 4
     - 55.27
     - 65.76
     - 45.84
   * - 5
     - 53.44
     - 63.54
     - 44.37
   * - 6
     - 51.64
     - 61.35
     - 42.90
   * - 7
     - **50.08**
     - 59.46
     - 41.65
   * - 8
     - 48.33
     - 57.36
     - 40.20
   * - 9
     - 46.93
     - 55.67
     - 39.07
   * - 10
     - 45.50
     - 53.94
     - 37.89
   * - 11
     - 44.28
     - 52.47
     - 36.91
   * - 12
     - 43.00
     - 50.92
     - 35.85
   * - 13
     - 41.88
     - **49.58**
     - 34.95
   * - 14
     - 40.76
     - 48.24
     - 34.03
   * - 15
     - 39.79
     - 47.06
     - 33.23
   * - Rf1
     - 499.95
     - 584.53
     - 423.25

The nearest code (bold) leaves two codes at either end at the extreme
corners. Those corners are measured at their own temperature here. A part
trimmed at 27 C needs fewer codes at ss_hot, because Rf1 rises by 3 % from
27 C to 85 C. 1/Rin stays within 0.10 LSB of the straight line through codes
0 and 15 at every corner, so the rtrim search can interpolate
between the end codes. On the schematic every step is equal to within 0.006
LSB, and the rest comes from the layout's parasitics.

Hand check at tt. One Rf1 unit is 16.3/2.85 = 5.72 squares of 325 ohm, which is
1859 ohm, plus 143 ohm for its two heads (the combined library's end term), so
four in parallel make 500.5 ohm against 499.95 in the bench. At code 0, k is
(25 x 3.224 + 25)/(6 x 3.224) = 5.46 by hand and 5.47 on the schematic. The
extraction gives 5.75, because the wiring of ``vn`` and its shields add about
7 pF from ``vn`` to vss. That is part of Cg like the A0 capacitance, and the
fixed part of Cg was sized with it in place.
