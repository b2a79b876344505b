# ---------------------------------------------------------------------------
# test_templates.py: primitives placed from a script of one's own
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest
from laygo2.object.database import Design

from vibra_tiles import gds, place
from vibra_tiles.cells import CELLS
from vibra_tiles.grid import placement_grid
from vibra_tiles.primitives.base import Primitive
from vibra_tiles.units import devices

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "examples" / "demo_placement.py"
PRIMITIVES = sorted(name for name, cell in CELLS.items() if isinstance(cell, Primitive))


@pytest.fixture(scope="module")
def paths(tmp_path_factory):
    chosen = [CELLS[name] for name in PRIMITIVES]
    return place.draw(*chosen, outdir=str(tmp_path_factory.mktemp("units")))


def _labels(cell, layout):
    found = {}
    for metal in (67, 68, 69, 70, 71):
        index = layout.find_layer(metal, 5)
        if index is not None:
            for shape in cell.shapes(index).each(kdb.Shapes.STexts):
                found[shape.text.string] = (shape.text.x, shape.text.y)
    return found


# ---------------------------------------------------------------------------
# every primitive as a placed subcell
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", PRIMITIVES)
def test_placed_primitive_keeps_its_extent_and_labels(tmp_path, paths, name):
    primitive = CELLS[name]
    template = primitive.template(paths)
    design = Design(name="top", libname="test")
    placed = design.place(template.generate(name="i0"), placement_grid(), [3, 2])
    path = tmp_path / "top.gds"
    gds.write(design, str(path), paths)

    layout = kdb.Layout()
    layout.read(str(path))
    sub = layout.cell(name)
    width, height = template.size()
    # every shape, rings included, lies on the template's boundary
    assert (sub.bbox().left, sub.bbox().bottom, sub.bbox().right, sub.bbox().top) == (0, 0, width, height)
    assert sorted(_labels(sub, layout)) == sorted(primitive.ports)
    assert sorted(placed.pins) == sorted(primitive.ports)
    # the placed pins moved with the instance
    for port, pin in placed.pins.items():
        assert np.array_equal(np.array(pin.xy), np.array(template.pins()[port].xy) + [3 * 460, 2 * 340])


def test_primitive_placed_twice_shares_one_cell(tmp_path, paths):
    template = CELLS["pair_ref"].template(paths)
    design = Design(name="top", libname="test")
    grid = placement_grid()
    first = design.place(template.generate(name="a"), grid, [0, 0])
    design.place(template.generate(name="b"), grid, grid.mn.bottom_right(first))
    layout = gds.write(design, str(tmp_path / "two.gds"), paths)
    assert [cell.name for cell in layout.each_cell()].count("pair_ref") == 1
    assert layout.cell("top").child_instances() == 2


def test_array_of_primitives_refused(paths):
    with pytest.raises(ValueError, match="one at a time"):
        CELLS["pair_ref"].template(paths).generate(name="a", shape=[2, 1])


# ---------------------------------------------------------------------------
# the README's placement script
# ---------------------------------------------------------------------------
def test_readme_shows_the_script_that_ci_runs():
    readme = (ROOT / "README.md").read_text()
    blocks = re.findall(r"```python\n(.*?)```", readme, re.S)
    assert SCRIPT.read_text() in blocks
    assert len(SCRIPT.read_text().splitlines()) <= 20


def test_placement_script(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    run = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env=environment,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    layout = kdb.Layout()
    layout.read(str(tmp_path / "build" / "gds" / "demo_placement.gds"))
    top = layout.cell("demo_placement")
    netlist = (tmp_path / "cells" / "demo_placement.spice").read_text()
    ports = re.search(r"^\.subckt demo_placement (.*)$", netlist, re.M).group(1).split()
    assert sorted(set(_labels(top, layout))) == sorted(ports)
    assert {"DA", "DB", "GA", "GB", "S", "B", "VSUB", "TS", "BS", "TI", "BI", "DUM"} == set(ports)
    names = sorted(cell.name for cell in layout.each_cell() if cell.name.startswith("demo_"))
    assert names == ["demo_caps", "demo_pair", "demo_placement", "demo_ring"]
    # the committed schematic is the one that the script writes
    assert netlist == (ROOT / "cells" / "demo_placement.spice").read_text()


# ---------------------------------------------------------------------------
# the package as installed
# ---------------------------------------------------------------------------
def test_installed_package_finds_its_magic_script(tmp_path):
    # a copy of the sources, so that the build leaves nothing in the work tree
    source = tmp_path / "source"
    shutil.copytree(ROOT / "vibra_tiles", source / "vibra_tiles", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", source)
    target = tmp_path / "site"
    install = [sys.executable, "-m", "pip", "install", "--quiet", "--no-deps", "--no-build-isolation",
               "--disable-pip-version-check", "--target", str(target), str(source)]
    run = subprocess.run(install, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    assert (target / "vibra_tiles" / "magic" / "units.tcl").is_file()

    probe = ("from vibra_tiles.units import devices\n"
             "from vibra_tiles.units.nfet import nfet\n"
             "paths = devices.draw([nfet(1.0, 0.5, 2).device])\n"
             "print(devices.UNITS_SCRIPT)\n"
             "print(*paths.values())\n")
    work = tmp_path / "work"
    work.mkdir()
    environment = dict(os.environ, PYTHONPATH=str(target))
    run = subprocess.run([sys.executable, "-c", probe], cwd=work, env=environment,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    script, drawn = run.stdout.split()
    assert script.startswith(str(target))
    assert drawn == str(work / "build" / "units" / "dev_nfet_w1_l0p5_nf2.gds")


def test_missing_magic_script(tmp_path):
    with pytest.raises(gds.LayoutError, match=r"none\.tcl: the Magic script of the unit devices is missing"):
        devices.draw([devices.mos("nfet", 1.0, 0.5, 1)], outdir=str(tmp_path), script=str(tmp_path / "none.tcl"))


def test_magic_script_error_is_magic_own_message(tmp_path):
    # a script that stops on a Tcl error must not end Magic with status 0
    script = tmp_path / "broken.tcl"
    script.write_text("if {[catch {nosuchcommand} err]} { puts stderr \"units.tcl: $err\"; exit 1 }\n")
    with pytest.raises(gds.LayoutError, match='magic ended with 1:\nunits.tcl: invalid command name "nosuchcommand"'):
        devices.draw([devices.mos("nfet", 1.0, 0.5, 1)], outdir=str(tmp_path), script=str(script))


def test_magic_writes_no_gds(tmp_path):
    # Magic ends cleanly but writes nothing: the error names the device and quotes Magic
    script = tmp_path / "silent.tcl"
    script.write_text("puts \"nothing drawn\"\nquit -noprompt\n")
    with pytest.raises(gds.LayoutError, match="magic wrote no GDS for device dev_nfet_w1_l0p5_nf1:\n"):
        devices.draw([devices.mos("nfet", 1.0, 0.5, 1)], outdir=str(tmp_path), script=str(script))
