Shaper OTA
==========

Each shaper stage is built around one ``shaper_ota``, a fully differential
two-stage Miller OTA on the 1.8 V supply. A low-threshold pfet pair
(``pfet_01v8_lvt``) drives nfet loads, pfet common-source stages with nfet
current sinks make the outputs, and each side is compensated by Cc with a
nulling resistor Rz. A continuous-time common-mode loop holds the outputs at
vdd/2. It senses them on two pins of its own through Rs with Cs across,
scales the sensed level by 3/4, compares it with 3/8 of vdd from a resistor
divider in a second low-threshold pfet pair, and sets the gates of the
stage-1 loads. Every current comes from ``iref`` through pfet and nfet
mirrors. A small pfet pair with its gate at 5/8 of vdd, the tail clamp,
takes the tail current when the inputs rise too high. The cell is generated
by ``blocks/shaper_ota.py`` from remlay primitives, and so far only its
schematic exists. Its layout is the next shaper step.

Why a pfet input
----------------

The input common mode equals the output common mode in both stages (through
R2 in stage 1, through R4 in stage 2), so it sits at about 0.9 V. The first
schematic used an nfet pair there. Its tail was left with 0.17 V at tt, and
it failed to start in stage 1. While the outputs come up, the inputs follow
them through R2 with the time constant R2 C1 (122 ns), and for inputs
between about 0.6 and 0.8 V the nfet tail is in its linear region. The input
pair then turns a common-mode input into a large current (about 5 mS), and
C2 couples a tenth of the output common mode straight back to the inputs.
That path outran the common-mode loop, and the stage settled into a 25 MHz
oscillation between about 0.4 and 1.0 V instead of reaching 0.9 V. Scratch
runs that held the inputs through 10 Mohm and kicked the outputs with a
current pulse (process, temperature and supply of each corner, nominal
resistors and capacitors) oscillated with the inputs at 0.6 and 0.7 V at
all three corners and at 0.8 V at tt and ff_cold, and settled at 0.5 and
0.9 V at tt. A low-threshold nfet pair only moved the bad range 0.1 V lower.

