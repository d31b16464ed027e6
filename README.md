# remlay

remlay is a Python library of typed layout primitives for the SKY130 process,
and the calorimeter front-end channel that we build with it. A primitive is one
frozen dataclass whose fields are its parameters. The same object writes its
SPICE subcircuit, its GDS layout (drawn with klayout.db) and its LEF abstract,
so the netlist and the layout cannot disagree on a size.

| Primitive | Draws |
|---|---|
| `Mos` | a multi-finger `nfet_01v8` or `pfet_01v8`, their low-threshold (`_lvt`) and thick-oxide (`nfet_g5v0d10v5`, `pfet_g5v0d10v5`) kinds, fingers split over rows, with end dummies |
| `DifferentialPair` | two transistors with a common source, 2-D common centroid (ABBA/BAAB) or interdigitated, with dummy fingers and dummy rows |
| `CurrentMirror` | a diode-connected reference and outputs in integer ratios, interleaved, with dummies |
| `GuardRing` | a closed, contacted p-tap ring, or an n-tap ring in a ring of n well, single or double |
| `ResistorArray` | `res_high_po` or `res_xhigh_po` units of one of the kit's five widths, several resistors in common centroid, units in series or in parallel, dummy units on every edge |
| `CapacitorArray` | `cap_mim_m3_1` units, several capacitors in common centroid inside a ring of dummy units, top plates on met4 and bottom plates on met3 |

Transistor primitives are drawn as rows of fingers with the gates contacted at
both ends, tap strips between the rows, met2 tracks along the rows and met3
stripes across them. A primitive that is meant to sit in a guard ring draws a
guard mark (GDS layer 250, datatype 0 for a p ring and 1 for an n ring) over its
devices. The ring itself is always a separate `GuardRing`.

The channel is a fully differential, line-terminating charge preamplifier with
a CR-(RC)^2 shaper. The cells built so far are the A0 input array
(`pa_input_array`), its tail bias (`pa_tail_mirror`) and the feedback network
with its input-resistance trim (`pa_feedback`). The shaper OTA (`shaper_ota`)
exists as a schematic only, and its open problems are in `signoff/pending`. `doc/` holds the design
notes and the design review.

## Usage

Every public name is importable from `remlay`. This example places a 1:4
mirror and its cascode in one row inside a p-tap ring, joins them through the
internal net `n_copy`, and writes the three views under `build/`:

```python
from remlay import Block, CurrentMirror, Mos

mirror = CurrentMirror("sink_mirror", "nfet_01v8", finger_width_um=8.0, length_um=1.0,
                       ratios=(1, 4), reference="iref", outputs=("n_copy",),
                       source="vss", body="vss", guard="p")
cascode = Mos("sink_cascode", "nfet_01v8", finger_width_um=8.0, length_um=0.5, fingers=8,
              drain="out", gate="vcasc", source="n_copy", body="vss", guard="p")

block = Block("current_sink", ["iref", "out", "vcasc", "vss"])
block.row([("mirror", mirror, mirror.ports), ("cascode", cascode, cascode.ports)])
block.guard("p", double=False, net="vss")
block.straps()
paths = block.write("build", "the README example")
print(paths)
```

A net that is not a port must start with `n_`. It is strapped like a port but
gets no pin. The nets of a ring must be ports, because a ring is tied to a
supply. Each further `row()` call places a row above the last one, and a
net used in several rows is joined by a met3 spine left of the rows. A
`CapacitorArray` has met4 plates of its own, so straps cross it only in a port
band below its units, and it is best placed in a row of its own. In a row with
other nets, or in the bottom row of a ring on a net that is not one of its
ports, it needs `spare_straps`, and the error gives the number. Every mistake that would give a wrong view (two parameter sets
under one name, a call out of order, too little height for the straps) raises
`ValueError` with what to change, before any file is written. The parameters,
units and limits of each primitive are in `doc/primitives.rst`.

## Checking a cell of your own

Both checks are shown here on the example above, run from the folder where it
wrote `build/`.

