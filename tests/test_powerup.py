# ---------------------------------------------------------------------------
# test_powerup.py: the power-up reduction and its deck on a stand-in
# ---------------------------------------------------------------------------
import math
import os
import re

import numpy as np
import pytest

from vibra_tiles.benches import powerup
from vibra_tiles.sizing import spice

DECK = os.path.join(spice.ROOT, "benches", "powerup.sp")
CHARGE_PC = 8.0


# ---------------------------------------------------------------------------
# made-up strobe files
# ---------------------------------------------------------------------------
def _strobes(periods, moved=()):
    """A run on the settled levels, each (column, period, offset) of moved added; chop shifts every level."""
    period = np.arange(1, periods + 1)
    state = (period - 1) % 2
    columns = {"period": period, "at_ns": (period - 1) * 200.0 + 188.0, "chop_state": state,
               "charge_pc": CHARGE_PC + 0.4 * state}
    for index, node in enumerate(powerup.NODES):
        columns[f"{node}_v"] = 0.2 + 0.1 * index + 0.04 * state
    columns = {name: values.astype(float) for name, values in columns.items()}
    for name, at, offset in moved:
        columns[name][at - 1] += offset
    return columns


def _write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value:.8e}" for value in row) + "\n")


def _folder(folder, moved=(), reference_moved=(), periods=20, reference_periods=40):
    os.makedirs(folder, exist_ok=True)
    _write(os.path.join(folder, "reference.txt"), _strobes(reference_periods, reference_moved))
    _write(os.path.join(folder, "powerup.txt"), _strobes(periods, moved))
    return str(folder)


def _cold(until, names=None):
    """Offsets of each name, 1.5 mV (charge 1.5 %) low per period left before until and 0.9 mV (0.9 %) low in it."""
    names = [f"{node}_v" for node in powerup.NODES] if names is None else names
    moved = []
    for name in names:
        for period in range(1, until + 1):
            if name == "charge_pc":
                share = 0.015 * (until - period) if period < until else 0.009
                moved.append((name, period, -share * CHARGE_PC))
            else:
                moved.append((name, period, -1.5e-3 * (until - period) if period < until else -0.9e-3))
    return moved


def _run(folder, capsys):
    """Exit code, the figure (None if none was printed) and the whole output."""
    code = powerup.main([folder])
    out, err = capsys.readouterr()
    found = re.findall(r"^settle_periods = (\S+)$", out, re.M)
    return code, int(found[-1]) if found else None, out + err


def _fails(folder, capsys, message):
    code, figure, text = _run(folder, capsys)
    assert code != 0 and figure is None
    assert re.search(message, text), text


# ---------------------------------------------------------------------------
# settling
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("until", [10, 11])
def test_settle_period(tmp_path, capsys, until):
    code, figure, text = _run(_folder(tmp_path, _cold(until) + _cold(until, ["charge_pc"])), capsys)
    assert (code, figure) == (0, until)
    assert f"in period {until}" in text


def test_settled_from_the_first_period(tmp_path, capsys):
    # the chop states differ by 40 mV, so each is held to its own final level
    assert _run(_folder(tmp_path), capsys)[:2] == (0, 1)


@pytest.mark.parametrize("early,late", [("vbt", "cmfb"), ("cmfb", "vbt")])
def test_the_later_node_rules(tmp_path, capsys, early, late):
    moved = _cold(6, [f"{early}_v"]) + _cold(12, [f"{late}_v"])
    code, figure, text = _run(_folder(tmp_path, moved), capsys)
    assert (code, figure) == (0, 12)
    assert f"powerup: {late} settled last, in period 12" in text


@pytest.mark.parametrize("share,expected", [(0.0099, 1), (0.0101, 16)])
def test_charge_band(tmp_path, capsys, share, expected):
    # both chop states: the band is taken from each state's own final charge
    moved = [("charge_pc", 15, share * CHARGE_PC), ("charge_pc", 14, -share * (CHARGE_PC + 0.4))]
    assert _run(_folder(tmp_path, moved), capsys)[:2] == (0, expected)


@pytest.mark.parametrize("offset,expected", [(0.99e-3, 1), (1.01e-3, 16), (-1.01e-3, 16)])
def test_node_band(tmp_path, capsys, offset, expected):
    assert _run(_folder(tmp_path, [("gate_a_v", 15, offset)]), capsys)[:2] == (0, expected)


def test_a_node_that_leaves_the_band_again(tmp_path, capsys):
    moved = _cold(3) + [("vsum_v", 14, 2e-3)]
    code, figure, text = _run(_folder(tmp_path, moved), capsys)
    assert (code, figure) == (0, 15)
    assert "vsum settled last, in period 15" in text


