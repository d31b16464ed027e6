Mismatch of the primitive cells
===============================

Five figures of the primitive library are signed off under mismatch: the
offset of the nfet pair ``pair``, the ratios of the matched nfet mirror
``mirror`` and of the 1:6 pfet mirror ``c28``,
and the ratios of the resistor pair ``res_ratio`` and the capacitor pair
``cap_ratio``. Each has a testbench that prints the figure, a hand sigma
from the kit's Pelgrom coefficients, and two rows in the primitives
configuration. The worst row holds every one of ten samples within four hand
sigmas. The sigma row holds the standard deviation of a hundred samples
between 0.7 and 1.4 hand sigmas, so that a figure twice or half as large as
it should be fails. The passive pair benches were first checked on stand-in
netlists (R4 and R5), before ``res_ratio`` and ``cap_ratio`` were drawn.

How signoff runs mismatch
-------------------------

A row with ``samples = 10`` runs ten samples at the typical corner only (the
one whose process, ``res`` and ``cap`` are all typical, here ``tt``). A row
that lists ``corners`` runs ten at each of them. Sample k is run with
``.option seed=k``, so seeds 1 to N are used by every row and every bench,
and a run with ``--seed S`` uses S x 10000 + k instead. Rows of one bench
share the runs that have the same corner and seed, so the ten samples of a
worst row are the first ten of its sigma row.

For a sample, signoff loads the section ``tt_mm`` (``ss_mm``, ``ff_mm``) of
``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``, which sets
``MC_MM_SWITCH=1`` and ``MC_PR_SWITCH=0``, and repeats that section's
``.param`` lines after the deck, so a deck cannot switch mismatch off. A
nominal run loads ``tt`` with ``MC_MM_SWITCH=0``. Note that this is the
combined library with the continuous models, not ``libs.tech/ngspice``. A
deck that sets its own seed (``setseed``, ``mc_source``) is refused, and so
is a row whose samples all print the same value.

The schematic and the extraction both get the switch, but they do not draw
the mismatch in the same way. Every instance of a kit subcircuit draws its
own ``AGAUSS``, and the kit divides each coefficient by ``sqrt(l*w*mult)``.
Magic extracts every finger as an instance, so the extraction has one draw
per finger, as the silicon has. Our schematic views write all fingers of a
device as one instance with ``m=`` and the same count as ``mult=``, so the
fingers share one draw whose spread is that of their mean (LVS drops
``mult``). Without ``mult`` the shared draw had the spread of a single finger:
run R6 gave 5.12 mV of offset sigma for ``pair`` on the schematic against
0.94 mV extracted. With it, run R12 gives 1.067 mV on the schematic, inside
the sigma row and 8 % above the hand figure of 0.990 mV. A schematic
mismatch run is therefore a fair estimate of a pair's offset, although the
fingers of one device never vary against each other in it. The rows still
judge the extraction.

Kit coefficients
----------------

Every coefficient below is the sigma of one device, which the kit divides by
the square root of its area in um2. The difference of two devices is
sqrt(2) larger. The first table holds what signoff simulates, read from
``libs.tech/combined``. In it the transistors have threshold mismatch only,
because the ``deltox`` line that would vary the current factor is commented
out in both subcircuits.

