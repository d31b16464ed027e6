"""SKY130 layers and the design rules that the generators draw to.

Every rule carries its name in the kit's KLayout manufacturing deck
(klayout/drc/sky130A_mr.drc), in the kit's full KLayout deck (klayout/drc/sky130A.lydrc)
where the manufacturing deck lacks it (the thick-oxide and most lvtn rules), or else in
Magic's tech file (magic/sky130A.tech).
The NPC margin around poly contacts has no rule name; it is the grow that Magic
applies when it writes NPC. `kit_value` reads a rule back from those files, and the
tests compare the two.
"""

import os
import re
from dataclasses import dataclass
from pathlib import Path

DBU_UM = 0.001
GRID_NM = 5


@dataclass(frozen=True)
class Layer:
    name: str
    gds: tuple[int, int]


# drawing layers
DIFF = Layer("diff", (65, 20))
TAP = Layer("tap", (65, 44))
NWELL = Layer("nwell", (64, 20))
POLY = Layer("poly", (66, 20))
LICON = Layer("licon1", (66, 44))
NPC = Layer("npc", (95, 20))
NSDM = Layer("nsdm", (93, 44))
PSDM = Layer("psdm", (94, 20))
LI = Layer("li1", (67, 20))
MCON = Layer("mcon", (67, 44))
MET1 = Layer("met1", (68, 20))
VIA1 = Layer("via", (68, 44))
MET2 = Layer("met2", (69, 20))
VIA2 = Layer("via2", (69, 44))
MET3 = Layer("met3", (70, 20))
VIA3 = Layer("via3", (70, 44))
MET4 = Layer("met4", (71, 20))
# MiM capacitor dielectric, between a met3 bottom plate and the top plate
CAPM = Layer("capm", (89, 44))
# precision poly resistors: body marker, and the implant of res_high_po or of res_xhigh_po
POLY_RESISTOR = Layer("poly_resistor", (66, 13))
RPM = Layer("rpm", (86, 20))
URPM = Layer("urpm", (79, 20))
# thick-oxide (5 V) devices: gate oxide marker and the n-tip implant of their nfets
HVI = Layer("hvi", (75, 20))
HVNTM = Layer("hvntm", (125, 20))
# low-threshold implant of the 01v8_lvt devices
LVTN = Layer("lvtn", (125, 44))

# label and pin purposes
LABEL = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# Guard mark: our own marker, on a layer that no kit deck or Magic style reads.
# Datatype 0 asks for a p-tap ring in the substrate, datatype 1 for an n-tap ring
# in an n well. A device primitive draws it over its devices; GuardRing never does.
GUARD_MARK_P = Layer("guard_mark_p", (250, 0))
GUARD_MARK_N = Layer("guard_mark_n", (250, 1))
GUARD_MARKS = {"p": GUARD_MARK_P, "n": GUARD_MARK_N}

ROUTING = ("li1", "met1", "met2", "met3", "met4")
METAL = {"li1": LI, "met1": MET1, "met2": MET2, "met3": MET3, "met4": MET4}


@dataclass(frozen=True)
class Rule:
    name: str
    value_um: float
    source: str  # "klayout", "magic" (DRC rule) or "magic-gds" (a layer's grow in Magic's GDS output)
    about: str

    @property
    def nm(self) -> int:
        return round(self.value_um * 1000)


