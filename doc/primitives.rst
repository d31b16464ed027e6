Primitives
==========

A primitive is a frozen dataclass whose fields are its parameters. It draws
its own layout with klayout.db and writes the matching SPICE subcircuit and
LEF abstract, so the netlist and the layout always agree on every size. Six
primitives are public, and a ``Block`` places them into a cell of a design::

    from remlay import Mos, DifferentialPair, CurrentMirror, GuardRing, ResistorArray, CapacitorArray, Block, Views, Pin

    tail = Mos("tail", "nfet_01v8", 10.0, 0.5, 150, rows=5, source="vss", body="vss")
    tail.write("build")  # build/gds/tail.gds, build/spice/tail.spice, build/lef/tail.lef

``build()`` returns a ``Views``, which holds the drawing, the port list and the subcircuit, without
writing anything. ``write(build_dir, generator)`` writes the GDS, SPICE and
LEF views under ``build_dir/gds``, ``build_dir/spice`` and ``build_dir/lef``.
The first line of the SPICE and LEF files names the generator, which is
``remlay.Mos`` and so on unless another name is given. The cell, the
subcircuit and the LEF macro all take the primitive's ``name``. What
``build()`` returns gives sizes in um, as the fields do. Each ``Pin`` of
``drawing.pins`` has its box as ``box_um`` (x0, y0, x1, y1), and
``strap_band_um`` is the height range of a ``CapacitorArray``'s port band.

How transistors are drawn
-------------------------

``Mos``, ``DifferentialPair`` and ``CurrentMirror`` are all drawn the same
way, as a stack of rows of fingers. A row is one diffusion strip in which
source/drain regions and gates alternate, and each region and each gate
carries a net. Neighbouring fingers share their source/drain regions. The
gates are contacted at both ends through poly bars, one bar for each run of
neighbouring gates on the same net. A tap strip on the body net runs below
the first row, between rows and above the last row, and a pfet array sits in
one n well that covers all of it.

Each row carries horizontal met2 tracks, one net per track. The tracks over
the diffusion take the source/drain nets in turn, and the gate tracks sit
above and below the row. Vertical met3 stripes cross the whole array, also
taking the nets in turn, and a via2 joins a track and a stripe wherever their
nets agree. The met3 stripes are the pins of the primitive. A short array is
widened until every net has at least one stripe.

Unless ``dummies`` is 0, dummy fingers are placed at both ends of every
row. Their gates are tied to the body, and each one is shorted to the region
it sits beside. They appear in the netlist as devices whose drain and source
are the same net. The netlist has one line for each device and finger width,
with the finger count as ``m`` (``X...`` lines of ``sky130_fd_pr__nfet_01v8``
or ``sky130_fd_pr__pfet_01v8``).

Field checks
------------

Every field is checked when the object is made. A bad value raises a
``ValueError`` that names the field, the value and what is allowed (for
example ``Mos.fingers = 6: must split evenly over rows = 4``). The rules
that hold for every primitive are:

* ``name`` and every net field must be a SPICE name, a letter or ``_``
  followed by letters, digits or ``_``.
* Widths, lengths and sizes in um must lie on the 5 nm grid (2.005 is
  accepted, 2.001 is not). A numpy float is read as the decimal it prints
  as, so ``np.float32(2.3)`` is 2.3 and not the 2.2999999523 that it holds,
  while ``np.float32(2.301)`` is still refused.
* Counts must be whole numbers and switches must be ``True`` or ``False``.
  A float such as ``4.0`` is refused where a count is expected.

The finger width has a lower limit that depends on the primitive. The
diffusion of a row must hold one met2 track for each of its source/drain
nets. Tracks are 0.4 um wide with 0.3 um spaces where wider ones do not fit,
so a row with N such nets needs a finger width of at least 0.7 N - 0.3 um.

.. list-table::
   :header-rows: 1
   :widths: 24 36 20

   * - Primitive
     - Source/drain nets in a row
     - Narrowest finger width
   * - ``Mos``
     - 2 (source, drain)
     - 1.1 um
   * - ``DifferentialPair``
     - 3 (source, drain_a, drain_b)
     - 1.8 um
   * - ``CurrentMirror`` with k outputs
     - k + 2 (source, reference, outputs)
     - 0.7 k + 1.1 um (1.8 um for one output)

A narrower finger is refused by the constructor with a message such as
``Mos.finger_width_um = 1.0: must be at least 1.1 um, so that each row holds
a met2 track for each of its 2 source and drain nets; allowed range is 1.1
to 24.0``. Only a wider finger helps here, because the track count does not
depend on the number of fingers. A ``CurrentMirror`` therefore has at most
32 outputs, whose 34 tracks need 23.5 um fingers.

Mos
---

``Mos`` is one multi-finger transistor. Its fingers are split evenly over
``rows``, so every row holds ``fingers / rows`` fingers plus ``dummies`` at
each end. Regions alternate from source at the left, so a row with an even
finger count has source at both ends and a row with an odd count ends in
drain. The subcircuit ports are drain, gate, source and body, in that order.
A net given twice (such as body tied to source) appears once.

.. list-table::
   :header-rows: 1
   :widths: 18 6 22 10 44

   * - Field
     - Unit
     - Allowed
     - Default
     - Meaning
   * - ``name``
     -
     - SPICE name
     - required
     - cell, subcircuit and macro name
   * - ``device``
     -
     - ``"nfet_01v8"``, ``"pfet_01v8"``, ``"nfet_01v8_lvt"``, ``"pfet_01v8_lvt"``,
       ``"nfet_g5v0d10v5"``, ``"pfet_g5v0d10v5"``
     - required
     - kit device
   * - ``finger_width_um``
     - um
     - 1.1 to 24.0
     - required
     - width of each finger
   * - ``length_um``
     - um
     - 0.15 to 20.0 (0.35 to 20.0 for ``pfet_01v8_lvt``, 0.5 to 20.0 for the
       g5v0d10v5 devices)
     - required
     - gate length
   * - ``fingers``
     -
     - 1 to 2000, a multiple of ``rows``
     - required
     - total fingers, without dummies
   * - ``rows``
     -
     - 1 to 64
     - 1
     - rows the fingers are split over
   * - ``dummies``
     -
     - 0 to 4
     - 1
     - dummy fingers at each end of every row
   * - ``drain``
     -
     - SPICE name, not ``source``
     - ``"d"``
     - drain net
   * - ``gate``
     -
     - SPICE name
     - ``"g"``
     - gate net (may equal ``drain`` for a diode)
   * - ``source``
     -
     - SPICE name
     - ``"s"``
     - source net
   * - ``body``
     -
     - SPICE name
     - ``"b"``
     - body net, on the taps and the dummy gates
   * - ``guard``
     -
     - ``None``, ``"p"``, ``"n"`` (not ``"n"`` for ``pfet_g5v0d10v5``)
     - ``None``
     - guard mark to draw (see Guard marks)