.. list-table:: Coefficients that signoff simulates
   :header-rows: 1

   * - Device
     - Coefficient
     - File (under ``libs.tech/combined/continuous``) and parameter
   * - ``nfet_01v8`` threshold
     - 3.356 mV um, times (0.008 x 8/l + 0.992)(0.035 x 7/w + 0.965)(0.001 x 56/(w l) + 0.999), which is 1.180 at 4/0.5 um
     - ``models_global.spice``, ``sw_mm_vth0_sky130_fd_pr__nfet_01v8``, used in ``swx_vth`` and ``delvto`` of ``sky130_fd_pr__nfet_01v8`` in ``models_fet.spice``
   * - ``pfet_01v8`` threshold
     - 5.856 mV um, not scaled
     - ``models_global.spice``, ``sw_mm_vth0_sky130_fd_pr__pfet_01v8``, in ``delvto`` of ``sky130_fd_pr__pfet_01v8``
   * - both, current factor
     - none (``sw_mm_tox_lv`` = 3.443e-3 x tox is defined, its ``deltox`` line is a comment)
     - ``models_fet.spice``
   * - ``res_high_po`` body
     - 2.06 % um on the body resistance
     - ``models_global.spice``, ``sw_mm_sky130_fd_pr__res_high_po``, in ``rbody_model`` of ``models_resistors.spice``
   * - ``res_high_po`` heads
     - 6.3 % over sqrt(w) on both heads together (345.83 ohm um over ``weff`` + 0.156 um)
     - ``sw_mm_sky130_fd_pr__res_generic_po_head``, in ``rhead_model``
   * - ``cap_mim_m3_1``
     - 0.47 % um over sqrt(wc lc), with wc = w + 0.15 um
     - ``models_global.spice``, ``sw_mm_cmim``, in ``carea`` of ``models_capacitors.spice``

The ``_1p41`` resistor of the combined library (``rescap/sky130_fd_pr__model__res.model.spice``)
calls the continuous ``res_high_po`` with w = 1.41 um. The discrete model files that
``libs.tech/ngspice`` loads give other numbers, and we list them for comparison.

.. list-table:: Coefficients of the discrete model files (``libs.ref/sky130_fd_pr/spice``)
   :header-rows: 1

   * - Device
     - Coefficient
     - File and parameter
   * - ``nfet_01v8`` threshold
     - 3.356 mV um (bin 23, which holds 4/0.5 um), 7.356 mV um in bins with ``vth0_slope1``
     - ``sky130_fd_pr__nfet_01v8__mismatch.corner.spice``, ``vth0_slope``, used in ``sky130_fd_pr__nfet_01v8__tt.pm3.spice``
   * - ``nfet_01v8`` current factor
     - 0.344 % um, through ``toxe`` (``voff_slope`` = 7 mV um also varies)
     - same file, ``toxe_slope`` = 3.443e-3
   * - ``pfet_01v8`` threshold
     - 5.856 mV um (bin 23, 4/0.5 um), 7.356 mV um (bin 34, 2.485/0.235 um as in ``c28``)
     - ``sky130_fd_pr__pfet_01v8__mismatch.corner.spice``, ``vth0_slope``, ``vth0_slope1``
   * - ``pfet_01v8`` current factor
     - 0.444 % um (bin 23), 0.644 % um (bin 34)
     - same file, ``toxe_slope``, ``toxe_slope1``
   * - ``res_high_po_1p41`` body
     - 3.54 % um on ``rbody`` = l x 230.05 ohm/um
     - ``sky130_fd_pr__res_high_po_1p41.model.spice``, ``body_pelgrom`` = 0.0354
   * - ``res_high_po_1p41`` end
     - 3.3 % of ``rend`` (``rcon`` = 254.77 ohm), one end resistor at ``r0``
     - same file, ``rend_mm`` = 0.033
   * - ``cap_mim_m3_1``
     - 2.8 % um over sqrt(wc lc mf), on area and perimeter capacitance
     - ``sky130_fd_pr__cap_mim_m3_1.model.spice``, the ``czero`` expression

The resistor and the MIM capacitor are well matched in the combined library
and poorly in the discrete one (six times for the capacitor). Our limits follow
the combined library, since that is what signoff runs. With the discrete
coefficients the resistor ratio sigma would be 0.714 % and the capacitor
ratio sigma 0.198 %.

Testbenches
-----------