_RULES = [
    # diffusion and tap
    Rule("difftap.1", 0.15, "klayout", "diff and tap width"),
    Rule("difftap.3", 0.27, "klayout", "diff and tap spacing"),
    Rule("diff/tap.8", 0.18, "magic", "n-well enclosure of p-diffusion"),
    Rule("diff/tap.9", 0.34, "magic", "n-diffusion spacing to n-well"),
    Rule("diff/tap.10", 0.18, "magic", "n-well enclosure of n-tap"),
    Rule("diff/tap.11", 0.13, "magic", "p-tap spacing to n-well"),
    Rule("nwell.1", 0.84, "klayout", "n-well width"),
    Rule("nwell.2a", 1.27, "klayout", "n-well spacing"),
    # implants
    Rule("nsdm.1", 0.38, "klayout", "nsdm spacing"),
    Rule("nsdm.2", 0.38, "klayout", "nsdm width"),
    Rule("psd.5a", 0.125, "magic", "implant enclosure of diffusion across a butted junction"),
    # poly
    Rule("poly.1a", 0.15, "klayout", "poly width"),
    Rule("poly.2", 0.21, "klayout", "poly spacing"),
    Rule("poly.4", 0.075, "magic", "field poly spacing to diffusion"),
    Rule("poly.7", 0.25, "magic", "diffusion overhang of gate"),
    Rule("poly.8", 0.13, "magic", "poly overhang of gate"),
    Rule("npc.1", 0.27, "klayout", "npc width"),
    Rule("npc.2", 0.27, "klayout", "npc spacing"),
    Rule("NPC", 0.1, "magic-gds", "npc grown around a poly licon in Magic's GDS output"),
    # precision poly resistor
    Rule("poly.9", 0.48, "magic", "poly resistor spacing to diffusion"),
    Rule("rpm.1a", 1.27, "klayout", "rpm width"),
    Rule("rpm.2", 0.84, "klayout", "rpm spacing"),
    Rule("urpm.1a", 1.27, "klayout", "urpm width"),
    Rule("urpm.2", 0.84, "klayout", "urpm spacing"),
    Rule("licon.1b + 2 * li.5", 0.35, "magic", "poly resistor contact head width"),
    Rule("licon.1c + li.5", 2.16, "magic", "poly resistor contact head beyond the resistor body"),
    # licon
    Rule("licon.3", 0.17, "klayout", "licon width"),
    Rule("licon.2", 0.17, "klayout", "licon spacing"),
    Rule("licon.4", 0.09, "klayout", "diffusion licon spacing to npc"),
    Rule("licon.5a", 0.04, "magic", "diffusion enclosure of licon"),
    Rule("licon.5c", 0.06, "magic", "diffusion enclosure of licon, one direction"),
    Rule("licon.7", 0.12, "magic", "tap enclosure of licon, one direction"),
    Rule("licon.8", 0.05, "magic", "poly enclosure of licon"),
    Rule("licon.8a", 0.08, "magic", "poly enclosure of licon, one direction"),
    Rule("licon.9 + psdm.5a", 0.235, "magic", "poly licon spacing to p-diffusion"),
    Rule("licon.11", 0.055, "magic", "diffusion licon spacing to gate"),
    Rule("licon.14", 0.19, "magic", "poly licon spacing to diffusion"),
    # local interconnect
    Rule("li.1", 0.17, "klayout", "li1 width"),
    Rule("li.3", 0.17, "klayout", "li1 spacing"),
    Rule("li.5", 0.08, "klayout", "li1 enclosure of licon, one direction"),
    Rule("li.6", 0.0561, "klayout", "li1 area (um2)"),
    # mcon and met1
    Rule("ct.1_a", 0.17, "klayout", "mcon width"),
    Rule("ct.2", 0.19, "klayout", "mcon spacing"),
    Rule("m1.1", 0.14, "klayout", "met1 width"),
    Rule("m1.2", 0.14, "klayout", "met1 spacing"),
    Rule("m1.3ab", 0.28, "klayout", "met1 spacing beside metal wider than 3 um"),
    Rule("791_m1.4", 0.03, "klayout", "met1 enclosure of mcon"),
    Rule("m1.5", 0.06, "klayout", "met1 enclosure of mcon, one direction"),
    Rule("m1.6", 0.083, "klayout", "met1 area (um2)"),
    # via and met2
    Rule("via.1a_a", 0.15, "klayout", "via width"),
    Rule("via.2", 0.17, "klayout", "via spacing"),
    Rule("via.4a", 0.055, "klayout", "met1 enclosure of via"),
    Rule("via.5a", 0.085, "klayout", "met1 enclosure of via, one direction"),
    Rule("m2.1", 0.14, "klayout", "met2 width"),
    Rule("m2.2", 0.14, "klayout", "met2 spacing"),
    Rule("m2.3ab", 0.28, "klayout", "met2 spacing beside metal wider than 3 um"),
    Rule("m2.4", 0.055, "klayout", "met2 enclosure of via"),
    Rule("m2.5", 0.085, "klayout", "met2 enclosure of via, one direction"),
    Rule("m2.6", 0.0676, "klayout", "met2 area (um2)"),
    # via2 and met3
    Rule("via2.1a_a", 0.2, "klayout", "via2 width"),
    Rule("via2.2", 0.2, "klayout", "via2 spacing"),
    Rule("via2.4", 0.04, "klayout", "met2 enclosure of via2"),
    Rule("via2.5", 0.085, "klayout", "met2 enclosure of via2, one direction"),
    Rule("m3.1", 0.3, "klayout", "met3 width"),
    Rule("m3.2", 0.3, "klayout", "met3 spacing"),
    Rule("m3.3cd", 0.4, "klayout", "met3 spacing beside metal wider than 3 um"),
    Rule("met3.3d", 0.4, "magic", "met3 spacing beside metal wider than 3 um"),
    Rule("m3.4", 0.065, "klayout", "met3 enclosure of via2"),
    Rule("m3.6", 0.24, "klayout", "met3 area (um2)"),
    # via3 and met4
    Rule("via3.1_a", 0.2, "klayout", "via3 width"),
    Rule("via3.2", 0.2, "klayout", "via3 spacing"),
    Rule("via3.4", 0.06, "klayout", "met3 enclosure of via3"),
    Rule("via3.5", 0.09, "klayout", "met3 enclosure of via3, one direction"),
    Rule("m4.1", 0.3, "klayout", "met4 width"),
    Rule("m4.2", 0.3, "klayout", "met4 spacing"),
    Rule("m4.3", 0.065, "klayout", "met4 enclosure of via3"),
    Rule("m4.5ab", 0.4, "klayout", "met4 spacing beside metal wider than 3 um"),
    # MiM capacitor
    Rule("capm.1", 1.0, "klayout", "capm width"),
    Rule("capm.2a", 0.84, "klayout", "capm spacing"),
    Rule("capm.2b", 1.2, "klayout", "bottom plate spacing, a plate being capm grown by capm.3"),
    Rule("capm.2b_a", 1.2, "klayout", "met3 spacing to a bottom plate that it does not touch"),
    Rule("capm.3", 0.14, "klayout", "met3 enclosure of capm"),
    Rule("capm.4", 0.14, "klayout", "capm enclosure of via3"),
    Rule("capm.5", 0.14, "klayout", "capm spacing to via3"),
    Rule("capm.11", 1.34, "magic", "met3 spacing to a capm that it does not enclose (the deck's capm.11 is 0.5)"),
    # thick oxide
    Rule("hvi.1", 0.6, "klayout", "hvi width"),
    Rule("hvi.2a", 0.7, "klayout", "hvi spacing"),
    Rule("hvi.5", 0.7, "magic", "hvi spacing to an n well outside it"),
    Rule("hvpoly.13", 0.5, "klayout", "gate length inside hvi"),
    Rule("hvdifftap.14", 0.29, "klayout", "diffusion width inside hvi"),
    Rule("hvdifftap.15a", 0.3, "klayout", "diffusion spacing inside hvi"),
    Rule("hvdifftap.15b", 0.37, "klayout", "n-diffusion spacing to p-tap inside hvi"),
    Rule("hvdifftap.17", 0.33, "klayout", "thick-oxide n-well enclosure of p-diffusion"),
    Rule("hvdifftap.19", 0.33, "klayout", "thick-oxide n-well enclosure of n-tap"),
    Rule("hvdifftap.20", 0.43, "klayout", "thick-oxide n-well spacing to p-tap"),
    Rule("hvdifftap.22", 0.18, "klayout", "hvi enclosure of diffusion and tap"),
    Rule("hvdifftap.23", 0.18, "klayout", "hvi spacing to diffusion and tap outside it"),
    Rule("hvdifftap.24", 0.43, "klayout", "thick-oxide n-diffusion spacing to n-well"),
    Rule("hvnwell.8", 2.0, "klayout", "thick-oxide n-well spacing to any other n-well"),
    Rule("diff/tap.20 + diff/tap.17,19", 0.76, "magic", "p-tap spacing to diffusion in a thick-oxide n-well"),
    Rule("hvntm.1", 0.7, "klayout", "hvntm width"),
    Rule("hvntm.2", 0.7, "klayout", "hvntm spacing"),
    Rule("hvntm.3", 0.185, "klayout", "hvntm enclosure of thick-oxide n-diffusion"),
    # low threshold
    Rule("lvtn.1a", 0.38, "klayout", "lvtn width"),
    Rule("lvtn.2", 0.38, "klayout", "lvtn spacing"),
    Rule("lvtn.3a", 0.18, "klayout", "lvtn spacing to a gate outside it"),
    # The KLayout deck checks lvtn.3b at 0.235 um but prints 0.18, so we take Magic's
    # form of it, which also holds the lvtn's own 0.18 um around the lvt gate.
    Rule("lvtn.3b", 0.415, "magic", "lvt gate spacing to a non-lvt gate across a shared diffusion"),
    Rule("lvtn.4b", 0.18, "klayout", "lvtn enclosure of gate"),
    Rule("lvtn.9", 0.38, "klayout", "lvtn spacing to hvtp"),
    Rule("lvtn.13", 0.265, "klayout", "lvtn area (um2)"),
    Rule("poly.1b", 0.35, "magic", "gate length of a pfet_01v8_lvt"),
]