The upper limit of the finger width keeps every diffusion within 15 um of a
tap (latch-up rules LU.2 and LU.3). This holds for all three transistor
primitives.

.. image:: primitives/mos.png
   :alt: Layout of mos_example, four nfet fingers on one row

``Mos("mos_example", "nfet_01v8", 2.0, 0.5, 4)`` has four fingers of
2.0/0.5 um on one row with one dummy at each end. Its netlist is::

    .subckt mos_example d g s b
    XM0 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=4 m=4
    Xdummy1 s b s b sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=2 m=2
    .ends mos_example

Low-threshold devices
~~~~~~~~~~~~~~~~~~~~~

``nfet_01v8_lvt`` and ``pfet_01v8_lvt`` are the kit's 1.8 V devices with a
low threshold. The shaper OTA uses the pfet for its input and common-mode
pairs, because a regular pfet pair does not fit at an input common mode of
about 0.9 V. The fingers, contacts, tracks and stripes are those of the
regular devices, and the netlist names ``sky130_fd_pr__nfet_01v8_lvt`` or
``sky130_fd_pr__pfet_01v8_lvt``. The layout adds one layer. Every row's
diffusion, dummy rows included, is covered by the low-threshold implant
``lvtn`` (GDS 125/44), 0.18 um beyond it on every side. The gates end at the
diffusion edge, so ``lvtn`` encloses them by exactly the kit's minimum there,
and the taps stay outside it. Magic reads a gate under ``lvtn`` as a
low-threshold device and extracts it under the kit's name.

