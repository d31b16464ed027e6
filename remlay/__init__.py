"""Typed SKY130 layout primitives that write their SPICE, GDS and LEF views."""

from remlay.block import Block
from remlay.primitives import CurrentMirror, DifferentialPair, GuardRing, Mos

__all__ = ["Mos", "DifferentialPair", "CurrentMirror", "GuardRing", "Block"]
