"""A1 output stage of the preamplifier: schematic from remlay primitives and short ngspice decks at three corners."""

import cmath
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rst_tables import table  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from remlay.block import Block  # noqa: E402
from remlay.primitives.capacitors import CapacitorArray  # noqa: E402
from remlay.primitives.resistors import ResistorArray  # noqa: E402
from remlay.primitives.transistors import CurrentMirror, DifferentialPair, Mos  # noqa: E402

NAME = "a1_stage"
PORTS = ["inp", "inn", "a1_p", "a1_n", "sense_p", "sense_n", "vcm", "iref", "vdd", "vdd3", "vss"]
HERE = Path(__file__).resolve().parent
BUILD = ROOT / "build" / NAME

# bias: iref into a thin pfet mirror on vdd, then thick nfet mirrors
IREF_FEED = (1, 10)  # pfet units: iref diode, feed of the nfet diode (100 uA)
TAIL_UNITS = (2, 60, 3)  # nfet units: diode, A1 tail (3 mA), common-mode tail (150 uA)
TAIL_FINGER_UM = 20.0
TAIL_LENGTH_UM = 1.0

# input pair, per side
PAIR_FINGER_UM = 10.0
PAIR_LENGTH_UM = 0.5
PAIR_FINGERS = 160

# pfet loads mirror the common-mode diode 20 to 1
LOAD_UNITS = (1, 20, 20)
LOAD_FINGER_UM = 10.0
LOAD_LENGTH_UM = 1.0

# common-mode amplifier
CM_FINGER_UM = 10.0
CM_LENGTH_UM = 0.5
CM_FINGERS = 40
SENSE_LENGTH_UM = 39.2  # 0.35 um wide, 40 kohm
SENSE_CAP_UM = 16.0  # 0.5 pF across each sense resistor

# Miller capacitors and nulling resistors, per side
MILLER_UNIT_UM = 40.0  # 3.23 pF a unit
MILLER_UNITS = 8
NULLING_LENGTH_UM = 1.5  # 5.73 um wide, two in parallel, 79 ohm
NULLING_UNITS = 2

# Output clamp. The replica diode runs at a higher current density than the
# clamp at its largest current, so the clamp holds the outputs just under vdd.
REPLICA_FINGER_UM = 1.5
REPLICA_FINGERS = 2
REPLICA_LENGTH_UM = 0.5
REPLICA_LOAD_LENGTH_UM = 49.3  # 0.35 um wide, 50 kohm a unit
REPLICA_LOAD_UNITS = 2
CLAMP_FINGER_UM = 10.0
CLAMP_LENGTH_UM = 0.5
CLAMP_FINGERS = 120

ROOM_V = 0.1  # least vds - vdsat of a device that must be saturated