The pfet's shortest gate is 0.35 um, where the kit's model bins for
``pfet_01v8_lvt`` also begin, and a shorter one is refused with the rule name
(``Mos.length_um = 0.3: must be at least 0.35 um for pfet_01v8_lvt (kit rule
poly.1b)``). The nfet's bins begin at 0.15 um, so it keeps the regular range.
``DifferentialPair`` and ``CurrentMirror`` take both devices with the same
limits.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Kit rule
     - Value
     - How it is met
   * - lvtn.4b
     - 0.18 um
     - ``lvtn`` beyond each row's diffusion, so beyond the gate ends
   * - poly.1b
     - 0.35 um
     - shortest ``length_um`` of ``pfet_01v8_lvt`` (Magic's rule)
   * - lvtn.1a, lvtn.2
     - 0.38 um
     - ``lvtn`` width and spacing, met by rows at least 1 um wide and the
       gate zones and tap between rows
   * - lvtn.13
     - 0.265 um2
     - ``lvtn`` area, met by the same rows
   * - lvtn.3a
     - 0.18 um
     - ``lvtn`` to a gate outside it; every gate of the cell is under
       ``lvtn``, and the 2 um gap of ``Block.row`` keeps other cells' gates away
   * - lvtn.3b
     - 0.415 um
     - low-threshold gate to a regular gate across shared diffusion (Magic's
       form, ``lvtn`` included), which a cell never has
   * - lvtn.9
     - 0.38 um
     - ``lvtn`` to ``hvtp``, which no primitive draws

The KLayout deck checks lvtn.3b at 0.235 um from ``lvtn`` but prints 0.18 um
in its message, so ``remlay/tech.py`` takes the rule from Magic's tech file.
The sign-off library holds ``mos_nfet_lvt`` (four 4.0/0.15 um fingers on two
rows in a p ring), ``mos_pfet_lvt`` (the same at 0.35 um in an n ring) and
``pair_pfet_lvt``, a pfet pair of eight 4.0/0.5 um fingers a side with its
dummy rows, as the OTA draws its pairs.

Thick-oxide devices
~~~~~~~~~~~~~~~~~~~

``nfet_g5v0d10v5`` and ``pfet_g5v0d10v5`` are the kit's 5 V devices with
thick gate oxide, which we use on the 3.3 V supply (the A1 output stage).
They are drawn as the same rows of fingers, with the same contacts, tracks
and stripes, and the netlist names ``sky130_fd_pr__nfet_g5v0d10v5`` or
``sky130_fd_pr__pfet_g5v0d10v5``. Three things change in the layout:

* The whole array, taps included, sits in one ``hvi`` rectangle (GDS 75/20),
  the thick-oxide marker. Magic reads diffusion under ``hvi`` as a thick-oxide
  device and extracts it under the kit's name, so no other marker is needed.
* The pfet's n well encloses its diffusion and taps by 0.33 um instead of
  0.18 um. The kit requires a thick-oxide n well to lie inside ``hvi``, so
  for the pfet ``hvi`` is drawn over exactly the well.
* Every nfet row is covered by the n-tip implant ``hvntm`` (GDS 125/20),
  0.185 um beyond its diffusion, as in the kit's own devices. Magic ignores
  this layer, so it matters to the masks only.

The shortest gate is 0.5 um, and a shorter one is refused with the rule
name (``Mos.length_um = 0.15: must be at least 0.5 um for nfet_g5v0d10v5
(kit rule hvpoly.13)``). The poly endcap rule (poly.8, 0.13 um) is the same
for both oxides, and every gate runs on through its contact bar to 0.485 um
past the diffusion, so nothing changes there. ``DifferentialPair`` and
``CurrentMirror`` take the same device names and the same length limits.

The rules that set the drawing, with the values that ``remlay/tech.py`` reads
from the kit's KLayout decks and Magic tech file:

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Kit rule
     - Value
     - How it is met
   * - hvpoly.13
     - 0.5 um
     - shortest ``length_um`` of a thick device
   * - hvdifftap.22
     - 0.18 um
     - ``hvi`` beyond the outer taps of an nfet array
   * - hvdifftap.17, .19
     - 0.33 um
     - n well beyond the p diffusion and n taps of a pfet array
   * - hvnwell.9
     -
     - ``hvi`` drawn over the whole pfet well
   * - hvntm.3
     - 0.185 um
     - ``hvntm`` beyond each nfet row
   * - hvnwell.8
     - 2.0 um
     - thick-oxide n well to any other n well, met by the 2 um gap of ``Block.row``
   * - hvi.5, hvdifftap.23
     - 0.7, 0.18 um
     - ``hvi`` to an n well and to diffusion outside it, met by the 2 um gap
       and the 1.5 um ring clearance of ``Block``

The diffusion width (hvdifftap.14, 0.29 um) and the spacings inside ``hvi``
(hvdifftap.15a and .15b, 0.3 and 0.37 um) are far below what the fingers and
the 1.3 um gate zones between diffusion and taps already give.

A ring placed by ``Block.guard`` is 1.5 um clear of the array, so the n well
of an n ring would sit 1.32 um from the thick pfet's well, short of
hvnwell.8. A thick pfet therefore takes ``guard="p"`` or no mark, and a p ring
is its guard ring. A thick nfet takes either kind of ring. The sign-off
library holds one of each device in a p ring, ``mos_nfet_g5`` and
``mos_pfet_g5`` (four 5.0/0.5 um fingers on two rows).

DifferentialPair
----------------

``DifferentialPair`` is two matched transistors A and B with a common
source. Fingers are placed in units of two (gate, drain, gate), and the
sources between units are shared by both sides. ``fingers`` counts the
fingers of one side, and every row holds the same number of units of each
side, so ``fingers`` must be a multiple of 2 x ``rows``.

With ``pattern="common_centroid"`` the units repeat ABBA on the bottom row
and BAAB on the next, alternating up the stack, so the rows must be even in
number. With the default two rows, ``fingers`` must therefore be a multiple
of 4. With ``pattern="interdigitated"`` every row repeats AB. When
``dummies`` is not zero, each row also ends in dummy fingers and one dummy row
of ``dummy_row_width_um`` is placed below and above the array. A dummy row
has as many fingers as a main row, all dummies on the source diffusion. The
subcircuit ports are drain_a, gate_a, drain_b, gate_b, source and body.

.. list-table::
   :header-rows: 1
   :widths: 18 6 22 10 44

   * - Field
     - Unit
     - Allowed
     - Default
     - Meaning
   * - ``name``
     -
     - SPICE name
     - required
     - cell, subcircuit and macro name
   * - ``device``
     -
     - any device of ``Mos``
     - required
     - kit device
   * - ``finger_width_um``
     - um
     - 1.8 to 24.0
     - required
     - width of each finger in the main rows
   * - ``length_um``
     - um
     - 0.15 to 20.0 (0.35 to 20.0 for ``pfet_01v8_lvt``, 0.5 to 20.0 for the
       g5v0d10v5 devices)
     - required
     - gate length
   * - ``fingers``
     -
     - 2 to 2000, a multiple of 2 x ``rows``
     - required
     - fingers of each side, without dummies
   * - ``rows``
     -
     - 1 to 64, even for ``common_centroid``
     - 2
     - main rows, without the dummy rows
   * - ``pattern``
     -
     - ``"common_centroid"``, ``"interdigitated"``
     - ``"common_centroid"``
     - order of the units
   * - ``dummies``
     -
     - 0 to 4
     - 1
     - dummy fingers at each end of every row, and the dummy rows when not 0
   * - ``dummy_row_width_um``
     - um
     - 1.0 to 24.0
     - 1.0
     - finger width of the dummy rows
   * - ``drain_a``
     -
     - SPICE name
     - ``"da"``
     - drain of A
   * - ``gate_a``
     -
     - SPICE name, not ``gate_b``
     - ``"ga"``
     - gate of A
   * - ``drain_b``
     -
     - SPICE name
     - ``"db"``
     - drain of B
   * - ``gate_b``
     -
     - SPICE name
     - ``"gb"``
     - gate of B
   * - ``source``
     -
     - SPICE name
     - ``"s"``
     - common source, also on every dummy row
   * - ``body``
     -
     - SPICE name
     - ``"b"``
     - body net, on the taps and the dummy gates
   * - ``guard``
     -
     - ``None``, ``"p"``, ``"n"``
     - ``None``
     - guard mark to draw (see Guard marks)

``drain_a``, ``drain_b`` and ``source`` must all differ.

.. image:: primitives/differential_pair.png
   :alt: Layout of pair_example, two rows of units between two dummy rows

``DifferentialPair("pair_example", "nfet_01v8", 2.0, 0.15, 8)`` has 8
fingers per side on two rows. The bottom row runs ABBA and the top row BAAB,
and the narrow rows at the top and bottom are the dummy rows. The netlist
gives A and B eight fingers each, 4 end dummies at 2.0 um and 20 dummy-row
fingers at 1.0 um.

CurrentMirror
-------------

``CurrentMirror`` is a diode-connected reference and one or more outputs
that copy it in integer ratios. ``ratios`` counts units of two fingers,
reference first, so ``(1, 3)`` is a two-finger reference and a six-finger
output. The units of all devices are spread evenly along a single row
(``(1, 2)`` places output, reference, output). The reference drain is the
gate of every device. The subcircuit ports are reference, the outputs in
order, source and body.

.. list-table::
   :header-rows: 1
   :widths: 18 6 22 10 44

   * - Field
     - Unit
     - Allowed
     - Default
     - Meaning
   * - ``name``
     -
     - SPICE name
     - required
     - cell, subcircuit and macro name
   * - ``device``
     -
     - any device of ``Mos``
     - required
     - kit device
   * - ``finger_width_um``
     - um
     - 0.7 k + 1.1 to 24.0 (k outputs, at most 32)
     - required
     - width of each finger
   * - ``length_um``
     - um
     - 0.15 to 20.0 (0.35 to 20.0 for ``pfet_01v8_lvt``, 0.5 to 20.0 for the
       g5v0d10v5 devices)
     - required
     - gate length
   * - ``ratios``
     -
     - 2 or more, each 1 to 500
     - required
     - units of two fingers per device, reference first
   * - ``dummies``
     -
     - 0 to 4
     - 1
     - dummy fingers at each end of the row
   * - ``reference``
     -
     - SPICE name
     - ``"ref"``
     - drain and gate of the reference, gate of every output
   * - ``outputs``
     -
     - SPICE names, one per ratio after the first, at most 32
     - ``("out",)``
     - output drains
   * - ``source``
     -
     - SPICE name
     - ``"s"``
     - common source
   * - ``body``
     -
     - SPICE name
     - ``"b"``
     - body net, on the taps and the dummy gates
   * - ``guard``
     -
     - ``None``, ``"p"``, ``"n"``
     - ``None``
     - guard mark to draw (see Guard marks)

``reference``, every output and ``source`` must all differ. ``ratios`` and
``outputs`` can be given as any sequence (a list works as well as a tuple),
and they are stored as tuples. Every device sits in the one row, so a large
ratio makes a long, thin cell.

.. image:: primitives/current_mirror.png
   :alt: Layout of mirror_example, one pfet row inside an n well

``CurrentMirror("mirror_example", "pfet_01v8", 2.0, 1.0, (1, 2))`` is a pfet
mirror with a two-finger reference between the two halves of a four-finger
output, in one n well.

GuardRing
---------

``GuardRing`` is a closed tap ring around a rectangular hole. A ``"p"`` ring
is tap under psdm in the substrate. An ``"n"`` ring is tap under nsdm in an
n well that is itself a ring, so the hole keeps the well of whatever sits in
it. The ring is filled with licon, mcon, via and via2 arrays at their
minimum pitch (one line along a 0.5 um ring, several across a wider one), and
li1, met1, met2 and met3 cover the whole ring. Each cut layer lies on one grid
for the whole ring, so the columns of the left and right sides run on through
the corners into the top and bottom sides, and no two cuts come closer than
their spacing rule there. Every cut keeps the larger, one-direction enclosure
on all four sides, because a cut in a corner has the ring's edge on two
sides. Every side is a met3 pin. With ``double=True`` a ring of the
other kind is drawn outside the first, far enough out to keep the well,
implant and met3 spacings between the two. The subcircuit holds no devices
and has the ring nets as its ports (``net``, then ``outer_net`` for a double
ring).

.. list-table::
   :header-rows: 1
   :widths: 18 6 22 10 44

   * - Field
     - Unit
     - Allowed
     - Default
     - Meaning
   * - ``name``
     -
     - SPICE name
     - required
     - cell, subcircuit and macro name
   * - ``kind``
     -
     - ``"p"``, ``"n"``
     - required
     - kind of the inner ring
   * - ``inner_width_um``
     - um
     - 1.0 to 2000.0
     - required
     - width of the hole
   * - ``inner_height_um``
     - um
     - 1.0 to 2000.0
     - required
     - height of the hole
   * - ``ring_width_um``
     - um
     - 0.5 to 10.0
     - 0.5
     - tap width of each ring
   * - ``double``
     -
     - ``False``, ``True``
     - ``False``
     - add an outer ring of the other kind
   * - ``net``
     -
     - SPICE name
     - ``"vss"`` for a p ring, ``"vdd"`` for an n ring
     - net of the inner ring
   * - ``outer_net``
     -
     - SPICE name, not ``net`` when double
     - the rail of the outer ring's kind
     - net of the outer ring

``outer_net`` is checked even when the ring is single, although it is then
unused. Like every primitive, the cell is moved so that its bounding
box starts at the origin. The hole therefore starts one ring width plus the
implant or well enclosure in from the origin. For a double ring the gap and
the second ring are added.

.. image:: primitives/guard_ring.png
   :alt: Layout of ring_example, a p ring inside an n ring

``GuardRing("ring_example", "p", 5.0, 3.0, double=True)`` is a p ring on
``vss`` around a 5.0 x 3.0 um hole, inside an n ring on ``vdd``.

Guard marks
-----------

A transistor primitive never draws its own ring. Its ``guard`` field asks for
one by drawing a guard mark over its diffusion, on GDS layer 250 with
datatype 0 for a p ring and datatype 1 for an n ring. No kit deck reads this
layer. The ring itself is always a separate ``GuardRing``, usually placed by
``Block.guard``. The guard-ring check (``python3 -m remlay.checks.guard_ring``)
then requires every mark to lie inside a closed, contacted ring of its kind.

Block
-----

A ``Block`` places primitives into one cell and wires every net, ports and
internal nets alike. A net that is not a port must start with ``n_``. It is
strapped like a port but gets no pin.

* ``row(items)`` places primitives left to right with their bottoms aligned.
  Each item names the instance, gives the primitive and lists the block nets
  for the primitive's ports, in port order. Each further call places a new
  row 2 um above the last one.
* ``guard(kind, double, net, outer_net, ring_width_um)`` draws a
  ``GuardRing`` 1.5 um clear of every row. It comes after the last row.
  ``net`` and ``outer_net`` must be ports of the block, because a ring is
  tied to a supply and a supply comes in through a pin. An internal net
  would leave the ring floating or tie it to a node of the circuit.
* ``straps()`` runs horizontal met4 straps across each row, one strap for
  each net that the row uses, with a via3 wherever a met3 stripe of the same
  net crosses. A net used in more than one row is joined by a vertical met3
  spine to the left of the rows, except a ring net, which the ring sides join.
  A net that only the ring reaches is strapped in the bottom row, so that
  it gets its pin. Every row must be tall enough for its straps (1.2 um
  each, 0.8 um apart, 1 um clear at both ends), and the error names the
  primitive that is too short and the height it needs. A ``CapacitorArray``
  takes straps only in its port band, so in a row with other nets than its
  ports, or in the bottom row of a ring on another net, it needs
  ``spare_straps`` and the error gives the number.
* ``write(build_dir, generator)`` writes the block's GDS, SPICE and LEF
  views, with the generator named in the first line of the text views.

The calls must come in that order, and each one checks what it can before it
draws. Two parameter sets under one primitive name, a repeated instance
name, a net that is neither a port nor ``n_...``, a ring net that is not a
port, or a call out of order is a ``ValueError`` that says what to change.
Nothing is written until every view has been made, so a failed ``write()``
leaves no file behind.

Pictures
--------

Every picture shows the GDS that ``write()`` produces for the instance given
under it, drawn with the kit's KLayout layer properties. Pin shapes are
hidden because they repeat the met3 stripes and bury the devices. The guard
mark has no entry in the kit's layer properties, so it never shows. The
pictures are remade from the repository root, with ``PDK_ROOT`` set, by::

    python3 doc/primitives/render.py

An output directory can be given as the first argument, and the default is
``doc/primitives``.

ResistorArray
-------------

``ResistorArray`` is a set of matched resistors built from equal units of one
device, ``res_high_po`` (about 325 ohm/sq) or ``res_xhigh_po`` (about
2000 ohm/sq). Each unit is a straight poly strip of ``width_um`` by
``length_um`` with a contact head at each end, and the units lie side by side
as vertical strips on one grid. The grid is filled by
``common_centroid(units, columns)``, so every resistor with an even number of
units has its centroid exactly at the centre of the array, and one with an odd
number is off the centre by a fraction of a unit pitch. Every row ends in
``dummies`` dummy units, and a grid of more than one row gets a dummy row below
and above it. A spare place in the grid also takes a dummy. Dummies have both
ends on ``body``.

With ``connection="series"`` the units of a resistor are chained end to end,
and the subcircuit names the inner nodes of the chain ``r0_1``, ``r0_2`` and
so on. With ``"parallel"`` all first ends are joined, and so are all second
ends. Several resistors may share an end net, so a divider is
``ends=(("top", "mid"), ("mid", "bot"))``. The subcircuit ports are the
distinct end nets in order of appearance, then ``body``. We allow ``body`` as
an end net too, because a resistor to ground is common, and it then appears
once among the ports. The netlist has one line per unit, dummies included,
exactly as Magic extracts them::

    XR0_1 r0_1 b0 vss sky130_fd_pr__res_high_po_1p41 l=4

Each row has horizontal met2 lanes below and above it, the same number for
every row, so the rows sit on one pitch. A port, or a chain node that goes on
in another row, gets a lane across the whole array wherever it is used, and
vertical met3 stripes join those lanes. The other chain nodes turn on short
met2 segments within their row. A met1 stub joins each contact head to its
lane. A p-tap strip on ``body`` runs below and above the array, so Magic ties
the substrate terminal of every unit to ``body``. The met3 stripes of the
ports are the pins and run over the whole height of the cell, and the cell
holds no met4, so a ``Block`` can strap it at any height.

.. list-table::
   :header-rows: 1
   :widths: 18 6 22 10 44

   * - Field
     - Unit
     - Allowed
     - Default
     - Meaning
   * - ``name``
     -
     - SPICE name
     - required
     - cell, subcircuit and macro name
   * - ``width_um``
     - um
     - 0.35, 0.69, 1.41, 2.85, 5.73
     - required
     - strip width, which picks the kit subcircuit
   * - ``length_um``
     - um
     - 0.51 to 200.0
     - required
     - length of each unit as Magic reads it (the res marker)
   * - ``units``
     -
     - 1 to 16 resistors, each 1 to 500, 2000 in all
     - required
     - units of each resistor
   * - ``connection``
     -
     - ``"series"``, ``"parallel"``
     - ``"series"``
     - how the units of one resistor are joined
   * - ``ends``
     -
     - one pair of SPICE names per resistor, the two different
     - ``()``, giving ``a0``, ``b0``, ``a1``, ...
     - first and second end of each resistor
   * - ``body``
     -
     - SPICE name
     - ``"vss"``
     - taps, substrate terminal of every unit, both ends of every dummy
   * - ``dummies``
     -
     - 1 to 4
     - 1
     - dummy units at each end of every row
   * - ``columns``
     -
     - 0 to the number of units, at most 64 rows
     - 0
     - units per row of the grid, 0 for a single row
   * - ``device``
     -
     - ``"res_high_po"``, ``"res_xhigh_po"``
     - ``"res_high_po"``
     - the kit device of every unit

In series, no end net and not ``body`` may take the name of an inner node.
The two devices are drawn alike and take the same widths and lengths. Only
the implant over the strips differs, rpm (86/20) for ``res_high_po`` and urpm
(79/20) for ``res_xhigh_po``, grown 0.2 um beyond the poly as Magic grows it.
One array never holds both, because Magic reads a strip under both implants
as neither device. A resistor made of both, such as the Rf1 of the PA feedback
network, is two arrays joined in a ``Block``.

How Magic reads the device
~~~~~~~~~~~~~~~~~~~~~~~~~~

We drew single units with klayout.db and read them into Magic 8.3.629 with the
kit's tech file, then ran ``extract all`` and ``ext2spice lvs`` as ``signoff``
does. A 1.41 x 8 um unit with a p-tap beside it came out as
``X0 b a vss sky130_fd_pr__res_high_po_1p41 l=8``. These are the facts the
primitive is drawn to.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Question
     - Finding
   * - Layers of the device
     - Poly (66/20) under the res marker (66/13), rpm (86/20), psdm (94/20)
       and npc (95/20) is the resistor body. Poly under rpm beyond the marker
       is the contact head, and Magic grows the head 80 nm back into the body.
   * - ``l``
     - The length of the res marker. Magic measures the body less 80 nm at
       each end and adds 0.16 um back. Moving the licons 0.5 um away from the
       marker still gave ``l=8``.
   * - Width
     - The strip width picks one of the five subcircuits. The tech file asks
       for 1.40 < w < 1.42 (and so on), and in our runs 1.40 and 0.34 um still
       gave ``_1p41`` and ``_0p35``, while 1.39, 1.42 and 0.36 um gave the
       generic ``sky130_fd_pr__res_high_po w=... l=...``, which no netlist of
       ours names. The primitive draws the exact widths.
   * - Terminal order
     - The upper end of a vertical strip first, then the lower end, then the
       substrate. Net names do not change the order.
   * - Substrate terminal
     - The net of a p-tap in the same substrate. With no tap, Magic names it
       ``VSUBS``.
   * - Contact head
     - At least 2.08 um of poly beyond the marker, so that Magic's head
       reaches the 2.16 um of rule licon.1c + li.5. The licon slots are
       0.19 x 2.0 um, 0.08 um inside the poly, as Magic cuts them for its own
       device (one slot at 0.35 and 0.69 um, two at 1.41, three and six
       across the strip at 2.85 and 5.73 um).
   * - Shortest unit
     - 0.51 um. Magic checks the 0.35 um width of the body (P+ poly.1a) along
       the strip too, and a 0.5 um unit fails it.
   * - ``res_xhigh_po``
     - The same strip under urpm (79/20) in place of rpm is Magic's
       ``uhrpoly``, extracted as ``sky130_fd_pr__res_xhigh_po_1p41`` and so
       on, with the same widths, the same ``l`` and the same terminal order.
       Magic grows psdm over it as over ``res_high_po``, and the kit's KLayout
       deck checks urpm with urpm.1a (1.27 um) and urpm.2 (0.84 um). The
       primitive cell ``res_xhigh_pair`` of ``signoff/primitives.toml``
       extracts as ``X0 b0 a0 vss sky130_fd_pr__res_xhigh_po_1p41 l=8``
       (``signoff extract signoff/primitives.toml res_xhigh_pair``).

The model files of the kit (``libs.ref/sky130_fd_pr/spice``) give each unit
R(l) = rcon + rsheet l, with l in um. Their mismatch terms are
``body_pelgrom`` for the body and ``rend_mm`` for the ends.

.. list-table::
   :header-rows: 1
   :widths: 14 26 14 18 14 14

   * - Width (um)
     - Subcircuit
     - rcon (ohm)
     - rsheet (ohm/um)
     - body_pelgrom
     - rend_mm
   * - 0.35
     - ``sky130_fd_pr__res_high_po_0p35``
     - 589.99
     - 1112.41
     - 0.0347
     - 0.085
   * - 0.69
     - ``sky130_fd_pr__res_high_po_0p69``
     - 389.90
     - 491.36
     - 0.0317
     - 0.064
   * - 1.41
     - ``sky130_fd_pr__res_high_po_1p41``
     - 254.77
     - 230.05
     - 0.0354
     - 0.033
   * - 2.85
     - ``sky130_fd_pr__res_high_po_2p85``
     - 130.36
     - 113.56
     - 0.0388
     - 0.015
   * - 5.73
     - ``sky130_fd_pr__res_high_po_5p73``
     - 68.05
     - 56.46
     - 0.037
     - 0.01

``signoff`` does not simulate with those files. Its benches load the kit's
combined library, in which each of the five subcircuits calls the scalable
``sky130_fd_pr__res_high_po`` at its width, with a head of 345.8 ohm/sq and a
body of 325 ohm/sq over l + 0.247 um. That model is linear in l. An ngspice
operating point at tt and 27 C with the library as ``signoff`` loads it, 0.1 V
across one unit at l = 1, 11 and 50 um, fits R(l) = a + b l to 0.5 ohm:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Width (um)
     - a (ohm)
     - b (ohm/um)
     - R at 50 um (ohm)
   * - 0.35
     - 963.3
     - 994.94
     - 50710
   * - 0.69
     - 525.7
     - 470.98
     - 24075
   * - 1.41
     - 277.9
     - 230.31
     - 11793
   * - 2.85
     - 143.2
     - 113.90
     - 5838
   * - 5.73
     - 72.8
     - 56.64
     - 2905

Resistors are sized from this second table, because the sign-off benches
read it. The two disagree most at 0.35 um. Our sign-off cell of 22 units of
0.35 x 50 um in series read 1.116 Mohm at tt, 1.269 Mohm at ss_hot (res high)
and 0.972 Mohm at ff_cold (res low), where the first table gives 1.237 Mohm.

The end resistance of the four narrower models in the model files carries a
voltage coefficient that is zero at 1.4 V across the unit and grows as 1/l. With a
small signal a short unit therefore reads higher than the formula. An ngspice
operating point at tt and 27 C with ``libs.tech/ngspice/sky130.lib.spice``,
which loads the model files, and 10 mV across one unit gave these values in
ohm (the formula in parentheses):

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18 18 18

   * - l (um)
     - 0.35
     - 0.69
     - 1.41
     - 2.85
     - 5.73
   * - 1
     - 2124 (1702)
     - 1122 (881)
     - 617 (485)
     - 346 (244)
     - 124.5 (124.5)
   * - 10
     - 11846 (11714)
     - 5328 (5304)
     - 2569 (2555)
     - 1276 (1266)
     - 632.7 (632.6)
   * - 50
     - 56265 (56211)
     - 24963 (24958)
     - 11760 (11757)
     - 5810 (5808)
     - 2891 (2891)

At 1.4 V across the unit, where the end term vanishes, the same runs lie
within 0.8 % of the formula, but for the 1 um unit of 5.73 um width (3.2 %
high).

In the combined library each ``res_xhigh_po`` subcircuit calls the scalable
``sky130_fd_pr__res_xhigh_po``. Its body is 2000 ohm/sq over l - 0.0592 um
and w - 0.056 um, and each of its two heads is 188.2/(w + 1.354) ohm. The same
kind of operating point, 0.1 V across one unit at l = 1, 11 and 50 um
(``ngspice -b doc/studies/xhigh_units.sp``, fitted with ``numpy.polyfit``),
fits R(l) = a + b l to 0.4 ohm:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Width (um)
     - a (ohm)
     - b (ohm/um)
     - R at 50 um (ohm)
   * - 0.35
     - -213.5
     - 7375.95
     - 368584
   * - 0.69
     - -3.6
     - 3154.59
     - 157726
   * - 1.41
     - 48.0
     - 1477.12
     - 73904
   * - 2.85
     - 46.8
     - 715.82
     - 35838
   * - 5.73
     - 32.1
     - 352.49
     - 17656

The kit gives the ``res_xhigh_po`` body tc1 = -1.47e-3 - 5e-7 rsheet per K
(-2.47e-3 at tt) and tc2 = 2.7e-6 from 25 C, and its heads tc1 = -4.3e-4 and
tc2 = -1.3e-5. The body's resistance is an expression of its own voltages,
and ngspice applies no model tc1 or tc2 to such a resistor, so in every
simulation of this project the body stays flat over temperature and only the
heads move. A 1000 ohm resistor with that model line and an expression of
v() read 1000 ohm at 25 and 85 C in ngspice-45, against 851.8 ohm at 85 C as
a plain value (``ngspice -b doc/studies/behavioural_tc.sp``). The kit's issue tracker holds the fault as "ngspice does not
apply tc1, tc2 to resistors with equation for r" (google/skywater-pdk issue
169, open). ``res_high_po`` is not affected, because its body is a plain
model resistor.

