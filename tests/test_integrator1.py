# ---------------------------------------------------------------------------
# test_integrator1.py: the integrator1 schematic and its generator
# ---------------------------------------------------------------------------
import re
import shutil

import pytest

from vibra_tiles.checks.capratio import mim_ff
from vibra_tiles.netlist import integrator1
from vibra_tiles.sizing import ota

OWN = {"ota", "bootswitch", "bootswitch_cm", "i1_inv", "i1_slow", "i1_nand2", "i1_nor2", "i1_tgate"}
DEVICES = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1"}


@pytest.fixture(scope="module")
def text():
    return integrator1.netlist()


def test_committed_netlist_is_current(text):
    with open(integrator1.NETLIST) as handle:
        assert handle.read() == text, "run make netlist"


def test_ports_are_the_architecture_s(text):
    line = next(line for line in text.splitlines() if line.startswith(".subckt integrator1 "))
    assert tuple(line.split()[2:]) == integrator1.PORTS


def test_only_the_specification_s_devices(text):
    for line in text.splitlines():
        if line.startswith("X"):
            model = [word for word in line.split() if "=" not in word][-1]
            assert model in DEVICES | OWN, line
        assert not re.search(r"\b(m|mult)\s*=", line, re.I), line


def test_capacitors_hold_their_targets(text):
    caps = integrator1.capacitors({"assumed": {"cs_pf": 0.55, "ci_pf": 1.83},
                                   "cmfb": {"sense_ff": 63.845, "reference_ff": 34.445}})
    assert caps["cs"]["ff"] >= 550 and caps["ci"]["ff"] >= 1830
    assert len(re.findall(r"^XCs_p_u\d", text, re.M)) == caps["cs"]["count"]
    assert len(re.findall(r"^XCi_n_u\d", text, re.M)) == caps["ci"]["count"]


@pytest.mark.parametrize("excess,side", [(-0.01, 16.0), (0.01, 16.5)])
def test_unit_just_past_a_step(excess, side):
    found = integrator1.units(mim_ff(16.0, 16.0) + excess)
    assert (found["count"], float(found["w"])) == (1, side)


def test_missing_or_garbled_sizes_fail(tmp_path):
    with pytest.raises(integrator1.NetlistError):
        integrator1.netlist(str(tmp_path / "none.toml"))
    broken = tmp_path / "sizes.toml"
    shutil.copy(ota.SIZES, broken)
    broken.write_text(broken.read_text().replace("[cmfb]", "[other]"))
    with pytest.raises(integrator1.NetlistError, match="sense_ff"):
        integrator1.netlist(str(broken))
    with pytest.raises(integrator1.NetlistError, match="no .subckt"):
        integrator1.netlist(ota.SIZES, str(broken))
    assert integrator1.main(["--sizes", str(tmp_path / "none.toml"), "--netlist", str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_summing_switches_are_plain_nfets_and_cmfb_lifts_from_cmbias(text):
    """Summing-node switches are nfets with a logic gate; the cmfb switches lift from vsum."""
    summing = {"sum_p", "sum_n", "top_p", "top_n", "ota_inp", "ota_inn"}
    gates = {"ph1", "ph2", "rst", "straight", "cross"}
    found = 0
    for line in text.splitlines():
        words = line.split()
        if line.startswith("XM") and words[1] in summing and words[2] in gates:
            assert words[4] == "vss" and words[5] == "sky130_fd_pr__nfet_01v8", line
            found += 1
        if line.startswith("XS") and words[1] in summing | {"cmfb"}:
            assert words[1] == "cmfb" and words[-1] == "bootswitch_cm" and words[3] == "vsum", line
    # top plate, transfer and two input choppers a side, and the summing reset
    assert found == 9