A pfet pair comes up from below, where its tail has the most room, so the
stage never passes through that range. The kit's ``pfet_01v8`` needs about
1 V of gate drive, but ``pfet_01v8_lvt`` at L = 0.5 um needs 0.54 V at the
input pair's current, which leaves the tail 0.36 V at tt and 0.33 V at
ss_hot. The pair is also quieter, 2.3 nV/rtHz a device at 1 MHz against
8.4 for the old nfet pair (scratch noise runs of a single device at the
pair's current).

The high state
--------------

A stage whose inputs follow its outputs has a second DC state, with the
outputs high and the input pair off. Nothing then pulls the stage-1 outputs
(``n_d1``, ``n_d2``) up, so two 10 uA pfet keepers from the bias mirror feed
them. Without the keepers the noise bench's operating point at tt landed in
this state (outputs at 1.78 V), and a scratch copy of the netlist without
them stayed 0.84 to 0.93 V high in ``ota_recovery`` at every corner.

The keepers alone do not remove the state at ss, 0 C and 1.71 V. There
``ota_recovery`` read +458 mV (``signoff sim signoff/channel_hg50.toml
ota_recovery --schematic --corner ss_hot --at temp=0 -j 1`` at commit
280f89e), and a 30 us transient held ``outp`` at 1.317 V with ``n_tail`` at
1.709 V. With the outputs that high, the sensed level ``n_cms`` (0.988 V)
is far above ``n_vref`` (0.641 V), and side A of the common-mode pair
carries only a few microamperes into ``n_vcmfb``. The loads mirror that
current. At the slow, cold corner it still equals the keepers' 9 uA at an
output level where the input pair is off, so the loads and the keepers
balance and nothing moves.

The tail clamp removes the state at its cause, the missing stage-1 current.
It is a second pair of ``pfet_01v8_lvt`` (8 fingers of 8 um, L 0.5 um,
a sixth of a pair side) from ``n_tail`` to ``n_d1`` and ``n_d2``, with
both gates at ``n_vclamp``, 5/8 of vdd from a divider of its own. When the
inputs rise above about 5/8 of vdd, the tail current flows through the
clamp into the stage-1 outputs as it would through the pair. The output
pfets then turn off and the outputs come down at any input level, so the
common-mode loop alone sets the level. At ss, 0 C and 1.71 V the clamp
passes only part of the tail current, because the tail mirror runs out of
headroom and ``n_tail`` stops about 15 mV below vdd. The review of the
changed plan rebuilt the OTA from the device table below and found the
clamp carrying 98 of 353 uA there with iref at 9 uA, and 102 of 428 uA with
iref at 11 uA. That still removes the high state, but the escape is
narrowest there, so the row at that corner runs with iref at both ends of
its range (-14.5 and -23.1 mV from ``signoff sim signoff/channel_hg50.toml
ota_recovery --schematic -j 2``). In normal operation the clamp gate
sits 0.2 V above the inputs, and the clamp carries 0.59 uA a side at tt
(0.3 % of a pair side).

We checked the states with scratch DC sweeps of stage 1 opened in its
common mode, on the netlists of commits 280f89e and 22533af: the input
common mode is forced in steps of 10 mV, the differential loop is closed
through the inputs, and the output common mode is read. Stage 1
rests where the two are equal. Before the clamp, ss at 0 C had three such
points (0.841 V, an unstable one at 1.280 V, and the high state at
1.311 V), and ss_hot came within 61 mV of a second one. With the clamp
every corner and crossing has one point, the output common mode stays
below 1.14 V for any input, and for inputs above 1.1 V the output is at
least 127 mV below the input (ss at 0 C, the closest case).

.. list-table::
   :header-rows: 1

   * - Corner
     - Resting points before (V)
     - Closest approach above 1.1 V, before (mV)
     - Resting points with the clamp (V)
     - Closest approach above 1.1 V, with the clamp (mV)
   * - tt
     - 0.893
     - -101
     - 0.893
     - -200
   * - ss_hot
     - 0.846
     - -61
     - 0.846
     - -239
   * - ff_cold
     - 0.941
     - -155
     - 0.941
     - -155
   * - ss, 0 C, 1.71 V
     - 0.841, 1.280, 1.311
     - +1
     - 0.841
     - -127
   * - ff, 85 C, 1.71 V
     - 0.847
     - -148
     - 0.847
     - -159
   * - ss_hot, passives low
     - 0.846
     - -61
     - 0.846
     - -239
   * - ff_cold, passives high
     - 0.941
     - -155
     - 0.941
     - -155

The transient agrees with the sweep: ``ota_recovery`` settles at 0.8405 V
at ss, 0 C with the clamp, and at 1.3133 V before it, against resting points
of 0.841 and 1.311 V.

The clamp has its own divider because its gate-drain capacitance, on the
reference divider, coupled the stage-1 outputs into ``n_vref``, and the
common-mode margin at ff_cold fell from 69.6 to 65.3 degrees (16 fingers).
With a divider of its own the clamp costs 0.5 degree there. The size is a
trade between the escape margin and the GBW at ss_hot, which the clamp's
drain capacitance on ``n_d1`` lowers. 4, 8 and 16 fingers gave closest
approaches of 87, 127 and 147 mV at ss, 0 C and loaded GBWs of 255.6, 254.6
and 252.6 MHz at ss_hot. We took 8.

Stronger keepers were not tried. Each keeper's current also flows in a
load, and the loads are the largest noise term of the OTA (section Noise),
while the clamp carries almost nothing in normal operation. The clamp
raises the ENI at ss_hot from 73.98 to 74.15 nA in the noise bench (0.2 %)
and the input noise at 1 MHz from 8.728 to 8.763 nV/rtHz (0.4 %).

The bench ``ota_recovery`` starts stage 1 from the high state at every
corner, and the row ``shaper_ota_recovery_level_ss_cold`` holds it at ss,
0 C and 1.71 V with iref at 9 and 11 uA.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Use
   * - ``inp``, ``inn``
     - inputs; ``outp`` rises with ``inp``
   * - ``outp``, ``outn``
     - outputs, common mode vdd/2. The shaper drives its pins through
       200 ohm of ``res_high_po`` in each output. With the pad load directly
       on the outputs, the stage-2 differential margin fails the 60 degree
       row at ff_cold.
   * - ``sense_p``, ``sense_n``
     - common-mode sense inputs; the shaper ties them to ``outp`` and
       ``outn``, and the loop testbench ties them to the far side of its
       probes so that one break opens every common-mode path
   * - ``iref``
     - 10 uA, sunk from the pin
   * - ``vdd``, ``vss``
     - supply and ground

Devices
-------

Sizes are per side. A unit of a mirror is two fingers. The operating point
is at tt in the stage-2 setting (R3 = 2 kohm, R4 = 16 kohm), from a scratch
operating-point run of the generated netlist.

.. list-table::
   :header-rows: 1

   * - Device
     - Primitive and size
     - Id (uA)
     - gm (mS)
     - abs(Vds) (V)
     - abs(Vgs) - abs(Vth) (V)
   * - input pair
     - ``DifferentialPair`` ``pfet_01v8_lvt``, 48 fingers of 8 um, L 0.5 um
     - 204
     - 2.81
     - 0.66
     - 0.030
   * - stage-1 tail
     - ``CurrentMirror`` pfet, 84 units of 10 um, L 1 um
     - 408
     - 6.23
     - 0.36
     - 0.031
   * - stage-1 load
     - ``CurrentMirror`` nfet, 5 units of 2.5 um, L 1.4 um, from the
       common-mode diode
     - 214
     - 1.28
     - 0.78
     - 0.31
   * - keeper
     - ``CurrentMirror`` pfet, 2 units of 10 um, L 1 um
     - 10
     - 0.15
     - 1.02
     - 0.031
   * - tail clamp
     - ``Mos`` ``pfet_01v8_lvt``, 8 fingers of 8 um, L 0.5 um, gate at 5/8
       of vdd
     - 0.59
     - 0.014
     - 0.66
     - -0.20
   * - output pfet
     - ``DifferentialPair`` pfet, 60 fingers of 10 um, L 0.3 um
     - 993
     - 12.7
     - 0.91
     - 0.073
   * - output sink
     - ``CurrentMirror`` nfet, 48 units of 5 um, L 0.5 um
     - 988
     - 16.3
     - 0.89
     - 0.059
   * - common-mode pair
     - ``DifferentialPair`` ``pfet_01v8_lvt``, 16 fingers of 4 um, L 1 um
     - 215
     - 1.30
     - 0.64
     - 0.33
   * - common-mode tail
     - ``CurrentMirror`` pfet, 88 units of 10 um, L 1 um
     - 424
     - 6.48
     - 0.28
     - 0.031
   * - common-mode diode
     - ``CurrentMirror`` nfet, 5 units of 2.5 um, L 1.4 um
     - 215
     - 1.29
     - 0.89
     - 0.31
   * - Cc, Rz
     - ``CapacitorArray`` 3 units of 9.5 um (0.56 pF), ``ResistorArray``
       5.73 x 4.0 um (300 ohm)
     -
     -
     -
     -
   * - Rs, Cs
     - 40 kohm of 0.35 um ``res_high_po`` from each sense pin and 60 kohm
       to vss, one 12 um MIM unit (0.29 pF) across each Rs
     -
     -
     -
     -
   * - reference divider
     - five 50 kohm units above and three below, 0.35 um ``res_high_po``
     -
     -
     -
     -
   * - clamp divider
     - three 50 kohm units above and five below, 0.35 um ``res_high_po``
     -
     -
     -
     -

The stage-1 loads run at 0.31 V of overdrive, so their noise current is
small next to the input pair's (gm 1.28 against 2.81 mS). The common-mode
diode carries as much as a load. The pole at its gate then lies well above
the common-mode crossover (53 MHz at tt) although the loads are 1.4 um
long, which keeps their flicker noise down. The 3/4 scaling of the sensed
level puts the common-mode pair's inputs at 0.67 V, so its tail keeps
0.28 V at tt. Without it the tail was left under 0.1 V at ss_hot and the
output common mode fell 40 mV low. The keepers add 10 uA to each load,
and the common-mode tail carries 3 units more than twice the loads' share
so that the pair is balanced at the operating point.

The quiescent current is 2.88 mA at tt and 3.20 mA at ff_cold. The DC gain
is 55.5 dB at tt.

Figures
-------

The benches are described in the Shaper OTA benches document. Every figure
below is from ``signoff sim signoff/channel_hg50.toml ota_loop ota_ac
ota_swing ota_noise ota_supply ota_offset ota_startup ota_recovery ota_step
--schematic -j 3`` in the working tree of commit 4890be0 (the tail clamp,
and the noise bench with R1 and R2 of ``res_high_po``).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - differential margin, stage 2
     - 60 deg or more
     - 69.1
     - 74.9
     - 62.8
   * - the same with 200 ohm and the pad load
     - 60 deg or more
     - 86.0
     - 90.1
     - 82.2
   * - common-mode margin, stage 2
     - 45 deg or more
     - 71.9
     - 74.5
     - 69.1
   * - the same with 200 ohm and the pad load
     - 45 deg or more
     - 58.0
     - 60.3
     - 54.7
   * - GBW with 200 ohm and the pad load
     - 300 MHz at tt, 250 at ss_hot
     - 333
     - 254.6
     -
   * - gain compression at 0.65 V a side
     - 1 % or less
     - 0.18
     - 0.29
     - 0.14
   * - output common mode
     - 0.83 to 0.97 V
     - 0.893
     - 0.847
     - 0.941
   * - quiescent current
     - 4 mA or less at tt, 4.4 at ff_cold
     - 2.88
     -
     - 3.20
   * - input noise at 1, 3 and 10 MHz (nV/rtHz)
     -
     - 8.1, 6.2, 5.2
     - 8.8, 7.0, 6.1
     - 7.7, 5.8, 4.8
   * - stage-1 share of the ENI
     - 40 nA or less
     - 63.9
     - 74.2
     - 57.9
   * - start-up, common-mode error in stage 1
     - +-50 mV
     - -6.6
     - -8.5
     - -4.1
   * - start-up, ripple in stage 1
     - 10 mV or less
     - 0.73
     - 1.68
     - 0.23
   * - recovery from vdd, common-mode error in stage 1
     - +-50 mV
     - -6.7
     - -8.7
     - -4.1
   * - the same at ss, 0 C and 1.71 V
     - +-50 mV
     -
     - -14.5
     -
   * - offset, worst of ten samples
     - +-3 mV
     - -2.29
     -
     -

The tail clamp moved every other figure by little. Before it (the same
command at commit 280f89e) the margins were 69.2, 75.0 and 62.9 degrees
(differential) and 72.4, 74.8 and 69.6 degrees (common mode), the loaded
GBW was 335 and 256.7 MHz, the current 2.87 and 3.19 mA, and the worst
offset -2.30 mV. The ENI row also moved because the noise bench changed
(section Noise).

The common-mode crossover is 53 MHz at tt (41 MHz with 200 ohm and the pad
load), and the common-mode gain margin is 7.2 dB or more. The offset samples
have a sigma of 1.27 mV. The schematic now writes the finger count as
``mult``, so each device's fingers share one draw with the spread of their
mean (Primitive mismatch study, section How signoff runs mismatch).

Cross-checks
------------

The step response cross-checks the differential margin. In unity gain
(R4 = R3, no C4) the loop probe gives 39.6, 45.0 and 33.3 degrees at tt,
ss_hot and ff_cold (``signoff sim signoff/channel_hg50.toml ota_loop
--schematic --at r4=2000 --at c4=0 -j 3``, with and without the clamp), and
the 10 mV step overshoots by 30.3, 23.8 and 38.4 %, which a second-order loop
has at 38.9, 44.6 and 32.3 degrees. The two agree within 1 degree.

The GBW is compared with gm1/(2 pi Cc). With the input pair's gm of
2.81 mS and Cc of 0.56 pF that gives 800 MHz. Adding the output pfet's
gate-drain overlap (about 0.2 pF for 600 um at L = 0.3 um) to Cc gives
590 MHz, against 610 MHz that ``ota_ac`` reads without the load at tt. The
loaded figure (333 MHz) is lower because the 200 ohm and the pad leave the
second stage a gain of only a few near the crossover, which weakens the
Miller effect.

The GBW target comes from the behavioural study of the shaper (Shaper OTA
gain-bandwidth study). No GBW brings ss_hot to 38 ns with the time-constant
trim two codes from its end, because the trim range of 0.7 to 1.35 is
centred too high and is too narrow for the RC spread, so the rows keep the
plan's 300 MHz at tt and 250 MHz at ss_hot. The trim range is for the shaper
stages to fix.

Crossings
---------

The configuration ``signoff/crossings.toml`` adds four corners to the locked
three, for runs outside CI at the crossings of the operating range. Each
passive crossing keeps the other values of the locked corner of its
process, and ff at 85 C takes vdd3 low with vdd and ``iref`` as ff_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, temperature, vdd
     - Resistors and capacitors
     - ``iref`` (uA)
   * - ``ss_cold``
     - ss, 0 C, 1.71 V
     - high
     - 9
   * - ``ff_hot``
     - ff, 85 C, 1.71 V
     - low
     - 11
   * - ``ss_passives_low``
     - ss, 85 C, 1.71 V
     - low
     - 9
   * - ``ff_passives_high``
     - ff, 0 C, 1.89 V
     - high
     - 11

The OTA's shortest benches gave these figures on the schematic with
``signoff sim signoff/crossings.toml ota_recovery ota_startup ota_loop
--schematic --corner ss_cold,ff_hot,ss_passives_low,ff_passives_high -j 3``
in the working tree of commit 747ad28. Every row is met at every crossing.
The column before the clamp is the same command on the netlist of commit
280f89e, where only the recovery at ``ss_cold`` failed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ``ss_cold``
     - ``ff_hot``
     - ``ss_passives_low``
     - ``ff_passives_high``
   * - recovery error (mV)
     - +-50
     - -14.5
     - -8.3
     - -8.7
     - -4.1
   * - the same before the clamp (mV)
     - +-50
     - +458.3
     - -8.3
     - -8.7
     - -4.1
   * - start-up error (mV)
     - +-50
     - -13.9
     - -8.3
     - -8.5
     - -4.0
   * - start-up ripple (mV)
     - 10
     - 3.99
     - 0.21
     - 1.34
     - 0.31
   * - differential margin (deg)
     - 60
     - 75.9
     - 62.4
     - 62.1
     - 75.9
   * - the same with 200 ohm and the pad load (deg)
     - 60
     - 90.0
     - 82.3
     - 82.8
     - 89.5
   * - common-mode margin (deg)
     - 45
     - 73.3
     - 69.0
     - 68.2
     - 74.8
   * - the same with 200 ohm and the pad load (deg)
     - 45
     - 63.4
     - 53.5
     - 51.8
     - 62.8

Because ``--corner`` takes the place of each row's corners, the run also
holds ``shaper_ota_recovery_level_ss_cold`` at 0 C at every crossing
(-14.5 to -4.1 mV). The lowest margins stay at ff_cold and ss_hot with
its passives low, both above their limits. The crossings take 16 runs
(four of them the 0 C runs of that row) of 0.8 to 1.1 CPU-seconds each,
15 CPU-seconds in all.

Noise
-----

The noise bench integrates the noise of every device at the output of the
shaper and prints stage 1's ENI by device group, thermal and flicker apart
(Shaper OTA benches, section Noise). At ss_hot the OTA gives 59.8 nA and R1
and R2 give 43.8 nA, and three quarters of the OTA's noise power is thermal.
The thermal noise of the loads and of the input pair is the largest part,
and the flicker noise of the loads comes third. The input pair carries only
0.2 mA a side, less than the common-mode tail, so its gm is low for the
current that the OTA draws, and the loads' thermal noise is larger than the
pair's although their gm is less than half of it.

.. list-table::
   :header-rows: 1

   * - Group
     - Thermal, both sides (nA)
     - Flicker, both sides (nA)
     - Thermal, one device (nA)
     - Flicker, one device (nA)
   * - stage-1 loads
     - 39.1
     - 27.4
     - 27.7
     - 19.4
   * - input pair
     - 34.0
     - 6.7
     - 24.1
     - 4.7
   * - keepers
     - 8.0
     - 0.6
     - 5.7
     - 0.4
   * - tail clamp
     - 2.5
     - 0.1
     - 1.8
     - 0.1
   * - rest of the OTA
     - 4.4
     - 1.7
     -
     -
   * - first OTA
     - 52.7
     - 28.3
     -
     -
   * - R1
     - 35.5
     -
     - 25.1
     -
   * - R2
     - 25.7
     -
     - 18.2
     -

The figures are from the run of section Figures at ss_hot. The OTA's rows
add to 59.8 nA (52.7 thermal and 28.3 flicker in quadrature), R1 and R2 to
43.8 nA, and all parts to 74.15 nA, which equals the bench's own
``eni_shaper_na`` (74.15 nA, the script fails if the parts miss ngspice's
total by more than 0.1 % in power). A second simulation with R1 and R2
replaced by noiseless resistors of the corner's values (584.3 ohm and
4.695 kohm) gave 59.72 nA for the OTA alone, against 59.81 nA from the
parts. The kit's ``res_high_po`` has no flicker term.

