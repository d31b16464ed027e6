"""The usage example of the README, run exactly as printed."""

import re
import shlex
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import read_written

README = Path(__file__).resolve().parents[1] / "README.md"


def example(readme: Path = README) -> str:
    blocks = re.findall(r"^```python\n(.*?)^```$", readme.read_text(), re.M | re.S)
    assert len(blocks) == 1, f"README holds {len(blocks)} python examples"
    return blocks[0]


def test_example_length():
    assert 10 <= len(example().strip().splitlines()) <= 15


def test_example_writes_three_views(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    exec(compile(example(), str(README), "exec"), {})
    assert "current_sink.gds" in capsys.readouterr().out

    build = tmp_path / "build"
    paths = {"gds": build / "gds/current_sink.gds", "spice": build / "spice/current_sink.spice",
             "lef": build / "lef/current_sink.lef"}
    written = read_written(paths)
    assert written.top.name == "current_sink"
    assert written.spice["current_sink"].ports == ["iref", "out", "vcasc", "vss"]
    assert [cell for _, _, cell in written.spice["current_sink"].instances] == ["sink_mirror", "sink_cascode"]
    assert list(written.lef.pins) == ["iref", "out", "vcasc", "vss"]


def test_missing_example_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# no example\n")
    with pytest.raises(AssertionError, match="0 python examples"):
        example(readme)


def snippet(start: str, readme: Path = README) -> str:
    """The one indented command line of the README that starts with `start`."""
    lines = [line.strip() for line in readme.read_text().splitlines() if line.startswith("    " + start)]
    assert len(lines) == 1, f"README holds {len(lines)} lines starting {start!r}"
    return lines[0]


def configuration(readme: Path = README) -> str:
    blocks = re.findall(r"^```toml\n(.*?)^```$", readme.read_text(), re.M | re.S)
    assert len(blocks) == 1, f"README holds {len(blocks)} toml examples"
    return blocks[0]


def run_example(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    exec(compile(example(), str(README), "exec"), {})


def test_guard_ring_command_passes_on_the_example(tmp_path, monkeypatch):
    run_example(tmp_path, monkeypatch)
    words = shlex.split(snippet("python3 -m remlay.checks.guard_ring"))
    command = [sys.executable] + words[1:]
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "guard_ring: PASS"

    # the count given is exactly the example's, so one more fails
    expect = words.index("--expect") + 1
    words[expect] = str(int(words[expect]) + 1)
    result = subprocess.run([sys.executable] + words[1:], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 1 and "expected" in result.stdout


def test_configuration_is_read_by_signoff(tmp_path):
    path = tmp_path / "current_sink.toml"
    path.write_text(configuration())
    assert len([line for line in configuration().splitlines() if line.strip()]) <= 7
    assert 'cells = ["current_sink"]' in configuration()
    result = subprocess.run(["signoff", "validate", str(path)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


def test_signoff_command_names_the_configuration():
    command = snippet("signoff run")
    assert command.split()[2] == "current_sink.toml"