The guard-ring check reads the GDS and requires every guard mark to lie inside
a closed, contacted tap ring of its kind. `--expect` is the least number of
marked groups that the cell must hold, one for each primitive drawn with
`guard` unless their marks touch. The mirror and the cascode of the example
give two:

    python3 -m remlay.checks.guard_ring build/gds/current_sink.gds --cell current_sink --expect 2

It prints a line for each group and ends in `guard_ring: PASS`, or in
`guard_ring: FAIL` with the reason and exit status 1. A missing ring fails,
and so does a cell with fewer groups than `--expect`, which catches a lost mark.

`signoff` runs its layout checks (DRC, LVS, extraction and LEF) from a
configuration of seven lines, here `current_sink.toml` beside `build/`:

```toml
kind = "analog"
kit = "sky130"
[library]
cells = ["current_sink"]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"
lef = ["build/lef/{cell}.lef"]
```

    signoff run current_sink.toml --only drc,lvs,pex,lef -j 1

The paths are relative to the folder that the command runs in. The run ends
`SIGNOFF PARTIAL`, because an analog cell is signed off against a
specification of corners, benches and `[[spec]]` rows, as in
`signoff/primitives.toml` (see `signoff help spec`). Without `--only` the run
fails for want of one, and only a run that ends `SIGNOFF PASS` is signed off.

## Set-up

On a fresh machine of the project's kind (Debian with the SKY130 kit under
`$PDK_ROOT`, Magic, Netgen, KLayout and ngspice):

    make          # installs the Python packages, then builds every view into build/
    make test     # unit tests, then the whole sign-off of both configurations

`make` installs remlay in editable mode into the interpreter that `PYTHON`
names (`python3` by default). To keep the system Python unchanged, make a
virtual environment and name its interpreter. `make` then installs `klayout`,
`numpy` and `pytest` into it from PyPI:

    python3 -m venv .venv
    make PYTHON=.venv/bin/python test

`make test` runs `signoff run` on `signoff/channel_hg50.toml` and then on
`signoff/primitives.toml`, each with `-j` set to every processor of the
machine (`nproc --all`, which ignores `OMP_NUM_THREADS`). Each ngspice run
still uses one thread. Set `JOBS=N` to use fewer. `make test` exits 0 when a
run ends `SIGNOFF OPEN`, because then every open item is listed in
`signoff/pending`. It fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

`.ci/run` does the same from a clean clone, installing any missing Debian
package first, and prints the time of each step.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC (KLayout deck and Magic full rules), LVS, extraction, LEF, benches over corners and faults |
| Magic, Netgen, KLayout, ngspice | called by `signoff` |
| Python 3.11 with `klayout`, `numpy`, `pytest` | the library, its checks and its tests (installed by `make`) |

`signoff` is needed to sign off, and it must be installed on the machine. Only a
run of `signoff run signoff/channel_hg50.toml` whose last line is `SIGNOFF PASS`
is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending` with its reason and best figure.

Every Python package the project imports is served by PyPI. The plan names
no package that is not served, so none is replaced.

## Layout of the repository

| Path | Holds |
|---|---|
| `remlay/` | `tech.py` (layers and rule values with their kit rule names), `geometry.py`, `route.py`, `views.py`, `block.py`, `primitives/`, `checks/` |
| `blocks/` | the cells of the channel, and `blocks.build`, which writes every view |
| `benches/` | ngspice decks run by `signoff` |
| `signoff/` | the configurations (`channel_hg50.toml` for the channel, `primitives.toml` for the library's own cells, `crossings.toml` for runs at the crossings of the operating range outside CI), the copy of the locked limits, and `pending` |
| `tests/` | pytest; `tests/cases/` holds inputs we write (among them the primitive cells that `primitives.toml` signs off), `tests/faults/` the planted faults |
| `views/` | committed SPICE and LEF views, checked against the build by `signoff` |
| `doc/` | design notes and `design_review.rst` |

Generated files (`views/`) name their generator in their first line. Refresh them
with `make committed-views` after a change to a cell.