.. image:: primitives/resistor_array.png
   :alt: Layout of resistor_example, four units between two dummies on one row

``ResistorArray("resistor_example", 1.41, 4.0, (2, 2))`` is two resistors of
two 1.41 x 4.0 um units in series, about 2.4 kohm each, on one row between
two dummies. The row reads B A A B from the left. Both ends of each resistor
come out at the bottom, where the five port lanes are, and the chains turn in
the lanes at the top. Its netlist is::

    .subckt resistor_example a0 b0 a1 b1 vss
    XR0_0 r0_1 a0 vss sky130_fd_pr__res_high_po_1p41 l=4
    XR0_1 r0_1 b0 vss sky130_fd_pr__res_high_po_1p41 l=4
    XR1_0 r1_1 a1 vss sky130_fd_pr__res_high_po_1p41 l=4
    XR1_1 r1_1 b1 vss sky130_fd_pr__res_high_po_1p41 l=4
    XD0 vss vss vss sky130_fd_pr__res_high_po_1p41 l=4
    XD1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=4
    .ends resistor_example

CapacitorArray
--------------

``CapacitorArray`` is a set of matched MiM capacitors built from equal
``sky130_fd_pr__cap_mim_m3_1`` units. Each unit is a capm rectangle of
``unit_width_um`` by ``unit_length_um`` over a met3 bottom plate that is
0.14 um larger on every side (capm.3). The top plate is contacted by a via3
grid on a 2 um pitch, 0.14 um inside the capm (capm.4), and met4 covers the
whole capm. The active grid is filled by ``common_centroid(units, columns)``,
spare places become dummies, and one ring of dummy units of the same size is
placed around the grid. Both plates of every dummy are wired to ``dummy`` in
the same way as the plates of an active unit.

