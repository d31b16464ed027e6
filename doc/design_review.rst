Design review
=============

The HG channel is a line-terminating charge preamplifier with an active 50 ohm
input and a CR-(RC)^2 shaper, drawn with remlay's primitives and delivered in
six release steps (the architecture, section Release plan). The first plan of
the channel was checked for failing cases and came back with eleven findings
(the design review of the first plan). Every fix below is now part of the
architecture. Each row names the test or run that covers the finding and the
step that delivers it. Only the step 1 items exist today, and every row marked
planned is still to be built.

Findings of the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 24 10 30 23 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Step
   * - 1
     - The core's common-mode gain was about 0.4 of its differential gain, which
       turns the asymmetric feedback positive. Rin leaves 45 to 55 ohm once
       abs(Acm) passes 0.45, and the channel latches at Acm = 5.
     - blocks every row
     - A1 is a tail-coupled pair, A0's outputs carry a wideband common-mode
       load, and the closed-loop abs(Acm) is held below 0.2 from 0.1 to 10 MHz
       (the architecture, section Preamplifier).
     - AC run of the core with ``in`` and ``vn`` driven together. The loop
       bench prints the common-mode margin beside the differential one.
     - planned, step 3
   * - 2
     - In the extracted preamplifier the A1 drains, Miller capacitors, feedback
       network and pin are one net, so no loop probe can be placed.
     - blocks the loop rows
     - Separate pins ``a1_p``, ``a1_n`` and ``fb_p``, ``fb_n``, joined by
       straps in the channel top. Tian probes go there.
     - Loop bench on the extracted cells, compared once with the overshoot of
       the closed-loop step response.
     - planned, step 3
   * - 3
     - At 1 mA per shaper OTA the GBW is 70 to 110 MHz, and the peaking time
       reaches 50 to 54 ns at tt and 48 to 52 ns at ss_hot with the trim at its
       floor.
     - blocks peaking_time
     - Each OTA reaches 300 MHz at tt and 250 MHz at ss_hot, unity-gain
       stable, at about 3 mA (the architecture, section Shaper).
     - Pulse run of the shaper alone at ss_hot with the trim at its floor
       (40 ns or less), and the peaking_time rows.
     - planned, step 4
   * - 4
     - With a fixed 2.5 mA tail, halving the input devices cut gm by only 8 to
       12 %, and the ENI moved from 85 to 87 nA at tt.
     - blocks the fault gate
     - The generator sets the A0 bias from the input width at a fixed current
       density, so the patch halves the current too. If the finished design
       stays under 120 nA with the patch, the entry is kept and the miss is
       listed as pending with both figures.
     - ``.noise`` with the patch at ss_hot, and the fault entry for the halved
       input width.
     - planned, step 5
   * - 5
     - The budget left out the kit's nfet flicker noise. One 3000 um inverter
       at 2.5 mA gives 1.10 nV/sqrt(Hz) at 1 MHz, so the ENI is about 95 nA at
       tt and 113 nA at ss_hot.
     - margin 35 nA down to 7 nA
     - A0 is sized from a ``.noise`` sweep of one inverter (current, width,
       length) under the headroom limit at ss, 0 C. The budget is held at
       ss_hot with a 15 % margin (the architecture, section Budgets).
     - Partly by the first bench ``benches/a0.sp`` (operating point and noise
       of the input array). The split by device group within 15 % of the
       budget comes with the noise bench.
     - step 1 in part, rest planned, steps 3 and 5
   * - 6
     - Once the feedback saturates, the detector current charges Cd through
       Rf1, and ``in`` passes 1.95 V for triangles above about 5 mA.
     - device damage
     - Clamp diodes at ``in`` sized for 10 mA with ``vdd`` on or off, and the
       locked stress row at 10 mA. Diodes to the rails do not hold, so the
       clamp follows case 3 of the second reading below.
     - Stress bench at 0.8, 2, 6 and 10 mA.
     - planned, step 3
   * - 7
     - Every bench ran at constant supplies, so the thin-oxide check would
       read only 1.89 V. With ``vdd3`` up first, A1's outputs and ``in`` could
       float toward 3.465 V.
     - check passes unjudged
     - The thin-oxide voltage is a locked row on a stress bench with power-up
       in both orders and the overload. The bench prints no figure when a run
       is missing.
     - The thin_oxide_voltage row at every corner, and a unit test with a
       deleted run.
     - planned, step 3
   * - 8
     - The guard-ring check passed with no mark, and a patch that removed the
       ring together with its mark passed as well.
     - blocks the fault gate
     - The device primitive draws the mark and the ring is drawn apart. The
       check fails when a cell has fewer marked groups than its block
       declares, and on a missing or unreadable file.
     - The guard-ring check ``remlay/checks/guard_ring.py`` with its tests
       ``tests/test_guard_ring.py``, and the fault entry
       ``removed_guard_ring``.
     - step 1
   * - 9
     - Fifty-four runs on the extracted channel, each with a 16-code AC sweep
       and four trim transients, came to 150 to 600 CPU-minutes, about 80 % of
       it trim.
     - blocks CI
     - ``rtrim`` from two AC points and one check, ``ttrim`` in at most three
       short transients or one AC run, trims only where a figure depends on
       them, ``"c"`` extraction for the shaper cells, trnoise at tt only, and a
       2-core projection from the step times in the CI log.
     - Timing one zin and one pulse run on the extracted cells when they first
       exist.
     - planned, steps 3 and 4
   * - 10
     - The loop margin depends on the detector: 71 degrees at 330 pF, 54 at
       100 pF, 40 at 47 pF and 8 with the input open.
     - open input oscillates
     - The channel is specified for 100 pF or more, every bench and trim keeps
       Cd in place, a locked row holds the margin at 100 pF, and the open input
       is a known limit. A cable between detector and ``in`` reopens this,
       see case 2 below.
     - Loop bench at ``cd`` = 100 pF.
     - planned, step 3
   * - 11
     - Trimming k holds Rin but leaves Rt following Rf1, so 80 uA gives 0.83 V
       at ff_cold and 1.19 V at ss_hot. The output then comes within 0.22 V of
       ``vdd`` at ss_hot.
     - INL margin at ss_hot
     - The full scale is given per corner, and the shaper output swings 0.65 V
       per side around 0.9 V at 1.71 V.
     - Linearity bench at ss_hot, printing the peak of each side.
     - planned, steps 4 and 5

