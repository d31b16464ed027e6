Shaper OTA benches
==================

Swing
-----

The swing bench ``ota_swing`` (``benches/ota_swing.sp``) places the OTA in
stage 2 as the shaper uses it: R3 = 2 kohm from a differential source around
vdd/2 to each input, and R4 = 16 kohm parallel to C4 = 0.956 pF from each
output back to the opposite input, for a gain of 8. Each output reaches its
pin through 200 ohm of ``res_high_po`` (``sky130_fd_pr__res_high_po_5p73``,
l = 2.25 um), and the pins carry the pad load ``hg_load`` from
``benches/hg_load.inc`` (10 pF from each pin to vss and 10 kohm across).
Every bench of the shaper places the load through that include, with
``.include $ROOT/benches/hg_load.inc``, which signoff expands to the
project's root and a run by hand takes from the environment variable
``ROOT``.

The bench first runs an AC point at 1 Hz for the small-signal gains of the
difference and of each output. The source that would take the outputs
0.65 V from their common mode at that gain is 1.3 V over the differential
gain, about 0.163 V. A DC sweep of the source from 0 to 0.25 V then gives
the output levels at that input, and each level is compared with what the
small-signal gain predicts. The HG pulse is unipolar, so only this polarity
is swept: ``outp`` rises and ``outn`` falls.

A DC sweep stands for the pulse because the pulse takes 38 ns to its peak,
which is slow against the OTA's loop, and at the peak no current flows in C4
or in the pad capacitors. The outputs then sit on the DC transfer curve. Note
that the sweep does not see the loop's dynamic error in the shaping band.
The channel's INL rows hold that.

A change of the differential gain counts in either direction. An output
counts only when it falls short of its small-signal swing, because the other
output then goes further and the difference can still be right. The figure
``compression_pct`` is the largest of the three. A target input beyond the
sweep (a closed-loop gain under 5.2) fails the measures, and no figure is
printed.

+--------------------------+------+------------------------------------------------------+
| Figure                   | Unit | Meaning                                              |
+==========================+======+======================================================+
| ``compression_pct``      | %    | worst of the three below                             |
+--------------------------+------+------------------------------------------------------+
| ``compression_diff_pct`` | %    | change of the differential gain at 1.3 V, magnitude  |
+--------------------------+------+------------------------------------------------------+
| ``compression_p_pct``    | %    | shortfall of ``outp`` against its small-signal swing |
+--------------------------+------+------------------------------------------------------+
| ``compression_n_pct``    | %    | the same for ``outn``                                |
+--------------------------+------+------------------------------------------------------+
| ``outp_peak_v``,         | V    | output levels at the target input                    |
| ``outn_peak_v``          |      |                                                      |
+--------------------------+------+------------------------------------------------------+
| ``hgp_peak_v``,          | V    | pin levels at the target input                       |
| ``hgn_peak_v``           |      |                                                      |
+--------------------------+------+------------------------------------------------------+

Until the OTA is drawn, the benches run on a behavioural stand-in
(``tests/cases/ota_dc_standin.spice``). It has one pole with a DC gain A
(1e4) and a GBW of 300 MHz, and its outputs are
``vdd/2 + high tanh(u / 2 high)`` and ``vdd/2 - low tanh(u / 2 low)``, where u
is the internal drive. In stage 2 the OTA input is 8x/9 - D/9 for a source
x and a differential output D, and u is A times that. At the target the
differential error is about (9/A)(u/D - 1). With both levels at 0.75 V,
D = 1.3 V needs u = 1.5 atanh(0.867) = 1.976 V, so the compression is
9e-4 x 0.520 = 0.0469 %. The bench prints 0.0469 % at every corner (D1), and
at ss_hot (vdd = 1.71 V) it reaches 1.5047 V on ``outp`` and 0.2053 V on
``outn``, against 1.5047 and 0.2053 V by hand. With A = 500 the same levels
give 0.879 % by hand and in the bench (D2).