def build() -> Block:
    feed = CurrentMirror(f"{NAME}_feed", "pfet_01v8", 5.0, 1.0, IREF_FEED, reference="r", outputs=("o",),
                         source="s", body="s")
    sinks = CurrentMirror(f"{NAME}_sinks", "nfet_g5v0d10v5", TAIL_FINGER_UM, TAIL_LENGTH_UM, TAIL_UNITS,
                          reference="r", outputs=("o1", "o2"), source="s", body="s")
    pair = DifferentialPair(f"{NAME}_pair", "nfet_g5v0d10v5", PAIR_FINGER_UM, PAIR_LENGTH_UM, PAIR_FINGERS,
                            body="vss", dummy_row_width_um=PAIR_FINGER_UM)
    loads = CurrentMirror(f"{NAME}_loads", "pfet_g5v0d10v5", LOAD_FINGER_UM, LOAD_LENGTH_UM, LOAD_UNITS,
                          reference="r", outputs=("o1", "o2"), source="s", body="s")
    sense_diode = Mos(f"{NAME}_cmdiode", "pfet_g5v0d10v5", LOAD_FINGER_UM, LOAD_LENGTH_UM, 2 * LOAD_UNITS[0],
                      drain="d", gate="d", source="s", body="s")
    cm_pair = DifferentialPair(f"{NAME}_cmpair", "nfet_g5v0d10v5", CM_FINGER_UM, CM_LENGTH_UM, CM_FINGERS,
                               body="vss", dummy_row_width_um=CM_FINGER_UM)
    sense = ResistorArray(f"{NAME}_rs", 0.35, SENSE_LENGTH_UM, (1, 1), ends=(("a0", "c"), ("a1", "c")),
                          body="vss")
    sense_caps = CapacitorArray(f"{NAME}_cs", SENSE_CAP_UM, SENSE_CAP_UM, (1, 1),
                                plates=(("c", "a0"), ("c", "a1")), dummy="vss")
    miller = CapacitorArray(f"{NAME}_cc", MILLER_UNIT_UM, MILLER_UNIT_UM, (MILLER_UNITS, MILLER_UNITS),
                            plates=(("a0", "b0"), ("a1", "b1")), dummy="vss")
    nulling = ResistorArray(f"{NAME}_rz", 5.73, NULLING_LENGTH_UM, (NULLING_UNITS, NULLING_UNITS),
                            connection="parallel", ends=(("a0", "b0"), ("a1", "b1")), body="vss")
    replica = Mos(f"{NAME}_replica", "pfet_g5v0d10v5", REPLICA_FINGER_UM, REPLICA_LENGTH_UM, REPLICA_FINGERS,
                  drain="d", gate="d", source="s", body="s")
    replica_load = ResistorArray(f"{NAME}_rrep", 0.35, REPLICA_LOAD_LENGTH_UM, (REPLICA_LOAD_UNITS,),
                                 ends=(("a", "b"),), body="vss")
    # each clamp sits in its own well on its output, so it has no body effect
    clamp = Mos(f"{NAME}_clamp", "pfet_g5v0d10v5", CLAMP_FINGER_UM, CLAMP_LENGTH_UM, CLAMP_FINGERS,
                drain="d", gate="g", source="s", body="s")

    block = Block(NAME, PORTS)
    block.row([("feed", feed, ["iref", "n_vbn", "vdd"]),
               ("sinks", sinks, ["n_vbn", "n_tail", "n_ctail", "vss"])])
    block.row([("pair", pair, ["a1_n", "inp", "a1_p", "inn", "n_tail", "vss"])])
    block.row([("loads", loads, ["n_vcp", "a1_n", "a1_p", "vdd3"]),
               ("cmdiode", sense_diode, ["n_vca", "vdd3"])])
    block.row([("cmpair", cm_pair, ["n_vca", "n_cms", "n_vcp", "vcm", "n_ctail", "vss"]),
               ("rs", sense, ["sense_p", "n_cms", "sense_n", "vss"]),
               ("cs", sense_caps, ["n_cms", "sense_p", "sense_n", "vss"])])
    block.row([("cc", miller, ["inp", "n_zn", "inn", "n_zp", "vss"]),
               ("rz", nulling, ["a1_n", "n_zn", "a1_p", "n_zp", "vss"])])
    block.row([("replica", replica, ["n_vclamp", "vdd"]),
               ("rrep", replica_load, ["n_vclamp", "vss", "vss"]),
               ("clamp_p", clamp, ["vss", "n_vclamp", "a1_p"]),
               ("clamp_n", clamp, ["vss", "n_vclamp", "a1_n"])])
    return block


@dataclass(frozen=True)
class Corner:
    name: str
    fet: str
    rescap: str
    temp: float
    vdd: float
    vdd3: float
    iref: float


CORNERS = {
    "tt": Corner("tt", "tt", "typical", 27, 1.8, 3.3, 10e-6),
    "ss_hot": Corner("ss_hot", "ss", "high", 85, 1.71, 3.135, 9e-6),
    "ff_cold": Corner("ff_cold", "ff", "low", 0, 1.89, 3.465, 11e-6),
}


def header(corner: Corner) -> str:
    library = os.environ.get("PDK_ROOT", "/opt/pdk") + "/sky130A/libs.tech/combined"
    passive = "nom" if corner.rescap == "typical" else corner.rescap
    rescap = f"res_{corner.rescap}__cap_{corner.rescap}"
    lines = [f"* run at {corner.name}, {corner.vdd} V, {corner.vdd3} V, {corner.temp:g} C",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {library}/continuous/parameters_fet_{corner.fet}.spice",
             f".include {library}/continuous/parameters_res_{passive}.spice",
             f".include {library}/continuous/parameters_cap_{passive}.spice"]
    lines += [f".include {library}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {library}/corners/{corner.fet}.spice",
              f".include {library}/corners/{corner.fet}/specialized_cells.spice",
              f".include {library}/rescap/{rescap}.spice",
              f".include {library}/rescap/{rescap}__lin.spice",
              ".option seed=1", f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}", f".param vdd3={corner.vdd3:g}", f".param iref={corner.iref:g}"]
    return "\n".join(lines)


