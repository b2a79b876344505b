# ---------------------------------------------------------------------------
# test_sizing.py: tables, headroom, settling model and the ota netlist
# ---------------------------------------------------------------------------
import math
import os
import re

import pytest

from vibra_tiles.checks.capratio import mim_ff
from vibra_tiles.sizing import cmfb, lut, ota, spice
from vibra_tiles.sizing.devices import Device, SizingError

CASES = os.path.join(os.path.dirname(__file__), "cases")
NFET_SLICE = os.path.join(CASES, "lut_nfet_l0p5_slice.txt")
PFET_SLICE = os.path.join(CASES, "lut_pfet_l0p5_slice.txt")


# ---------------------------------------------------------------------------
# tables
# ---------------------------------------------------------------------------
def _direct(kind, vgs, vds, vsb, workdir):
    sign = 1 if kind == "nfet" else -1
    deck = (spice.header("one finger", "tt", 27)
            + f"Vg g 0 dc {sign * vgs} ac 1\nVd d 0 {sign * vds}\nVb b 0 {-sign * vsb}\n"
            + f"Xm dm g 0 b {spice.MODELS[kind]} w={lut.FINGER_W[kind]} l=0.5\n"
            + "Vm d dm 0\nH1 sense 0 Vm 1\n"
            + ".control\nop\nlet idd = abs(i(Vd))\n"
            + f"print idd @m.xm.m{spice.MODELS[kind]}[gm]\n"
            + "noise v(sense) Vg lin 2 1e8 1e9\nsetplot noise1\nlet thermal = onoise_spectrum[1]^2\n"
            + "print thermal\n.endc\n.end\n")
    found = spice.values(spice.run(deck, str(workdir), "direct"))
    return found["idd"], found[f"@m.xm.m{spice.MODELS[kind]}[gm]"], found["thermal"]


@pytest.mark.parametrize("kind,path,vgs,vds,vsb", [
    ("nfet", NFET_SLICE, 0.633, 0.37, 0.1),
    ("pfet", PFET_SLICE, 0.987, 0.43, 0.1),
])
def test_table_against_direct_op_off_grid(tmp_path, kind, path, vgs, vds, vsb):
    point = lut.Table(path).lookup(0.5, vgs, vds, vsb)
    current, gm, thermal = _direct(kind, vgs, vds, vsb, tmp_path)
    assert point["id"] == pytest.approx(current, rel=0.05)
    assert point["gm"] == pytest.approx(gm, rel=0.05)
    assert point["thermal"] == pytest.approx(thermal, rel=0.05)


def test_table_vgs_for_inverts_lookup():
    table = lut.Table(NFET_SLICE)
    vgs = table.vgs_for(0.5, 1e-6, 0.25)
    assert table.lookup(0.5, vgs, 0.25)["id"] == pytest.approx(1e-6, rel=0.02)


