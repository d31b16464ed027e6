"""Readers for the SPICE, GDS and LEF views that primitives and blocks write, and benches run by hand."""

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import pytest


@dataclass(frozen=True)
class Device:
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float
    m: int


@dataclass
class Subckt:
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    instances: list[tuple[str, list[str], str]] = field(default_factory=list)


def read_spice(text: str) -> dict[str, Subckt]:
    """Subcircuits by name; any line we do not understand is an error."""
    cells: dict[str, Subckt] = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = Subckt(words[2:])
        elif words[0] == ".ends" and current is not None:
            current = None
        elif words[0].startswith("X") and current is not None:
            params = dict(word.split("=", 1) for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            if params:
                if len(nodes) != 5 or set(params) != {"w", "l", "mult", "m"} or params["mult"] != params["m"]:
                    raise ValueError(f"line {number}: device line {line!r}")
                cells[current].devices.append(Device(*nodes[:4], nodes[4], float(params["w"]),
                                                     float(params["l"]), int(params["m"])))
            else:
                cells[current].instances.append((words[0], nodes[:-1], nodes[-1]))
        else:
            raise ValueError(f"line {number}: cannot read {line!r}")
    if current is not None:
        raise ValueError(f"subckt {current} has no .ends")
    return cells


@dataclass
class Lef:
    header: str
    macro: str
    size_um: tuple[float, float]
    pins: dict[str, list[tuple[str, tuple[float, float, float, float]]]]


def read_lef(text: str) -> Lef:
    """The first macro's size and the RECTs of every pin, by layer."""
    lines = text.splitlines()
    macro = re.search(r"^MACRO (\S+)$", text, re.M)
    size = re.search(r"^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;$", text, re.M)
    if not lines or macro is None or size is None:
        raise ValueError("LEF has no MACRO or SIZE line")
    pins: dict[str, list] = {}
    pin, layer = None, None
    for line in lines:
        words = line.split()
        if words[:1] == ["PIN"]:
            pin, layer = words[1], None
            pins[pin] = []
        elif pin is not None and words[:1] == ["LAYER"]:
            layer = words[1]
        elif pin is not None and words[:1] == ["RECT"]:
            pins[pin].append((layer, tuple(float(word) for word in words[1:5])))
        elif words == ["END", str(pin)]:
            pin = None
    return Lef(lines[0], macro.group(1), (float(size.group(1)), float(size.group(2))), pins)


@dataclass
class Written:
    paths: dict[str, Path]
    spice_text: str
    lef_text: str
    layout: kdb.Layout
    top: kdb.Cell

    @property
    def spice(self) -> dict[str, Subckt]:
        return read_spice(self.spice_text)

    @property
    def lef(self) -> Lef:
        return read_lef(self.lef_text)

    def layers(self) -> set[tuple[int, int]]:
        present = set()
        for index in self.layout.layer_indexes():
            if not self.top.begin_shapes_rec(index).at_end():
                info = self.layout.get_info(index)
                present.add((info.layer, info.datatype))
        return present

    def region(self, gds: tuple[int, int]) -> kdb.Region:
        index = self.layout.find_layer(*gds)
        if index is None:
            return kdb.Region()
        return kdb.Region(self.top.begin_shapes_rec(index))

    def bbox(self) -> kdb.Box:
        return self.top.bbox()


def read_written(paths: dict[str, Path]) -> Written:
    layout = kdb.Layout()
    layout.read(str(paths["gds"]))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{paths['gds']} has {len(tops)} top cells")
    return Written(paths, Path(paths["spice"]).read_text(), Path(paths["lef"]).read_text(),
                   layout, tops[0])


@pytest.fixture
def write_views(tmp_path):
    """Write a primitive or a block under tmp_path and read its views back."""

    def write(item, generator=None):
        if generator is None:
            paths = item.write(tmp_path)
        else:
            paths = item.write(tmp_path, generator)
        return read_written(paths)

    return write


# benches run by hand

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def drawn_layers(tmp_path, item, layers) -> dict[str, kdb.Region]:
    """The given layers of the GDS that item writes, flat and merged, by layer name."""
    layout = kdb.Layout()
    layout.read(str(item.write(tmp_path, "tests")["gds"]))
    top = layout.top_cells()[0]
    shapes = {}
    for layer in layers:
        index = layout.find_layer(*layer.gds)
        region = kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))
        shapes[layer.name] = region.merged()
    return shapes


def run_bench(folder: Path, deck: Path, head: list[str], params: list[str], timeout: int = 300):
    """A bench deck in `folder` as signoff assembles a run: our head lines, the deck's body, our params.

    Returns the figures printed as `name = number` and the whole log.
    """
    body = deck.read_text().split("\n")[1:]
    (folder / ".spiceinit").write_text(SPICEINIT)
    text = "\n".join([f"* {deck.name} by hand", *head,
                      *[line for line in body if line.strip().lower() != ".end"],
                      *params, ".end", ""])
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=timeout, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder),
                                                    OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    values = {name: float(value)
              for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log)}
    return values, log, done.returncode