The stand-in has no common-mode loop. With 0.7 V above and 0.9 V below, the
difference stays within 0.04 %, but ``outp`` falls 6.80 % short and ``outn``
goes 6.73 % further. Both orders are in the tests (D2).

Noise
-----

The noise bench ``ota_noise`` (``benches/ota_noise.sp``) holds two circuits.
The first is the stage-2 setting of the swing bench with noiseless R3 and R4
and a zero-volt probe in series with ``inp``. The noise of
``v(outp, outn)`` referred to that probe is the OTA's own input noise, and
the bench prints it at 1, 3 and 10 MHz from a linear ``.noise`` sweep.

The second circuit gives stage 1's share of the channel's equivalent noise
current. An ideal, noiseless PA turns the input current into a differential
voltage with 900 ohm and the detector pole (900 ohm parallel to 18.3 pF,
16.5 ns). Stage 1 is built around a second OTA with its own ``iref``: R1 =
500 ohm in series with C1 = 30.6 pF per side, and R2 = 4 kohm parallel to
C2 = 3.83 pF. R1 and R2 are the kit's ``res_high_po_5p73`` (l = 7.545 and
69.335 um, 500 and 4000 ohm at tt and 27 C), so their value and noise
follow the resistor corner and the temperature. The shaper's time-constant
trim moves C1 and C2 with the resistors, so the bench does the same: an
operating point reads one more unit of each resistor (printed as
``r1_ohm`` and ``r2_ohm``), and C1 and C2 are altered to hold R1 C1 and
R2 C2 at their tt values before the transient and the noise run. The
capacitors are otherwise ideal. Stage 2 is ideal and noiseless. Each R3
ends in a virtual ground held at vdd/2, and the difference of the two
currents flows into R4 parallel to C4, which is stage 2's output with gain
R4/R3. A transient of the 4 uA triangle (1 ns rise, 450 ns fall) gives the
peak output per ampere. A ``.noise`` run from 10 kHz to 1 GHz at 20 points a
decade gives the integrated output noise, and the ENI is the ratio. A peak
under 1 kohm per ampere (a working stage gives about 12) means the stage is
not shaping, and the ENI is then not printed.

The noise run keeps every generator's integrated output noise
(``pts_per_summary`` of 1) and writes them to ``ota_noise_parts.raw`` in the
run's folder. The bench's ``post`` script ``benches/ota_noise_parts.py``
adds them in power by device group and by kind, and divides by the peak
per ampere. Flicker is ngspice's ``1overf`` term. Every other term of a
transistor (channel, series and body resistances, gate current) counts as
thermal, and so does a resistor's. The groups are R1, R2, the stage-1 loads,
the input pair, the keepers, the tail clamp and the rest of the first OTA.
Devices outside stage 1 (stage 2's OTA, the series resistors and the pad
load) reach ``v(shaped)`` with nothing and count only in the sum. The script
prints nothing and fails when the file is missing or garbled, when it holds
no generator, or when the parts miss ngspice's total by more than 0.1 % in
power.

+---------------------------+--------+------------------------------------------------+
| Figure                    | Unit   | Meaning                                        |
+===========================+========+================================================+
| ``en_1mhz_nv``            | nV/rtHz| OTA input noise density at 1 MHz               |
+---------------------------+--------+------------------------------------------------+
| ``en_3mhz_nv``            | nV/rtHz| the same at 3 MHz                              |
+---------------------------+--------+------------------------------------------------+
| ``en_10mhz_nv``           | nV/rtHz| the same at 10 MHz                             |
+---------------------------+--------+------------------------------------------------+
| ``peak_per_ampere_kohm``  | kohm   | peak of stage 2's output per ampere of triangle|
+---------------------------+--------+------------------------------------------------+
| ``eni_shaper_na``         | nA     | stage 1 (R1, R2 and the OTA) as channel ENI    |
+---------------------------+--------+------------------------------------------------+
| ``r1_ohm``, ``r2_ohm``    | ohm    | R1 and R2 at the corner                        |
+---------------------------+--------+------------------------------------------------+
| ``eni_GROUP_KIND_na``     | nA     | one group's share of the ENI, both sides;      |
|                           |        | GROUP is r1, r2, loads, pair, keepers, clamp   |
|                           |        | or ota_rest, KIND is thermal or flicker; a     |
|                           |        | share without power is not printed             |
+---------------------------+--------+------------------------------------------------+
| ``eni_first_ota_na``      | nA     | the first OTA's share, all its groups          |
+---------------------------+--------+------------------------------------------------+
| ``eni_parts_na``          | nA     | every generator of the bench, which equals     |
|                           |        | ``eni_shaper_na``                              |
+---------------------------+--------+------------------------------------------------+