RULES = {rule.name: rule for rule in _RULES}


def rule(name: str) -> int:
    """A rule's value in nm."""
    try:
        return RULES[name].nm
    except KeyError:
        raise KeyError(f"no rule {name!r} in remlay.tech") from None


# reading the kit

def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; the kit's decks and models live there")
    return Path(root) / os.environ.get("PDK", "sky130A")


def klayout_deck() -> Path:
    return pdk_root() / "libs.tech/klayout/drc/sky130A_mr.drc"


def klayout_full_deck() -> Path:
    return pdk_root() / "libs.tech/klayout/drc/sky130A.lydrc"


def magic_tech() -> Path:
    return pdk_root() / "libs.tech/magic/sky130A.tech"


def kit_value(rule_name: str, source: str) -> float:
    """Read a rule's value (um, or um2 for areas) from the kit's deck or tech file."""
    if source == "klayout":
        # the value ends the message, with or without its unit (hvnwell.8 has none)
        pattern = r'output\("' + re.escape(rule_name) + r'",\s*"[^"]*?:\s*([0-9.]+)\s*(?:um|")'
        found = re.search(pattern, klayout_deck().read_text())
        # The manufacturing deck has no thick-oxide rules beyond hvi.1 and hvi.2a, so
        # the others are read from the full deck, which a stripped kit may lack.
        full = klayout_full_deck()
        if not found and full.is_file():
            found = re.search(pattern, full.read_text())
        if not found:
            raise LookupError(f"rule {rule_name} has no value in {klayout_deck()} or {full}")
        return float(found.group(1))
    if source == "magic":
        lines = magic_tech().read_text().splitlines()
        tag = f"({rule_name})"
        for index, line in enumerate(lines):
            if tag not in line or "%d" not in line:
                continue
            # the value is the last integer before the message, on this line or the one above
            for candidate in (line, lines[index - 1]):
                head = candidate.split('"')[0]
                numbers = re.findall(r"\s(\d+)(?=\s|$)", head)
                if numbers:
                    return int(numbers[-1]) / 1000
        raise LookupError(f"rule {rule_name} has no value in {magic_tech()}")
    if source == "magic-gds":
        # the first grow in the cifoutput rule that makes this layer from poly contacts
        found = re.search(r"^\s*layer\s+" + re.escape(rule_name) + r"\s+pc\s*\n(?:.*\n){0,3}?\s*grow\s+(\d+)",
                          magic_tech().read_text(), re.M)
        if not found:
            raise LookupError(f"layer {rule_name} has no grow in {magic_tech()}")
        return int(found.group(1)) / 1000
    raise ValueError(f"source must be 'klayout', 'magic' or 'magic-gds', not {source!r}")