def test_not_settled_within_the_run(tmp_path, capsys):
    code, figure, text = _run(_folder(tmp_path, [("vbt_v", 20, 5e-3)]), capsys)
    assert (code, figure) == (0, 21)
    assert "not settled within 20 periods" in text and "vbt still 5 mV off" in text


# ---------------------------------------------------------------------------
# the reference run
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name,offset,settled", [
    ("outn_v", 0.49e-3, True), ("outn_v", 0.51e-3, False), ("outn_v", -0.51e-3, False),
    ("charge_pc", 0.0099 * CHARGE_PC, True), ("charge_pc", 0.0101 * CHARGE_PC, False)])
def test_reference_band(tmp_path, capsys, name, offset, settled):
    folder = _folder(tmp_path, reference_moved=[(name, 33, offset)])
    if settled:
        assert _run(folder, capsys)[:2] == (0, 1)
    else:
        _fails(folder, capsys, "reference is not settled")


def test_reference_band_covers_its_last_ten_periods(tmp_path, capsys):
    assert _run(_folder(tmp_path, reference_moved=[("ncas_gate_v", 30, 5e-3)]), capsys)[:2] == (0, 1)
    _fails(_folder(tmp_path / "in", reference_moved=[("ncas_gate_v", 31, 5e-3)]), capsys,
           "ncas_gate moves by 5 mV")


def test_reference_must_draw_charge(tmp_path, capsys):
    folder = _folder(tmp_path)
    columns = _strobes(40)
    columns["charge_pc"] *= 0
    _write(os.path.join(folder, "reference.txt"), columns)
    _fails(folder, capsys, "draws no charge")


def test_reference_needs_both_chop_states(tmp_path, capsys):
    folder = _folder(tmp_path)
    columns = _strobes(40)
    for values in columns.values():
        values[1::2] = values[0::2]
    columns["period"] = np.arange(1.0, 41.0)
    columns["at_ns"] = np.arange(40) * 200.0 + 188.0
    _write(os.path.join(folder, "reference.txt"), columns)
    _fails(folder, capsys, "no period in chop state 1")


# ---------------------------------------------------------------------------
# missing or garbled input
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("file", ["reference.txt", "powerup.txt"])
def test_missing_file(tmp_path, capsys, file):
    folder = _folder(tmp_path)
    os.remove(os.path.join(folder, file))
    _fails(folder, capsys, file)


def _edit(folder, file, change):
    path = os.path.join(folder, file)
    with open(path) as handle:
        lines = handle.read().splitlines()
    with open(path, "w") as handle:
        handle.write("\n".join(change(lines)) + "\n")
    return folder


@pytest.mark.parametrize("file", ["reference.txt", "powerup.txt"])
def test_garbled_line(tmp_path, capsys, file):
    folder = _edit(_folder(tmp_path), file, lambda lines: lines[:5] + [lines[5].replace("e-01", "e-0x", 1)] + lines[6:])
    _fails(folder, capsys, file)


def test_short_line(tmp_path, capsys):
    folder = _edit(_folder(tmp_path), "powerup.txt", lambda lines: lines[:5] + [lines[5].rsplit(" ", 1)[0]] + lines[6:])
    _fails(folder, capsys, "powerup.txt")


def test_empty_file(tmp_path, capsys):
    folder = _edit(_folder(tmp_path), "powerup.txt", lambda lines: lines[:1])
    _fails(folder, capsys, "0 periods")


@pytest.mark.parametrize("column", ["gate_b_v", "charge_pc", "chop_state", "at_ns"])
def test_missing_column(tmp_path, capsys, column):
    folder = _folder(tmp_path)
    columns = _strobes(20)
    del columns[column]
    _write(os.path.join(folder, "powerup.txt"), columns)
    _fails(folder, capsys, f"no column {column}")


@pytest.mark.parametrize("periods,reference_periods", [(19, 40), (20, 39), (21, 40)])
def test_run_length(tmp_path, capsys, periods, reference_periods):
    _fails(_folder(tmp_path, periods=periods, reference_periods=reference_periods), capsys, "expected")


@pytest.mark.parametrize("file", ["reference.txt", "powerup.txt"])
def test_not_a_number(tmp_path, capsys, file):
    folder = _edit(_folder(tmp_path), file,
                   lambda lines: lines[:7] + [re.sub(r"\S+\s*$", "nan", lines[7])] + lines[8:])
    _fails(folder, capsys, "period 7 is not a number")