The stand-in's input noise is a resistor in series with ``inp`` (white) and
a second resistor shunted by a capacitor with a pole at 3 MHz, added through
a buffer, so that en^2 = 4kT (Rw + Rc / (1 + (f / 3 MHz)^2)). With 1 and
2 kohm at 27 C this is 6.813, 5.758 and 4.395 nV/rtHz at 1, 3 and 10 MHz,
and the bench prints the same to 0.1 % (D2).

The ENI is checked against a frequency-domain model of the same circuit in
the tests. The OTA input sees (v_pa Z2 - D Z1) / (Z1 + Z2) plus its noise. R1
acts at the source, and R2 is a current across Z2, which acts as a source of
i Z1. Both sides add in power. The peak comes from the FFT of the triangle.
The model gives 12.08 kohm per ampere, so 80 uA would give 0.97 V, near the
1.0 V of the budget's full scale. With a negligible OTA noise and R1 and R2
at 500 ohm and 4 kohm it gives 36.73, 40.13 and 35.04 nA at 27, 85 and 0 C,
and the bench printed 36.72, 40.11 and 35.03 nA at tt, ss_hot and ff_cold
(D1, with the ideal R1 and R2 that the bench had then). With the kit's
resistors at their high corner and 85 C (the kit's section ``hh``), the
bench reads 585.4 ohm and 4.704 kohm and prints 43.36 nA, and the model
gives 43.41 nA for those values with C1 and C2 trimmed (D2). The resistor
term is then 35.0 nA for R1 and 25.6 nA for R2 by the model.

On the stand-in with 1 and 2 kohm of input noise at 27 C, the breakdown
gives 29.58 nA for R1, 21.71 nA for R2 and 42.89 nA for the OTA, and the
model 29.62, 21.73 and 42.94 nA. Its parts add to 56.444 nA, the bench's
own figure (D2). On the OTA itself the parts were checked once against a
second simulation (Shaper OTA, section Noise).

Stage 1's passives alone therefore exceed the budget line for "shaper, R1
and first OTA" (35 nA at ss_hot). With an ideal OTA and R1 and R2 at their
tt values, R1 gives 30.8 nA at 27 C and 33.7 nA at 85 C, and R2 gives 21.8
and 23.8 nA. R2's noise
current reaches the output as i R2 below the R2C2 corner, also where the CR
part has already cut the signal, and the budget has no line for it. Every nV/rtHz of white OTA noise
adds 9.25 nA in quadrature, since the OTA's noise gain rises to
1 + C1/C2 = 9 in the band. The row ``shaper_ota_eni`` holds stage 1 to its
share of the budget, 40 nA at ss_hot (architecture, section Shaper), which
R1 and R2 of 500 ohm and 4 kohm already fill. The first schematic's bench
took a limit of 68 nA derived from the rest of the budget, and the row
was later set to the share, so the stand-in tests hold 40 nA. The budget's
35 nA line stays as a listed miss of the passives alone. At the high
resistor corner R1 and R2 give 43.8 nA.

Supply
------

The supply bench ``ota_supply`` (``benches/ota_supply.sp``) runs one
operating point of the swing bench's circuit with both sources at vdd/2 and
prints the current drawn from ``vdd`` as ``idd_ma``. This current includes
``iref``, which the cell's pfet diode draws from ``vdd``. The pad load
carries no current at zero input, so the figure is the OTA's own.

The stand-in copies ``iref`` 300 times into a current from ``vdd`` to vss,
so it draws 301 x ``iref``: 3.010, 2.709 and 3.311 mA at tt, ss_hot and
ff_cold. The bench prints the same (D1). The row holds 4 mA at tt, and a
stretch row prints ff_cold against 4.4 mA (4 mA with ``iref`` 10 % high) for
the power budget.

Offset and common mode
----------------------

The offset bench ``ota_offset`` (``benches/ota_offset.sp``) uses the same
stage-2 circuit. An operating point at zero input gives the output common
mode ``vocm_v``, the mean of ``outp`` and ``outn``. A second operating
point with the source at 1 mV gives the local slope, and a straight line
through the two finds where the differential output crosses zero. The
differential voltage at the OTA's own inputs at that point is the offset
``offset_mv``. Reading it at the inputs keeps the loop gain and R4/R3 out of
the figure. A crossing further than 35 mV from zero, or an output that does
not follow the source, prints no offset, while ``vocm_v`` still is. A DC
sweep was tried first and took minutes per mismatch sample on the real OTA.

The stand-in has a source in series with ``inp`` and a shift on both
outputs. For 1.5 mV and -2.5 mV the bench prints 1.5000 and -2.5000 mV, and
its common mode is vdd/2 plus the shift to 1 uV (D2). Without a shift it
prints 0.900, 0.855 and 0.945 V at tt, ss_hot and ff_cold (D1).

The offset row holds every one of ten mismatch samples within +-3 mV. The
HG full scale at ss_hot is 1.19 V differential at the pins, which is 0.619 V
a side at the OTA outputs behind the 200 ohm resistors. Stage 1's offset
reaches the output through stage 2's gain of 8, and stage 2's own through
its noise gain of 9. Two OTAs at 3 mV therefore move the baseline by
(8 + 9) x 3 / 2 = 25.5 mV a side, and full scale plus that stays within the
0.65 V a side that the compression row holds. The common-mode row allows
0.83 to 0.97 V, which is vdd/2 at the three corners (0.855 to 0.945 V) with
25 mV either way for the common-mode loop and its divider. Note that the
stand-in has no mismatch, so signoff refuses a mismatch row on it (all
samples equal).

Runs behind the figures:

D1
  ``signoff sim signoff/scratch_dc.toml BENCH --schematic`` for each of the
  four benches, in a clone of the project whose configuration includes the
  locked limits and names the stand-in as the schematic of ``shaper_ota``
  (``schematic = "tests/cases/ota_dc_standin.spice"``), with the kit's
  ``res_high_po``.
D2
  ``python3 -m pytest tests/test_ota_dc_benches.py tests/test_ota_noise_parts.py``,
  which runs the decks by hand on the stand-in with ideal resistors in place
  of the kit's (200 ohm, 500 ohm and 4 kohm at the benches' three lengths),
  and the breakdown script on the noise bench's file. Two cases use the
  kit's resistors.

