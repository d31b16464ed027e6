"""Stage 1's ENI by device group, thermal and flicker, from the generators that ota_noise.sp writes."""

import math
import os
import re
import sys
from pathlib import Path

RAW = "ota_noise_parts.raw"

# (figure name, pattern on the element name); the first match wins
GROUPS = [
    ("r1", r"^(r1[pn]|r\.xr1[pn]\..*)$"),
    ("r2", r"^(r2[pn]|r\.xr2[pn]\..*)$"),
    ("loads", r"^m\.xfirst\.xloads\.xo(10|21)\."),
    ("pair", r"^m\.xfirst\.xinput\.x(a0|b1)\."),
    ("keepers", r"^m\.xfirst\.xbias_p\.xo(43|54)\."),
    ("clamp", r"^m\.xfirst\.xclamp_[pn]\."),
    ("ota_rest", r"^\w\.xfirst\."),
]

# Generators whose names end in one of these are the device totals' parts.
# The flicker term is 1overf, every other one (channel, gate, body and series
# resistances, gate current) is counted as thermal.
MOS_PARTS = {"id", "1overf", "rd", "rs", "rg", "igs", "igd", "igb", "rbdb", "rbpb", "rbpd", "rbps", "rbsb"}
RESISTOR_PARTS = {"thermal", "1overf"}

# the parts must add up to ngspice's own total within this, in power
TOTAL_TOLERANCE = 1e-3


def read_raw(text: str) -> dict[str, float]:
    """Names and values of a one-point ASCII rawfile."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise ValueError(f"{RAW}: not an ASCII rawfile with Variables and Values ({error})") from None
    if points != 1:
        raise ValueError(f"{RAW}: {points} points, expected the one point of an integrated noise plot")
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) != 3 or not words[0].isdigit():
            raise ValueError(f"{RAW}: cannot read the variable line {line!r}")
        names.append(re.sub(r"^[vi]\((.*)\)$", r"\1", words[1]).lower())
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != count + 1 or numbers[0] != "0":
        raise ValueError(f"{RAW}: {len(numbers) - 1} values for {count} variables")
    return dict(zip(names, (float(number) for number in numbers[1:])))


def generators(values: dict[str, float]) -> list[tuple[str, str, float]]:
    """(element, 'thermal' or 'flicker', integrated output noise in V) of every generator."""
    found = []
    for name, value in values.items():
        mos = re.fullmatch(r"onoise_total\.(m\..+)\.([0-9a-z]+)", name)
        resistor = re.fullmatch(r"onoise_total_(r.*)_([0-9a-z]+)", name)
        if mos and mos.group(2) in MOS_PARTS:
            element, part = mos.groups()
        elif resistor and resistor.group(2) in RESISTOR_PARTS:
            element, part = resistor.groups()
        else:
            continue
        found.append((element, "flicker" if part == "1overf" else "thermal", value))
    return found


def breakdown(values: dict[str, float]) -> dict[str, float]:
    """Figures in nA: each group's thermal and flicker share, the first OTA's, and the sum of all parts."""
    for key in ("onoise_total", "per_ampere_ohm"):
        if key not in values:
            raise ValueError(f"{RAW}: no {key}; run the ENI part of ota_noise.sp first")
    per_ampere = values["per_ampere_ohm"]
    if not per_ampere > 0:
        raise ValueError(f"{RAW}: peak per ampere is {per_ampere}, must be positive")
    parts = generators(values)
    if not parts:
        raise ValueError(f"{RAW}: holds no noise generator; the noise run needs pts_per_summary")

    power: dict[tuple[str, str], float] = {}
    for element, kind, value in parts:
        group = next((name for name, pattern in GROUPS if re.search(pattern, element)), "other")
        power[group, kind] = power.get((group, kind), 0.0) + value ** 2
    total = sum(power.values())
    expected = values["onoise_total"] ** 2
    if abs(total - expected) > TOTAL_TOLERANCE * expected:
        raise ValueError(f"{RAW}: the parts add to {math.sqrt(total):.6g} V, ngspice's total is "
                         f"{math.sqrt(expected):.6g} V")

    def nano(watts: float) -> float:
        return 1e9 * math.sqrt(watts) / per_ampere

    # The rest of the bench (stage 2's OTA, the series resistors and the pad
    # load) adds nothing at v(shaped), so it counts in the sum only. A group
    # without power (the kit's resistors have no flicker) prints no figure.
    figures = {}
    for group, kind in sorted(power):
        if group != "other" and power[group, kind] > 0:
            figures[f"eni_{group}_{kind}_na"] = nano(power[group, kind])
    ota = [watts for (group, _), watts in power.items() if group not in ("r1", "r2", "other")]
    if ota:
        figures["eni_first_ota_na"] = nano(sum(ota))
    figures["eni_parts_na"] = nano(total)
    return figures


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = breakdown(read_raw((folder / RAW).read_text()))
    except (OSError, ValueError) as error:
        print(f"ota_noise_parts: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