Units sit 1.2 um apart, plate to plate (capm.2b). Columns pair up around a
routing channel, and the channel widths are mirrored through the middle of the
array, so every capacitor with an even number of units has its centroid
exactly at the centre. Each side of a channel has one slot per row of the
grid, 2.7 um wide, and the unit of that row (or of every other row, for the
middle column of an odd column count) is wired in it. A slot holds the bottom
plate's met3 track, the top plate's met4 track 0.9 um further out, and a
dummy shield on met3 and met4. Rows further up take slots further from the
plates. Tabs reach the tracks at mid-height of each plate, and every track
runs straight down out of the array. A shield runs up to just below the next
tab of its side, so a tab crosses only tracks that have already ended, and
every track has a dummy shield on both sides over its whole length. A met4
dummy shield also runs in the 1.2 um gap above every unit and ends on the
shield of that unit's slot, so no two top plates face each other across a row
gap. No track runs over a plate, and every met3 track keeps 1.2 um from the
plates that it does not belong to (capm.2b_a, and Magic's 1.34 um from capm,
capm.11).

Below the array the bottom tracks change to met4, and every track, including
each port's own stripe, runs down over a region of met2 buses, one bus per
port but ``dummy``. Each bus lies between two met2 shields under a met3 strip
on ``dummy``, and a track reaches its own bus through a via stack in a hole of
that strip. A track thus crosses other nets only with dummy metal between.
The strips stay under 3 um high so that Magic's wide-metal spacing
(met3.3c) never applies to them. Below the buses each stripe changes to met3
and goes down into the port band at the bottom of the cell, with a dummy
finger on either side. The band holds no met4, and ``Views.strap_band_um``
gives its height range, so a ``Block`` runs its straps only there. The band
has room for one strap per port and one for each of ``spare_straps`` (2 um
each and 1 um at both ends). A spare place serves a net of the block that
crosses the array without being one of its ports, such as the outer net of
a double ring. The stripes are the pins, one per port, each labelled, and
the ``dummy`` pin is one of the fingers.