At tt the OTA gives 51.8 nA and R1 and R2 37.4 nA (63.9 in all), and at
ff_cold 47.6 and 32.9 nA (57.9). Before the bench placed the kit's
resistors, its ideal 500 ohm and 4 kohm gave R1 and R2 40.6 nA at ss_hot
and the row 72.2 nA. At the high resistor corner they are 584 ohm and
4.69 kohm, and with C1 and C2 trimmed to hold the time constants their
share rises to 43.8 nA.

Open problems
-------------

**Noise.** The stage-1 share of the ENI is 74.2 nA at ss_hot against
40 nA. R1 and R2 alone give 43.8 nA there, so no OTA meets the row with the
plan's R1 (500 ohm) and R2 (4 kohm). The OTA's input noise came down from
12.8 to 8.8 nV/rtHz at 1 MHz (ss_hot) with the pfet pair, and three
quarters of what remains is thermal noise of the loads and the input pair
(section Noise). The row stays open until the shaper stages lower R1 and R2
(with C1 and C2 raised to keep the time constants) and the first OTA is
redesigned for lower thermal noise, with more of its current in the input
pair and loads of lower gm.

**Unity gain.** The margins above are in the stage-2 setting, where C4 lifts
the feedback factor near the crossover. In unity gain without C4 the margin
is only 33 degrees at ff_cold (Cross-checks). Neither shaper stage runs the
OTA that way, so no row holds it, but a third use of the cell would need a
larger Cc.