Second reading
--------------

A second reading of the plan turned up four more cases. None of the parts
they concern is built yet, so each one ends in a rule that the part must
follow when it is designed and benched.

.. list-table::
   :header-rows: 1
   :widths: 16 24 22 38

   * - Case
     - What held
     - Study result
     - Rule for the part
   * - A trim searched at every corner hides drift (case 1).
     - Trim bits are static levels at the pins, and the search keeps the
       run's mismatch sample, as production trim does.
     - None run. From the plan's tempco alone, Rf1 and so Rin move by +2.9 %
       from 27 to 85 C once the code is fixed.
     - The ``rtrim`` and ``ttrim`` searches run at 27 C with nominal supplies
       and ``iref``, keeping the corner's process, passive corner and mismatch
       sample. The codes are then held while the figures are measured at the
       corner's own temperature and supplies. Steps 3 and 4.
   * - Loop stability with a 50 ohm line between the detector and ``in``
       (case 2).
     - The feedback-factor model and the limit of 100 pF or more. A detector
       wired straight to ``in`` keeps beta_in low above 10 MHz.
     - With a lossless 5 ns line and 330 pF, the impedance at ``in`` peaks at
       55.5 and 152.0 MHz, and beta_in (Cin left out) is 1.00 at both against
       0.07 at 30 MHz, so the input looks open at the crossover. This is an
       AC scratch run without kit models. Its deck was not kept, so the
       figures wait for the step 3 row.
     - A loop-margin row of its own, with low-loss 50 ohm lines of several
       lengths between ``in`` and detectors of 100 and 330 pF. The
       compensation must hold it, or the line length becomes a stated limit.
       Step 3.
   * - Rail clamp diodes cannot keep thin-oxide gates below 1.95 V (case 3).
     - A 10 mA clamp with ``vdd`` on or off, with its capacitance and leakage
       in every bench.
     - Rail diodes put 2.27 to 2.31 V on the input nfet and 2.61 to 2.68 V on
       the pfet. Two-diode strings stay at or below 1.89 V (see the study
       below).
     - Two diodes in series from ``in`` to vss and two from ``vdd`` to ``in``.
       The stress bench drives both current polarities with ``vdd`` on and
       off, and reads the clamp's leakage at ``vcm`` at ss_hot and its drop at
       ff_cold. Step 3.
   * - No load is defined on ``hg_p`` and ``hg_n`` (case 4).
     - The shaper's swing at 1.71 V and its common mode of 0.9 V are given.
     - None run.
     - The pin table states the largest load per side. Every bench puts it on
       ``hg`` through one shared include, and the second OTA's loop margin is
       checked with and without it. Steps 4 and 5.