Because every unit is wired alike and the track and tab lengths grow
linearly with the row, the wiring of a capacitor is its number of units times
the same amount plus a term in its mean row, which the common centroid makes
equal for every capacitor. The price is area. The channels grow with the
number of rows, so an array of small units is mostly channel. On 10 um units
the wiring adds about 2.4 fF per unit between the plates (beyond the 8.9 fF
that Magic adds to every unit) and about 20 fF per unit from each plate to
``dummy``.

Capacitors may share a plate net. The ports are the distinct plate nets in
order of appearance, then ``dummy``. The top plate is the one that met4
shields from the substrate, so it normally takes the sensitive node and the
bottom plate the driven or grounded side. The netlist has one line per unit,
dummies included, exactly as Magic extracts them, top plate first::

    XC0_0 vn t0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.. list-table::
   :header-rows: 1
   :widths: 18 6 22 10 44

   * - Field
     - Unit
     - Allowed
     - Default
     - Meaning
   * - ``name``
     -
     - SPICE name
     - required
     - cell, subcircuit and macro name
   * - ``unit_width_um``
     - um
     - 2.0 to 50.0
     - required
     - capm size along x, Magic's ``w``
   * - ``unit_length_um``
     - um
     - 2.0 to 50.0
     - required
     - capm size along y, Magic's ``l``
   * - ``units``
     -
     - 1 to 16 capacitors, each 1 to 256, 400 in all
     - required
     - units of each capacitor
   * - ``plates``
     -
     - one pair of SPICE names per capacitor, the two different
     - ``()``, giving ``t0``, ``b0``, ``t1``, ...
     - top and bottom plate of each capacitor
   * - ``dummy``
     -
     - SPICE name
     - ``"vss"``
     - both plates of every dummy unit
   * - ``columns``
     -
     - 0 to the number of units, at most 64
     - 0
     - units per row of the active grid, 0 for a grid near square in um
   * - ``spare_straps``
     -
     - 0 to 16
     - 0
     - room in the port band for straps of other nets, 2 um of height each