def test_table_refuses_points_outside():
    table = lut.Table(NFET_SLICE)
    with pytest.raises(lut.TableError, match="outside"):
        table.lookup(0.5, 1.5, 0.3)
    with pytest.raises(lut.TableError, match="not a table length"):
        table.lookup(1.0, 0.6, 0.3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(lut.TableError, match="no table"):
        lut.Table(str(tmp_path / "nfet_w2_tt_27.npz"))


def test_garbled_table_fails(tmp_path):
    lines = open(NFET_SLICE).read().splitlines()
    lines[20] = "0.1 0.2 three"
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(lut.TableError, match="not a number row"):
        lut.Table(str(garbled))
    short = tmp_path / "short.txt"
    short.write_text("\n".join(open(NFET_SLICE).read().splitlines()[:-5]) + "\n")
    with pytest.raises(lut.TableError, match="rows, expected"):
        lut.Table(str(short))
    binary = tmp_path / "binary.npz"
    binary.write_bytes(b"not an archive")
    with pytest.raises(lut.TableError, match="not a table"):
        lut.Table(str(binary))


# ---------------------------------------------------------------------------
# targets
# ---------------------------------------------------------------------------
def test_missing_targets_fail(tmp_path):
    with pytest.raises(SizingError, match="no targets file"):
        ota.load_targets(str(tmp_path / "targets.toml"))


def test_garbled_targets_fail(tmp_path):
    text = open(ota.TARGETS).read()
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(text.replace("tau_ns        = 4.5", "tau_ns        = 4.5 ns"))
    with pytest.raises(SizingError, match="not TOML"):
        ota.load_targets(str(garbled))
    missing = tmp_path / "missing.toml"
    missing.write_text(text.replace("tau_ns        = 4.5", ""))
    with pytest.raises(SizingError, match="tau_ns is missing"):
        ota.load_targets(str(missing))
    negative = tmp_path / "negative.toml"
    negative.write_text(text.replace("coupling      = 0.94", "coupling      = 1.2"))
    with pytest.raises(SizingError, match="coupling"):
        ota.load_targets(str(negative))
    fraction = tmp_path / "fraction.toml"
    fraction.write_text(text.replace("boost_ratio   = 6", "boost_ratio   = 5.5"))
    with pytest.raises(SizingError, match="boost_ratio"):
        ota.load_targets(str(fraction))


# ---------------------------------------------------------------------------
# headroom
# ---------------------------------------------------------------------------
def _devices():
    return {name: Device("pfet" if name.startswith(("tail", "input", "load", "pcas", "pbias_diode",
                                                    "ncas_source", "vsum_source", "cm_source", "cm_input"))
                         else "nfet",
                         2.0, 0.5, 1, name) for name in ota.SATURATED}


def _point(devices, margins):
    point = {}
    for name, device in devices.items():
        probe = ota._probe(name, device).lower()
        margin = margins.get(name, 0.3)
        point[f"{probe}[vds]"] = 0.1 + margin
        point[f"{probe}[vdsat]"] = -0.1 if device.kind == "pfet" else 0.1
    return point


def test_headroom_just_past_margin_fails():
    devices = _devices()
    inside = {"c": {"nominal": {}, "low_plus": _point(devices, {"tail": 0.051})}}
    least, short = ota.headroom(inside, devices, 0.05)
    assert least[1] == "tail" and least[0] == pytest.approx(0.051)
    assert short == []
    past = {"c": {"nominal": {}, "low_plus": _point(devices, {"tail": 0.049})}}
    least, short = ota.headroom(past, devices, 0.05)
    assert [(row[1], row[2], row[3]) for row in short] == [("tail", "c", "low_plus")]


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_headroom_picks_the_worst_corner_in_either_order(order):
    devices = _devices()
    margins = {"first": {"fold_a": 0.08}, "second": {"pcas_b": 0.07}}
    points = {corner: {"nominal": {}, "high_minus": _point(devices, margins[corner])} for corner in order}
    least, _ = ota.headroom(points, devices, 0.05)
    assert least[1:3] == ("pcas_b", "second")
    assert least[0] == pytest.approx(0.07)


def test_headroom_without_points_fails():
    with pytest.raises(SizingError):
        ota.headroom({}, _devices(), 0.05)


def test_headroom_with_a_device_missing_fails():
    devices = _devices()
    point = _point(devices, {})
    del point[f"{ota._probe('tail', devices['tail']).lower()}[vds]"]
    with pytest.raises(SizingError, match="no vds of tail"):
        ota.headroom({"c": {"low_zero": point}}, devices, 0.05)


# ---------------------------------------------------------------------------
# enable states
# ---------------------------------------------------------------------------
NETS = {"m1": ("out", "in", "vss", "vss"), "m2": ("out", "gate", "vdd", "vdd")}


def _states(level, corner="c", state="bias_only"):
    levels = {"out": 0.9, "in": 0.5, "gate": 1.0, "vdd": 1.8, "vss": 0.0}
    levels.update(level)
    return {corner: {state: {"idd": 1e-6, "levels": levels}}}


@pytest.mark.parametrize("level,fails", [(1.8 + 0.0099, False), (1.8 + 0.0101, True),
                                         (-0.0099, False), (-0.0101, True)])
def test_rails_just_past_the_margin(level, fails):
    outside, _, failures = ota.rails(_states({"in": level}), NETS, {"c": 1.8}, 0.01, 1.98)
    assert outside[1:] == ("in", "c", "bias_only")
    assert bool(failures) is fails


@pytest.mark.parametrize("stress,fails", [(1.8051, False), (1.8049, True)])
def test_rails_stress_just_past_the_limit(stress, fails):
    # m2 spans its gate at 1.8 V and its drain at -5 mV
    _, across, failures = ota.rails(_states({"gate": 1.8, "out": -0.005}), NETS, {"c": 1.8}, 0.01, stress)
    assert across[1] == "m2" and across[0] == pytest.approx(1.805)
    assert [row[1] for row in failures] == (["m2"] if fails else [])


@pytest.mark.parametrize("order", [0, 1])
def test_rails_picks_the_worst_in_either_order(order):
    states = {**_states({"in": 1.805}, corner="first"), **_states({"in": -0.008}, corner="second")}
    if order:
        states = dict(reversed(list(states.items())))
    outside, _, _ = ota.rails(states, NETS, {"first": 1.8, "second": 1.8}, 0.01, 1.98)
    assert outside[2] == "second" and outside[0] == pytest.approx(0.008)


def test_rails_missing_level_fails():
    states = _states({})
    del states["c"]["bias_only"]["levels"]["gate"]
    with pytest.raises(SizingError, match="gate"):
        ota.rails(states, NETS, {"c": 1.8}, 0.01, 1.98)
    with pytest.raises(SizingError):
        ota.rails({}, NETS, {}, 0.01, 1.98)


def test_states_missing_or_garbled_output_fails():
    nets = ["in", "out", "vss"]
    good = "".join(f"state {state}\nidd = 1e-6\nv(xota.in) = 0.5\nv(xota.out) = 0.9\n" for state in ota.STATES)
    assert set(ota._parse_states(good, nets)) == set(ota.STATES)
    with pytest.raises(SizingError, match="all_off"):
        ota._parse_states(good.split("state all_off")[0], nets)
    with pytest.raises(SizingError, match="no level of out"):
        ota._parse_states(good.replace("v(xota.out) = 0.9", "v(xota.out) = garbled"), nets)


def test_netlist_nets_of_the_ota(tmp_path):
    terminals = ota.netlist_nets(ota.NETLIST)
    assert terminals["tail_f0"] == ("tail", "vbt", "vdd", "vdd")
    assert terminals["couple_a"] == ("inp", "gate_a")
    broken = tmp_path / "ota.spice"
    broken.write_text(".subckt ota vdd vss\nXm1 a b\n.ends ota\n")
    with pytest.raises(SizingError, match="unread device line"):
        ota.netlist_nets(str(broken))
    with pytest.raises(SizingError, match="no netlist"):
        ota.netlist_nets(str(tmp_path / "none.spice"))


# ---------------------------------------------------------------------------
# the refresh of the folding gates
# ---------------------------------------------------------------------------
def _refresh_point(gds, cgg=2e-15, gm=40e-6):
    devices = {"refresh_a": Device("nfet", 1.0, 0.15, 2, "refresh"),
               "cm_diode": Device("nfet", 2.0, 0.5, 2, "cmbias diode"),
               "fold_a": Device("nfet", 2.0, 0.5, 10, "fold"),
               "couple_a": Device("mim", 10.0, 10.0, 1, "couple"),
               "hold_cmbias": Device("mim", 30.0, 30.0, 1, "cmbias hold")}
    point = {f"{ota._probe('refresh_a', devices['refresh_a']).lower()}[gds]": gds,
             f"{ota._probe('cm_diode', devices['cm_diode']).lower()}[gm]": gm,
             f"{ota._probe('fold_a', devices['fold_a']).lower()}[cgg]": cgg}
    return point, devices


def test_refresh_against_hand_calculation():
    # two switch fingers of 10 uS make 50 kOhm; each gate is ten fingers of
    # 2 fF and the 10 x 10 um unit, and shares its charge with the 30 x 30 um
    # hold of cmbias, which the other gate also loads; the hold recovers
    # through two diode fingers of 40 uS
    point, devices = _refresh_point(10e-6)
    resistance, tau, level = ota.refresh_tau(point, devices)
    assert resistance == pytest.approx(50e3)
    gate = 20e-15 + mim_ff(10.0, 10.0) * 1e-15
    hold = mim_ff(30.0, 30.0) * 1e-15
    assert 180e-15 < gate < 260e-15 and 1.5e-12 < hold < 2.2e-12
    assert tau == pytest.approx(50e3 * gate * (hold + gate) / (hold + 2 * gate))
    assert level == pytest.approx(2 * gate / 80e-6)


@pytest.mark.parametrize("tau,slow", [(89.9e-9, []), (90.1e-9, ["c"])])
def test_refresh_just_past_the_aim(tau, slow):
    (corner, (_, worst, _)), past = ota.worst_refresh({"c": (10e3, tau, 100e-9)}, 90e-9)
    assert corner == "c" and worst == tau
    assert past == slow


@pytest.mark.parametrize("order", [0, 1])
def test_refresh_picks_the_slowest_corner_in_either_order(order):
    found = [("first", (30e3, 40e-9, 90e-9)), ("second", (20e3, 50e-9, 80e-9))]
    if order:
        found.reverse()
    (corner, (_, worst, _)), _ = ota.worst_refresh(dict(found), 90e-9)
    assert corner == "second" and worst == 50e-9


def test_refresh_missing_or_off_fails():
    point, devices = _refresh_point(0.0)
    with pytest.raises(SizingError, match="does not conduct"):
        ota.refresh_tau(point, devices)
    point, devices = _refresh_point(10e-6, gm=0.0)
    with pytest.raises(SizingError, match="does not conduct"):
        ota.refresh_tau(point, devices)
    point, devices = _refresh_point(10e-6)
    del point[f"{ota._probe('fold_a', devices['fold_a']).lower()}[cgg]"]
    with pytest.raises(SizingError, match="no cgg of fold_a"):
        ota.refresh_tau(point, devices)
    with pytest.raises(SizingError):
        ota.worst_refresh({}, 90e-9)


# ---------------------------------------------------------------------------
# the step check
# ---------------------------------------------------------------------------
def _step_output(rising, falling, step=0.5):
    return (f"rising_error_pct = {rising}\nrising_step_v = {step}\n"
            f"falling_error_pct = {falling}\nfalling_step_v = {-step}\n")


@pytest.mark.parametrize("error,missed", [(0.0999, []), (0.1001, ["c"])])
def test_step_just_past_the_limit(error, missed):
    steps = {"c": ota.parse_step(_step_output(error, 0.05), 0.5)}
    (corner, worst), past = ota.worst_step(steps, 0.1)
    assert corner == "c" and worst["error_pct"] == pytest.approx(error)
    assert past == missed


@pytest.mark.parametrize("order", [0, 1])
def test_step_picks_the_worst_corner_in_either_order(order):
    runs = [("first", ota.parse_step(_step_output(0.03, 0.07), 0.5)),
            ("second", ota.parse_step(_step_output(0.08, 0.02), 0.5))]
    if order:
        runs.reverse()
    (corner, worst), past = ota.worst_step(dict(runs), 0.1)
    assert corner == "second" and worst["error_pct"] == pytest.approx(0.08)
    assert past == []


def test_step_missing_or_garbled_run_fails():
    with pytest.raises(SizingError, match="falling"):
        ota.parse_step("rising_error_pct = 0.05\nrising_step_v = 0.5\n", 0.5)
    with pytest.raises(SizingError, match="rising"):
        ota.parse_step(_step_output("garbled", 0.05), 0.5)
    with pytest.raises(SizingError, match="not"):
        ota.parse_step(_step_output(0.05, 0.05, step=0.25), 0.5)
    with pytest.raises(SizingError):
        ota.worst_step({}, 0.1)


def test_step_of_a_single_pole_stand_in(tmp_path):
    # an ideal transconductor of 200 uS with switches of 1 Ohm: the output
    # jumps by the charge shared at the ph2 edge, then settles with
    # tau = c_out / (beta gm); the largest error after 40 ns is at 40 ns
    targets = ota.load_targets()
    targets["caps"] = dict(targets["caps"], path_kohm=0.002)
    gm = 200e-6
    stand_in = tmp_path / "ota.spice"
    stand_in.write_text(
        ".subckt ota vdd vss ibias inp inn outp outn cmfb vsum cmbias ph1 en_bias en_amp\n"
        "Vsum vsum 0 0.5\nVcmbias cmbias 0 0.75\nVmid mid 0 0.9\nRbias ibias 0 300k\n"
        f"Bp mid outp i = {gm}*(v(inp)-v(inn))/2 - 1e-4*(v(cmfb)-v(cmbias))\n"
        f"Bn mid outn i = -{gm}*(v(inp)-v(inn))/2 - 1e-4*(v(cmfb)-v(cmbias))\n"
        "Rp outp mid 1e12\nRn outn mid 1e12\n.ends ota\n")
    corner = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}
    deck = ota._step_deck(str(stand_in), corner, targets, 98.29, 0.75).replace(
        spice.header("ota step, tt", "tt", 27), "ota step of a stand-in\n.options num_threads=1\n")
    found = ota.parse_step(spice.run(deck, str(tmp_path), "step"), 0.5)

    caps = targets["caps"]
    cs, ci, cp = caps["cs_pf"] * 1e-12, caps["ci_pf"] * 1e-12, caps["cp_pf"] * 1e-12
    cl = caps["load_pf"] * 1e-12 + 98.29e-15
    beta = ci / (ci + cs + cp)
    tau = (cl + ci * (cs + cp) / (ci + cs + cp)) / (beta * gm)
    # charge at the summing node with the output held only by ci and cl
    jump = cs / (cs + cp + ci * cl / (ci + cl)) * ci / (ci + cl)
    kick = (jump + cs / ci) / (cs / ci)
    expected = 100 * kick * math.exp(-40e-9 / tau)
    assert found["rising"] == pytest.approx(expected, rel=0.05)
    assert found["falling"] == pytest.approx(expected, rel=0.05)