**Layout.** The cell has no layout yet. Its rows are judged on the schematic
and every one of them is on the pending list until the extraction exists.

Run times
---------

CPU times of one bench run at one corner, from ngspice on the decks of the
run of section Figures, run again one at a time (one thread, 8-core host
shared with other jobs). The time of ``ota_noise`` includes its breakdown
script, and the breakdown adds about 0.5 s to a run.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (s)
     - ss_hot (s)
     - ff_cold (s)
   * - ``ota_loop``
     - 0.80
     - 0.82
     - 0.85
   * - ``ota_ac``
     - 0.64
     - 0.66
     -
   * - ``ota_swing``
     - 0.49
     - 0.49
     - 0.59
   * - ``ota_noise``
     - 3.83
     - 3.91
     - 3.89
   * - ``ota_supply``
     - 0.35
     -
     - 0.32
   * - ``ota_offset`` (one sample)
     - 0.36
     - 0.38
     - 0.35
   * - ``ota_startup``
     - 1.05
     - 1.05
     - 1.05
   * - ``ota_recovery``
     - 1.08
     - 1.10
     - 1.09
   * - ``ota_recovery`` at 0 C
     -
     - 1.13
     -
   * - ``ota_step``
     - 2.26
     - 2.68
     - 2.68

With the ten offset samples (0.33 to 0.36 s each) the OTA benches add about
37 CPU-seconds to a sign-off run.
