# ---------------------------------------------------------------------------
# test_benches.py: ota benches, the noise reduction and the hand values
# ---------------------------------------------------------------------------
import math
import os
import re
import shutil
import tomllib

import pytest

import numpy as np

from vibra_tiles.benches import edges, hand, kick, noise, stress
from vibra_tiles.sizing import ota, spice

ROOT = spice.ROOT
BENCHES = os.path.join(ROOT, "benches")
CASES = os.path.join(os.path.dirname(__file__), "cases")


def run_bench(name, workdir, netlist=None, vdd=1.8, process="tt", temp=27):
    """A bench deck as signoff would feed it, on the ota netlist or a stand-in."""
    with open(os.path.join(BENCHES, f"{name}.sp")) as handle:
        lines = handle.read().splitlines(keepends=True)
    if netlist is None:
        head = spice.header(lines[0].strip(), process, temp) + f".include {ota.NETLIST}\n"
    else:
        # a stand-in holds no kit device, so the models stay out
        head = f"{lines[0].strip()}\n.temp {temp}\n" + netlist
    deck = head + f".param vdd={vdd}\n" + "".join(lines[1:])
    return spice.values(spice.run(deck, str(workdir), name))


# ---------------------------------------------------------------------------
# a linear stand-in for the ota: gm into each output, Ro to 0.9 V
# ---------------------------------------------------------------------------
# gain depends on the input common mode (slope per volt from vsum) and on the
# output level (an output current offset against a tanh input stage)
def stand_in(gm=300e-6, ro=10e6, offset_mv=0.0, cm_slope=0.0, swing_a=None, skew_a=0.0):
    if swing_a is None:
        drive = f"{gm}*(v(inp)-v(inn)+{offset_mv * 1e-3})*(1+{cm_slope}*((v(inp)+v(inn))/2-v(vsum)))/2"
    else:
        drive = f"({swing_a}*tanh({gm}*(v(inp)-v(inn))/{swing_a})+{skew_a})/2"
    return (".subckt ota vdd vss ibias inp inn outp outn cmfb vsum cmbias ph1 en_bias en_amp\n"
            "Vsum vsum 0 0.5\nVcmbias cmbias 0 0.75\nVmid mid 0 0.9\n"
            "Rbias ibias 0 300k\nRgate_a gate_a 0 1meg\nRgate_b gate_b 0 1meg\n"
            f"Bp mid outp i = {drive} - 1e-4*(v(cmfb)-v(cmbias))\n"
            f"Bn mid outn i = -({drive}) - 1e-4*(v(cmfb)-v(cmbias))\n"
            f"Rp outp mid {ro}\nRn outn mid {ro}\n"
            ".ends ota\n")


def test_dcgain_of_a_linear_stand_in(tmp_path):
    found = run_bench("dcgain", tmp_path, stand_in(gm=100e-6, ro=10e6))
    assert found["gain_min_db"] == pytest.approx(60.0, abs=0.01)
    assert found["servo_mv"] < 1.0


@pytest.mark.parametrize("slope", [2.0, -2.0])
def test_dcgain_takes_the_worse_common_mode(tmp_path, slope):
    # gm scales by 1 + slope * (level), so the worse level is -70 mV for a
    # positive slope and +70 mV for a negative one
    found = run_bench("dcgain", tmp_path, stand_in(gm=100e-6, ro=10e6, cm_slope=slope))
    assert found["gain_min_db"] == pytest.approx(60.0 + 20 * math.log10(1 - 0.07 * abs(slope)), abs=0.02)


@pytest.mark.parametrize("skew", [20e-9, -20e-9])
def test_dcgain_takes_the_least_output_point(tmp_path, skew):
    # a tanh stage of full swing 100 nA into 10 MOhm plus a skew current:
    # the end of the range nearer the skew's saturation has the least gain
    swing, gm, ro = 100e-9, 100e-6, 10e6
    found = run_bench("dcgain", tmp_path, stand_in(gm=gm, ro=ro, swing_a=swing, skew_a=skew))
    least = min(gm * ro * (1 - ((vod / ro - skew) / swing) ** 2) for vod in (-0.5, 0.5))
    assert found["gain_min_db"] == pytest.approx(20 * math.log10(least), abs=0.05)


# the deck's network around a stand-in with no input capacitance
CI = 1.83e-12
AROUND = 0.55e-12 + 0.45e-12
BETA = CI / (CI + AROUND)
LOAD = 0.15e-12 + 98.29e-15 + CI * AROUND / (CI + AROUND)


def test_loopgain_of_a_linear_stand_in(tmp_path):
    gm, ro = 300e-6, 10e6
    found = run_bench("loopgain", tmp_path, stand_in(gm=gm, ro=ro))
    assert found["loop_db"] == pytest.approx(20 * math.log10(BETA * gm * ro), abs=0.05)
    assert found["ugf_mhz"] == pytest.approx(BETA * gm / (2 * math.pi * LOAD) / 1e6, rel=0.01)
    assert found["pm_deg"] == pytest.approx(90.0, abs=0.5)


