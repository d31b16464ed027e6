Guard-ring corners
==================

A ``GuardRing`` is contacted over its whole width, from the tap up to met3,
with licon, mcon, via and via2 cuts. Each side used to centre its own cut
arrays, so where two sides cross at a corner their cuts could come 0.15 to
0.195 um apart, under the spacing of ct.2, via.2 or via2.2. Only the KLayout
deck sees it, and never at the 0.5 um default width, which leaves one
column of cuts on each side.

Now the cuts of each layer lie on one grid for the whole ring. The columns
of the left and right sides run on through the top and bottom sides, and the
rows of the top and bottom sides run on through the left and right sides,
so two cuts always differ by a full pitch in x or in y. A cut in a corner has
the ring's outer edge on two sides, so the one-direction enclosure of each
via applies on every side. Some widths lose a via row by it. A 0.6 um ring
around a 39.05 um hole has 492 vias instead of 988 (counted in the GDS that
``GuardRing`` writes at commits 9427492 and 280f89e).

Cases
-----

Five lone rings that failed the deck, and the same rings around a
transistor of their kind, which are signed off as the ``corner_ring_*``
cells of the primitives configuration. The counts are signoff's DRC
(``signoff run CONFIG --only drc -j 2``) on the lone rings in scratch
configurations, drawn at commit 280f89e and at commit 9427492.

.. list-table::
   :header-rows: 1

   * - Kind, hole, ring width
     - Rule
     - Before
     - After
   * - p, 1.0 um, 2.5 um
     - via.2
     - 28
     - 0
   * - p, 5.0 um, 2.84 um
     - ct.2
     - 88
     - 0
   * - p, 107.99 um, 2.0 um
     - via2.2
     - 20
     - 0
   * - p, 39.05 um, 0.6 um
     - via.2
     - 16
     - 0
   * - n, 5.0 um, 5.0 um
     - ct.2
     - 160
     - 0

Sample
------

``doc/studies/ring_corners.py`` draws a seeded sample of lone rings (kind,
single or double, ring width 0.5 to 10 um, hole width and height 1 to
108 um, all on the 5 nm grid) and writes them as cells with a
configuration, which signoff's DRC then judges:

    python3 doc/studies/ring_corners.py --seed 1 --count 100 --write FOLDER
    signoff run FOLDER/rings.toml --only drc -j 4

The same 100 rings were written once by the generator of commit 280f89e
(the script copied into an export of that commit) and once by the present
one, at commit 873db1a.

.. list-table::
   :header-rows: 1

   * - Generator
     - Rings that fail DRC
     - Failing rules (items)
     - CPU time of the DRC
   * - 280f89e, each side centres its own cuts
     - 24 of 100 (14 double p, 6 double n, 2 single n, 2 single p)
     - ct.2 18, via2.2 4, via.2 3
     - 634 s
   * - 873db1a, one grid for the ring
     - 0 of 100
     - none
     - 530 s

No ring 0.5 um wide failed before the change. Run without ``--write``, the
script also puts a guard mark in each ring's hole and checks every ring
with our guard-ring check and for tap further than a cut pitch from every
cut. ``tests/test_guard_ring_corners.py`` runs the first 12 rings of seed 7
that way, and holds the grid itself: the distinct column and row positions
of each layer's cuts are a pitch or more apart for the five rings above.
