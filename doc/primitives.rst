Primitives
==========

A primitive is a frozen dataclass whose fields are its parameters. It draws
its own layout with klayout.db and writes the matching SPICE subcircuit and
LEF abstract, so the netlist and the layout always agree on every size. Four
primitives are public, and a ``Block`` places them into a cell of a design::

    from remlay import Mos, DifferentialPair, CurrentMirror, GuardRing, Block

    tail = Mos("tail", "nfet_01v8", 10.0, 0.5, 150, rows=5, source="vss", body="vss")
    tail.write("build")  # build/gds/tail.gds, build/spice/tail.spice, build/lef/tail.lef

``build()`` returns the drawing, the port list and the subcircuit without
writing anything. ``write(build_dir, generator)`` writes the GDS, SPICE and
LEF views under ``build_dir/gds``, ``build_dir/spice`` and ``build_dir/lef``.
The first line of the SPICE and LEF files names the generator, which is
``remlay.Mos`` and so on unless another name is given. The cell, the
subcircuit and the LEF macro all take the primitive's ``name``.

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
  accepted, 2.001 is not).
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
a met2 track for each of its 2 source and drain nets``. Only a wider finger
helps here, because the track count does not depend on the number of fingers.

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
     - ``"nfet_01v8"``, ``"pfet_01v8"``
     - required
     - kit device
   * - ``finger_width_um``
     - um
     - 1.1 to 24.0
     - required
     - width of each finger
   * - ``length_um``
     - um
     - 0.15 to 20.0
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
     - ``None``, ``"p"``, ``"n"``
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
    XM0 d g s b sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4
    Xdummy1 s b s b sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2
    .ends mos_example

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
     - ``"nfet_01v8"``, ``"pfet_01v8"``
     - required
     - kit device
   * - ``finger_width_um``
     - um
     - 1.8 to 24.0
     - required
     - width of each finger in the main rows
   * - ``length_um``
     - um
     - 0.15 to 20.0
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
     - ``"nfet_01v8"``, ``"pfet_01v8"``
     - required
     - kit device
   * - ``finger_width_um``
     - um
     - 0.7 k + 1.1 to 24.0 (k outputs)
     - required
     - width of each finger
   * - ``length_um``
     - um
     - 0.15 to 20.0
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
     - SPICE names, one per ratio after the first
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
it. Every side is filled with licon and mcon arrays at their minimum pitch
(one line along a 0.5 um ring, several across a wider one), and li1, met1,
met2 and met3 cover the whole ring with vias between them. Every side is a
met3 pin. With ``double=True`` a ring of the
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
* ``straps()`` runs horizontal met4 straps across each row, one strap for
  each net that the row uses, with a via3 wherever a met3 stripe of the same
  net crosses. A net used in more than one row is joined by a vertical met3
  spine to the left of the rows, except a ring net, which the ring sides join.
  Every row must be tall enough for its straps (1.2 um each, 0.8 um apart,
  1 um clear at both ends), and the error names the primitive that is too
  short and the height it needs.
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