The ring adds two rows and two columns to the active grid. A unit of 50 um by
50 um is allowed by both kit decks that ``signoff`` runs. The kit's rule list
names a largest aspect ratio (capm.6) and a largest area (capm.12) without a
value, and neither deck checks them. An older KLayout deck of the kit
(``sky130A.lydrc``, which ``signoff`` does not run) flags a capm wider than
40 um in both directions as capm.6.

How Magic reads the device
~~~~~~~~~~~~~~~~~~~~~~~~~~

We drew single units with klayout.db (met3 plate, capm, via3 and met4) and
read them into Magic with the kit's tech file, then ran ``extract all`` and
``ext2spice lvs`` as ``signoff`` does.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Question
     - Finding
   * - Terminal order
     - The top plate (the net of the met4 over the via3 in the capm) first,
       then the met3 bottom plate: ``X0 top bot sky130_fd_pr__cap_mim_m3_1
       l=10 w=10``. The tech file declares the device as ``*mimcap *m3``.
   * - ``w`` and ``l``
     - The capm rectangle, ``w`` along x and ``l`` along y. A 5 x 20 um capm
       gave ``w=5 l=20`` and a 20 x 5 um one ``w=20 l=5``.
   * - Contacts
     - Magic takes via3 inside capm as the cap contact and grows it by 60 nm,
       so its own rules (capm.4 - via3.4 and capm.5 - via3.4, both 0.08 um)
       match the deck's 0.14 um on the drawn via3.
   * - Rules
     - KLayout: capm.1 width 1.0, capm.2a spacing 0.84, capm.2b bottom plates
       1.2 apart, capm.2b_a other met3 1.2 from a bottom plate, capm.3 met3
       around capm 0.14, capm.4 via3 inside capm 0.14, capm.5 via3 outside
       capm 0.14, capm.11 0.5. Magic adds capm.7 (rectangles only), capm.8
       (via2 0.1 from capm) and capm.11 as 1.34 um from capm to unrelated
       met3.