Feedback network
----------------

Sizing the feedback network on the extracted cell (PA feedback network,
sections Sizing and Trim) turned up three cases in the plan's numbers.

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The plan's trim, -20 to +17.5 % in 2.5 % steps, ends at code 15 with
       Rin at 50.7 ohm at ss_hot, because Rf1 is 589 ohm there (high corner
       and 85 C). The A0 capacitance on ``vn`` does not follow the MIM corner,
       so k falls at ss_hot and rises at ff_cold, both against the trim.
     - blocks input_resistance at ss_hot
     - One code adds two units to Cg against six in Cf2, so k moves by 1/3 per
       code (3.3 % steps), and Cg has 26 fixed units. The nearest code is 13
       at ss_hot and 2 at ff_cold.
     - Own row ``feedback_trim_margin`` (two codes or more) in the
       ``feedback`` bench at every corner.
   * - An open trim segment has no DC path, so its bottom plate floats.
     - undefined operating point
     - A 1 Mohm res_high_po string from each switch drain to vss. It loads
       ``vn`` with about 1 uS above a few kHz, as Rbias does.
     - LVS of ``pa_feedback``. The noise that the four strings add is not
       measured yet (noise bench, step 5).
   * - k counts the A0 input capacitance, which is not known until A0 is
       drawn.
     - moves the nearest code
     - The bench puts the budget's 25 pF on ``vn`` as the parameter ``cin``.
       Two codes of margin cover about 13 pF either way. Since the A0 sizing
       study the rows run at 16.9 and 21.8 pF instead (section Repairs after
       the third review).
     - ``feedback`` bench at both values, until the 9000 um array is
       extracted in step 3.

Primitive library
-----------------

Signing off one cell of every primitive with mismatch benches (Mismatch of
the primitive cells) turned up these cases.

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The schematic views write all fingers of a kit device as one instance
       with ``m=``, so in a schematic Monte Carlo they share one mismatch draw.
       The pair's offset sigma reads 5.12 mV on the schematic against 0.94 mV
       extracted.
     - misleads any schematic mismatch run
     - None yet. The mismatch rows judge the extraction, where every finger
       is its own instance.
     - Listed miss
       ``test_mismatch_benches.py::test_schematic_fingers_draw_their_own_mismatch``.
   * - The simulation library that signoff loads differs from the kit's
       discrete model files: 0.35 um res_high_po is 10 % lower, MIM mismatch
       is six times smaller, and the transistors have no current-factor
       mismatch.
     - wrong sizes and limits
     - Sizes and limits come from the combined library. Its R(l) of each
       width and its coefficients are tabulated in Primitives (sections
       ResistorArray and CapacitorArray) and in the mismatch study.
     - ``feedback`` bench (Rf1 within 0.2 % of the hand figure) and the
       sigma rows of the primitives configuration.
   * - In the first CapacitorArray routing, the bottom track of one capacitor
       ran beside the top track of the other. A 4:4 pair of 10 um units read
       -0.63 % at tt and -0.81 % at ff_cold after extraction, against
       +-0.1 %.
     - blocks capacitor_ratio
     - Every unit has its own routing slot with dummy shields on both sides,
       and the wiring of each capacitor grows with its units and their mean
       row, which the common centroid makes equal. The pair now reads -0.007
       % at worst. The shields cost area (pa_feedback grew from 0.25 to
       0.37 mm2) and add about 3 pF from ``vn`` to vss, which Cg absorbs.
     - Rows ``capacitor_ratio_nominal``, ``capacitor_ratio`` and
       ``capacitor_ratio_sigma``, and the wiring tests of
       ``test_capacitor_array.py``.
   * - A cell that is only a guard ring has no device, and LVS stops on it.
     - was: one cell without LVS
     - The lone ring left the primitives configuration, because a ring alone
       holds nothing for LVS to compare, and its 'tool:' row went (section
       Repairs after the third review).
     - ``test_guard_ring_cell.py``, and ``GuardRing`` signed off around
       devices.

Shaper OTA, first iteration
---------------------------