@pytest.mark.parametrize("slope", [2.0, -2.0])
def test_loopgain_takes_the_worse_common_mode(tmp_path, slope):
    gm, ro = 300e-6, 10e6
    found = run_bench("loopgain", tmp_path, stand_in(gm=gm, ro=ro, cm_slope=slope))
    worse = gm * (1 - 0.07 * abs(slope))
    assert found["ugf_mhz"] == pytest.approx(BETA * worse / (2 * math.pi * LOAD) / 1e6, rel=0.01)


@pytest.mark.parametrize("offset_mv", [3.0, -3.0])
def test_offset_sign(tmp_path, offset_mv):
    found = run_bench("offset", tmp_path, stand_in(offset_mv=offset_mv))
    assert found["offset_mv"] == pytest.approx(offset_mv, abs=0.01)


def test_loopgain_network_is_the_assumed_one():
    with open(ota.SIZES, "rb") as handle:
        assumed = tomllib.load(handle)["assumed"]
    with open(os.path.join(BENCHES, "loopgain.sp")) as handle:
        text = handle.read()

    def farads(name):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)$", text, re.M)
        assert match, name
        value = match.group(1)
        scale = {"p": 1e-12, "f": 1e-15}[value[-1]]
        return float(value[:-1]) * scale

    assert farads("Csp") == pytest.approx(assumed["cs_pf"] * 1e-12)
    assert farads("Cpp") == pytest.approx(assumed["cp_pf"] * 1e-12)
    assert farads("Cip") == pytest.approx(assumed["ci_pf"] * 1e-12)
    assert farads("Clp") == pytest.approx(assumed["load_pf"] * 1e-12)
    assert farads("Cfp") == pytest.approx(assumed["cmfb_load_ff"] * 1e-15)