def devices(block_spice: str, top: str = "xa1") -> list[tuple[str, str, str]]:
    """(label, ngspice path, kit device) of every working transistor of the cell, dummies left out."""
    subckts = dict(re.findall(r"(?ms)^\.subckt (\S+)[^\n]*\n(.*?)^\.ends", block_spice))
    cell = subckts[NAME]
    found = []
    for line in cell.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        instance, primitive = words[0], words[-1]
        for inner in subckts.get(primitive, "").splitlines():
            parts = inner.split()
            kit = next((word for word in parts if word.startswith("sky130_fd_pr__") and "fet" in word), None)
            if kit is None or parts[0].lower().startswith("xdummy"):
                continue
            path = f"@m.{top}.{instance}.{parts[0]}.m{kit}".lower()
            found.append((f"{instance[1:]}.{parts[0][1:]}".lower(), path, kit.removeprefix("sky130_fd_pr__")))
    return found


# post-processing

VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def read_values(text: str, names) -> dict[str, float]:
    """name = value lines from an ngspice log; every name asked for must be there, once, as a finite number."""
    found: dict[str, list[str]] = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
    values = {}
    for name in names:
        if name not in found:
            raise ValueError(f"no value printed for {name}")
        if len(found[name]) > 1:
            raise ValueError(f"{name} printed {len(found[name])} times")
        try:
            value = float(found[name][0])
        except ValueError:
            raise ValueError(f"{name} = {found[name][0]} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} = {found[name][0]} is not finite")
        values[name] = value
    return values


def read_table(path: Path, columns: int) -> list[list[float]]:
    """Rows of a wrdata file with at least the given number of numeric columns; an empty or short file raises."""
    if not path.is_file():
        raise ValueError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise ValueError(f"{path}:{number} is not numeric: {line.strip()}") from None
        if len(row) < columns or not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number} has too few or non-finite columns: {line.strip()}")
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path} holds {len(rows)} rows")
    return rows


def unity_crossing(frequencies, gains) -> tuple[float, float]:
    """First frequency at which |gain| falls through 1 (log interpolation) and the phase margin there in degrees.

    gains are loop gains of a negative loop, so the gain is positive at the first point, and the margin is
    180 degrees plus the unwrapped phase at the crossing."""
    if len(frequencies) != len(gains) or len(gains) < 2:
        raise ValueError("need at least two points, as many gains as frequencies")
    if abs(gains[0]) <= 1:
        raise ValueError(f"the loop gain is {abs(gains[0]):.3g} at the first point, no crossing to find")
    if gains[0].real <= 0:
        raise ValueError(f"the loop gain starts at {gains[0]:.3g}, not a negative loop")
    phases = [cmath.phase(gains[0])]
    for index in range(1, len(gains)):
        phases.append(phases[-1] + cmath.phase(gains[index] / gains[index - 1]))
        if abs(gains[index]) <= 1:
            low, high = abs(gains[index - 1]), abs(gains[index])
            fraction = math.log(low) / (math.log(low) - math.log(high)) if low != high else 1.0
            f_low, f_high = frequencies[index - 1], frequencies[index]
            crossing = f_low * (f_high / f_low) ** fraction
            phase = phases[index - 1] + fraction * (phases[index] - phases[index - 1])
            return crossing, 180.0 + math.degrees(phase)
    raise ValueError(f"the loop gain stays above 1 up to {frequencies[-1]:.3g} Hz")


def worst(figures: dict[str, float], least: bool = True) -> tuple[str, float]:
    """The key with the least (or greatest) value; an empty set raises."""
    if not figures:
        raise ValueError("no figures to judge")
    pick = min if least else max
    name = pick(figures, key=lambda key: figures[key])
    return name, figures[name]


def headroom(op: dict[str, float], labels) -> dict[str, float]:
    """|vds| - |vdsat| per device, from label.vds and label.vdsat."""
    return {label: abs(op[f"{label}.vds"]) - abs(op[f"{label}.vdsat"]) for label in labels}


