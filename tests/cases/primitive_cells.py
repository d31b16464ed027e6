"""Cells of signoff/primitives.toml: python3 tests/cases/primitive_cells.py [BUILD_DIR].

The p9, m16 and c28 parameter sets each failed the kit's DRC or LVS before the
library was mended (n ring around an nfet, wide double p ring, off-grid poly).
The corner_ring cells failed the cut spacing at the ring's corners (ct.2, via.2,
via2.2) before every side of a ring shared one grid of cuts.
"""

import sys
from functools import partial
from pathlib import Path

from remlay import Block, CapacitorArray, CurrentMirror, DifferentialPair, GuardRing, Mos, ResistorArray

GENERATOR = "tests/cases/primitive_cells.py"


def pair_in_n_ring() -> Block:
    pair = DifferentialPair("p9", "nfet_01v8", 24.0, 1.49, 16, rows=4, dummies=0,
                            dummy_row_width_um=24.0, guard="p")
    block = Block("case_pair_in_n_ring", pair.ports + ["vdd"])
    block.row([("p9", pair, pair.ports)])
    block.guard("n", False, "vdd")
    block.straps()
    return block


def nfet_in_double_n_ring() -> Block:
    nfet = Mos("case_nfet_n", "nfet_01v8", 4.0, 0.5, 8, rows=2, body="vss", guard="n")
    block = Block("case_nfet_in_double_n_ring", ["d", "g", "s", "vdd", "vss"])
    block.row([("m1", nfet, ["d", "g", "s", "vss"])])
    block.guard("n", True, "vdd", outer_net="vss")
    block.straps()
    return block


def pfet_in_wide_double_p_ring() -> Block:
    pfet = Mos("m16", "pfet_01v8", 12.0, 0.56, 2, dummies=3, gate="d", body="s", guard="n")
    block = Block("case_pfet_in_wide_double_p_ring", ["d", "s", "vss"])
    block.row([("m16", pfet, pfet.ports)])
    block.guard("p", True, "vss", outer_net="s", ring_width_um=10.0)
    block.straps()
    return block


def pfet_in_3um_double_p_ring() -> Block:
    pfet = Mos("case_pfet_3um", "pfet_01v8", 6.0, 0.5, 4, body="vdd", guard="p")
    block = Block("case_pfet_in_3um_double_p_ring", ["d", "g", "s", "vdd", "vss"])
    block.row([("m1", pfet, ["d", "g", "s", "vdd"])])
    block.guard("p", True, "vss", outer_net="vdd", ring_width_um=3.0)
    block.straps()
    return block


def mirror_offgrid_length() -> CurrentMirror:
    return CurrentMirror("c28", "pfet_01v8", 2.485, 0.235, (1, 6), guard="n")


def ringed_mos(name: str, mos: str, device: str, kind: str, rail: str, width: float = 4.0,
               length: float = 0.5, rows: int = 1, ring_rail: str | None = None,
               ring_width_um: float = 0.5) -> Block:
    """One transistor in a single ring of `kind`, its body on `rail` and the ring on `ring_rail` (default `rail`)."""
    ring_rail = ring_rail or rail
    item = Mos(mos, device, width, length, 4, rows=rows, body=rail, guard=kind)
    block = Block(name, ["d", "g", "s", rail] + ([ring_rail] if ring_rail != rail else []))
    block.row([("m1", item, ["d", "g", "s", rail])])
    block.guard(kind, False, ring_rail, ring_width_um=ring_width_um)
    block.straps()
    return block


def ring_n_around_pfet() -> Block:
    return ringed_mos("ring_n_around_pfet", "ring_n_pfet", "pfet_01v8", "n", "vdd")


def ring_p_around_nfet() -> Block:
    return ringed_mos("ring_p_around_nfet", "ring_p_nfet", "nfet_01v8", "p", "vss")


# Each corner ring has the kind and width of a lone ring that failed at its
# corners, and a finger width that gives the hole of the block the same fault:
# kind, ring width (um), finger width (um) and the cut layer that failed.
CORNER_RINGS = {
    "corner_ring_p_2p5": ("p", 2.5, 4.25, "via"),
    "corner_ring_p_2p84": ("p", 2.84, 4.0, "mcon"),
    "corner_ring_p_2p0": ("p", 2.0, 4.13, "via2"),
    "corner_ring_p_0p6": ("p", 0.6, 4.25, "via"),
    "corner_ring_n_5p0": ("n", 5.0, 4.2, "mcon"),
}


def corner_ring(name: str) -> Block:
    kind, ring_width, finger_width, _ = CORNER_RINGS[name]
    device, rail = ("nfet_01v8", "vss") if kind == "p" else ("pfet_01v8", "vdd")
    return ringed_mos(name, f"{name}_fet", device, kind, rail, finger_width, ring_width_um=ring_width)


def thick_nfet_in_p_ring() -> Block:
    return ringed_mos("mos_nfet_g5", "thick_nfet", "nfet_g5v0d10v5", "p", "vss", 5.0, rows=2)


def thick_pfet_in_p_ring() -> Block:
    """The body is the n well on vdd3; a p ring is the only ring a thick pfet takes."""
    return ringed_mos("mos_pfet_g5", "thick_pfet", "pfet_g5v0d10v5", "p", "vdd3", 5.0, rows=2, ring_rail="vss")


def low_threshold_nfet_in_p_ring() -> Block:
    return ringed_mos("mos_nfet_lvt", "lvt_nfet", "nfet_01v8_lvt", "p", "vss", length=0.15, rows=2)