Loop gain
---------

The bench ``ota_loop`` (``benches/ota_loop.sp``) holds two copies of
stage 2 as described under Swing, one without and one with the output
load. R3, R4 and C4 are ideal ``.param`` values (``r3``, ``r4``, ``c4``),
so they do not follow the resistor and capacitor corners. Each loop is
broken at the OTA outputs, between each output pin and everything that it
drives. The cell senses its common mode on two pins of its own,
``sense_p`` and ``sense_n``, which the shaper ties to the outputs and the
bench ties to the far side of the probes. One break then opens both
common-mode paths, the sensing loop and the path through R4 and the OTA
inputs, and the differential loop as well. Each break is a Tian probe: a
0 V source in series and a 0 A current source into the forward side, so the
operating point is that of the closed stage. Four AC runs from 1 Hz to
10 GHz (100 points per decade) inject first the voltage and then the
current, with opposite signs on the two outputs for the differential loop
and equal signs for the common-mode loop. Middlebrook's formula is written
without dividing by the current into the forward side, which is zero where
the loop is opened at a gate.
Both copies are driven in every run. The two ratios of each run are
combined by Middlebrook's formula into the loop gain T, which is positive
at low frequency for negative feedback.

The crossover is the first frequency where abs(T) falls through one, and
the phase margin is 180 degrees plus the unwrapped phase of T there, both
interpolated linearly in log frequency. The gain margin is read where the
phase first falls through -180 degrees, and it is printed only for a loop
that also has a crossover. A loop whose T never falls through one inside
the sweep, or whose phase at 1 Hz is more than 90 degrees from zero
(positive feedback), prints none of its figures, so signoff fails its rows.