The first schematic of the shaper OTA and its benches (Shaper OTA, and the
Shaper OTA gain-bandwidth study) turned up these cases. The OTA is not finished,
and every row it misses is in the pending list with its figure.

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The second OTA drives the pad load (review case 1 of the revised
       plan).
     - was: power row
     - 200 ohm of ``res_high_po`` in series at each output. With the load,
       the differential margin is 81.6 degrees or more at 2.53 mA (tt).
     - Rows ``shaper_ota_pm_dm_loaded`` and ``shaper_ota_supply``, met on the
       schematic.
   * - The time-constant trim of 0.7 to 1.35 cannot bring ss_hot to 38 ns
       with two codes to spare at any GBW, even with ideal OTAs. It is
       centred too high and is too narrow for the RC spread of 1.31 to 0.75.
     - blocks peaking_time
     - Not done yet. The study finds that 0.515 to 1.231 of today's
       capacitors keeps two codes at both ends with 250 MHz at ss_hot.
     - Shaper OTA gain-bandwidth study. The shaper stages come in a later step.
   * - With 300 MHz OTAs the HG output is about 0.87 V at 80 uA and tt in the
       behavioural model, against the budget's 1.0 V.
     - full scale
     - Not done yet. The stage gains are set with the shaper stages.
     - Shaper OTA gain-bandwidth study.
   * - In stage 1 the inputs follow the outputs, and the input pair's tail
       (0.17 V, 0.26 mS) closes a positive common-mode path. The outputs
       oscillate after start-up at tt and ff_cold, and the common-mode loop
       opened at its sense pins reads as positive feedback.
     - blocks the OTA
     - Not found yet. The start-up sinks cure the latch at zero, and a
       weaker common-mode amplifier latched again. The tail needs headroom
       or output resistance.
     - Rows ``shaper_ota_startup_level``, ``shaper_ota_startup_ripple`` and
       ``shaper_ota_pm_cm``, open.
   * - R1 = 500 ohm and R2 = 4 kohm alone give 40 nA of ENI at ss_hot, the
       whole share of the first shaper stage, before the OTA's 12.8 nV/rtHz
       at 1 MHz.
     - blocks eni
     - Not done yet. Lower R1 and R2 and a larger input pair.
     - Row ``shaper_ota_eni``, open at 80.9 nA.

Shaper OTA, second iteration
----------------------------

The second schematic (Shaper OTA, sections Why a pfet input and Figures)
turned up or closed these cases.

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The stage-1 oscillation of the first iteration. For inputs between
       about 0.6 and 0.8 V the nfet tail is linear, the pair turns the
       input common mode into about 5 mS, and C2 couples the outputs back
       faster than the common-mode loop can answer.
     - was: blocks the OTA
     - A ``pfet_01v8_lvt`` input pair, which starts from below where its tail
       has most room. The start-up sinks are gone.
     - Rows ``shaper_ota_startup_level`` and ``shaper_ota_startup_ripple``,
       met on the schematic (-8.5 mV, 1.7 mV at ss_hot).
   * - With a pfet pair, a stage whose inputs follow its outputs has a second
       DC state with the outputs near vdd and the pair off. The noise
       bench's operating point at tt landed there.
     - blocks stage 1
     - Two 10 uA keepers lift the stage-1 outputs, so that state has no DC
       solution.
     - Row ``shaper_ota_recovery_level`` (bench ``ota_recovery``): released
       from vdd, stage 1 settles within 9 mV of vdd/2, and a scratch copy
       without the keepers stays 0.84 to 0.93 V high.
   * - The common-mode loop opened at the amplifier's input left the path
       through the inputs closed, and read as positive feedback.
     - was: no figure
     - Sense pins on the cell, tied by the bench to the far side of the
       output probes, so one break opens every common-mode path.
     - Rows ``shaper_ota_pm_cm`` and ``shaper_ota_pm_cm_loaded``, met on the
       schematic (69.6 and 55.0 degrees at ff_cold), and
       ``test_common_mode_loop_inside_the_cell_is_measured``.
   * - Long stage-1 loads put the pole at the common-mode diode below the
       crossover (14 MHz at L = 2.5 um).
     - common-mode margin
     - The diode carries as much as a load, at L = 1.4 um.
     - Row ``shaper_ota_pm_cm_loaded``.
   * - The schematic's ``m=`` gave a device's fingers one mismatch draw with
       the spread of a single finger, so the offset read several times too
       large.
     - was: false miss
     - The views write ``mult`` equal to ``m``. A pair's offset sigma on the
       schematic is 1.07 mV against 0.94 extracted and 0.99 by hand.
     - Run R12 of the Primitive mismatch study and
       ``test_schematic_devices_carry_their_finger_count_as_mult``; the
       listed miss ``test_schematic_fingers_draw_their_own_mismatch`` stays,
       because the fingers of one device still share their draw.
   * - In unity gain without C4 the differential margin is 33 degrees at
       ff_cold.
     - none today
     - None. Neither shaper stage runs the OTA that way.
     - Shaper OTA, section Cross-checks.
   * - R1 and R2 alone still give 40.1 nA of ENI at ss_hot.
     - blocks eni
     - Not done yet. The OTA's input noise fell from 12.8 to 8.7 nV/rtHz at
       1 MHz (ss_hot); R1 and R2 must come down in the shaper stages.
     - Row ``shaper_ota_eni``, open at 72.0 nA.
   * - Loaded figures did not name the 200 ohm in series, without which the
       ff_cold margin fails the 60 degree row.
     - was: wrong statement
     - Shaper OTA, sections Pins and Figures, and the pending rows name them.
     - Benches ``ota_loop`` and ``ota_ac``.

