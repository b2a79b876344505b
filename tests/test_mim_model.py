# ---------------------------------------------------------------------------
# test_mim_model.py: the MiM unit value against the PDK model
# ---------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

from vibra_tiles.checks import capratio

DECK = Path(__file__).parent.parent / "benches" / "mim_unit.sp"


def test_unit_capacitance_matches_the_model():
    run = subprocess.run(["ngspice", "-b", str(DECK)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    values = re.findall(r"^c_ff = (\S+)$", run.stdout, re.M)
    assert len(values) == 1, run.stdout
    # ngspice at tt printed 91.6658 fF for the 6.62 um unit
    assert float(values[0]) == pytest.approx(capratio.mim_ff(6.62, 6.62), rel=0.005)
