"""Input clamp study: runs the decks beside this file over the corners and prints the figures."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rst_tables import table  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
LIMITS = ROOT / "signoff" / "channel_hg50.limits.toml"
CELL = HERE / "input_clamp_cell.inc"
KIT_DIODES = Path("sky130A/libs.tech/combined/continuous/models_diodes.spice")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
WORKERS = 2

LEAKAGE_LIMIT_UA = 5.0
# the budget's clamp line: 5 nA of ENI for the full shot noise of 5 uA
BUDGET_ENI_NA = 5.0
BUDGET_LEAKAGE_A = 5e-6
CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23

VARIANTS = {
    "input_clamp": "triggered shunt (chosen)",
    "input_clamp_strings": "two-diode strings, 1000 um2",
    "input_clamp_pfet": "pfet to vss, gate 0.444 vdd, well on in",
    "input_clamp_pfet_well_vdd": "pfet to vss, gate 0.444 vdd, well on vdd",
}
CHOSEN = "input_clamp"

RESISTOR_CORNERS = {"nom": "", "high": "continuous/parameters_res_high.spice",
                    "low": "continuous/parameters_res_low.spice"}

THIN = ("pfet_gs", "pfet_gd", "nfet_gs", "nfet_gd", "nfet_gb", "tail_gs", "tail_gd")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    resistors: str


# the locked corners' passives, and the crossings that the ranges allow
CORNERS = [Corner("tt", "tt", "nom"), Corner("ss, res high", "ss", "high"), Corner("ss, res low", "ss", "low"),
           Corner("ff, res low", "ff", "low"), Corner("ff, res high", "ff", "high")]


@dataclass(frozen=True)
class Point:
    name: str
    process: str
    celsius: float
    vdd: float
    vcm: float


# vcm of the plan's input stack headroom table
POINTS = [Point("tt", "tt", 27, 1.80, 1.10), Point("ss_hot", "ss", 85, 1.71, 1.06),
          Point("ff_cold", "ff", 0, 1.89, 1.25), Point("ff, 85 C, 1.71 V", "ff", 85, 1.71, 1.25),
          Point("ss, 0 C, 1.71 V", "ss", 0, 1.71, 0.86)]


@dataclass(frozen=True)
class Stress:
    sign: int
    celsius: float
    vdd: float
    fb: float
    extreme: float
    clamp_ma: float
    supply_ma: float
    voltages: tuple

    @property
    def thin(self) -> float:
        return max(self.voltages)

    @property
    def device(self) -> str:
        return THIN[self.voltages.index(self.thin)]

    @property
    def case(self) -> str:
        if self.vdd > 0:
            return f"vdd on, {'into' if self.sign > 0 else 'out of'} in"
        if self.sign < 0:
            return "vdd off, out of in"
        return f"vdd off, vdd3 {'on' if self.fb > 0 else 'off'}, into in"


@dataclass(frozen=True)
class Bias:
    leak_ua: float
    supply_ua: float
    c_pf: float
    r_kohm: float
    noise_pa: float
    vcm_5ua: float

    @property
    def shot_pa(self) -> float:
        return math.sqrt(2 * CHARGE * abs(self.leak_ua) * 1e-6) * 1e12

    @property
    def eni_na(self) -> float:
        density = max(self.noise_pa, self.shot_pa) * 1e-12
        return BUDGET_ENI_NA * density / math.sqrt(2 * CHARGE * BUDGET_LEAKAGE_A)


# limits

def thin_oxide_limit(path: Path = LIMITS) -> float:
    """The max of the locked row thin_oxide_voltage."""
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    rows = [row for row in limits.get("spec", []) if row.get("name") == "thin_oxide_voltage"]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise ValueError(f"{path} has no single row thin_oxide_voltage with a max")
    return float(rows[0]["max"])


def stress_flags(cases: list[Stress], limit: float) -> list[Stress]:
    return [case for case in cases if not case.thin < limit]


def leakage_flags(points: dict, limit: float = LEAKAGE_LIMIT_UA) -> list[str]:
    return [name for name, bias in points.items() if not abs(bias.leak_ua) < limit]


def worst_stress(cases: list[Stress]) -> Stress:
    if not cases:
        raise ValueError("no stress cases to judge")
    return max(cases, key=lambda case: case.thin)


def worst_leakage(points: dict) -> str:
    if not points:
        raise ValueError("no operating points to judge")
    return max(points, key=lambda name: abs(points[name].leak_ua))


def least_vcm_margin(points: dict) -> str:
    if not points:
        raise ValueError("no operating points to judge")
    return min(points, key=lambda name: points[name].vcm_5ua)


# decks

def deck_text(deck: Path, process: str, resistors: str = "nom", params: dict | None = None,
              lists: dict | None = None, variant: str | None = None, settings: dict | None = None) -> str:
    text = Path(deck).read_text()
    text, count = re.subn(r"(?m)^(\.lib \S+sky130\.lib\.spice) tt$", rf"\1 {process}", text)
    if count != 1:
        raise ValueError(f"{deck} has no line '.lib .../sky130.lib.spice tt'")
    if RESISTOR_CORNERS[resistors]:
        include = f".include $PDK_ROOT/sky130A/libs.tech/combined/{RESISTOR_CORNERS[resistors]}"
        text = re.sub(r"(?m)^(\.lib .*)$", lambda match: f"{match.group(1)}\n{include}", text, count=1)

    for name, values in (lists or {}).items():
        listed = " ".join(f"{value:.8g}" for value in values)
        text, count = re.subn(rf"(?m)^set {name} = \(.*\)$", f"set {name} = ( {listed} )", text)
        if count != 1:
            raise ValueError(f"{deck} has no line 'set {name} = ( ... )'")
    for name, value in (settings or {}).items():
        text, count = re.subn(rf"(?m)^set {name} = \S+$", f"set {name} = {value:.8g}", text)
        if count != 1:
            raise ValueError(f"{deck} has no line 'set {name} = ...'")

    if variant is not None:
        if variant not in VARIANTS:
            raise ValueError(f"no clamp {variant}")
        text, count = re.subn(r"(?m)^(xclamp\w* .*) input_clamp$", rf"\1 {variant}", text)
        if count == 0:
            raise ValueError(f"{deck} places no input_clamp")

    declared = set(re.findall(r"(?m)^\.param (\w+) =", text))
    if "input_clamp_cell.inc" in text:
        declared |= set(re.findall(r"(?m)^\.param (\w+) =", CELL.read_text()))
    for name in params or {}:
        if name not in declared:
            raise ValueError(f"{deck} has no parameter {name}")
    head = "set num_threads=1\n"
    if head not in text:
        raise ValueError(f"{deck} has no line {head.strip()!r}")
    overrides = "".join(f"alterparam {name} = {value:.8g}\n" for name, value in (params or {}).items())
    return text.replace(head, head + overrides, 1)


def run_text(text: str, timeout: float = 600, keep: str | None = None) -> tuple[str, dict]:
    """One ngspice run in a folder of its own. Returns the log and any file named by keep."""
    with tempfile.TemporaryDirectory(prefix="input_clamp_") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        shutil.copy(CELL, folder / CELL.name)
        (folder / "run.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout, env=dict(os.environ, OMP_NUM_THREADS="1",
                                                        SPICE_USERINIT_DIR=str(folder)))
        files = {}
        if keep and (folder / keep).exists():
            files[keep] = (folder / keep).read_text()
    log = done.stdout + done.stderr
    if done.returncode != 0:
        raise RuntimeError(f"ngspice returned {done.returncode}\n{log[-3000:]}")
    return log, files


def numbers(words: list[str], count: int, line: str) -> list[float]:
    if len(words) != count:
        raise RuntimeError(f"expected {count} numbers, got: {line}")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise RuntimeError(f"not a number in: {line}") from None
    if not all(math.isfinite(value) for value in values):
        raise RuntimeError(f"not a finite number in: {line}")
    return values


def expected_stress(deck: Path, temps=None) -> int:
    text = Path(deck).read_text()
    listed = re.search(r"(?m)^set cases = \((.*)\)$", text).group(1).split()
    cases = [listed[index:index + 3] for index in range(0, len(listed), 3)]
    if temps is None:
        temps = re.search(r"(?m)^set temps = \((.*)\)$", text).group(1).split()
    if "tran" in Path(deck).stem:
        return len(temps) * len(cases) * 2
    return len(temps) * sum(float(into) >= 0 for _, into, _ in cases) + \
        len(temps) * sum(float(out) >= 0 for _, _, out in cases)


def parse_stress(log: str, expected: int, tag: str = "stress") -> list[Stress]:
    lines = [line for line in log.splitlines() if line.startswith(f"{tag} ")]
    if len(lines) != expected:
        raise RuntimeError(f"{len(lines)} {tag} cases printed, {expected} expected\n{log[-3000:]}")
    width = 7 + len(THIN) + (1 if tag == "tran" else 0)
    cases = []
    for line in lines:
        values = numbers(line.split()[1:], width, line)
        if tag == "tran" and not math.isclose(values[-1], 600, rel_tol=1e-3):
            raise RuntimeError(f"transient stopped early: {line}")
        sign, celsius, vdd, fb, extreme, clamp_ma, supply_ma = values[:7]
        cases.append(Stress(int(sign), celsius, vdd, fb, extreme, clamp_ma, supply_ma,
                            tuple(values[7:7 + len(THIN)])))
    return cases


def parse_bias(log: str) -> Bias:
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "bias":
            if words[1] in found:
                raise RuntimeError(f"bias {words[1]} printed twice\n{log[-3000:]}")
            found[words[1]] = line
    widths = {"op": 2, "ac": 2, "noise": 1, "limit": 1}
    missing = [name for name in widths if name not in found]
    if missing:
        raise RuntimeError(f"no bias {', '.join(missing)} printed\n{log[-3000:]}")
    values = {name: numbers(found[name].split()[2:], width, found[name]) for name, width in widths.items()}
    return Bias(*values["op"], *values["ac"], values["noise"][0], values["limit"][0])


def parse_reference(log: str) -> tuple[float, float, float]:
    lines = [line for line in log.splitlines() if line.startswith("bias reference ")]
    if len(lines) != 1:
        raise RuntimeError(f"{len(lines)} reference lines printed, 1 expected\n{log[-3000:]}")
    return tuple(numbers(lines[0].split()[2:], 3, lines[0]))


def parse_strings(log: str, expected: int, allow_missing: bool = False) -> list[tuple]:
    """(celsius, volts, amps, middle) per printed point. Missing points raise unless allowed."""
    points = []
    for line in log.splitlines():
        if line.startswith("string "):
            words = line.split()[1:]
            try:
                points.append(tuple(numbers(words, 4, line)))
            except RuntimeError:
                if not allow_missing:
                    raise
                points.append(None)
    if len(points) != expected and not allow_missing:
        raise RuntimeError(f"{len(points)} string points printed, {expected} expected\n{log[-3000:]}")
    return points


def parse_sweep(text: str) -> list[tuple[float, float]]:
    rows = []
    for line in text.splitlines():
        if line.strip():
            rows.append(tuple(numbers(line.split(), 2, line)))
    if not rows:
        raise RuntimeError("empty sweep")
    return rows


# diode law

def kit_diode(pdk_root: str | None = None, name: str = "sky130_fd_pr__diode_pd2nw_05v5") -> dict:
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    text = (Path(root) / KIT_DIODES).read_text()
    match = re.search(rf"(?ms)^\.subckt\s+{name}\s.*?^\.ends {name}", text)
    if not match:
        raise RuntimeError(f"{name} not found in the kit's diode models")
    body = match.group(0)
    parameters = {}
    for key in ("js", "jsw", "n", "ik", "xti", "eg", "tref"):
        found = re.search(rf"(?m)^\+\s*{key}\s*=\s*(\S+)", body)
        if not found:
            raise RuntimeError(f"{name} has no {key}")
        expression = found.group(1).strip("{}")
        if not re.fullmatch(r"[0-9.eE+\-*/]+", expression):
            raise RuntimeError(f"{name}: cannot read {key} = {expression}")
        parameters[key] = float(eval(expression))
    return parameters


def diode_current(volts: float, celsius: float, kit: dict, area: float, perimeter: float) -> float:
    """ngspice's level-3 diode with the kit's parameters, area in um2 and perimeter in um.

    The bottom current has the high-injection knee, the sidewall does not, and
    the sidewall's saturation current scales with temperature at an emission
    coefficient of 1 (ngspice's default ns).
    """
    kelvin = celsius + 273.15
    nominal = kit["tref"] + 273.15
    thermal = BOLTZMANN * kelvin / CHARGE

    def scale(emission):
        return math.exp((kelvin / nominal - 1) * kit["eg"] / (emission * thermal)) * \
            (kelvin / nominal) ** (kit["xti"] / emission)

    growth = math.expm1(volts / (kit["n"] * thermal))
    bottom = kit["js"] * area * scale(kit["n"]) * growth
    knee = kit["ik"] * 1e-12 * area
    bottom = 2 * bottom / (1 + math.sqrt(1 + 4 * bottom / knee))
    side = kit["jsw"] * perimeter * scale(1.0) * growth
    return bottom + side


def string_current(volts: float, celsius: float, kit: dict, area: float = 1000, perimeter: float = 126.5,
                   resistance: float = 1.11) -> tuple[float, float]:
    """Current of two equal diodes in series, each with its series resistance, and the middle node."""
    low, high = 0.0, volts / 2
    for _ in range(200):
        drop = (low + high) / 2
        current = diode_current(drop, celsius, kit, area, perimeter)
        if 2 * drop + 2 * current * resistance > volts:
            high = drop
        else:
            low = drop
    current = diode_current(low, celsius, kit, area, perimeter)
    return current, volts / 2


# printing

def micro(amps: float) -> str:
    return f"{amps * 1e6:.4g}"


# parts

PLAN_STRING = {(27, 1.10): 0.48e-6, (85, 1.06): 35e-6, (85, 1.25): 339e-6}
STRING_PROCESS = {(27, 1.10): "tt", (85, 1.06): "ss", (85, 1.25): "ff"}


def case2() -> bool:
    """Kit diodes as given against rs_int = 0 and a real resistor, both against the diode law."""
    kit = kit_diode()
    decks = {"kit": HERE / "input_clamp_string_kit.sp", "fixed": HERE / "input_clamp_string.sp"}
    # The diode's current does not depend on the process corner, and the kit
    # deck takes minutes to fail, so it runs at tt only.
    runs = [("kit", "tt")] + [("fixed", process) for process in ("tt", "ss", "ff")]

    def one(job):
        label, process = job
        log, files = run_text(deck_text(decks[label], process), keep="string_sweep.txt")
        return job, log, files

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = {job: (log, files) for job, log, files in pool.map(one, runs)}

    print("Case 2: two diode_pd2nw_05v5 of 1000 um2 in series (uA; middle node in V)\n")
    rows = []
    for (celsius, volts), plan in PLAN_STRING.items():
        process = STRING_PROCESS[celsius, volts]
        hand, middle = string_current(volts, celsius, kit)
        bare, _ = string_current(volts, celsius, kit, resistance=0.0)
        row = [f"{celsius:g} C, {volts:.2f} V", micro(bare), micro(hand)]
        for label in ("fixed", "kit"):
            log, _ = results[label, process if label == "fixed" else "tt"]
            points = parse_strings(log, 3, allow_missing=label == "kit")
            match = [point for point in points if point and point[0] == celsius and abs(point[1] - volts) < 1e-9]
            text = f"{micro(match[0][2])}, middle {match[0][3]:.3f} V" if match else "no result"
            row.append(text + (f" ({process})" if label == "fixed" else ""))
        row.append(micro(plan))
        rows.append(row)
    print(table(["point", "hand, no R", "hand, 1.11 ohm", "rs_int 0 + 1.11 ohm (corner)", "kit as given (tt)",
                 "plan"], rows))

    fixed_error = kit_error = 0.0
    for label in ("fixed", "kit"):
        log, files = results[label, "tt"]
        if "string_sweep.txt" not in files:
            raise RuntimeError(f"the {label} string deck wrote no sweep\n{log[-3000:]}")
        sweep = parse_sweep(files["string_sweep.txt"])
        if len(sweep) != 7:
            raise RuntimeError(f"the {label} sweep has {len(sweep)} points, 7 expected")
        error = max(abs(amps / string_current(volts, 27, kit)[0] - 1) for volts, amps in sweep)
        if label == "fixed":
            fixed_error = error
        else:
            kit_error = error
    notes = results["kit", "tt"][0].count("stepping failed")
    print(f"\nDC sweep 1.0 to 1.3 V at 27 C (tt) against the hand figure: largest error {fixed_error:.2%} "
          f"with rs_int = 0, {kit_error:.3g} (as a fraction) with the kit as given.")
    print(f"The kit runs logged {notes} failed gmin or source stepping attempts.\n")
    return fixed_error < 0.01


def run_stress(deck: Path, corner: Corner, variant: str, tag: str) -> list[Stress]:
    log, _ = run_text(deck_text(deck, corner.process, corner.resistors, variant=variant))
    return parse_stress(log, expected_stress(deck), tag)


def stress_part(variants: list[str], limit: float) -> dict:
    deck = HERE / "input_clamp_stress.sp"
    jobs = [(variant, corner) for variant in variants for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(lambda job: run_stress(deck, job[1], job[0], "stress"), jobs))
    return {job: cases for job, cases in zip(jobs, runs)}


def bias_part(variants: list[str]) -> dict:
    deck = HERE / "input_clamp_bias.sp"
    jobs = [(variant, point, resistors) for variant in variants for point in POINTS for resistors in RESISTOR_CORNERS]

    def one(job):
        variant, point, resistors = job
        text = deck_text(deck, point.process, resistors, {"vsup": point.vdd, "vcm": point.vcm}, variant=variant,
                         settings={"celsius": point.celsius})
        if variant == CHOSEN:
            anchor = 'echo "bias op $&leak_ua $&supply_ua"\n'
            if anchor not in text:
                raise ValueError(f"{deck} has no line {anchor.strip()}")
            text = text.replace(anchor, anchor + 'echo "bias reference $&v(xclamp.tap) $&v(xclamp.refp) '
                                                 '$&v(xclamp.refn)"\n')
        log, _ = run_text(text)
        return parse_bias(log), parse_reference(log) if variant == CHOSEN else None

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = list(pool.map(one, jobs))
    found = {}
    for (variant, point, resistors), (bias, reference) in zip(jobs, runs):
        found.setdefault(variant, {}).setdefault(point.name, {})[resistors] = bias
        if reference is not None:
            found.setdefault("references", {})[point.name, resistors] = reference
    return found


def worst_over_resistors(by_resistor: dict) -> tuple[str, Bias]:
    """The resistor corner with the highest leakage, with the worst of every other figure."""
    name = worst_leakage(by_resistor)
    biases = list(by_resistor.values())
    worst = Bias(by_resistor[name].leak_ua, max(bias.supply_ua for bias in biases), max(bias.c_pf for bias in biases),
                 min(bias.r_kohm for bias in biases), max(bias.noise_pa for bias in biases),
                 min(bias.vcm_5ua for bias in biases))
    return name, worst


def describe(case: Stress) -> str:
    return f"{case.thin:.3f} ({case.device}, {case.celsius:g} C, vdd {case.vdd:g} V)"


def print_variants(stress: dict, bias: dict, variants: list[str], limit: float) -> None:
    print(f"Clamps compared: DC, 10 mA, every corner, 0/27/85 C; thin-oxide limit {limit:g} V\n")
    rows = []
    for variant in variants:
        cases = [case for corner in CORNERS for case in stress[variant, corner]]
        into = worst_stress([case for case in cases if case.sign > 0 and case.vdd > 0])
        out = worst_stress([case for case in cases if case.sign < 0 and case.vdd > 0])
        off = worst_stress([case for case in cases if case.vdd == 0])
        points = {name: worst_over_resistors(found)[1] for name, found in bias[variant].items()}
        leaky = worst_leakage(points)
        rows.append([VARIANTS[variant], f"{into.extreme:.3f}", f"{into.thin:.3f}", f"{out.extreme:.3f}",
                     f"{out.thin:.3f}", f"{off.thin:.3f}", f"{points[leaky].leak_ua:.4g} ({leaky})",
                     f"{points[least_vcm_margin(points)].vcm_5ua:.3f}", f"{points['tt'].c_pf:.2f}"])
    print(table(["clamp", "in, +10 mA", "thin", "in, -10 mA", "thin", "thin, vdd off", "worst leakage (uA)",
                 "vcm at 5 uA", "C at tt (pF)"], rows), "\n")


def print_points(bias: dict, variant: str) -> dict:
    print(f"{VARIANTS[variant]} at vcm (leakage from the worst resistor corner, C, R and noise at 1 MHz)\n")
    rows = []
    points = {}
    for point in POINTS:
        resistors, worst = worst_over_resistors(bias[variant][point.name])
        points[point.name] = worst
        with_rin = 1 / (1 / 50 + 1 / (worst.r_kohm * 1e3))
        rows.append([point.name, f"{point.process}, {point.celsius:g} C, {point.vdd:g} V", f"{point.vcm:.2f}",
                     f"{worst.leak_ua:.3g} (res {resistors})", f"{worst.c_pf:.2f}", f"{worst.r_kohm:.4g}",
                     f"{with_rin:.1f}", f"{worst.noise_pa:.3g}", f"{worst.shot_pa:.3g}", f"{worst.eni_na:.2g}",
                     f"{worst.vcm_5ua:.3f}", f"{worst.supply_ua:.3g}"])
    print(table(["point", "corner", "vcm (V)", "leakage (uA)", "C (pF)", "R (kohm)", "50 ohm with R",
                 "noise (pA/rtHz)", "2qI (pA/rtHz)", "ENI (nA)", "vcm at 5 uA", "from vdd (uA)"], rows), "\n")
    return points


def print_chosen(stress: dict, bias: dict, tran: dict | None, limit: float) -> list[str]:
    faults = []
    print("Chosen clamp, DC stress: largest thin-oxide voltage (V) per corner and case, 0/27/85 C\n")
    groups = ["vdd on, into in", "vdd on, out of in", "vdd off, vdd3 on, into in", "vdd off, vdd3 off, into in",
              "vdd off, out of in"]
    rows = []
    for corner in CORNERS:
        cases = stress[CHOSEN, corner]
        row = [corner.name]
        for group in groups:
            row.append(describe(worst_stress([case for case in cases if case.case == group])))
        rows.append(row)
        faults += [f"DC {corner.name}, {case.case}, {case.celsius:g} C, vdd {case.vdd:g} V: {case.thin:.3f} V"
                   for case in stress_flags(cases, limit)]
    print(table(["corner", *groups], rows), "\n")

    print("Chosen clamp, in and clamp current at 10 mA (DC, worst over 0/27/85 C and supplies)\n")
    rows = []
    for corner in CORNERS:
        cases = stress[CHOSEN, corner]
        into = [case for case in cases if case.sign > 0 and case.vdd > 0]
        out = [case for case in cases if case.sign < 0 and case.vdd > 0]
        high = max(into, key=lambda case: case.extreme)
        low = max(out, key=lambda case: case.vdd - case.extreme)
        off = [case for case in cases if case.vdd == 0]
        rail_in = max(case.supply_ma for case in off if case.sign > 0)
        rail_out = max(case.supply_ma for case in off if case.sign < 0)
        rows.append([corner.name, f"{high.extreme:.3f} ({high.celsius:g} C, {high.vdd:g} V)",
                     f"{low.vdd - low.extreme:.3f} ({low.celsius:g} C, {low.vdd:g} V)",
                     f"{min(case.extreme for case in off):.3f} to {max(case.extreme for case in off):.3f}",
                     f"{max(case.clamp_ma for case in off):.1f}", f"{rail_in:.3f} / {rail_out:.2f}"])
    print(table(["corner", "in, +10 mA", "vdd - in, -10 mA", "in, vdd off", "clamp mA, vdd off",
                 "vdd rail mA, vdd off, into / out of in"], rows), "\n")

    points = print_points(bias, CHOSEN)
    print("Chosen clamp, references at vcm (V), resistor corners low / nom / high\n")
    rows = []
    for point in POINTS:
        found = [bias["references"][point.name, resistors] for resistors in ("low", "nom", "high")]
        rows.append([point.name, *(" / ".join(f"{reference[index]:.3f}" for reference in found)
                                   for index in range(3))])
    print(table(["point", "tap", "refp", "refn"], rows), "\n")
    faults += [f"leakage at {name}: {points[name].leak_ua:.3g} uA" for name in leakage_flags(points)]

    if tran is not None:
        print("Chosen clamp, 10 mA triangle (1 ns rise, 450 ns fall) with Cd and the snubber, 0 and 85 C\n")
        rows = []
        for corner in CORNERS:
            cases = tran[corner]
            row = [corner.name]
            for sign in (1, -1):
                on = [case for case in cases if case.sign == sign and case.vdd > 0]
                row.append(f"{max(case.extreme for case in on) if sign > 0 else min(case.extreme for case in on):.3f}")
                row.append(describe(worst_stress(on)))
            row.append(describe(worst_stress([case for case in cases if case.vdd == 0])))
            rows.append(row)
            faults += [f"transient {corner.name}, {case.case}, {case.celsius:g} C, vdd {case.vdd:g} V: "
                       f"{case.thin:.3f} V" for case in stress_flags(cases, limit)]
        print(table(["corner", "in peak, +10 mA", "thin", "in low, -10 mA", "thin", "thin, vdd off"], rows), "\n")
    return faults


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parts", default="case2,stress,tran",
                        help="comma-separated: case2, stress (DC stress and bias of every clamp), tran")
    parser.add_argument("--variants", default=",".join(VARIANTS))
    arguments = parser.parse_args(argv)
    parts = set(arguments.parts.split(","))
    variants = arguments.variants.split(",")
    unknown = parts - {"case2", "stress", "tran"} or set(variants) - set(VARIANTS)
    if unknown:
        parser.error(f"unknown {', '.join(sorted(unknown))}")

    limit = thin_oxide_limit()
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    version = re.search(r"ngspice-\S+", version)
    print(f"{version.group(0) if version else 'ngspice'}, {WORKERS} runs at a time, one thread each\n")

    faults = []
    if "case2" in parts and not case2():
        faults.append("the fixed string deck misses the diode law by 1 % or more")

    if "stress" in parts or "tran" in parts:
        stress = bias = tran = None
        if "stress" in parts:
            stress = stress_part(variants, limit)
            bias = bias_part(variants)
            print_variants(stress, bias, variants, limit)
            if "input_clamp_strings" in variants:
                print("Case 3: ", end="")
                print_points(bias, "input_clamp_strings")
        if "tran" in parts:
            deck = HERE / "input_clamp_tran.sp"
            with ThreadPoolExecutor(max_workers=WORKERS) as pool:
                tran = dict(zip(CORNERS, pool.map(lambda corner: run_stress(deck, corner, CHOSEN, "tran"), CORNERS)))
        if stress is not None and CHOSEN in variants:
            faults += print_chosen(stress, bias, tran, limit)
        elif tran is not None:
            for corner, cases in tran.items():
                print(corner.name, describe(worst_stress(cases)))
                faults += [f"transient {corner.name}: {case.thin:.3f} V" for case in stress_flags(cases, limit)]

    if faults:
        print("OUT OF LIMITS\n" + "\n".join(faults))
        return 1
    print("every figure of the chosen clamp within its limit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