def linear_swing(inputs, outputs, fraction: float = 0.9) -> tuple[float, float]:
    """Differential output range around the middle of a DC sweep over which the incremental gain stays
    at or above fraction of its value in the middle; returns (lowest, highest) output."""
    if len(inputs) != len(outputs) or len(inputs) < 5:
        raise ValueError("need at least five points, as many outputs as inputs")
    slopes = [(outputs[i + 1] - outputs[i]) / (inputs[i + 1] - inputs[i]) for i in range(len(inputs) - 1)]
    middle = min(range(len(slopes)), key=lambda i: abs(inputs[i] + inputs[i + 1]))
    reference = slopes[middle]
    if reference == 0:
        raise ValueError("no gain in the middle of the sweep")
    low = high = middle
    while low > 0 and slopes[low - 1] / reference >= fraction:
        low -= 1
    while high < len(slopes) - 1 and slopes[high + 1] / reference >= fraction:
        high += 1
    ends = (outputs[low], outputs[high + 1])
    return min(ends), max(ends)


def lowest_level(levels, tails, need: float) -> float:
    """Lowest input common mode of a rising sweep from which the tail node stays at or above need."""
    if len(levels) != len(tails) or len(levels) < 2:
        raise ValueError("need at least two points, as many tail voltages as levels")
    if tails[-1] < need:
        raise ValueError(f"the tail reaches only {tails[-1]:.3f} V at {levels[-1]:.3f} V, {need:.3f} V needed")
    index = len(tails) - 1
    while index > 0 and tails[index - 1] >= need:
        index -= 1
    if index == 0:
        return levels[0]
    low, high = tails[index - 1], tails[index]
    return levels[index - 1] + (need - low) / (high - low) * (levels[index] - levels[index - 1])


def judge(name: str, value: float, low: float = -math.inf, high: float = math.inf) -> str:
    if not math.isfinite(value):
        raise ValueError(f"{name} is {value}")
    return "met" if low <= value <= high else "MISSED"


# runs

DECKS = {"loop": HERE / "a1_stage_loop.sp", "swing": HERE / "a1_stage_swing.sp",
         "clamp": HERE / "a1_stage_clamp.sp", "step": HERE / "a1_stage_step.sp"}
FEEDBACK_SPICE = "pa_feedback.spice"


def write_cells(cell_spice: str) -> Path:
    from blocks import pa_feedback

    BUILD.mkdir(parents=True, exist_ok=True)
    cell = BUILD / f"{NAME}.spice"
    cell.write_text(f"* generated by doc/studies/a1_stage.py, do not edit\n{cell_spice}\n")
    (BUILD / FEEDBACK_SPICE).write_text(f"* generated by doc/studies/a1_stage.py from blocks/pa_feedback.py, "
                                        f"do not edit\n{pa_feedback.build().spice()}\n")
    return cell


def probes(labels_paths) -> str:
    lines = []
    for label, path, _ in labels_paths:
        # A path that ngspice cannot read leaves the vector as it was, so it is cleared first.
        for quantity in ("id", "vds", "vdsat", "vgs", "vth", "gm"):
            lines.append("unlet p_")
            lines.append(f"let p_ = {path}[{quantity}]")
            lines.append(f'echo "{label}.{quantity} = $&p_"')
    return "\n".join(lines)


def deck(kind: str, corner: Corner, cell_spice: str) -> str:
    text = DECKS[kind].read_text()
    title, body = text.split("\n", 1)
    body = body.replace("* device probes\n", probes(devices(cell_spice)) + "\n")
    return f"{title}\n{header(corner)}\n.include ../{NAME}.spice\n.include ../{FEEDBACK_SPICE}\n{body}"


def run(kind: str, corner: Corner, cell_spice: str, timeout: float = 300) -> Path:
    folder = BUILD / f"{kind}_{corner.name}"
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    (folder / "run.sp").write_text(deck(kind, corner, cell_spice))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=timeout, env=dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=folder))
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice returned {done.returncode} in {folder}\n{log[-3000:]}")
    return folder


