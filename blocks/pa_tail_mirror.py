"""Tail bias: iref mirrored into a diode that matches the tail's fingers."""

from remlay.block import Block
from remlay.primitives.transistors import CurrentMirror, Mos

from blocks.a0 import DIODE_FINGERS, MIRROR_RATIO, TAIL_FINGER_WIDTH_UM, TAIL_LENGTH_UM

NAME = "pa_tail_mirror"
PORTS = ["iref", "vbn", "vdd", "vss"]


def build() -> Block:
    mirror = CurrentMirror(f"{NAME}_p", "pfet_01v8", 4.0, 1.0, (1, MIRROR_RATIO), reference="iref",
                           outputs=("vbn",), source="vdd", body="vdd")
    diode = Mos(f"{NAME}_n", "nfet_01v8", TAIL_FINGER_WIDTH_UM, TAIL_LENGTH_UM, DIODE_FINGERS,
                drain="vbn", gate="vbn", source="vss", body="vss")
    block = Block(NAME, PORTS)
    block.row([("mp", mirror, mirror.ports), ("mn", diode, diode.ports)])
    block.straps()
    return block