+---------------------------------+------+---------------------------------------------+
| Figure                          | Unit | Meaning                                     |
+=================================+======+=============================================+
| ``pm_dm_deg``                   | deg  | differential phase margin, without load     |
+---------------------------------+------+---------------------------------------------+
| ``fc_dm_mhz``                   | MHz  | differential crossover, without load        |
+---------------------------------+------+---------------------------------------------+
| ``pm_cm_deg``                   | deg  | common-mode phase margin, without load      |
+---------------------------------+------+---------------------------------------------+
| ``fc_cm_mhz``                   | MHz  | common-mode crossover, without load         |
+---------------------------------+------+---------------------------------------------+
| ``pm_dm_loaded_deg``            | deg  | differential phase margin, with load        |
+---------------------------------+------+---------------------------------------------+
| ``fc_dm_loaded_mhz``            | MHz  | differential crossover, with load           |
+---------------------------------+------+---------------------------------------------+
| ``pm_cm_loaded_deg``            | deg  | common-mode phase margin, with load         |
+---------------------------------+------+---------------------------------------------+
| ``fc_cm_loaded_mhz``            | MHz  | common-mode crossover, with load            |
+---------------------------------+------+---------------------------------------------+
| ``gain_margin_dm_db`` and the   | dB   | gain margin of each loop, only where its    |
| same for ``cm``, ``dm_loaded``, |      | phase reaches -180 degrees below 10 GHz     |
| ``cm_loaded``                   |      |                                             |
+---------------------------------+------+---------------------------------------------+

Note that C4 makes the feedback factor rise from 1/9 below 10.4 MHz
(1/(2 pi R4 C4)) towards one above 94 MHz, so near the crossover the stage
is close to unity gain and the loop gains about 18 degrees of phase from
the C4 zero. The OTA must therefore be unity-gain stable.

