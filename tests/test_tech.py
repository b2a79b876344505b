# ---------------------------------------------------------------------------
# test_tech.py: kit, layers and rule look-ups
# ---------------------------------------------------------------------------
import pytest

from vibra_tiles import build, tech


def test_other_kit_refused():
    with pytest.raises(ValueError, match="nokit.*not supported.*sky130"):
        tech.check_kit("nokit")


def test_build_refuses_other_kit(capsys):
    with pytest.raises(SystemExit) as stop:
        build.main(["list", "--kit", "nokit"])
    assert stop.value.code != 0
    assert "nokit" in capsys.readouterr().err


def test_pin_and_label_datatypes():
    assert tech.gds_layer("M1") == (68, 20)
    assert tech.gds_layer("met1", "pin") == (68, 16)
    assert tech.gds_layer("M4", "label") == (71, 5)


def test_no_pin_on_a_non_metal():
    with pytest.raises(KeyError):
        tech.gds_layer("diff", "pin")


def test_unknown_rule_refused():
    with pytest.raises(KeyError, match="m9.9"):
        tech.rule("m9.9")