def loop_figures(folder: Path, labels) -> dict[str, float]:
    log = (folder / "run.log").read_text()
    names = ["vdd3_ma", "vdd_ma", "out_cm", "out_diff", "tail_v", "vclamp_v", "cms_v"]
    names += [f"{label}.{quantity}" for label in labels for quantity in ("id", "vds", "vdsat", "vgs", "vth", "gm")]
    figures = read_values(log, names)

    rows = read_table(folder / "open.txt", 6)
    frequencies = [row[0] for row in rows]
    overall = [complex(row[1], row[2]) for row in rows]
    stage = [complex(row[4], row[5]) for row in rows]
    figures["a1_gain"] = abs(stage[0])
    figures["gain_db"] = 20 * math.log10(abs(overall[0]))
    for beta, tag in ((1.0, "unity"), (1 / 9, "ref")):
        crossing, margin = unity_crossing(frequencies, [beta * gain for gain in overall])
        figures[f"{tag}_mhz"] = crossing / 1e6
        figures[f"{tag}_pm"] = margin
    crossing, margin = unity_crossing(frequencies, stage)
    figures["a1_ugf_mhz"] = crossing / 1e6
    figures["a1_pm"] = margin

    rows = read_table(folder / "cm.txt", 3)
    crossing, margin = unity_crossing([row[0] for row in rows], [complex(row[1], row[2]) for row in rows])
    figures["cm_mhz"] = crossing / 1e6
    figures["cm_pm"] = margin
    return figures


def swing_figures(folder: Path, tail_vdsat: float) -> dict[str, float]:
    rows = read_table(folder / "swing.txt", 4)
    inputs = [row[0] for row in rows]
    outputs = [row[1] for row in rows]
    low, high = linear_swing(inputs, outputs)
    rows = read_table(folder / "incm.txt", 4)
    lowest = lowest_level([row[0] for row in rows], [row[1] for row in rows], tail_vdsat + ROOM_V)
    return {"swing_low": low, "swing_high": high, "incm_low": lowest}


def clamp_figures(folder: Path) -> dict[str, float]:
    """Largest output, input and thin-oxide voltage over each sweep of the clamp deck."""
    figures = {}
    for tag in ("on", "off"):
        # ngspice repeats the sweep value before every vector: x a1_p x a1_n x in x vn x s0 ... x g3
        rows = read_table(folder / f"clamp_{tag}.txt", 24)
        values = [row[1::2] for row in rows]
        figures[f"{tag}_out"] = max(max(row[0], row[1]) for row in values)
        figures[f"{tag}_in"] = max(row[2] for row in values)
        figures[f"{tag}_thin"] = max(max(row[2:12]) for row in values)
    return figures


NULLING_SWEEP_UM = (0.51, 1.0, 1.5, 2.0, 3.0)


def nulling_sweep() -> int:
    """Loop margins against the nulling resistor at tt and ss_hot, in a build folder of its own."""
    global NULLING_LENGTH_UM, BUILD
    chosen, home = NULLING_LENGTH_UM, BUILD
    BUILD = home / "nulling"
    rows = []
    try:
        for length in NULLING_SWEEP_UM:
            NULLING_LENGTH_UM = length
            cell_spice = build().spice()
            write_cells(cell_spice)
            labels = [label for label, _, _ in devices(cell_spice)]
            row = [f"{length:g}", f"{(72.8 + 56.64 * length) / NULLING_UNITS:.0f}"]
            for corner in (CORNERS["tt"], CORNERS["ss_hot"]):
                figures = loop_figures(run("loop", corner, cell_spice), labels)
                row += [f"{figures['ref_mhz']:.0f}", f"{figures['ref_pm']:.1f}"]
            rows.append(row)
    finally:
        NULLING_LENGTH_UM, BUILD = chosen, home
    print("Loop with feedback 1/9 against the nulling resistor (tt resistance from the combined library)\n")
    print(table(["length (um)", "Rz (ohm)", "tt MHz", "tt deg", "ss_hot MHz", "ss_hot deg"], rows))
    return 0


