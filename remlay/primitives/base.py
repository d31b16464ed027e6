"""Field checks and the three views that every primitive writes."""

import numbers
import re
from collections.abc import Sequence
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from remlay import views
from remlay.geometry import Drawing

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


def plain(value):
    """A numpy scalar as the Python number it holds; anything else as it is."""
    if isinstance(value, (bool, np.bool_)):
        return value
    if isinstance(value, numbers.Integral):
        return int(value)
    if isinstance(value, np.floating):
        # A float32 holds 2.3 as 2.2999999523, which is off the 5 nm grid, so we take
        # the shortest decimal that it prints as, the value that was written.
        return float(str(value))
    if isinstance(value, numbers.Real):
        return float(value)
    return value


def is_number(value) -> bool:
    return isinstance(value, numbers.Real) and not isinstance(value, (bool, np.bool_))


def is_int(value) -> bool:
    return isinstance(value, numbers.Integral) and not isinstance(value, (bool, np.bool_))


def need_number(owner, field, value, low, high, step=None):
    if not is_number(value):
        raise ValueError(f"{owner}.{field} = {value!r}: must be a number from {low} to {high}")
    if not low <= value <= high:
        raise ValueError(f"{owner}.{field} = {value!r}: allowed range is {low} to {high}")
    if step is not None:
        steps = value / step
        if abs(steps - round(steps)) > 1e-6:
            raise ValueError(f"{owner}.{field} = {value!r}: must be a multiple of {step} "
                             f"(allowed range {low} to {high})")


def need_int(owner, field, value, low, high):
    if not is_int(value):
        raise ValueError(f"{owner}.{field} = {value!r}: must be a whole number from {low} to {high}")
    if not low <= value <= high:
        raise ValueError(f"{owner}.{field} = {value!r}: allowed range is {low} to {high}")


def need_counts(owner, field, counts, most, per_element, most_total, element, advice):
    """Unit counts, one per element; returns their total."""
    if not 1 <= len(counts) <= most:
        raise ValueError(f"{owner}.{field} = {counts!r}: must hold 1 to {most} {element}s, one unit "
                         "count each, such as (4, 4)")
    for index, count in enumerate(counts):
        need_int(owner, f"{field}[{index}]", count, *per_element)
    total = sum(counts)
    if total > most_total:
        raise ValueError(f"{owner}.{field} = {counts!r}: {total} units in all, at most {most_total} "
                         f"are allowed; {advice}")
    return total


def need_bool(owner, field, value):
    if not isinstance(value, bool):
        raise ValueError(f"{owner}.{field} = {value!r}: allowed values are False, True")


def need_distinct(owner, named):
    """named: (field, net) pairs that must all differ; the later field of a repeat is named."""
    seen = {}
    for field, net in named:
        if net in seen:
            raise ValueError(f"{owner}.{field} = {net!r}: repeats {owner}.{seen[net]}; "
                             "these nets must differ")
        seen[net] = field


def need_choice(owner, field, value, choices):
    if value not in choices:
        allowed = ", ".join(repr(choice) for choice in choices)
        raise ValueError(f"{owner}.{field} = {value!r}: allowed values are {allowed}")


def need_name(owner, field, value):
    if not isinstance(value, str) or not NAME.match(value):
        raise ValueError(f"{owner}.{field} = {value!r}: must be a SPICE name "
                         "(a letter or _, then letters, digits or _)")


@dataclass(frozen=True)
class Views:
    drawing: Drawing
    ports: list[str]
    spice: str  # one .subckt
    # (y0, y1) in um from the drawing's bottom where a block may run met4 straps
    # across the whole width; None means anywhere (a primitive with no met4 of its own)
    strap_band_um: tuple[float, float] | None = None


def as_tuple(owner, field, value, example):
    """Any sequence but a string, as a tuple of plain values."""
    if isinstance(value, (str, bytes)) or not isinstance(value, (Sequence, np.ndarray)):
        raise ValueError(f"{owner}.{field} = {value!r}: must be a sequence such as {example}")
    return tuple(plain(item) for item in value)


class Primitive:
    """Mixin: a frozen dataclass that builds a drawing, its ports and its subcircuit."""

    SEQUENCE_FIELDS: dict[str, str] = {}  # field: an example for the message

    def build(self) -> Views:
        raise NotImplementedError

    def coerce(self):
        """Store numpy scalars as Python numbers and sequence fields as tuples."""
        owner = type(self).__name__
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name in self.SEQUENCE_FIELDS:
                value = as_tuple(owner, item.name, value, self.SEQUENCE_FIELDS[item.name])
            else:
                value = plain(value)
            object.__setattr__(self, item.name, value)

    def check_names(self):
        owner = type(self).__name__
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name == "name" or item.name in getattr(self, "NET_FIELDS", ()):
                need_name(owner, item.name, value)

    def write(self, build_dir: Path, generator: str | None = None) -> dict[str, Path]:
        """Write build/gds, build/spice and build/lef for this primitive as a cell of its own.

        Every text is made before the first file is written.
        """
        generator = generator or f"remlay.{type(self).__name__}"
        result = self.build()
        spice = views.header("*", generator) + result.spice
        lef = views.lef_text(result.drawing, result.ports, generator)

        build_dir = Path(build_dir)
        paths = {
            "gds": build_dir / "gds" / f"{self.name}.gds",
            "spice": build_dir / "spice" / f"{self.name}.spice",
            "lef": build_dir / "lef" / f"{self.name}.lef",
        }
        views.write_gds(result.drawing, paths["gds"])
        paths["spice"].parent.mkdir(parents=True, exist_ok=True)
        paths["spice"].write_text(spice)
        paths["lef"].parent.mkdir(parents=True, exist_ok=True)
        paths["lef"].write_text(lef)
        return paths
