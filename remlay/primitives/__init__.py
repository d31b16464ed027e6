"""Layout primitives: each one parameter set that draws itself and writes its netlist."""

from remlay.primitives.capacitors import CapacitorArray
from remlay.primitives.guard_ring import GuardRing
from remlay.primitives.resistors import ResistorArray
from remlay.primitives.transistors import CurrentMirror, DifferentialPair, Mos

__all__ = ["Mos", "DifferentialPair", "CurrentMirror", "GuardRing", "ResistorArray", "CapacitorArray"]
