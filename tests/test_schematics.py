# ---------------------------------------------------------------------------
# test_schematics.py: committed schematics against their generator
# ---------------------------------------------------------------------------
import os
import re

import pytest

from vibra_tiles.build import CELLS_DIR
from vibra_tiles.cells import CELLS, SCHEMATIC_ONLY
from vibra_tiles.netlist import render


EVERY = {**CELLS, **SCHEMATIC_ONLY}


@pytest.mark.parametrize("name", sorted(EVERY))
def test_committed_schematic_is_current(name):
    path = os.path.join(CELLS_DIR, f"{name}.spice")
    with open(path) as handle:
        assert handle.read() == EVERY[name].schematic(), f"run make schematics for {name}"


def test_every_finger_its_own_element():
    text = CELLS["tile_nfet_w1_l0p5_nf2"].schematic()
    assert len(re.findall(r"^XM0_f\d ", text, re.M)) == 2
    text = CELLS["tile_pfet_row4"].schematic()
    assert len(re.findall(r"sky130_fd_pr__pfet_01v8", text)) == 4


def test_no_multiplier_anywhere():
    for name in EVERY:
        assert not re.search(r"\b(m|mult)\s*=", EVERY[name].schematic(), re.I), name


def test_repeated_element_names_refused():
    twice = render.mos("M0", "nfet", 1.0, 0.5, 1, "D", "G", "S", "B") * 2
    with pytest.raises(ValueError, match="repeat"):
        render.render("dup", ("D", "G", "S", "B"), twice)