The simulation library (``libs.tech/combined``) gives a unit an area term
only, C = ca (w + dw)(l + dw), with ca = 2.00 fF/um2 and dw = 0.15 um at the
typical corner, 2.23 fF/um2 and 0.245 um at ``cap = high``, and 1.78 fF/um2
and 0.055 um at ``cap = low``. Its mismatch is 0.47 % um / sqrt(wc lc). The
model file in ``libs.ref`` adds a perimeter term instead, C = 2.0 wc lc +
0.19 x 2 (wc + lc) fF with wc = w - 0.025 um, and a mismatch of
2.8 % um / sqrt(wc lc).

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Unit (um)
     - combined, tt (fF)
     - combined, high / low (fF)
     - libs.ref, area + perimeter (fF)
     - sigma, combined / libs.ref
   * - 10 x 10
     - 206.0
     - 234.1 / 180.0
     - 199.0 + 7.6 = 206.6
     - 0.046 % / 0.28 %
   * - 30 x 30
     - 1818.0
     - 2039.9 / 1607.9
     - 1797.0 + 22.8 = 1819.8
     - 0.016 % / 0.093 %
   * - 40 x 40
     - 3224.0
     - 3611.8 / 2855.8
     - 3196.0 + 30.4 = 3226.4
     - 0.012 % / 0.070 %
   * - 50 x 50
     - 5030.0
     - 5629.8 / 4459.8
     - 4995.0 + 38.0 = 5033.0
     - 0.009 % / 0.056 %

Note that Magic's extraction with capacitance adds about 4.3 % of each unit
between its plates (8.9 fF on a 10 um unit, about 218 fF on a 50 um unit),
on top of the device itself. The extra is proportional to the unit, so
ratios hold, but absolute values from the extracted netlist read high.

Magic's extraction of ``CapacitorArray("cap_ratio", 10, 10, (4, 4))`` was
read to check the wiring (``ext2spice cthresh 0``, as in the tests).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Coupling (fF)
     - shared tracks, side by side
     - a slot per unit, shielded
   * - b0 to t0 / b1 to t1
     - 42.5 / 41.1
     - 45.2 / 45.2
   * - b0 to t1 / b1 to t0
     - 5.3 / 0.49
     - 0.06 / below 0.01
   * - t0 to t1
     - 8.3
     - below 0.01
   * - t0 / t1 to every grounded net
     - 59.7 / 56.9
     - 131.0 / 131.3

The ratio bench (``benches/capacitor_ratio.sp``) sees the first two rows. The
remaining b0 to t1 coupling is between neighbouring units. With
``columns=2`` the middle channel of the array is empty, and units of two
capacitors then face each other across 1.2 um with no shield, which couples
their top plates by 1.8 fF. Such a grid still ratios well, because the ratio
bench drives both top plates together.

.. image:: primitives/capacitor_array.png
   :alt: Layout of capacitor_example, seven 5 um units in a ring of dummies

``CapacitorArray("capacitor_example", 5.0, 5.0, (1, 2, 4), plates=(("vn",
"t0"), ("vn", "t1"), ("vn", "t2")))`` is a binary-weighted set of about 53,
106 and 212 fF with one top plate ``vn``, on a 3 x 3 grid with two spares
inside a ring of 16 dummies. Its ports are ``vn``, ``t0``, ``t1``, ``t2`` and
``vss``.