Every deck does its arithmetic in ngspice and prints its figures by ``echo``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Cell
     - Figure
     - Conditions
   * - ``pair`` (``benches/pair_offset.sp``)
     - ``pair``
     - ``offset_mv``, the gate voltage of A less that of B at equal drain currents
     - drains at vdd, gates at vdd/2, tail 2 x iref, body at ground; DC sweep of the difference over +-20 mV in 0.05 mV steps, crossing found by ``meas ... when``
   * - ``mirror`` (``benches/mirror_ratio.sp``)
     - ``c28``
     - ``mirror_ratio`` and ``ratio_error_pct``
     - iref into the diode, output drain held at the diode's voltage
   * - ``resistors`` (``benches/resistor_ratio.sp``)
     - ``res_ratio``
     - ``ratio_error_pct``, second resistance over the first, less 1
     - both resistors from vdd to ground, currents read at the ``b`` ends
   * - ``capacitors`` (``benches/capacitor_ratio.sp``)
     - ``cap_ratio``
     - ``ratio_error_pct``, second capacitance over the first, less 1
     - both tops driven by 1 V AC at 1 MHz, each bottom held at ground by its own source

The offset sweep spans about twenty sigmas. A sample outside it has no
crossing, its measure fails and signoff voids the run, so the row fails
rather than pass. The capacitor bench reads each capacitance in the source
that holds its bottom plate, so the plates' capacitance to the substrate does
not enter the ratio.

The ``pair`` cell is 16 fingers of 4 x 0.5 um a side (eight units), in two
rows of ABBA and BAAB with end dummies and dummy rows of the same 4 um width.
32 um2 of gate a side gives about 1 mV of offset sigma, which is what one would
ask of an input pair. At L = 0.5 um the kit's scale factor on the nfet threshold
mismatch is 1.18, against 1.59 at 4/0.15 um, and the offset no longer depends on
short-channel roll-off. The plain ``Mos`` cells (``mos_nfet``, ``mos_pfet``, four
fingers of 4 x 0.5 um) and the lone ``guard_ring`` (a p ring around a 10 x 10 um
hole) have no bench. They give each primitive its own cell for DRC, LVS and LEF.

Hand figures and limits
-----------------------

**Pair.** One finger has a threshold sigma of 3.356 x 1.180 / sqrt(4 x 0.5) =
2.80 mV. A side of 16 fingers averages them to 0.700 mV, and the offset, the
difference of the two sides, has a sigma of 0.990 mV. With no current-factor
mismatch the offset is this threshold difference at any bias and corner. The
worst row allows 4 x 0.990, rounded to +-4.0 mV, and the sigma row 0.69 to
1.39 mV. A nominal row at all three corners allows +-0.05 mV. A correct pair is
exactly 0 in a capacitance-only extraction, and one finger missing from a side
moves it by about ln(16/15) over gm/Id (22.5 /V), or 2.9 mV.

**Mirror.** One finger of c28 has 5.856 / sqrt(2.485 x 0.235) = 7.66 mV. The
reference (two fingers) has 5.42 mV and the output (twelve) 2.21 mV, 5.85 mV
of difference. The ratio moves by gm/Id times that difference, and gm/Id of the
reference at iref is 12.50, 11.19 and 13.17 /V at tt, ss_hot and ff_cold (R7),
so the ratio's relative sigma is 7.32, 6.55 and 7.71 %. The worst row runs at
all three corners because gm/Id moves with them. Four sigmas at ff_cold are
36.1 % on the high side, since the current goes as the exponential of the
threshold, and the limit is 37 %. The sigma row judges sigma over mean of
``mirror_ratio`` at tt, 0.051 to 0.102 around 0.0732. The spread is this large
because c28 is the off-grid parameter set that once failed the kit's rules,
with fingers of 0.58 um2, and was never sized to match.

**Matched mirror.** The cell ``mirror`` is a 1:1 nfet mirror of eight
fingers a side, 2 um by 4 um, sized to match rather than to a rule case. One
finger has 3.356 x 1.103 / sqrt(2 x 4) = 1.31 mV, a side 0.463 mV and the
difference 0.654 mV. gm/Id of one side at 10 uA is 12.80 /V (tt operating
point, R8), so the ratio's sigma is 0.84 %. The worst row allows +-3.3 %, the
sigma row 0.59 to 1.17 %, and the nominal row +-0.1 %.