# ---------------------------------------------------------------------------
# the noise reduction
# ---------------------------------------------------------------------------
def _raw(path, vectors):
    names = list(vectors)
    lines = ["Title: case", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t{vectors[names[0]]:.15e}"]
    lines += [f"\t{vectors[name]:.15e}" for name in names[1:]]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def _case(thermal, flicker, gain=100.0):
    """Output contributions of one device: its channel noise and its flicker, in V/rtHz."""
    output = math.sqrt(thermal ** 2 + flicker ** 2)
    return {"frequency": 1e5, "inoise_spectrum": output / gain, "onoise_spectrum": output,
            "onoise.m.x1.m1": output, "onoise.m.x1.m1.id": thermal, "onoise.m.x1.m1.1overf": flicker}


def _table(path, names, points, plot="AC Analysis"):
    """An ASCII raw file of complex points, each a tuple in the order of names."""
    lines = ["Title: case", "Date: none", f"Plotname: {plot}", "Flags: complex",
             f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, point in enumerate(points):
        cells = [f"{value.real:.15e},{value.imag:.15e}" for value in point]
        lines += [f" {index}\t{cells[0]}"] + [f"\t{cell}" for cell in cells[1:]] + [""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def _refresh(folder, sigma=100e-6, pf=1.0, ratio=0.5, corner_hz=40e6):
    """Refresh runs of a gate node of pf with sigma on it and a one-pole loop."""
    node_hz, charge_hz = 1e7, 1e3
    gate = 2 / (1j * 2 * math.pi * node_hz * pf * 1e-12)
    held = ratio * 2 / (1j * 2 * math.pi * charge_hz) / (pf * 1e-12)
    band = [(f, 1.5 / (1 + 1j * f / corner_hz)) for f in np.logspace(3, 10, 141)]
    _table(os.path.join(folder, "refresh_gate.raw"), ["v(onoise_total)"], [(sigma,)], "Integrated Noise")
    _table(os.path.join(folder, "refresh_node.raw"), ["frequency", "gate"], [(node_hz, gate)])
    _table(os.path.join(folder, "refresh_charge.raw"), ["frequency", "input"], [(charge_hz, held)])
    _table(os.path.join(folder, "refresh_band.raw"), ["frequency", "output"], band)
    return ratio * sigma * math.sqrt(4 / (2 * math.pi * corner_hz)) * 1e9


def _folder(tmp_path, low, high, ph1_low=None, ph1_high=None):
    for name, vectors in (("noise_low.raw", low), ("noise_high.raw", high),
                          ("noise_ph1_low.raw", ph1_low or low), ("noise_ph1_high.raw", ph1_high or high)):
        _raw(os.path.join(tmp_path, name), vectors)
    _refresh(str(tmp_path))
    return str(tmp_path)


# 100 uV on the gates, half of it at the input, over a 40 MHz pole
REFRESH_NV = 0.5 * 100e-6 * math.sqrt(4 / (2 * math.pi * 40e6)) * 1e9


def test_noise_drops_flicker(tmp_path):
    # 3 and 4 uV/rtHz at the output over a gain of 100: 30 nV thermal, 50 nV in all
    found = noise.figures(_folder(tmp_path, _case(3e-6, 4e-6), _case(3e-6, 4e-6)))
    assert found["vin_thermal_nv"] == pytest.approx(30.0, rel=1e-6)
    assert found["vin_ota_total_nv"] == pytest.approx(50.0, rel=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_noise_takes_the_worse_level(tmp_path, order):
    cases = [_case(3e-6, 1e-6), _case(2e-6, 5e-6)]
    if order:
        cases.reverse()
    found = noise.figures(_folder(tmp_path, *cases))
    assert found["vin_thermal_nv"] == pytest.approx(30.0, rel=1e-6)
    assert found["vin_ota_total_nv"] == pytest.approx(math.sqrt(29) * 10, rel=1e-6)


def test_noise_contributions_must_add_up(tmp_path):
    broken = _case(3e-6, 4e-6)
    broken["onoise.m.x1.m1.id"] = 3.1e-6
    with pytest.raises(noise.NoiseError, match="add to"):
        noise.figures(_folder(tmp_path, broken, _case(3e-6, 4e-6)))


@pytest.mark.parametrize("excess,fails", [(0.9e-3, False), (1.1e-3, True)])
def test_noise_sum_tolerance(tmp_path, excess, fails):
    # the thermal term grows until the contributions' power exceeds the
    # output's by the given share
    case = _case(3e-6, 4e-6)
    case["onoise.m.x1.m1.id"] = math.sqrt(9e-12 + excess * 25e-12)
    folder = _folder(tmp_path, case, _case(3e-6, 4e-6))
    if fails:
        with pytest.raises(noise.NoiseError, match="add to"):
            noise.figures(folder)
    else:
        noise.figures(folder)


def test_noise_missing_file(tmp_path):
    _folder(tmp_path, _case(3e-6, 4e-6), _case(3e-6, 4e-6))
    os.remove(os.path.join(tmp_path, "noise_ph1_high.raw"))
    with pytest.raises(noise.NoiseError, match="noise_ph1_high.raw"):
        noise.figures(str(tmp_path))
    assert noise.main([str(tmp_path)]) == 1


def test_noise_garbled_file(tmp_path):
    folder = _folder(tmp_path, _case(3e-6, 4e-6), _case(3e-6, 4e-6))
    path = os.path.join(folder, "noise_low.raw")
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text.replace("\t4.0", "\tfour"))
    with pytest.raises(noise.NoiseError, match="unreadable"):
        noise.figures(folder)


def test_noise_raw_shape(tmp_path):
    case = _case(3e-6, 4e-6)
    names = list(case)
    two = tmp_path / "two.raw"
    _table(str(two), names, [tuple(case.values()), tuple(case.values())], "Noise Spectral Density Curves")
    with pytest.raises(noise.NoiseError, match="2 points, expected 1"):
        noise.read_raw(str(two))
    short = tmp_path / "short.raw"
    short.write_text(two.read_text().replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(noise.NoiseError, match="expected"):
        noise.read_table(str(short))
    headless = tmp_path / "headless.raw"
    headless.write_text("0\t1.0\n")
    with pytest.raises(noise.NoiseError, match="not an ASCII raw file"):
        noise.read_table(str(headless))


def test_noise_missing_spectrum(tmp_path):
    case = _case(3e-6, 4e-6)
    del case["inoise_spectrum"]
    with pytest.raises(noise.NoiseError, match="no inoise_spectrum"):
        noise.figures(_folder(tmp_path, case, _case(3e-6, 4e-6)))


def test_noise_main_prints_figures(tmp_path, capsys):
    assert noise.main([_folder(tmp_path, _case(3e-6, 4e-6), _case(3e-6, 4e-6))]) == 0
    printed = spice.values(capsys.readouterr().out)
    assert printed["vin_ph1_nv"] == pytest.approx(30.0)
    assert printed["vin_nv"] == pytest.approx(math.hypot(30.0, REFRESH_NV), rel=1e-3)
    assert printed["vin_total_nv"] == pytest.approx(math.hypot(50.0, REFRESH_NV), rel=1e-3)


# ---------------------------------------------------------------------------
# the refresh's sampled noise
# ---------------------------------------------------------------------------
def test_refresh_of_a_hand_case(tmp_path):
    expected = _refresh(str(tmp_path), sigma=80e-6, pf=1.2, ratio=0.65, corner_hz=39e6)
    found = noise.refresh(str(tmp_path))
    assert found["vin_refresh_nv"] == pytest.approx(expected, rel=0.01)
    assert found["refresh_gate_pf"] == pytest.approx(1.2, rel=1e-6)
    assert found["refresh_ratio"] == pytest.approx(0.65, rel=1e-6)
    assert found["refresh_tau_ns"] == pytest.approx(1e9 / (2 * math.pi * 39e6), rel=0.01)


def test_rows_take_the_refresh_term(tmp_path):
    folder = _folder(tmp_path, _case(3e-6, 4e-6), _case(3e-6, 4e-6))
    held = _refresh(folder, sigma=400e-6)
    found = noise.figures(folder)
    assert found["vin_refresh_nv"] == pytest.approx(held, rel=0.01)
    assert found["vin_nv"] == pytest.approx(math.hypot(30.0, held), rel=1e-3)
    assert found["vin_total_nv"] == pytest.approx(math.hypot(50.0, held), rel=1e-3)


@pytest.mark.parametrize("levels,expected", [
    ([1.0, 0.7072, 0.7070], (2, 3)), ([1.0, 0.9, 0.5, 0.9, 0.5], (2, 3)),
])
def test_corner_is_the_first_crossing(levels, expected):
    frequency = [10.0 ** index for index in range(len(levels))]
    found = noise.corner_hz(frequency, levels)
    assert 10.0 ** (expected[0] - 1) < found <= 10.0 ** (expected[1] - 1)


@pytest.mark.parametrize("levels", [[1.0, 0.9, 0.7072], [0.0, 0.0, 0.0]])
def test_corner_must_be_found(levels):
    with pytest.raises(noise.NoiseError):
        noise.corner_hz([1.0, 10.0, 100.0], levels)


@pytest.mark.parametrize("file", ["refresh_gate.raw", "refresh_node.raw", "refresh_charge.raw",
                                  "refresh_band.raw"])
def test_refresh_missing_run(tmp_path, file):
    folder = _folder(tmp_path, _case(3e-6, 4e-6), _case(3e-6, 4e-6))
    os.remove(os.path.join(folder, file))
    with pytest.raises(noise.NoiseError, match=file):
        noise.figures(folder)
    assert noise.main([folder]) == 1


def test_refresh_garbled_run(tmp_path):
    folder = _folder(tmp_path, _case(3e-6, 4e-6), _case(3e-6, 4e-6))
    path = os.path.join(folder, "refresh_charge.raw")
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text.replace("e+03,", "e+03;"))
    with pytest.raises(noise.NoiseError, match="unreadable"):
        noise.figures(folder)


@pytest.mark.parametrize("change", [{"sigma": 0.0}, {"pf": -1.0}, {"ratio": 0.0}])
def test_refresh_rejects_a_dead_run(tmp_path, change):
    _refresh(str(tmp_path), **change)
    with pytest.raises(noise.NoiseError):
        noise.refresh(str(tmp_path))


# ---------------------------------------------------------------------------
# the ota benches at tt against hand values from sizes.toml
# ---------------------------------------------------------------------------
# a factor of 2 either way falls outside the band, which is a factor of
# sqrt(2) about the hand value
BAND = math.sqrt(2)


def _within(measured, expected):
    return 1 / BAND < measured / expected < BAND


@pytest.fixture(scope="module")
def hand_values():
    return hand.values()


def test_gain_against_hand(tmp_path, hand_values):
    found = run_bench("dcgain", tmp_path)
    assert _within(10 ** (found["gain_min_db"] / 20), 10 ** (hand_values["dcgain.gain_db"][0] / 20))


@pytest.fixture(scope="module")
def noise_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    run_bench("noise", folder)
    return noise.figures(str(folder))


def test_noise_against_hand(noise_run, hand_values):
    assert _within(noise_run["vin_thermal_nv"], hand_values["noise.vin_thermal_nv"][0])


def test_refresh_against_hand(noise_run, hand_values):
    # the gates' noise against kT/C, and its path to the input density apart
    value, terms = hand_values["noise.vin_refresh_nv"]
    assert _within(noise_run["refresh_gate_uv"], terms["gate_uv"])
    conversion = noise_run["vin_refresh_nv"] / noise_run["refresh_gate_uv"]
    assert _within(conversion, value / terms["gate_uv"])
    assert noise_run["vin_nv"] == pytest.approx(math.hypot(noise_run["vin_thermal_nv"],
                                                           noise_run["vin_refresh_nv"]))


def test_ugf_against_hand(tmp_path, hand_values):
    found = run_bench("loopgain", tmp_path)
    assert _within(found["ugf_mhz"], hand_values["loopgain.ugf_mhz"][0])


@pytest.fixture(scope="module")
def supply_run(tmp_path_factory):
    return run_bench("supply", tmp_path_factory.mktemp("supply"))


def test_supply_against_hand(supply_run, hand_values):
    found = supply_run
    # the sinks sit at a larger VDS than the cascoded reference and carry up to
    # 12 % more each; the pmos bias diode passes that to the tail and every
    # vbp source (1.10 to 1.12 uA a finger at tt), and the folding sources
    # take what the tail and loads give
    assert found["idd_enabled_ua"] == pytest.approx(hand_values["supply.idd_enabled_ua"][0], rel=0.10)
    assert found["idd_bias_ua"] == pytest.approx(hand_values["supply.idd_bias_ua"][0], rel=0.10)
    assert found["idd_ua"] == max(found["idd_enabled_ua"], found["idd_bias_ua"], found["idd_clocked_ua"])
    # every enable low with the reference off leaves leakage alone
    assert 0 <= found["idd_off_na"] < 50


def test_clocked_against_a_second_run(supply_run, tmp_path):
    # the clocked network alone at a tighter tolerance, its current integrated here
    with open(os.path.join(BENCHES, "supply.sp")) as handle:
        text = handle.read()
    network = text[text.index("* second ota"):text.index(".control")]
    deck = (spice.header("clocked supply, second run", "tt", 27) + f".include {ota.NETLIST}\n"
            ".options reltol=1e-5\n.param vdd=1.8\n" + network +
            ".control\ntran 0.05n 800n\nwrdata drawn.txt i(Vdd_clk)\n.endc\n.end\n")
    spice.run(deck, str(tmp_path), "clocked")
    time, current = np.loadtxt(tmp_path / "drawn.txt", unpack=True)
    inside = (time >= 400e-9) & (time <= 800e-9)
    average = -np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])
    assert supply_run["idd_clocked_ua"] == pytest.approx(average * 1e6, rel=0.01)
    # the boost draws more while the steps settle
    assert supply_run["idd_clocked_ua"] > supply_run["idd_enabled_ua"]


# the stand-in draws one current with en_amp high, another with it low, and
# an extra current while ph1 is low, 110 of every 200 ns in the clocked run
def _drawing(enabled, bias, extra, gm=300e-6):
    draw = (f"Bdraw vdd 0 i = ((v(en_amp) > 0.9 ? {enabled - 2}u : {bias - 2}u)"
            f" + (v(ph1) < 0.9 ? {extra}u : 0)) * (v(en_bias) > 0.9 ? 1 : 0)\n")
    return stand_in(gm=gm).replace(".ends ota", draw + ".ends ota")


@pytest.mark.parametrize("enabled,bias,extra,worst", [
    (30.0, 7.0, -4.0, "idd_enabled_ua"), (7.0, 30.0, 1.0, "idd_bias_ua"),
    (30.0, 7.0, 10.0, "idd_clocked_ua"), (30.0, 32.0, 10.0, "idd_clocked_ua"),
])
def test_supply_takes_the_worst_state(tmp_path, enabled, bias, extra, worst):
    found = run_bench("supply", tmp_path, _drawing(enabled, bias, extra))
    assert found["idd_enabled_ua"] == pytest.approx(enabled, rel=1e-3)
    assert found["idd_bias_ua"] == pytest.approx(bias, rel=1e-3)
    assert found["idd_clocked_ua"] == pytest.approx(enabled + extra * 110 / 200, rel=0.01)
    assert found["idd_ua"] == found[worst]
    assert found["idd_ua"] == max(found["idd_enabled_ua"], found["idd_bias_ua"], found["idd_clocked_ua"])


def test_supply_needs_the_clocked_steps(tmp_path):
    # a stand-in with no gain leaves the network without its steps, so the row has no figure
    found = run_bench("supply", tmp_path, _drawing(30.0, 7.0, 1.0, gm=1e-9))
    assert "idd_ua" not in found
    assert abs(found["clocked_step_v"] - 0.5) >= 0.05


@pytest.mark.parametrize("measured,expected,inside", [
    (1.40, 1.0, True), (1.42, 1.0, False), (0.71, 1.0, True), (0.70, 1.0, False),
    (1.0, 1.40, True), (1.0, 1.42, False),
])
def test_band_edges(measured, expected, inside):
    assert _within(measured, expected) is inside


def test_cm_error_against_hand():
    # the settle bench's figures at tt against the cmfb's static error, the
    # gate offset and the drop of cmbias, each taken three or four times
    path = os.path.join(ROOT, "tests", "cases", "settle_tt_13763a8.txt")
    with open(path) as handle:
        found = spice.values(handle.read())
    sizes, _ = hand.load()
    value, terms = hand.cm_error_mv(sizes, found["cm_gate_mv"], found["cm_cmbias_mv"])
    assert terms["ratio"] == 3.0
    assert value == pytest.approx(found["cm_error_mv"], rel=0.20)


def test_cm_error_hand_needs_its_sizes(tmp_path):
    sizes, _ = hand.load()
    del sizes["device"]["fold_cm_a"]
    with pytest.raises(hand.HandError, match="fold_cm_a"):
        hand.cm_error_mv(sizes, -4.0, 630.0)


def test_hand_values_need_their_sizes(tmp_path):
    broken = tmp_path / "sizes.toml"
    shutil.copy(ota.SIZES, broken)
    text = broken.read_text()
    broken.write_text(text.replace("[table_check.ncas_a]", "[table_check.other]"))
    with pytest.raises(hand.HandError, match="table_check.ncas_a"):
        hand.values(str(broken))
    with pytest.raises(hand.HandError):
        hand.values(str(tmp_path / "none.toml"))


# ---------------------------------------------------------------------------
# the netlist rendered from sizes.toml alone
# ---------------------------------------------------------------------------
def test_render_only(tmp_path):
    written = tmp_path / "ota.spice"
    assert ota.main(["--render", "--netlist", str(written)]) == 0
    with open(ota.NETLIST) as handle:
        assert written.read_text() == handle.read()
    assert ota.main(["--render", "--sizes", str(tmp_path / "none.toml"),
                     "--netlist", str(tmp_path / "other.spice")]) == 1
    assert not (tmp_path / "other.spice").exists()


# ---------------------------------------------------------------------------
# the enable-edge study
# ---------------------------------------------------------------------------
EDGE_NETS = {"m1": ("out", "in", "vss", "vss"), "m2": ("out", "gate", "vdd", "vdd")}


def _edge_levels(peak=0.1, when=50e-9):
    time = np.linspace(0, 100e-9, 1001)
    bump = peak * np.exp(-((time - when) / 2e-9) ** 2)
    return time, {"out": 0.9 + 0.0 * time, "in": 0.5 - bump, "gate": 1.8 + bump, "vdd": 1.8 + 0.0 * time}


def test_edges_against_hand_calculation():
    # gate rises 0.1 V above vdd at 50 ns; m2 then spans gate to out,
    # 1.9 - 0.9 = 1.0 V, while m1 spans out to vss, 0.9 V
    time, levels = _edge_levels()
    (span, device, at), (excess, net, when) = edges.worst(time, levels, EDGE_NETS, 1.8)
    assert device == "m2" and span == pytest.approx(1.0, abs=1e-9)
    assert net == "gate" and excess == pytest.approx(0.1, abs=1e-9)
    assert at == pytest.approx(50e-9) and when == pytest.approx(50e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_edges_pick_the_worst_in_either_order(order):
    time, levels = _edge_levels(peak=0.1)
    # a dip of in to -0.95 V at 20 ns makes m1 the worst device, 0.9 V to
    # -0.95 V, and in the furthest net past a rail
    levels["in"] = levels["in"] - 1.45 * np.exp(-((time - 20e-9) / 2e-9) ** 2)
    terminals = dict(EDGE_NETS) if order else dict(reversed(list(EDGE_NETS.items())))
    (span, device, at), (excess, net, _) = edges.worst(time, levels, terminals, 1.8)
    assert device == "m1" and span == pytest.approx(1.85, abs=1e-3)
    assert net == "in" and excess == pytest.approx(0.95, abs=1e-3)
    assert at == pytest.approx(20e-9)


def test_edges_leave_out_the_start():
    time, levels = _edge_levels(when=2e-9, peak=0.5)
    (span, _, _), _ = edges.worst(time, levels, EDGE_NETS, 1.8, after=10e-9)
    assert span == pytest.approx(0.9 + 0.5 * math.exp(-16), abs=1e-3)


def test_edges_missing_or_garbled_data_fail(tmp_path):
    with pytest.raises(edges.EdgeError):
        edges.read(str(tmp_path / "none.txt"), ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1\n1e-9 zero\n")
    with pytest.raises(edges.EdgeError):
        edges.read(str(garbled), ["a"])
    short = tmp_path / "short.txt"
    short.write_text("0 0.1 0 0.2\n1e-9 0.1 1e-9 0.2\n")
    with pytest.raises(edges.EdgeError, match="columns"):
        edges.read(str(short), ["a", "b", "c"])
    time, levels = _edge_levels()
    del levels["gate"]
    with pytest.raises(edges.EdgeError, match="gate"):
        edges.worst(time, levels, EDGE_NETS, 1.8)


# ---------------------------------------------------------------------------
# the ph1 kick study
# ---------------------------------------------------------------------------
def _kick_levels(first=-0.02, second=0.01):
    # a dip after the fall at 295 ns, a bump after the one at 495 ns, a larger
    # disturbance 15 ns after the one at 695 ns, outside the window
    time = np.linspace(0, 720e-9, 14401)
    def pulse(at, height):
        return height * np.exp(-((time - at) / 1e-9) ** 2)
    level = 0.6 + pulse(298e-9, first) + pulse(500e-9, second) + pulse(710e-9, 0.1)
    return time, {"ibias_clk": level, "vsum_clk": 0.5 + 0.0 * time}


def test_kick_against_hand_calculation():
    time, levels = _kick_levels()
    found = kick.kicks(time, levels)
    assert found["ibias_clk"][0] == pytest.approx(-0.02, abs=1e-5)
    assert found["ibias_clk"][1] == pytest.approx(298e-9, abs=0.1e-9)
    assert found["vsum_clk"][0] == pytest.approx(0.0, abs=1e-12)
    # every pulse has died away by the window's end, and the one at 710 ns
    # peaks five widths after it
    assert found["ibias_clk"][2] < 1e-8


def test_kick_keeps_what_is_left():
    # a 3 mV shift at 300 ns stays through the window of the fall at 295 ns
    time, levels = _kick_levels()
    levels["vsum_clk"] = levels["vsum_clk"] + 0.003 * (time > 300e-9)
    assert kick.kicks(time, levels)["vsum_clk"][2] == pytest.approx(0.003, abs=1e-9)


@pytest.mark.parametrize("first,second,expected", [(-0.02, 0.03, 0.03), (-0.03, 0.02, -0.03)])
def test_kick_takes_the_larger_in_either_order(first, second, expected):
    time, levels = _kick_levels(first, second)
    assert kick.kicks(time, levels)["ibias_clk"][0] == pytest.approx(expected, abs=1e-5)


def test_kick_needs_every_fall(tmp_path):
    time, levels = _kick_levels()
    keep = time < 700e-9
    with pytest.raises(kick.KickError, match="695"):
        kick.kicks(time[keep], {net: level[keep] for net, level in levels.items()})
    with pytest.raises(kick.KickError):
        kick.read(str(tmp_path / "none.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.6 0 0.5\n1e-9 six 1e-9 0.5\n")
    with pytest.raises(kick.KickError):
        kick.read(str(garbled))
    with pytest.raises(kick.KickError, match="no clocked network"):
        kick.network(str(tmp_path / "none.sp"))


# ---------------------------------------------------------------------------
# the bootstrapped switch's benches
# ---------------------------------------------------------------------------
def _resistive_switch(slope):
    """A stand-in switch of 200 Ohm plus slope x its level while CK is high."""
    return (".subckt bootswitch A Z CK VDD VSS\n"
            f"Bsw Z A i = (v(Z) - v(A)) / (200 + {slope} * v(A)) * (v(CK) > 0.9 ? 1 : 1e-9)\n"
            ".ends bootswitch\n")


@pytest.mark.parametrize("slope,level", [(300.0, 1.3), (-100.0, 0.1)])
def test_paths_take_the_worst_level(tmp_path, slope, level):
    found = run_bench("paths", tmp_path, _resistive_switch(slope))
    switch = (200 + slope * level) / 1e3
    assert found["switch_kohm"] == pytest.approx(switch, rel=1e-3)
    assert found["sample_path_kohm"] == pytest.approx(2 * switch, rel=1e-3)
    assert found["transfer_path_kohm"] == pytest.approx(3 * switch, rel=1e-3)


def test_paths_against_one_device(tmp_path):
    # the bench's switch at tt against its main device alone at a level of
    # 0.7 V, body at its source and VGS at 0.92 vdd, the boost ratio of the
    # 8 um MiM (about 140 fF) against about 12 fF on the gate
    bench = run_bench("paths", tmp_path / "bench",
                      netlist=f".lib {spice.library()} tt\n.include {os.path.join(ROOT, 'cells', 'bootswitch.spice')}\n")
    deck = (spice.header("one device", "tt", 27) + "Vs s 0 0.7\nVg g 0 {0.7 + 0.92 * 1.8}\nVd d 0 0.71\n"
            "X1 d g s s sky130_fd_pr__nfet_01v8 w=4 l=0.15\n"
            ".control\nop\nlet device_kohm = 0.01 / abs(i(Vd)) / 1k\nprint device_kohm\n.endc\n.end\n")
    device = spice.values(spice.run(deck, str(tmp_path), "device"))["device_kohm"]
    assert _within(bench["switch_kohm"], device)


# ---------------------------------------------------------------------------
# the stress reduction
# ---------------------------------------------------------------------------
STRESS_CELL = (".subckt bootswitch A Z CK VDD VSS\n"
               "XMone Z G A VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
               "XMtwo VDD G TOP TOP sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
               ".ends bootswitch\n")


def _stress_folder(folder, peaks, cell=STRESS_CELL):
    """One file a peak: G rises to the peak at 50 ns over A at 0.5 V and TOP at vdd."""
    folder.mkdir(exist_ok=True)
    (folder / "cells.spice").write_text(cell)
    time = np.linspace(0, 100e-9, 1001)
    for index, peak in enumerate(peaks):
        gate = peak * np.exp(-((time - 50e-9) / 2e-9) ** 2)
        columns = [time, 1.8 + 0 * time, 0 * time, 0.5 + 0 * time, 0.5 + 0 * time, gate, 1.8 + 0 * time]
        header = "time v(vdd) v(ck) v(a1) v(z1) v(x1.g) v(x1.top)"
        np.savetxt(folder / f"stress_{index}.txt", np.array(columns).T, header=header, comments="")
    return str(folder)


def test_stress_against_hand_calculation(tmp_path):
    # G reaches 2.6 V: XMone sees 2.6 V from G to VSS, XMtwo 0.8 V from G to TOP
    span, device, at, file = stress.worst(_stress_folder(tmp_path / "one", [2.6]), "bootswitch")
    assert (device, file) == ("Mone", "stress_0.txt")
    assert span == pytest.approx(2.6, abs=1e-6) and at == pytest.approx(50e-9)


@pytest.mark.parametrize("peaks,file", [([2.0, 2.3], "stress_1.txt"), ([2.3, 2.0], "stress_0.txt")])
def test_stress_takes_the_worst_file(tmp_path, peaks, file):
    span, _, _, found = stress.worst(_stress_folder(tmp_path / "two", peaks), "bootswitch")
    assert (span, found) == (pytest.approx(2.3, abs=1e-6), file)


def test_stress_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(stress.StressError, match="no stress"):
        stress.worst(_stress_folder(tmp_path / "none", []), "bootswitch")
    folder = _stress_folder(tmp_path / "garbled", [2.0])
    path = os.path.join(folder, "stress_0.txt")
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text.replace("v(x1.top)", "i(vdd)"))
    with pytest.raises(stress.StressError, match="unread column"):
        stress.worst(folder, "bootswitch")
    with open(path, "w") as handle:
        handle.write(text.replace(" v(x1.top)", ""))
    with pytest.raises(stress.StressError, match="columns"):
        stress.worst(folder, "bootswitch")
    # a device net with no column
    folder = _stress_folder(tmp_path / "short", [2.0], STRESS_CELL.replace("TOP TOP", "TOP WELL"))
    with pytest.raises(stress.StressError, match="WELL"):
        stress.worst(folder, "bootswitch")
    assert stress.main(["bootswitch", str(tmp_path / "nothing")]) == 1


# ---------------------------------------------------------------------------
# the powerdown bench
# ---------------------------------------------------------------------------
def test_powerdown_of_a_stand_in(tmp_path):
    # 1.8 V across 100 MOhm draws 18 nA, and every other port is open
    stand_in = (".subckt integrator1 vdd vss ibias vcm refp refn inp inn outp outn ph1 ph1d ph2 ph2d "
                "chop dac rst en_bias en_amp\nRleak vdd vss 100meg\nRout_p outp vss 1g\nRout_n outn vss 1g\n"
                "Rbias ibias vss 1g\n.ends integrator1\n")
    assert run_bench("powerdown", tmp_path, stand_in)["idd_na"] == pytest.approx(18.0, rel=1e-3)


def test_powerdown_against_its_parts(tmp_path):
    # a second simulation: the ota all off (supply bench) and every switch of
    # integrator1 off, one at a time, added up
    cells = os.path.join(ROOT, "cells")
    whole = run_bench("powerdown", tmp_path / "whole",
                      netlist=f".lib {spice.library()} tt\n.include {os.path.join(cells, 'integrator1.spice')}\n")
    with open(os.path.join(cells, "integrator1.spice")) as handle:
        text = handle.read()
    counts = {cell: len(re.findall(rf"^X\S+ .* {cell}$", text, re.M))
              for cell in ("bootswitch", "bootswitch_cm")}
    switches = 0.0
    for cell, count in counts.items():
        ports = "a z ck" if cell == "bootswitch" else "a z a ck"
        deck = (spice.header("one switch off", "tt", 27) + f".include {os.path.join(cells, 'integrator1.spice')}\n"
                f"Vdd vdd 0 1.8\nVa a 0 0.9\nVz z 0 0.9\nVck ck 0 0\nX1 {ports} vdd 0 {cell}\n"
                ".control\nop\nlet switch_na = -i(Vdd) * 1e9\nprint switch_na\n.endc\n.end\n")
        switches += count * spice.values(spice.run(deck, str(tmp_path), cell))["switch_na"]
    deck = (spice.header("ota off", "tt", 27) + f".include {ota.NETLIST}\n"
            "Vdd vdd 0 1.8\nVin inp 0 0.9\nXota vdd 0 ibias inp inp outp outn cmfb vsum cmbias 0 0 0 ota\n"
            "Rbias ibias 0 1g\nRp outp 0 1g\nRn outn 0 1g\nRc cmfb 0 1g\n"
            ".control\nop\nlet ota_na = -i(Vdd) * 1e9\nprint ota_na\n.endc\n.end\n")
    amplifier = spice.values(spice.run(deck, str(tmp_path), "ota"))["ota_na"]
    # sampling, reference, output reset, output chopper and cmfb switches; the
    # summing-node switches are plain nfets with their drains at vss while disabled
    assert sum(counts.values()) == 20
    assert _within(whole["idd_na"], switches + amplifier)