def main() -> int:
    if sys.argv[1:] == ["nulling"]:
        return nulling_sweep()
    cell_spice = build().spice()
    cell = write_cells(cell_spice)
    labels = [label for label, _, _ in devices(cell_spice)]
    jobs = [(kind, corner) for corner in CORNERS.values() for kind in DECKS]
    with ThreadPoolExecutor(max_workers=2) as pool:
        folders = dict(zip(jobs, pool.map(lambda job: run(job[0], job[1], cell_spice), jobs)))
    print(f"cell: {cell.relative_to(ROOT)}, runs in {BUILD.relative_to(ROOT)}/<deck>_<corner>\n")

    results = {}
    for corner in CORNERS.values():
        figures = loop_figures(folders["loop", corner], labels)
        figures.update(swing_figures(folders["swing", corner], figures["sinks.o10.vdsat"]))
        figures.update(clamp_figures(folders["clamp", corner]))
        figures.update(read_values((folders["step", corner] / "run.log").read_text(),
                                   ["step_out_max", "step_in_max", "step_vn_max"]))
        room = headroom(figures, [label for label in labels if not label.startswith(("clamp", "replica"))])
        figures["room_device"], figures["room_v"] = worst(room)
        results[corner.name] = figures

    tt = results["tt"]
    print("Operating point at tt\n")
    rows = [[label, f"{tt[label + '.id'] * 1e3:.4f}", f"{tt[label + '.vgs']:.3f}", f"{tt[label + '.vds']:.3f}",
             f"{tt[label + '.vdsat']:.3f}", f"{tt[label + '.gm'] * 1e3:.2f}"] for label in labels]
    print(table(["device", "id (mA)", "vgs (V)", "vds (V)", "vdsat (V)", "gm (mS)"], rows), "\n")

    rows = []
    for quantity, unit, form in (
            ("vdd3_ma", "mA", "{:.3f}"), ("vdd_ma", "mA", "{:.4f}"), ("out_cm", "V", "{:.4f}"),
            ("out_diff", "mV", "{:.3f}"), ("tail_v", "V", "{:.3f}"), ("room_v", "V", "{:.3f}"),
            ("room_device", "", "{}"), ("a1_gain", "", "{:.1f}"), ("a1_ugf_mhz", "MHz", "{:.0f}"),
            ("a1_pm", "deg", "{:.1f}"), ("gain_db", "dB", "{:.1f}"), ("unity_mhz", "MHz", "{:.0f}"),
            ("unity_pm", "deg", "{:.1f}"), ("ref_mhz", "MHz", "{:.0f}"), ("ref_pm", "deg", "{:.1f}"),
            ("cm_mhz", "MHz", "{:.0f}"), ("cm_pm", "deg", "{:.1f}"), ("swing_low", "V", "{:.3f}"),
            ("swing_high", "V", "{:.3f}"), ("incm_low", "V", "{:.3f}"), ("vclamp_v", "V", "{:.3f}"),
            ("clamp_p.m0.id", "nA", "{:.2f}"), ("on_out", "V", "{:.3f}"), ("step_out_max", "V", "{:.3f}"), ("step_in_max", "V", "{:.3f}"),
            ("step_vn_max", "V", "{:.3f}"),
            ("on_in", "V", "{:.3f}"), ("on_thin", "V", "{:.3f}"), ("off_out", "V", "{:.3f}"),
            ("off_in", "V", "{:.3f}"), ("off_thin", "V", "{:.3f}")):
        scale = {"out_diff": 1e3, "clamp_p.m0.id": 1e9}.get(quantity, 1)
        cells = []
        for name in CORNERS:
            value = results[name][quantity]
            cells.append(form.format(value * scale if isinstance(value, float) else value))
        rows.append([quantity, unit, *cells])
    print(table(["figure", "unit", *CORNERS], rows), "\n")

    verdicts = []
    for name, figures in results.items():
        verdicts += [("headroom >= 0.1 V", name, judge("room", figures["room_v"], ROOM_V)),
                     ("ref loop margin >= 55 deg", name, judge("ref_pm", figures["ref_pm"], 55)),
                     ("common-mode margin >= 55 deg", name, judge("cm_pm", figures["cm_pm"], 55)),
                     ("vdd3 power <= 9.9 mW x 1.155", name,
                      judge("power", figures["vdd3_ma"] * CORNERS[name].vdd3, high=9.9 * 1.155)),
                     ("output cm within 10 mV of vcm", name, judge("cm", abs(figures["out_cm"] - 1.1), high=0.01)),
                     ("thin oxide <= 1.95 V, vdd up", name,
                      judge("thin", max(figures["on_out"], figures["on_in"], figures["on_thin"],
                                        figures["step_out_max"], figures["step_in_max"]), high=1.95)),
                     ("thin oxide <= 1.95 V, vdd off", name,
                      judge("thin", max(figures["off_in"], figures["off_thin"]), high=1.95))]
    print(table(["check", "corner", "verdict"], [list(row) for row in verdicts]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