The probe only sees a loop that passes through the output pins. A
common-mode feedback that senses the outputs inside the cell would close
before the probe, and the bench would see only the weak path through R4
and the OTA inputs. The sense pins avoid that, and
``test_common_mode_loop_inside_the_cell_is_measured`` runs the stand-in
with its sensing moved to those pins. Opening the sensing loop alone (at
the amplifier's input) is not enough either, because the path through the
inputs then stays closed and can have a loop gain above one on its own, so
that the opened loop reads as positive feedback at 1 Hz.

Hand check
~~~~~~~~~~

Until the OTA is drawn, the benches run on a behavioural stand-in
(``tests/cases/ota_loop_standin.spice``) of ideal sources, resistors and
capacitors. Its differential path has a gain of 1000 and poles at 0.3 MHz
and 200 MHz. Its common-mode path has a gain of 300 and poles at 1 MHz,
200 MHz and 400 MHz, and it senses the input common mode, which the network
ties to the output common mode, so that its loop closes through the pins.
Each output is driven through 50 ohm. The loop gain of either mode is then

    T(s) = A(s) beta(s) Z(s) / (Z(s) + 50 ohm)

with beta = R3 / (R3 + Z4), Z4 = R4 / (1 + s R4 C4) and Z = R3 + Z4 on
each side. With load, Z is in parallel with 200 ohm plus the pad, which is
10 pF for the common mode and 10 pF in parallel with 5 kohm for the
differential mode. The test file evaluates these expressions on a fine
grid.

The 200 ohm takes gain off the loop, so both crossovers fall with the load.
Because the stand-in's second pole lies near the crossover, the phase
gained by crossing lower is more than the pad pole takes, and both margins
rise.

+------------------------------+--------+--------+
| Figure                       | Hand   | Bench  |
+==============================+========+========+
| ``pm_dm_deg``                | 68.89  | 68.89  |
+------------------------------+--------+--------+
| ``fc_dm_mhz``                | 191.10 | 191.10 |
+------------------------------+--------+--------+
| ``pm_dm_loaded_deg``         | 71.71  | 71.71  |
+------------------------------+--------+--------+
| ``fc_dm_loaded_mhz``         | 164.60 | 164.59 |
+------------------------------+--------+--------+
| ``pm_cm_deg``                | 48.58  | 48.58  |
+------------------------------+--------+--------+
| ``fc_cm_mhz``                | 177.93 | 177.93 |
+------------------------------+--------+--------+
| ``pm_cm_loaded_deg``         | 53.41  | 53.41  |
+------------------------------+--------+--------+
| ``fc_cm_loaded_mhz``         | 155.16 | 155.16 |
+------------------------------+--------+--------+
| ``gain_margin_cm_db``        | 10.87  | 10.88  |
+------------------------------+--------+--------+
| ``gain_margin_cm_loaded_db`` | 12.01  | 12.01  |
+------------------------------+--------+--------+

With the third pole moved from the common-mode to the differential path,
the two margins change places (48.35 and 69.10 degrees, bench 48.35 and
69.10).

Open-loop gain
--------------

The bench ``ota_ac`` (``benches/ota_ac.sp``) uses the same two copies and
the same probe, with the differential injection only. It divides the loop
gain by the feedback factor, which it reads in the voltage run as the
differential voltage at the OTA inputs over that on the network side of the
probe, with the sign of the loop. That is the network as it stands,
including the input capacitance of the OTA. The quotient is the open-loop
differential gain of the OTA loaded by its feedback network (and by the
series resistors and pad load in the loaded copy). GBW here is the
unity-gain frequency of that loaded gain, not A0 times the frequency of
the first pole. The same negative-feedback check as in ``ota_loop`` applies.

+--------------------+------+-----------------------------------------------+
| Figure             | Unit | Meaning                                       |
+====================+======+===============================================+
| ``a0_db``          | dB   | open-loop gain at 1 Hz, without load          |
+--------------------+------+-----------------------------------------------+
| ``gbw_mhz``        | MHz  | unity-gain frequency of the open-loop gain    |
+--------------------+------+-----------------------------------------------+
| ``a0_loaded_db``   | dB   | open-loop gain at 1 Hz, with load             |
+--------------------+------+-----------------------------------------------+
| ``gbw_loaded_mhz`` | MHz  | unity-gain frequency, with load               |
+--------------------+------+-----------------------------------------------+

The rows hold ``gbw_loaded_mhz``, because the remlay architecture (section
Shaper) asks for the GBW of the second OTA with the output load.

Hand check
~~~~~~~~~~

For the stand-in, ``ota_ac`` prints A(s) Z/(Z + 50 ohm), with A, Z and the
load as in the loop check.

+------------------------------+--------+--------+
| Figure                       | Hand   | Bench  |
+==============================+========+========+
| ``a0_db``                    | 59.98  | 59.98  |
+------------------------------+--------+--------+
| ``gbw_mhz``                  | 205.10 | 205.10 |
+------------------------------+--------+--------+
| ``a0_loaded_db``             | 59.89  | 59.89  |
+------------------------------+--------+--------+
| ``gbw_loaded_mhz``           | 180.62 | 180.62 |
+------------------------------+--------+--------+

Step response
-------------

The bench ``ota_step`` (``benches/ota_step.sp``) steps the two sources by
10 mV differentially (``step``) in 10 ps and runs 200 ns of transient with
steps of at most 20 ps. It prints the overshoot of ``outp - outn`` over
its final value, and the phase margin of an integrator-and-pole loop with
that overshoot (damping zeta = -ln(OS)/sqrt(pi^2 + ln(OS)^2), phase margin
= atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2))). A response of the
wrong sign or of less than half the step prints nothing, and a response
without overshoot prints ``overshoot_pct = 0`` and no margin.