# ---------------------------------------------------------------------------
# slewing model
# ---------------------------------------------------------------------------
def test_settle_against_hand_calculation():
    # beta 1/2, c_out 1 pF, kick 0.1875 V at the summing node and 0.125 V at
    # the output, linear range 0.2 V, slew (0.125 + 0.25 - 0.2) V at 82 uA/pF,
    # tau 10 ns, 0.2 V x exp(-(40 - 2.134) / 10) left of 0.25 V
    p = {"cs": 0.5e-12, "ci": 1e-12, "cp": 0.5e-12, "cl": 0.5e-12, "step": 0.5, "time": 40e-9,
         "gm_eff": 200e-6, "gm_input": 100e-6, "tail": 20e-6, "cascode": 2e-6,
         "boost_ratio": 4, "bleed": 0.0, "path": 0.0}
    result = ota.settle(p)
    assert result["kick_out"] == pytest.approx(0.125)
    assert result["t_slew"] == pytest.approx(0.175 / 82e-6 * 1e-12)
    assert result["tau"] == pytest.approx(10e-9)
    assert result["error_pct"] == pytest.approx(100 * 0.2 * math.exp(-(40e-9 - 2.1341e-9) / 10e-9) / 0.25,
                                                rel=1e-3)
    assert result["error_pct"] == pytest.approx(1.814, rel=1e-3)


