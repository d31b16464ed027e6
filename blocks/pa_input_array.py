"""A0 input array: two inverters as one common-centroid array, the tail, and a double guard ring."""

from remlay.block import Block
from remlay.primitives.transistors import DifferentialPair, Mos

from blocks.a0 import TAIL_FINGER_WIDTH_UM, TAIL_LENGTH_UM, TAIL_ROWS, A0Size

NAME = "pa_input_array"
PORTS = ["in", "vn", "d_in", "d_vn", "tail", "vbn", "vdd", "vss"]
GUARDED_GROUPS = 3  # nfet pair, pfet pair and tail each draw a guard mark


def build(size: A0Size = A0Size()) -> Block:
    common = dict(finger_width_um=size.finger_width_um, length_um=size.length_um,
                  fingers=size.fingers, rows=size.rows, pattern="common_centroid", guard="p")
    pfets = DifferentialPair(f"{NAME}_p", "pfet_01v8", drain_a="d_in", gate_a="in", drain_b="d_vn",
                             gate_b="vn", source="vdd", body="vdd", **common)
    nfets = DifferentialPair(f"{NAME}_n", "nfet_01v8", drain_a="d_in", gate_a="in", drain_b="d_vn",
                             gate_b="vn", source="tail", body="vss", **common)
    tail = Mos(f"{NAME}_tail", "nfet_01v8", TAIL_FINGER_WIDTH_UM, TAIL_LENGTH_UM, size.tail_fingers,
               rows=TAIL_ROWS, drain="tail", gate="vbn", source="vss", body="vss", guard="p")

    block = Block(NAME, PORTS)
    block.row([
        ("pp", pfets, pfets.ports),
        ("pn", nfets, nfets.ports),
        ("tail", tail, tail.ports),
    ])
    block.guard("p", double=True, net="vss", outer_net="vdd")
    block.straps()
    return block