**Resistor pair.** A unit of 1.41 x 8 um has 1902 ohm of body (325 ohm/sq over
8.247 / 1.409 squares) with 2.06 / sqrt(1.41 x 8) = 0.613 % sigma, and 221.0 ohm
of heads with 6.3 / sqrt(1.41) = 5.31 %. The two are 11.7 ohm each, so a unit
of 2123 ohm has 0.779 % sigma. Four units average to 0.390 % whether they are
in series or in parallel, and the ratio of two resistors has 0.551 %. The worst
row allows +-2.3 % and the sigma row 0.39 to 0.77 %. The nominal row allows
+-0.1 %, which a unit drawn 0.1 um long (0.27 %) breaks.

**Capacitor pair.** A unit of 10 x 10 um has 0.47 / 10.15 = 0.0463 % sigma,
four units 0.0232 % and the ratio 0.0327 %. The worst row allows +-0.14 % and
the sigma row 0.023 to 0.046 %. The nominal row allows +-0.1 %, which is
0.8 fF of 824 fF. The extraction adds the wiring between each top and its own
bottom to that capacitor, so this limit must be checked against the drawn cell
before the row is enabled.

Why two rows
------------

A worst row at four sigmas fails a correct cell in 6e-4 of all draws of ten
samples, but it fails a figure twice too large in only 37 % of them, and one
half too large never. Ten samples give a sigma to about 24 %, which cannot
separate sigma from twice or half of it either (with bounds at 0.7 and 1.4,
a correct cell would fail 16 % of the time). A hundred samples give it to
7 %. Between 0.7 and 1.4 hand sigmas, a correct cell fails with odds of
5e-6, a figure twice too large passes with odds of 5e-6 and one half too
large with 4e-8 (chi-square with 99 degrees of freedom). The seeds are fixed,
so the outcome of R1 is repeatable: its sigmas of 0.943 mV and 0.0703 doubled
(1.89 mV, 0.141) or halved (0.47 mV, 0.035) fall outside their bounds.

Monte Carlo against the hand figures
------------------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand sigma
     - Worst of ten
     - Sigma of 100
     - Sigma of 300
     - Worst of 300
   * - ``pair`` offset, mV
     - 0.990
     - 1.020 (R1)
     - 0.943 (R1)
     - 0.958 (R2)
     - 3.13 (R2)
   * - ``c28`` ratio at tt, %
     - 7.32
     - 19.38 (R1)
     - 7.03 (R1)
     - 7.10 (R3)
     - 19.42 (R3)
   * - ``mirror`` ratio at tt, %
     - 0.84
     - 1.380 (R9)
     - 0.716 (R9)
     - 0.843 (R10)
     - 2.57 (R10)
   * - resistor ratio, % (stand-in)
     - 0.551
     - 1.344 (R4)
     - 0.569 (R4)
     - 0.558 (R5)
     - 1.54 (R5)
   * - capacitor ratio, % (stand-in)
     - 0.0327
     - 0.0620 (R4)
     - 0.0333 (R4)
     - 0.0333 (R5)
     - 0.080 (R5)
   * - ``res_ratio``, % (drawn, extracted)
     - 0.551
     - 1.009 (R11)
     - 0.624 (R11)
     - not run
     - not run
   * - ``cap_ratio``, % (drawn, extracted)
     - 0.0327
     - 0.080 (R11)
     - 0.0344 (R11)
     - not run
     - not run

Every Monte Carlo sigma of 300 samples lies within 5 % of its hand figure.
The drawn ``res_ratio`` gave 0.624 % over a hundred samples, 13 % above the
hand figure and inside its row. The drawn ``cap_ratio`` carries a wiring
offset of -0.006 to -0.007 % in its nominal runs, which its worst row
includes.
The first hundred samples of the matched mirror gave 0.716 %, 15 % low, which
is two standard errors of a hundred-sample sigma, and three hundred gave
0.843 %. A first hand figure
for the mirror used gm/Id from a step of the source voltage, which moved the
source against the body as well and gave 15.8 /V and 9.2 %. The device's own
``gm`` over ``id`` at the operating point gives the 12.50 /V above. Three
hundred lone fingers at each cell's bias (R7) show threshold sigmas of 2.88 mV
(nfet 4/0.5) and 7.86 mV (pfet 2.485/0.235), and current sigmas that equal
gm/Id times 2.86 and 7.58 mV, against hand values of 2.80 and 7.66 mV.