def test_settle_boost_and_current_shorten_the_slew():
    p = {"cs": 0.5e-12, "ci": 1e-12, "cp": 0.5e-12, "cl": 0.5e-12, "step": 0.5, "time": 40e-9,
         "gm_eff": 200e-6, "gm_input": 100e-6, "tail": 20e-6, "cascode": 2e-6,
         "boost_ratio": 4, "bleed": 0.0, "path": 0.0}
    weak = ota.settle(dict(p, boost_ratio=1))
    assert weak["t_slew"] > ota.settle(p)["t_slew"]
    assert weak["error_pct"] > ota.settle(p)["error_pct"]


# ---------------------------------------------------------------------------
# cmfb capacitors
# ---------------------------------------------------------------------------
def test_cmfb_capacitors():
    result = cmfb.size(40.0)
    assert result["sense_ff"] >= 1.5 * 40.0 / 2
    assert 0 < result["decay_per_period"] < 1
    assert result["decay_per_period"] ** result["periods_to_1mv"] <= 1 / 50
    with pytest.raises(SizingError):
        cmfb.size(0.0)
    with pytest.raises(SizingError):
        cmfb.decays(0.0, 40.0, 50.0)


def _cmfb_alone(sense, reference, gate, held):
    """A transient of the switched-capacitor cmfb alone, ideal switches, started off its fixed point.

    held names the node that the deck drives: "out" holds the outputs 20 mV
    above vcm and lets cmfb move; "cmfb" holds cmfb and lets the outputs,
    each on its sense capacitor alone, move.
    """
    lines = ["* cmfb alone", ".options num_threads=1 reltol=1e-6",
             "Vph1 ph1 0 pulse(0 1.8 10n 0.2n 0.2n 89.6n 200n)",
             "Vph2 ph2 0 pulse(0 1.8 110n 0.2n 0.2n 89.6n 200n)",
             "Vcm vcm 0 0.9", "Vbias cmbias 0 0.6",
             ".model switch sw vt=0.9 vh=0.05 ron=100 roff=1e12"]
    if held == "out":
        lines += ["Voutp outp 0 0.92", "Voutn outn 0 0.92", f"Cg cmfb 0 {gate}f", ".ic v(cmfb)=0.67"]
        probe, final = "cmfb", 0.62
    else:
        lines += ["Vcmfb cmfb 0 0.62", ".ic v(outp)=0.97 v(outn)=0.97"]
        probe, final = "outp", 0.92
    for side in ("p", "n"):
        lines += [f"Csense_{side} out{side} cmfb {sense}f", f"Cref_{side} high_{side} low_{side} {reference}f",
                  f"S1{side} high_{side} vcm ph1 0 switch", f"S2{side} low_{side} cmbias ph1 0 switch",
                  f"S3{side} high_{side} out{side} ph2 0 switch", f"S4{side} low_{side} cmfb ph2 0 switch"]
    lines += [".control", "tran 0.2n 1.2u uic"]
    for period in (1, 5):
        lines += [f"meas tran e{period} find v({probe}) at={period * 200 - 1}n",
                  f"let error{period} = e{period} - {final}", f"print error{period}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("held", ["out", "cmfb"])
def test_cmfb_recursion_against_a_transient_of_the_cmfb_alone(tmp_path, held):
    # a second simulation of the recursion on the sized capacitors: the error
    # left after each period, over periods 1 to 5, within 10 % of cmfb.decays
    # (the first period's error holds the uncharged reference capacitors)
    import tomllib

    with open(ota.SIZES, "rb") as handle:
        sized = tomllib.load(handle)["cmfb"]
    sense, reference, gate = sized["sense_ff"], sized["reference_ff"], sized["gate_ff"]
    moving, holding = cmfb.decays(sense, reference, gate)
    found = spice.values(spice.run(_cmfb_alone(sense, reference, gate, held), str(tmp_path), held))
    decay = (found["error5"] / found["error1"]) ** 0.25
    assert decay == pytest.approx(moving if held == "out" else holding, rel=0.10)
    # the two recursions differ by more than the tolerance on these capacitors
    assert abs(moving - holding) > 0.1 * holding


# ---------------------------------------------------------------------------
# the rendered ota
# ---------------------------------------------------------------------------
def test_ota_netlist_is_rendered_from_sizes():
    rendered = ota.netlist(ota.devices_from_sizes())
    assert rendered == open(ota.NETLIST).read()


def test_ota_netlist_devices():
    text = open(ota.NETLIST).read()
    assert "m=" not in text
    models = set(re.findall(r"sky130_fd_pr__\w+", text))
    assert models == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1"}
    header = re.search(r"^\.subckt ota (.*)$", text, re.M).group(1).split()
    assert header == list(ota.PORTS)
    devices = ota.devices_from_sizes()
    for name, device in devices.items():
        if device.kind != "mim":
            assert len(re.findall(rf"^X{name}_f\d+ ", text, re.M)) == device.fingers


def test_garbled_sizes_fail(tmp_path):
    broken = tmp_path / "sizes.toml"
    broken.write_text("[device.tail]\nkind = \"pfet\"\nw = 4\n")
    with pytest.raises(SizingError, match="lacks"):
        ota.devices_from_sizes(str(broken))
    with pytest.raises(SizingError, match="no sizes file"):
        ota.devices_from_sizes(str(tmp_path / "none.toml"))


def test_gain_formula_against_a_second_simulation(tmp_path):
    # the differential input that moves the output by 0.2 V, at tt
    targets = ota.load_targets()
    devices = ota.devices_from_sizes()
    corner = [c for c in spice.corners() if c["name"] == "tt"][0]
    points = [("nominal", 0.0, 0.0), ("minus", 0.0, -0.1), ("plus", 0.0, 0.1)]
    deck, names = ota._op_deck(ota.NETLIST, corner, targets, devices, points,
                               ".options reltol=1e-7 vntol=1e-10")
    found = ota._parse_points(spice.run(deck, str(tmp_path), "gain"), names)
    swing = {name: found[name]["v(inp)"] - found[name]["v(inn)"] for name in ("minus", "plus")}
    simulated = 20 * math.log10(0.2 / abs(swing["plus"] - swing["minus"]))
    assert ota.gain_db(found["nominal"], devices) == pytest.approx(simulated, abs=1.5)


def test_noise_figure_against_a_noise_run(tmp_path):
    # ph1 high holds the folding gates at vbn, the only state with a defined
    # operating point, so the refresh-on figure with flicker is compared
    import tomllib

    with open(ota.SIZES, "rb") as handle:
        predicted = tomllib.load(handle)["predicted"]["noise_refresh_on_total_nv"]
    deck = (spice.header("ota input noise, refresh on", "tt", 27)
            + f".include {ota.NETLIST}\n"
            + "Vdd vdd 0 1.8\nIref vdd ibias 2u\nVen_bias en_bias 0 1.8\nVen_amp en_amp 0 1.8\n"
            + "Vph1 ph1 0 1.8\n"
            + "Bvd vdx 0 v=-(v(outp)-v(outn))\nRvd vdx vd 1e9\nCvd vd 0 1\n"
            + "Vac inp inx dc 0 ac 1\nBinp inx 0 v=v(vsum)+v(vd)/2\nBinn inn 0 v=v(vsum)-v(vd)/2\n"
            + "Bcm cmfb 0 v=v(cmbias)+2*((v(outp)+v(outn))/2-0.9)\n"
            + "Xota vdd 0 ibias inp inn outp outn cmfb vsum cmbias ph1 en_bias en_amp ota\n"
            + ".control\nnoise v(outp,outn) Vac lin 1 1e5 1e5\nsetplot noise1\n"
            + "let vin_nv = inoise_spectrum * 1e9\nprint vin_nv\n.endc\n.end\n")
    simulated = spice.values(spice.run(deck, str(tmp_path), "noise"))["vin_nv"]
    assert predicted == pytest.approx(simulated, rel=0.35)