Preamplifier studies
--------------------

The A0 sizing and A1 output stage studies (A0 sizing; A1 output stage)
turned up these cases for the preamplifier schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The first input array gives about 95 nA of ENI from A0 at ss_hot,
       against a share of about 70 nA.
     - blocks eni
     - A0 at 9000 um per device, L = 0.15 um, 4 mA per side: 69.4 nA at
       ss_hot, tail 0.232 V at ss, 0 C, 1.71 V.
     - A0 sizing, run R1. The cell is redrawn with the preamplifier.
   * - With the width halved and the bias following, the channel comes to
       109.7 nA at ss_hot, under the 120 nA of ``spec:eni``.
     - fault gate
     - None in the design. The fault will be a listed miss, and the own
       margin row of 102 nA reports it, as the plan foresees.
     - A0 sizing, section Halved-width fault; pending list.
   * - At an A0 output common mode of vdd/2 the A1 tail is left 0.08 V and
       is out of saturation.
     - blocks A1
     - A0's outputs must sit near 1.2 V (1.08 V or more at every corner).
     - A1 output stage, section Input common mode; the preamplifier's A0
       common-mode feedback must meet it.
   * - The A0 stand-in with A1 has 14 to 18 degrees in unity feedback; the
       1/9 loop has 72 degrees or more.
     - none with 1/9
     - None. The PA always runs with the reference feedback.
     - A1 output stage, section Figures.

Repairs after the third review
------------------------------