The ten samples of R1, extracted cells:

.. list-table::
   :header-rows: 1

   * - Sample
     - ``pair`` offset at tt, mV
     - ``c28`` error at tt, %
     - at ss_hot, %
     - at ff_cold, %
   * - 1
     - 0.076
     - 15.82
     - 14.26
     - 16.57
   * - 2
     - -0.697
     - 3.76
     - 3.36
     - 3.94
   * - 3
     - 0.275
     - 6.34
     - 5.70
     - 6.65
   * - 4
     - -0.294
     - 19.38
     - 17.30
     - 20.37
   * - 5
     - -0.027
     - 0.67
     - 0.60
     - 0.71
   * - 6
     - 1.020
     - 13.23
     - 11.92
     - 13.86
   * - 7
     - -0.573
     - 2.47
     - 2.22
     - 2.60
   * - 8
     - 0.101
     - 4.89
     - 4.39
     - 5.13
   * - 9
     - -0.295
     - 5.08
     - 4.56
     - 5.33
   * - 10
     - 0.204
     - 3.88
     - 3.50
     - 4.07

Seed k draws the same values at every corner, so a sample's mirror error moves
with gm/Id from corner to corner. The nominal rows gave 5.7e-14 mV for the pair
and at most 5.4e-11 % for the mirror at every corner.

Runs
----

R1 to R6 were run in a clone of the project at 8b590cd with these benches,
cells and rows. R1 was repeated at 01aea5f and gave the same figures in 2 min 5 s. R4 and R5 used a configuration of their own that holds the
stand-ins as schematic-only cells with the passive rows of the comment block.
The stand-ins are four ``sky130_fd_pr__res_high_po_1p41`` of l = 8 in series a
side and four ``sky130_fd_pr__cap_mim_m3_1`` of 10 x 10 um in parallel a side.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Time
   * - R1
     - ``signoff run signoff/primitives.toml -j 3``
     - 1 min 54 s
   * - R2
     - ``signoff sim signoff/primitives.toml pair --samples 300 -j 3``
     - 4 min 12 s
   * - R3
     - ``signoff sim signoff/primitives.toml mirror --samples 300 --corner tt -j 3``
     - 48 s
   * - R4
     - ``signoff sim`` of the stand-in configuration, ``resistors capacitors --schematic -j 3``
     - 29 s
   * - R5
     - as R4, with ``--samples 300 --corner tt``
     - 1 min 16 s
   * - R6
     - ``signoff sim signoff/primitives.toml pair mirror --schematic --samples 30 --corner tt -j 3``
     - 9 s
   * - R8
     - plain ngspice on ``tt`` of the combined library: one 2 x 4 um nfet of eight fingers, diode-connected at 10 uA, ``gm`` over ``id``
     - 1 s
   * - R9
     - ``signoff sim signoff/primitives.toml match -j 6``, at d5835ba with the ``mirror`` cell and its rows added
     - about 30 s
   * - R10
     - as R9, with ``--samples 300``
     - about 1 min
   * - R11
     - ``make signoff JOBS=8`` at 514cd7a, the drawn ``res_ratio`` and ``cap_ratio`` with the shielded capacitor routing
     - 70 s for the primitives
   * - R12
     - ``signoff sim signoff/primitives.toml pair --schematic -j 4``, with ``mult=`` in the schematic views
     - 12 s
   * - R7
     - plain ngspice on ``tt_mm`` of the combined library: 300 lone fingers of each device at its cell's bias, and the operating point of the c28 reference at each corner
     - about 1 min

R1 ended ``SIGNOFF FAIL``, because LVS stops on ``guard_ring`` with "the
schematic holds no device". Every other check passed, the spec check with 7 of
7 items. A ring alone has no device for LVS to match, so the lone ring is held
by our guard-ring check instead. A test writes the cell, places a p guard mark
in its hole, and the check finds the ring closed and contacted around it (and
fails a mark placed outside the ring).
