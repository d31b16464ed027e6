"""Typed SKY130 layout primitives that write their SPICE, GDS and LEF views."""

from remlay.block import Block
from remlay.geometry import Pin
from remlay.primitives import CapacitorArray, CurrentMirror, DifferentialPair, GuardRing, Mos, ResistorArray
from remlay.primitives.base import Views

__all__ = ["Mos", "DifferentialPair", "CurrentMirror", "GuardRing", "ResistorArray", "CapacitorArray", "Block", "Views", "Pin"]