The third review (findings 24 to 32 of the design review of the plan) left
faults in the OTA, the feedback trim, the guard rings and the library. Their
repair, and the crossing runs that came with it, turned up or closed these
cases. The figures are from the runs named in Shaper OTA, PA feedback
network, A0 input array bench and Guard-ring corners.

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The shaper OTA stays high at ss, 0 C and 1.71 V. Released from vdd,
       stage 1 settles 458 mV above vdd/2, because the common-mode pair
       still feeds the loads about what the keepers give while the input
       pair is off (finding 25).
     - was: blocks stage 1
     - A tail clamp, two 8 x 8 um ``pfet_01v8_lvt`` at L 0.5 um from the
       tail to the stage-1 outputs with their gates at 5/8 of vdd from a
       divider of their own. It settles at -14.5 mV, and the stage has one
       resting point at every corner and crossing. It costs 0.2 % of ENI
       and 2 MHz of loaded GBW at ss_hot.
     - Rows ``shaper_ota_recovery_level`` and
       ``shaper_ota_recovery_level_ss_cold`` (run at 0 C in CI), met on the
       schematic.
   * - The corners could not count as closed, since no bench had run at the
       crossings of the operating range.
     - corners not closed
     - ``signoff/crossings.toml`` adds ss at 0 C and 1.71 V, ff at 85 C and
       1.71 V, and the two passive crossings. The OTA's recovery, start-up
       and loop benches, ``a0`` and ``feedback`` ran there once.
     - Shaper OTA, A0 input array bench and PA feedback network, their
       sections on the crossings.
   * - At ss, 0 C and 1.71 V the ``a0`` search printed nothing: both start
       points lie above the crossing, and the first secant step leaped to
       -0.02 V.
     - no figure at a crossing
     - The start points move down by 0.2 V while the held current is
       negative at the lower one. The crossing is found at 0.884 V with the
       tail at 0.198 V.
     - ``test_crossing_found_at_the_cold_slow_crossing`` and
       ``test_start_moves_just_past_the_limit``.
   * - With the drawn A0 (about 19 pF on ``vn``) the nearest rtrim code at
       ss_hot is 14, one code from the end (finding 28).
     - was: blocks feedback_trim_margin
     - The rows run at 16.9 and 21.8 pF, the A0 sizing study's value at
       ss_hot and its ff_cold value with 3.8 pF of estimated wiring. With
       the search at 27 C the present Cg leaves two codes at ss_hot and
       three at ff_cold.
     - Row ``feedback_trim_margin`` at both values of ``cin``.
   * - Every trim search ran at the corner's own temperature, so a part
       trimmed warm never showed its drift (finding 12), here for rtrim.
     - was: hides drift
     - The feedback bench searches at 27 C and 1.8 V and holds the code at
       the corner. The ttrim part is still open.
     - ``test_search_at_27c_then_held_at_the_corner`` and
       ``test_search_at_nominal_supply_then_held_at_the_corner_supply``.
   * - Searched at 27 C, the trimmed Rin at ss_hot reads 51.56 ohm (row
       48.5 to 51.5), because the ``res_high_po`` Rf1 is 3.2 % higher at
       85 C. No Cg with four bits can absorb that.
     - was: feedback_trimmed_rin
     - Rf1 takes 19 % of its value in ``res_xhigh_po``, whose negative tc
       cancels the drift: -40 ppm/K by the kit's coefficients against
       +478. The rows read 48.72 to 51.25 ohm at the Cin ends.
     - Rows ``feedback_trimmed_rin``, ``feedback_trim_margin`` and
       ``feedback_trim_linearity``.
   * - ngspice applies no tc to a resistor whose value is an expression of
       its voltages, as the kit writes the ``res_xhigh_po`` body. The
       simulated Rf1 still rises 2.3 % at 85 C, and between the Cin ends the
       trimmed Rin reaches 51.86 ohm at ss_hot.
     - own row between its judged points
     - None within the project. Rf1 is sized to the kit's coefficients,
       which give about 50.65 ohm there.
     - ``doc/studies/behavioural_tc.sp``,
       ``test_hand_rf1_with_a_flat_body_matches_ngspice``, and the pending
       case ``xhigh_body_tc``.
   * - ngspice reads a garbled ``.temp`` line as 27 C with only a warning.
     - a hand run can mislead
     - None. signoff writes the line.
     - Listed miss ``test_a_garbled_temperature_prints_no_figure``.
   * - The noise record said the OTA's noise is mostly flicker. Device by
       device at ss_hot, about three quarters is thermal, and the bench's
       ideal R1 and R2 did not follow the resistor corner (finding 26).
     - was: wrong record
     - ``ota_noise`` prints the ENI by device group, thermal and flicker,
       with R1 and R2 of ``res_high_po``. The parts add to the bench's own
       figure, and a run with noiseless R1 and R2 gives the OTA's share
       within 0.2 %.
     - ``tests/test_ota_noise_parts.py``; row ``shaper_ota_eni``, still
       open at 74.2 nA.
   * - The OTA bench tests held the stage-1 noise to 68 nA, a limit of the
       first schematic, while the row holds 40 nA.
     - was: untested limit
     - The stand-in tests hold 40 nA, 1 % inside and 1 % past.
     - ``test_eni_either_side_of_the_row``.
   * - Each side of a guard ring centred its own cuts, so at a corner the
       cuts of two sides came 0.15 to 0.195 um apart (ct.2, via.2,
       via2.2) for about a fifth of the ring sizes.
     - was: blocks drc
     - The cuts of each layer lie on one grid for the whole ring, and the
       one-direction enclosures apply on every side.
     - The five ``corner_ring_*`` cells of the primitives configuration, the
       grid tests of ``tests/test_guard_ring_corners.py``, and signoff's DRC
       on 100 sampled rings (Guard-ring corners).
   * - The lone ring cell carried a 'tool:' row, but it holds no device for
       LVS to compare (finding 32).
     - was: wrong 'tool:' row
     - The cell left the primitives configuration, and the row went.
     - ``signoff run signoff/primitives.toml`` ending SIGNOFF PASS;
       ``test_guard_ring_cell.py`` still checks the lone ring.
   * - numpy floats such as ``np.float32(2.3)`` failed the grid and minimum
       checks by their exact binary value.
     - was: refuses valid input
     - A numpy float is read as the decimal it prints as.
     - ``test_numpy_floats_on_the_grid`` and
       ``test_numpy_floats_off_the_grid_or_short_are_refused``.
   * - Range messages named limits that were not applied (``Mos`` finger
       width 1.0 against 1.1 um, a mirror of 33 outputs, resistor columns).
     - was: misleading errors
     - Each message gives the range applied, and a mirror takes 32 outputs
       at most.
     - ``tests/test_limits.py``.
   * - A ``CapacitorArray`` in a ring on a net that is not its port was told
       to take a taller strap band, which it had no field for.
     - was: no way out
     - ``CapacitorArray.spare_straps``, and the error gives the number.
     - ``test_ring_net_beside_the_array_follows_the_advice``.
   * - The primitives page called four primitives public and a ring net
       that is not a port an error, while the code took internal ring nets.
     - was: doc and code disagree
     - A ring net must be a port, and the page names every public name.
     - ``test_internal_ring_net_is_refused`` and
       ``test_opening_names_every_public_name``.
   * - ``help(Block)`` listed internal state as arguments, and the strap
       band and pin boxes were in nm.
     - was: confusing API
     - Private state, ``strap_band_um`` and ``Pin.box_um``. ``Views`` and
       ``Pin`` are importable from ``remlay``.
     - ``test_block_signature_is_what_a_user_passes`` and
       ``test_views_are_in_um``.
   * - The README did not say how to check guard rings on a cell of one's
       own, or how to sign it off.
     - was: users cannot check their cells
     - A README section with the command and a seven-line configuration.
     - ``tests/test_readme.py``.
   * - A failed ``straps()`` or ``guard()`` left met3 spines drawn.
     - was: possible wrong view
     - Spines are drawn once the call can no longer fail.
     - ``test_failed_straps_draw_no_spine`` and
       ``test_failed_guard_draws_no_spine``.
   * - ``make views`` ran the primitive cell script as a file, which
       imports the installed remlay, possibly another checkout's.
     - was: wrong committed views possible
     - The Makefile sets ``PYTHONPATH`` to the checkout.
     - None; found while several checkouts shared one interpreter.