def low_threshold_pfet_in_n_ring() -> Block:
    """At the shortest gate the kit allows for this device (poly.1b)."""
    return ringed_mos("mos_pfet_lvt", "lvt_pfet", "pfet_01v8_lvt", "n", "vdd", length=0.35, rows=2)


def low_threshold_pfet_pair() -> DifferentialPair:
    """As the shaper OTA's input pairs draw it, dummy rows as wide as the main rows."""
    return DifferentialPair("pair_pfet_lvt", "pfet_01v8_lvt", 4.0, 0.5, 8, body="vdd", dummy_row_width_um=4.0)


def cascode_internal_net() -> Block:
    lower = Mos("cascode_lower", "nfet_01v8", 6.0, 0.5, 4, drain="d", gate="g", source="s", body="b")
    upper = Mos("cascode_upper", "nfet_01v8", 6.0, 0.15, 4, drain="d", gate="g", source="s", body="b")
    block = Block("block_internal_net", ["out", "vbias", "vcasc", "vss"])
    block.row([
        ("lower", lower, ["n_mid", "vbias", "vss", "vss"]),
        ("upper", upper, ["out", "vcasc", "n_mid", "vss"]),
    ])
    block.straps()
    return block


def five_transistor_ota() -> Block:
    tail = CurrentMirror("ota_tail", "nfet_01v8", 12.0, 1.0, (1, 2), reference="ibias",
                         outputs=("n_tail",), source="vss", body="vss", guard="p")
    pair = DifferentialPair("ota_pair", "nfet_01v8", 6.0, 0.5, 8, rows=2, drain_a="n_fold",
                            gate_a="inp", drain_b="out", gate_b="inn", source="n_tail", body="vss",
                            guard="p")
    load = CurrentMirror("ota_load", "pfet_01v8", 8.0, 1.0, (1, 1), reference="n_fold",
                         outputs=("out",), source="vdd", body="vdd", guard="p")
    block = Block("ota_two_rows", ["inp", "inn", "out", "ibias", "vdd", "vss"])
    block.row([("tail", tail, tail.ports), ("pair", pair, pair.ports)])
    block.row([("load", load, load.ports)])
    block.guard("p", True, "vss", outer_net="vdd")
    block.straps()
    return block


def plain_pair() -> DifferentialPair:
    """Eight units a side at L = 0.5 um, about 1 mV of offset sigma from the kit's Vth mismatch."""
    return DifferentialPair("pair", "nfet_01v8", 4.0, 0.5, 16, rows=2, dummy_row_width_um=4.0)


def matched_mirror() -> CurrentMirror:
    """A 1:1 nfet mirror of four units a side, 2 x 4 um fingers, about 0.84 % ratio sigma at 10 uA."""
    return CurrentMirror("mirror", "nfet_01v8", 2.0, 4.0, (4, 4), reference="ref", outputs=("out",),
                         source="vss", body="vss")


def plain_nfet() -> Mos:
    return Mos("mos_nfet", "nfet_01v8", 4.0, 0.5, 4)


def plain_pfet() -> Mos:
    return Mos("mos_pfet", "pfet_01v8", 4.0, 0.5, 4)


def lone_ring() -> GuardRing:
    """Kept out of signoff/primitives.toml, since LVS has no device to compare in it."""
    return GuardRing("guard_ring", "p", 10.0, 10.0)


def resistor_pair() -> ResistorArray:
    """Two resistors of four 1.41 x 8 um units in series, 8.5 kohm each."""
    return ResistorArray("res_ratio", 1.41, 8.0, (4, 4), ends=(("a0", "b0"), ("a1", "b1")))


def capacitor_pair() -> CapacitorArray:
    """Two capacitors of four 10 x 10 um units, 0.82 pF each."""
    return CapacitorArray("cap_ratio", 10.0, 10.0, (4, 4), plates=(("t0", "b0"), ("t1", "b1")))


def xhigh_resistor_pair() -> ResistorArray:
    """The same pair in res_xhigh_po, its units in parallel, about 3.0 kohm each."""
    return ResistorArray("res_xhigh_pair", 1.41, 8.0, (4, 4), connection="parallel",
                         device="res_xhigh_po")


CELLS = {
    "case_pair_in_n_ring": pair_in_n_ring,
    "case_nfet_in_double_n_ring": nfet_in_double_n_ring,
    "case_pfet_in_wide_double_p_ring": pfet_in_wide_double_p_ring,
    "case_pfet_in_3um_double_p_ring": pfet_in_3um_double_p_ring,
    "c28": mirror_offgrid_length,
    "ring_n_around_pfet": ring_n_around_pfet,
    "ring_p_around_nfet": ring_p_around_nfet,
    **{name: partial(corner_ring, name) for name in CORNER_RINGS},
    "block_internal_net": cascode_internal_net,
    "ota_two_rows": five_transistor_ota,
    "pair": plain_pair,
    "mirror": matched_mirror,
    "mos_nfet": plain_nfet,
    "mos_pfet": plain_pfet,
    "mos_nfet_g5": thick_nfet_in_p_ring,
    "mos_pfet_g5": thick_pfet_in_p_ring,
    "mos_nfet_lvt": low_threshold_nfet_in_p_ring,
    "mos_pfet_lvt": low_threshold_pfet_in_n_ring,
    "pair_pfet_lvt": low_threshold_pfet_pair,
    "res_ratio": resistor_pair,
    "cap_ratio": capacitor_pair,
    "res_xhigh_pair": xhigh_resistor_pair,
}


def main(argv: list[str]) -> int:
    build_dir = Path(argv[0]) if argv else Path("build")
    for name, make in CELLS.items():
        paths = make().write(build_dir, GENERATOR)
        print(f"{name}: " + ", ".join(str(path) for path in paths.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
