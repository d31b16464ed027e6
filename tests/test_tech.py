"""Rule values against the kit's KLayout deck and Magic tech file."""

import os

import pytest

from remlay import tech

SOURCES = sorted({rule.source for rule in tech.RULES.values()})
FIRST_OF = {source: next(name for name, rule in tech.RULES.items() if rule.source == source)
            for source in SOURCES}


# kit present

def test_pdk_root_is_set():
    # Without the kit every comparison below would be meaningless, so this fails rather than skips.
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert tech.klayout_deck().is_file(), tech.klayout_deck()
    assert tech.magic_tech().is_file(), tech.magic_tech()


@pytest.mark.parametrize("name", sorted(tech.RULES))
def test_rule_matches_kit(name):
    rule = tech.RULES[name]
    assert tech.kit_value(name, rule.source) == pytest.approx(rule.value_um, abs=1e-9)


# lookups that must fail

@pytest.mark.parametrize("source", SOURCES)
def test_made_up_rule_is_not_found(source):
    with pytest.raises(LookupError, match="nosuch.99"):
        tech.kit_value("nosuch.99", source)


@pytest.mark.parametrize("source", ["nokit", "", "KLayout", None])
def test_bad_source(source):
    with pytest.raises(ValueError, match="source must be"):
        tech.kit_value("m1.1", source)


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        tech.kit_value("m1.1", "klayout")


@pytest.mark.parametrize("source", SOURCES)
def test_missing_kit_files(monkeypatch, tmp_path, source):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(FileNotFoundError):
        tech.kit_value(FIRST_OF[source], source)


@pytest.mark.parametrize("source", SOURCES)
def test_garbled_kit_files(monkeypatch, tmp_path, source):
    name = FIRST_OF[source]
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    deck = tmp_path / "nokit/libs.tech/klayout/drc/sky130A_mr.drc"
    magic = tmp_path / "nokit/libs.tech/magic/sky130A.tech"
    deck.parent.mkdir(parents=True)
    magic.parent.mkdir(parents=True)

    # the rule's name is in place, its value is not
    deck.write_text(f'output("{name}", "{name} : min. width : x um")\n')
    magic.write_text(f'width m1 much "width < %d ({name})"\nlayer {name} pc\n  grow x\n')
    with pytest.raises(LookupError):
        tech.kit_value(name, source)


# rules in nm

def test_rule_in_nm():
    assert tech.rule("licon.3") == 170
    assert tech.rule("li.6") == 56
    assert tech.RULES["psd.5a"].nm == 125


def test_unknown_rule_in_nm():
    with pytest.raises(KeyError, match="nosuch.99"):
        tech.rule("nosuch.99")