Review of the changed Rf1 and the tail clamp
--------------------------------------------

Rf1 with ``res_xhigh_po`` and the OTA's tail clamp change the plan, so a
reviewer who had only the specification, the plan and the notes on the
change worked cases through them with the kit's models, on an OTA rebuilt
from its device table. It reproduced the drift table of Rf1 and the clamp's
resting points within 15 to 60 mV, on the safe side. The voltage and
substrate coefficients of the new Rf1, its 48 fF to the substrate, the clamp
in normal operation (1.24 uA at most), full-scale steps, a PA overload into
stage 1, start-up with slow and late supplies, and a search for new resting
points at five more conditions showed no fault. Three findings remain.

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ngspice makes the ``res_xhigh_po`` body a behavioural source, which
       is noiseless, so the benches take 16 % of Rf1's thermal noise power
       off, about 0.7 nA of the channel's ENI at ss_hot.
     - ENI read low
     - None yet. The ENI benches come in step 5, and the budget keeps the
       full 4kT/R of Rf1.
     - Pending case ``xhigh_body_tc``.
   * - At ss, 0 C and 1.71 V the clamp passes only about a quarter of the
       tail current, because the tail mirror runs out of headroom. The notes
       said it passes the tail current as the pair would.
     - was: wrong statement
     - Shaper OTA, section The high state, gives the figures.
     - Row ``shaper_ota_recovery_level_ss_cold``.
   * - The cold crossing ran with iref at 9 uA only, while the clamp's
       escape is narrowest with iref at 11 uA.
     - was: coverage gap
     - The row runs at both: -14.5 and -23.1 mV.
     - Row ``shaper_ota_recovery_level_ss_cold``, in CI.

Input clamp, second study
-------------------------

The second clamp study (Input clamp study) takes cases 2 and 3 of the
review of the revised plan. It supersedes the first study below, which is
kept for its figures.

.. list-table::
   :header-rows: 1
   :widths: 30 12 34 24

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Two-diode strings of ``diode_pd2nw_05v5`` as the kit gives them are
       singular: the string current comes out as 0 or 244 uA where 0.48
       and 35 uA are right.
     - wrong figures
     - ``rs_int = 0`` and 1.11 ohm per diode, as the kit's wrapper does:
       0.4761, 35.39 and 335.8 uA, within 0.6 % of the diode law by hand.
     - Input clamp study, case 2.
   * - The lower string leaks 336 uA at the ff crossing (253 ohm), which
       pulls Rin and adds about 41 nA of ENI (the plan says 49).
     - blocks input_resistance, eni
     - A thick-oxide clamp with a replica-referenced sense pfet and a
       follower from vdd: 1.844 V or less on every A0 gate in the 10 mA
       triangle, 0.19 uA or less at vcm, about 1 pF on ``in``.
     - Input clamp study; built with the preamplifier.
   * - The plain strings reach 1.955 V with vdd off when Rf1 returns to an
       A1 output at vdd3, against the plan's statement that they hold
       1.95 V.
     - thin oxide
     - The chosen clamp holds 1.307 V with vdd off.
     - Input clamp study.

