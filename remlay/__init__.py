"""Typed SKY130 layout primitives that write their SPICE, GDS and LEF views."""

from remlay.block import Block
from remlay.primitives import CapacitorArray, CurrentMirror, DifferentialPair, GuardRing, Mos, ResistorArray

__all__ = ["Mos", "DifferentialPair", "CurrentMirror", "GuardRing", "ResistorArray", "CapacitorArray", "Block"]
