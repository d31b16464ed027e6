"""The usage example of the README, run exactly as printed."""

import re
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