Input clamp study
-----------------

The study deck ``doc/studies/clamp_case.sp`` puts the kit's diodes on ``in``
with Cd = 330 pF to vss and Rf1 = 500 ohm to an ideal 1.1 V source, which
stands for the saturated feedback node. A 10 mA triangle (1 ns rise, 450 ns
fall) is driven into ``in`` and then out of it. Two clamps are compared at
100 and 1000 um2 per diode:

- rail: one ``diode_pd2nw_05v5`` from ``in`` to ``vdd`` and one
  ``diode_pw2nd_05v5`` from vss to ``in``;
- strings: two ``diode_pd2nw_05v5`` in series from ``in`` to vss and two from
  ``vdd`` to ``in``, each in its own nwell.

``vdd`` is 1.89 V, or off in two ways: held at 0 V through 1 ohm, or
floating on its 1 nF decoupling. The input nfet's source is taken at 0.5 V
with ``vdd`` up and at vss with it off, and the pfet's source at ``vdd``. The
figures are from a scratch run at tt, 27 C (``ngspice -b clamp_case.sp`` in a
scratch folder that no longer exists, ngspice-45, 3.7 s). This is a study, not a signed-off bench.

Each cell gives the extreme of ``in`` and the largest gate-to-source voltage
of the input devices.

.. list-table::
   :header-rows: 1

   * - Clamp
     - Area (um2)
     - vdd 1.89 V, +10 mA
     - vdd 1.89 V, -10 mA
     - vdd at 0 V, +10 mA
     - vdd floating, +10 mA
   * - rail
     - 100
     - 2.81 V, nfet 2.31 V
     - -0.79 V, pfet 2.68 V
     - 0.97 V, 0.97 V
     - 2.60 V, nfet 2.60 V
   * - rail
     - 1000
     - 2.77 V, nfet 2.27 V
     - -0.72 V, pfet 2.61 V
     - 0.91 V, 0.91 V
     - 2.60 V, nfet 2.60 V
   * - strings
     - 100
     - 1.89 V, nfet 1.39 V
     - 0.01 V, pfet 1.88 V
     - 1.89 V, 1.89 V
     - 1.89 V, nfet 1.89 V
   * - strings
     - 1000
     - 1.79 V, nfet 1.29 V
     - 0.11 V, pfet 1.78 V
     - 1.79 V, 1.79 V
     - 1.79 V, nfet 1.79 V

With ``vdd`` off and the current drawn out of ``in``, ``in`` reaches -0.72 to
-0.82 V with either clamp and no gate sees more than 1.76 V. With ``vdd``
floating, the rail clamp charges the decoupling to 1.77 V (100 um2) and 1.82 V
(1000 um2).

The strings keep every gate below 1.95 V, but at 100 um2 the margin is only
63 mV. Since a diode's drop rises as it cools, the margin must be shown at
ff_cold, so 1000 um2 per diode is the starting size. They cost leakage at the
input's operating point, which the rail clamp does not (``vdd`` at 1.89 V).

.. list-table::
   :header-rows: 1

   * - Clamp
     - Area (um2)
     - Leakage at ``in`` = 1.1 V
     - Leakage at ``in`` = 1.25 V
   * - rail
     - 100 and 1000
     - below 0.01 uA
     - below 0.01 uA
   * - strings
     - 100
     - 0.13 uA
     - 1.09 uA
   * - strings
     - 1000
     - 0.47 uA
     - 3.89 uA

Three things about the deck need to be known before its figures are reused.
The kit's diode series resistance comes out below 1e-11 ohm, which leaves the
currents unresolved and stalls the transients, so every diode is given
100 ohm um2 (1 ohm at 100 um2). Each added ohm in the clamp path raises the
clamped voltage by about 7 mV. The well junction of the string's middle node
on the ``vdd`` side is left out because it stops the vdd-off transients.
With it, ``in`` could only swing less far negative.
Finally, the p+/nwell diode model has no vertical pnp to the substrate, so the
stress bench must show that the strings' leakage and drop still hold with it.