+-------------------+------+----------------------------------------------------+
| Figure            | Unit | Meaning                                            |
+===================+======+====================================================+
| ``overshoot_pct`` | %    | peak of the differential output step over its      |
|                   |      | final value, minus one                             |
+-------------------+------+----------------------------------------------------+
| ``pm_step_deg``   | deg  | phase margin of a second-order loop with this      |
|                   |      | overshoot                                          |
+-------------------+------+----------------------------------------------------+

In the stage 2 setting, the C4 zero and the closed-loop pole next to it
leave a slow tail of about 15 ns that hides the overshoot. The step
therefore runs in unity gain (R4 = R3 = 2 kohm, no C4), where the loop is
close to second order. The margin to compare is that of ``ota_loop`` run
in the same setting, ``--at r4=2000 --at c4=0``. This comparison checks
the probe method. The stage 2 margin itself is not second order and is only
measured by the probe.

Hand check
~~~~~~~~~~

In unity gain the closed loop of the stand-in is second order, with
wn^2 = w1 w2 (1 + K) and 2 zeta wn = w1 + w2 (K = 493.8). That gives
zeta = 0.581 and 10.60 % of overshoot. The bench reads 10.74 %, because
1.2 % of the step passes through R4 and the 50 ohm output resistance
without the OTA. The implied margin is 57.77 degrees, against 58.03
degrees from the probe (hand 58.03). With 1 ohm of output resistance the
tests find 10.83 % (hand 10.82 %) and 57.66 against 57.78 degrees.

Runs
~~~~

Every stand-in figure under Loop gain, Open-loop gain and Step response
was printed by
``signoff sim signoff/scratch_ota.toml ota_loop ota_ac ota_step --schematic -j 2``
and, for the unity-gain margin,
``signoff sim signoff/scratch_ota.toml ota_loop --schematic -j 2 --corner tt --at r4=2000 --at c4=0``,
in a scratch clone whose configuration includes the locked limits and
names the stand-in as the schematic of ``shaper_ota``. The hand values and
the second stand-in come from
``python3 -m pytest tests/test_ota_loop_benches.py``, which runs the decks
by hand on the stand-in (ideal 200 ohm resistors, and the kit's
``res_high_po`` in one test) in about 16 s. At tt the kit resistor gives
the figures of the ideal 200 ohm within 0.01 degree.

Start-up and recovery
---------------------

Both benches hold stage 1 as the shaper has it, with R1 and C1 from a
source at vdd/2 and R2 parallel to C2 from each output back to the
opposite input, so that the inputs follow the output common mode. The
bench ``ota_startup`` (``benches/ota_startup.sp``) ramps ``vdd``, ``iref``
and the source from zero in 1 us and runs 3 us from zero initial
conditions. It prints ``startup_cm_error_mv``, the mean output common mode
from 2 to 3 us less vdd/2, and ``startup_ripple_mv``, the larger
peak-to-peak swing of either output over the same microsecond. The bench
``ota_recovery`` (``benches/ota_recovery.sp``) starts with the supplies up
and with the outputs and inputs held at vdd while the operating point is
solved, which is the state where a pfet input pair is off, and then
releases them. It prints ``recovery_cm_error_mv`` over the same window. A
second row holds the recovery at ss, 0 C and 1.71 V, where the OTA once
kept a second state (Shaper OTA, section The high state).

On the stand-in of the offset benches, whose output common mode is vdd/2
plus a set shift, both errors equal the shift within 0.5 mV and the ripple
is zero, and a netlist without the cell prints neither figure
(``tests/test_ota_startup_bench.py``).