def test_strobe_time_and_chop_state(tmp_path, capsys):
    columns = _strobes(20)
    columns["at_ns"][4] += 1.0
    _write(os.path.join(_folder(tmp_path), "powerup.txt"), columns)
    _fails(str(tmp_path), capsys, "period 5 strobed at 989 ns")
    columns = _strobes(20)
    columns["chop_state"][3] = 0.5
    _write(os.path.join(_folder(tmp_path), "powerup.txt"), columns)
    _fails(str(tmp_path), capsys, "chop_state")
    columns = _strobes(20)
    columns["period"][3] = 5
    _write(os.path.join(_folder(tmp_path), "powerup.txt"), columns)
    _fails(str(tmp_path), capsys, "numbered")


def test_folder_from_the_environment(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert powerup.main([]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", _folder(tmp_path, _cold(4)))
    assert powerup.main([]) == 0
    assert "settle_periods = 4" in capsys.readouterr().out


# ---------------------------------------------------------------------------
# the deck on a stand-in
# ---------------------------------------------------------------------------
# resistors from vdd hold every strobed node, except vbt, which charges
# through 1 MOhm into 0.3 pF from 0 V after the cold start
STAND_IN = """\
.subckt ota vdd vss ibias inp inn outp outn cmfb vsum cmbias ph1 en_bias en_amp
Rbias ibias vss 300k
Rvbp vdd vbp 100k
Rvbp_low vbp vss 100k
Rvcn vcn vss 1meg
Rvcp vdd vcp 100k
Rvcp_low vcp vss 200k
Rvbt vdd vbt 1meg
Cvbt vbt vss 0.3p
Rncas ncas_gate vss 1meg
Rpcas pcas_gate vdd 1meg
Rgate_a gate_a ibias 1meg
Rgate_b gate_b ibias 1meg
Rcmfb cmfb vss 1meg
Rvsum vsum vss 1meg
Rcmbias cmbias vss 1meg
.ends ota
.subckt integrator1 vdd vss ibias vcm refp refn inp inn outp outn ph1 ph1d ph2 ph2d chop dac rst en_bias en_amp
Xota vdd vss ibias inp inn ota_outp ota_outn cmfb vsum cmbias ph1 en_bias en_amp ota
Rout_p vcm outp 10k
Rout_n vcm outn 10k
Rload vdd vss 10k
.ends integrator1
"""
TAU_S = 1e6 * 0.3e-12


def test_deck_on_a_stand_in(tmp_path):
    with open(DECK) as handle:
        lines = handle.read().splitlines(keepends=True)
    deck = f"{lines[0].strip()}\n.temp 27\n.param vdd=1.8\n" + STAND_IN + "".join(lines[1:])
    spice.run(deck, str(tmp_path), "powerup")

    state, strobes = powerup.read(os.path.join(tmp_path, "reference.txt"), 40)
    assert list(state[:4]) == [0, 1, 0, 1]
    # 180 uA into Rload, the 2 uA reference, and 1.8 V across 200 kOhm and 300 kOhm
    amps = 1.8 / 10e3 + 2e-6 + 1.8 / 200e3 + 1.8 / 300e3
    assert strobes["charge"] == pytest.approx(amps * 200e-9 * 1e12, rel=1e-3)
    assert strobes["vbp"] == pytest.approx(0.9, abs=1e-6)
    assert strobes["ibias"] == pytest.approx(0.6, abs=1e-6)

    # vbt rises as 1.8 V (1 - exp(-t / tau)) and settles once 1 mV short
    state, strobes = powerup.read(os.path.join(tmp_path, "powerup.txt"), 20)
    times = (np.arange(20) * 200 + 188) * 1e-9
    assert strobes["vbt"] == pytest.approx(1.8 * (1 - np.exp(-times / TAU_S)), abs=1e-4)
    expected = next(period for period in range(1, 21) if 1.8 * math.exp(-times[period - 1] / TAU_S) <= 1e-3)
    settled, _, _ = powerup.settling(powerup.read(os.path.join(tmp_path, "reference.txt"), 40),
                                     (state, strobes))
    assert max(settled.values()) == settled["vbt"] == expected


def test_deck_writes_what_the_reduction_reads():
    with open(DECK) as handle:
        text = handle.read()
    written = re.search(r"^\s*wrdata \$file (.*(?:\n\s*\+.*)*)", text, re.M)[1]
    assert tuple(re.sub(r"\s*\+\s*", " ", written).split()) == powerup.COLUMNS[1:]
    assert re.findall(r"set file = (\S+)", text) == [powerup.REFERENCE[0], powerup.POWERUP[0]]
    assert re.search(r"^foreach periods (\d+) (\d+)$", text, re.M).groups() == (
        str(powerup.REFERENCE[1]), str(powerup.POWERUP[1]))
