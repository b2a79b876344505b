# ---------------------------------------------------------------------------
# ota.py: sizing of the pseudo class-AB folded-cascode ota
# ---------------------------------------------------------------------------
import argparse
import math
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

from vibra_tiles.checks.capratio import mim_ff
from vibra_tiles.netlist import render
from vibra_tiles.sizing import bias, cmfb, lut, spice
from vibra_tiles.sizing.devices import Device, SizingError

DESIGN = os.path.join(spice.ROOT, "design", "integrator1")
TARGETS = os.path.join(DESIGN, "targets.toml")
SIZES = os.path.join(DESIGN, "sizes.toml")
NETLIST = os.path.join(spice.ROOT, "cells", "ota.spice")
WORK = os.path.join(spice.ROOT, "build", "sizing")

PORTS = ("vdd", "vss", "ibias", "inp", "inn", "outp", "outn", "cmfb", "vsum", "cmbias",
         "ph1", "en_bias", "en_amp")
SIDES = ({"name": "a", "input": "inp", "fold": "fold_a", "gate": "gate_a", "output": "outn",
          "load": "load_a", "boost": "boost_a"},
         {"name": "b", "input": "inn", "fold": "fold_b", "gate": "gate_b", "output": "outp",
          "load": "load_b", "boost": "boost_b"})
SIDED = ("input", "fold", "couple", "refresh", "refresh_dummy", "fold_cm", "clamp_fold", "ncas", "load", "pcas",
         "sense", "sense_mirror", "boost_diode", "boost", "bleed")
# devices that must stay saturated at every corner and condition
SATURATED = ("tail", "input_a", "input_b", "fold_a", "fold_b", "fold_cm_a", "fold_cm_b", "ncas_a",
             "ncas_b", "load_a", "load_b", "pcas_a", "pcas_b", "ref", "ref_cascode", "pbias_sink",
             "pbias_diode", "ncas_source", "ncas_diode", "pcas_sink", "pcas_diode", "vsum_source",
             "vsum_diode", "vsum_follower", "vsum_sink", "cm_source", "cm_input", "cm_cascode", "cm_diode")
# devices whose table point is checked against a direct operating point
CHECKED = ("input_a", "fold_a", "tail", "load_a", "ncas_a", "pcas_a")
# nmos alone, because the refresh level lies below |Vtp|. Each finger injects
# charge onto the folding gate when ph1 falls, which lowers the folding current
# through ph2 (four fingers left 0.072 % at ff_hot_low where one left 0.050 %),
# so two fingers are kept, under the reference diode's 1/gm at every corner
# but fs_cold_low. A finger of the same size with source and drain on the
# gate, on while ph1 is low, takes back the half of that charge.
REFRESH_W, REFRESH_L, REFRESH_FINGERS = 1.0, 0.15, 2
BLEED_W, BLEED_L = 1.0, 1.0
NOISE_HZ = 1e5

SECTIONS = {
    "supply": ("current_ua", "ibias_ua", "unit_ua"),
    "settling": ("tau_ns", "step_v", "time_ns", "error_pct", "refresh_ns"),
    "noise": ("white_nv",),
    "gain": ("least_db",),
    "caps": ("cs_pf", "ci_pf", "cp_pf", "load_pf", "path_kohm"),
    "levels": ("vcm", "dv_v", "out_diff_v", "headroom_v", "rail_margin_v", "stress_v"),
    "choices": ("input_gmid", "coupling", "cascode_ua", "cmfb_fingers", "boost_ratio", "l_input",
                "l_fold", "l_ncas", "l_pcas", "l_pmos", "l_boost"),
}


# ---------------------------------------------------------------------------
# targets
# ---------------------------------------------------------------------------
def load_targets(path=TARGETS):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError as error:
        raise SizingError(f"no targets file at {path}") from error
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not TOML ({error})") from error
    for section, keys in SECTIONS.items():
        if section not in data:
            raise SizingError(f"{path}: no [{section}] section")
        for key in keys:
            value = data[section].get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SizingError(f"{path}: [{section}] {key} is missing or not a number")
            if value <= 0:
                raise SizingError(f"{path}: [{section}] {key} = {value} must be positive")
    if not 0 < data["choices"]["coupling"] < 1:
        raise SizingError(f"{path}: coupling must lie between 0 and 1")
    for key in ("boost_ratio", "cmfb_fingers"):
        if data["choices"][key] != int(data["choices"][key]):
            raise SizingError(f"{path}: {key} must be a whole number of fingers")
    return data


# ---------------------------------------------------------------------------
# slewing and settling of one half
# ---------------------------------------------------------------------------
def settle(p):
    """Kick, slew and linear settling of a step in the charge-transfer phase; SI units.

    p holds cs, ci, cp (with the ota's own input), cl, step (differential),
    time, gm_eff, gm_input, tail, cascode, boost_ratio, bleed and path (ohm).
    The boost is taken as off once the input pair is back in its linear range.
    """
    total = p["cs"] + p["cp"]
    beta = p["ci"] / (p["ci"] + total)
    c_out = p["cl"] + p["ci"] * total / (p["ci"] + total)
    half = p["step"] / 2
    plate = half * p["ci"] / p["cs"]
    kick_sum = plate * p["cs"] / (total + p["ci"] * p["cl"] / (p["ci"] + p["cl"]))
    kick_out = kick_sum * p["ci"] / (p["ci"] + p["cl"])
    linear = p["tail"] / (2 * p["gm_input"]) / beta
    rising = p["cascode"] + p["boost_ratio"] * max(p["tail"] - p["bleed"], 0.0)
    slew_rate = rising / c_out
    t_slew = max(kick_out + half - linear, 0.0) / slew_rate
    tau = c_out / (beta * p["gm_eff"]) + p["path"] * p["cs"]
    remaining = min(linear, kick_out + half) * math.exp(-max(p["time"] - t_slew, 0.0) / tau)
    return {"beta": beta, "c_out": c_out, "kick_out": kick_out, "linear": linear,
            "slew_rate": slew_rate, "t_slew": t_slew, "tau": tau,
            "error_pct": 100 * remaining / half}


# ---------------------------------------------------------------------------
# sizing from the tables
# ---------------------------------------------------------------------------
def size(targets, tables, fold_fingers=None):
    supply, choices, caps = targets["supply"], targets["choices"], targets["caps"]
    unit = supply["unit_ua"] * 1e-6
    finger_w = {kind: table.w for kind, table in tables.items()}
    devices, bias_ua = bias.size(targets, finger_w)
    nfet, pfet = tables["nfet"], tables["pfet"]

    # folding sources carry the budget left by the bias; the cmfb drives a
    # fixed share of them and the input drives the rest through the coupling
    # capacitors. Every folding finger sits at cmbias, one tail finger's
    # current, so the tail and load fingers balance them finger for finger.
    if fold_fingers is None:
        fold_fingers = int((supply["current_ua"] - bias_ua) / 2 / supply["unit_ua"])
    cascode = int(round(choices["cascode_ua"] / supply["unit_ua"]))
    common = int(choices["cmfb_fingers"])
    driven = fold_fingers - common
    tail = 2 * (fold_fingers - cascode)
    if driven < 1 or tail < 2:
        raise SizingError(f"{supply['current_ua']} uA leaves {fold_fingers} folding fingers, "
                          f"too few for {common} cmfb fingers and {cascode} load fingers")
    fold_vds = 0.25
    vbn = nfet.vgs_for(choices["l_fold"], unit, fold_vds)
    fold = nfet.lookup(choices["l_fold"], vbn, fold_vds)

    # input fingers at the aimed gm/ID
    input_current = None
    for step in range(1, 400):
        current = 0.05e-6 * step
        vsg = pfet.vgs_for(choices["l_input"], current, 0.6)
        point = pfet.lookup(choices["l_input"], vsg, 0.6)
        if point["gm"] / point["id"] < choices["input_gmid"]:
            break
        input_current = current
    if input_current is None:
        raise SizingError(f"no input density reaches gm/ID {choices['input_gmid']}")
    input_fingers = math.ceil(tail * unit / 2 / input_current)
    per_input = tail * unit / 2 / input_fingers
    vsg_input = pfet.vgs_for(choices["l_input"], per_input, 0.6)
    pair = pfet.lookup(choices["l_input"], vsg_input, 0.6)

    # coupling capacitor against the driven folding gates
    gate_ff = driven * fold["cgg"] * 1e15
    couple_ff = choices["coupling"] / (1 - choices["coupling"]) * gate_ff
    side = cmfb.mim_side(couple_ff)
    coupling = mim_ff(side, side) / (mim_ff(side, side) + gate_ff)

    # loads on the tail's gate, and the cmfb on its share of the folding sources
    vsg_load = pfet.vgs_for(choices["l_pmos"], unit, 0.3)
    load = pfet.lookup(choices["l_pmos"], vsg_load, 0.3)
    cm = cmfb.size(2 * common * fold["cgg"] * 1e15)

    sided = {
        "input": Device("pfet", pfet.w, choices["l_input"], input_fingers, "input pair, body at tail"),
        "fold": Device("nfet", nfet.w, choices["l_fold"], driven, "folding source, driven"),
        "couple": Device("mim", side, side, 1, "input to folding gate"),
        "refresh": Device("nfet", REFRESH_W, REFRESH_L, REFRESH_FINGERS, "folding gate to cmbias in ph1"),
        "refresh_dummy": Device("nfet", REFRESH_W, REFRESH_L, REFRESH_FINGERS // 2,
                                "refresh charge return, on while ph1 is low"),
        "fold_cm": Device("nfet", nfet.w, choices["l_fold"], common, "folding source, cmfb gate"),
        "clamp_fold": Device("nfet", bias.CLAMP_W, bias.CLAMP_L, 1, "folding node to vss while en_amp is low"),
        "ncas": Device("nfet", nfet.w, choices["l_ncas"], 1, "nmos cascode"),
        "load": Device("pfet", pfet.w, choices["l_pmos"], cascode, "pmos load, tail gate"),
        "pcas": Device("pfet", pfet.w, choices["l_pcas"], cascode, "pmos cascode"),
        "sense": Device("nfet", nfet.w, choices["l_fold"], 1, "slew sense diode"),
        "sense_mirror": Device("nfet", nfet.w, choices["l_fold"], 1, "slew sense mirror"),
        "boost_diode": Device("pfet", pfet.w, choices["l_boost"], 1, "boost mirror diode"),
        "boost": Device("pfet", pfet.w, choices["l_boost"], int(choices["boost_ratio"]), "boost output"),
        "bleed": Device("pfet", BLEED_W, BLEED_L, 1, "boost gate bleed"),
    }
    devices["tail"] = Device("pfet", pfet.w, choices["l_pmos"], tail, "tail")

    gm_eff = driven * fold["gm"] * coupling + input_fingers * pair["gm"]
    cin = input_fingers * pair["cgg"] + mim_ff(side, side) * 1e-15 * gate_ff / (mim_ff(side, side) + gate_ff)
    bleed_current = unit * (BLEED_W / BLEED_L) / (pfet.w / choices["l_pmos"])
    physics = {"cs": caps["cs_pf"] * 1e-12, "ci": caps["ci_pf"] * 1e-12,
               "cp": caps["cp_pf"] * 1e-12 + cin,
               "cl": caps["load_pf"] * 1e-12 + cm["load_ff"] * 1e-15,
               "step": targets["settling"]["step_v"], "time": targets["settling"]["time_ns"] * 1e-9,
               "gm_eff": gm_eff, "gm_input": input_fingers * pair["gm"], "tail": tail * unit,
               "cascode": cascode * unit, "bleed": bleed_current,
               "boost_ratio": sided["boost"].fingers,
               "path": caps["path_kohm"] * 1e3}
    prediction = settle(physics)

    for name, device in sided.items():
        for half in SIDES:
            devices[f"{name}_{half['name']}"] = device

    # white noise of the two halves, referred to the differential input
    current_noise = (input_fingers * pair["thermal"] + fold_fingers * fold["thermal"]
                     + cascode * load["thermal"])
    flicker_noise = (input_fingers * pair["flicker"] + fold_fingers * fold["flicker"]
                     + cascode * load["flicker"]) / NOISE_HZ
    noise_nv = math.sqrt(2 * current_noise) / gm_eff * 1e9
    # while ph1 holds the folding gates at vbn only the input pair transduces
    gm_input = input_fingers * pair["gm"]
    refresh_on_nv = math.sqrt(2 * current_noise) / gm_input * 1e9
    refresh_on_total_nv = math.sqrt(2 * (current_noise + flicker_noise)) / gm_input * 1e9

    predicted = {
        "vbn_v": vbn, "vsg_input_v": vsg_input,
        "gm_input_us": input_fingers * pair["gm"] * 1e6,
        "gm_fold_us": driven * fold["gm"] * 1e6,
        "gm_cmfb_us": common * fold["gm"] * 1e6,
        "gm_eff_us": gm_eff * 1e6,
        "input_gmid": pair["gm"] / pair["id"],
        "coupling": coupling,
        "ota_input_ff": cin * 1e15,
        "tau_ns": prediction["tau"] * 1e9,
        "slew_ns": prediction["t_slew"] * 1e9,
        "kick_v": prediction["kick_out"],
        "settle_error_pct": prediction["error_pct"],
        "noise_nv": noise_nv,
        "noise_refresh_on_nv": refresh_on_nv,
        "noise_refresh_on_total_nv": refresh_on_total_nv,
        "current_ua": bias_ua + 2 * fold_fingers * supply["unit_ua"],
    }
    return {"devices": devices, "cmfb": cm, "predicted": predicted, "physics": physics,
            "points": {
                "input_a": ("pfet", choices["l_input"], vsg_input, 0.6, 0.0),
                "fold_a": ("nfet", choices["l_fold"], vbn, fold_vds, 0.0),
                "load_a": ("pfet", choices["l_pmos"], vsg_load, 0.3, 0.0),
                "tail": ("pfet", choices["l_pmos"], vsg_load, 0.3, 0.0),
                "ncas_a": ("nfet", choices["l_ncas"], nfet.vgs_for(choices["l_ncas"], cascode * unit, 0.5, 0.2), 0.5, 0.2),
                "pcas_a": ("pfet", choices["l_pcas"], pfet.vgs_for(choices["l_pcas"], unit, 0.5, 0.2), 0.5, 0.2)}}


def netlist(devices):
    return render.environment().get_template("ota.spice.j2").render(
        ports=PORTS, devices={name: dict(vars(device), w=render._um(device.w), l=render._um(device.l))
                              for name, device in devices.items()},
        sides=SIDES, models=render.MODELS)


def write_netlist(devices, path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(netlist(devices))


def devices_from_sizes(path=SIZES):
    """The devices of a written sizes file, to render the netlist from."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError as error:
        raise SizingError(f"no sizes file at {path}") from error
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not TOML ({error})") from error
    if not data.get("device"):
        raise SizingError(f"{path}: no [device.*] tables")
    try:
        return {name: Device(entry["kind"], entry["w"], entry["l"], entry["fingers"], entry["role"])
                for name, entry in data["device"].items()}
    except KeyError as error:
        raise SizingError(f"{path}: a device lacks {error}") from error


# ---------------------------------------------------------------------------
# operating points at the corners
# ---------------------------------------------------------------------------
def _probe(name, device):
    return f"@m.xota.x{name}_f0.m{spice.MODELS[device.kind]}"


QUANTITIES = ("id", "gm", "gds", "gmbs", "vds", "vdsat", "vgs", "vbs", "cgg")


def _testbench(netlist_path, corner, targets):
    """Supply, reference, enables, ph1 and the servos around the ota, in a deck's lines."""
    levels, vdd = targets["levels"], corner["vdd"]
    return [f".include {netlist_path}",
            f"Vdd vdd 0 {vdd}",
            f"Iref vdd ibias {targets['supply']['ibias_ua']}u",
            f"Ven_bias en_bias 0 {vdd}",
            f"Ven_amp en_amp 0 {vdd}",
            f"Vph1 ph1 0 {vdd}",
            "Vdv dv 0 0",
            "Vod od 0 0",
            "* differential and common-mode servos of the testbench; with en_amp low",
            "* the cmfb capacitors hold cmfb at cmbias",
            "Bvd vd 0 v=v(od)-(v(outp)-v(outn))",
            "Binp inp 0 v=v(vsum)+v(dv)+v(vd)/2",
            "Binn inn 0 v=v(vsum)+v(dv)-v(vd)/2",
            f"Bcm cmfb 0 v=v(cmbias)+2*v(en_amp)/{vdd}*((v(outp)+v(outn))/2-{levels['vcm']})",
            "Xota " + " ".join(PORTS).replace("vss", "0") + " ota"]


def _op_deck(netlist_path, corner, targets, devices, points=None, options="", nets=None):
    levels = targets["levels"]
    probes = [f"{_probe(name, device)}[{quantity}]"
              for name, device in sorted(devices.items()) if device.kind != "mim"
              for quantity in QUANTITIES]
    points = points or [("nominal", 0.0, 0.0)] + [
        (f"{'low' if dv < 0 else 'high'}_{'minus' if out < 0 else 'zero' if out == 0 else 'plus'}", dv, out)
        for dv in (-levels["dv_v"], levels["dv_v"])
        for out in (-levels["out_diff_v"], 0.0, levels["out_diff_v"])]
    lines = [spice.header(f"ota operating points, {corner['name']}", corner["process"], corner["temp"]),
             options] + _testbench(netlist_path, corner, targets) + [".control"]
    for name, dv, out in points:
        lines += [f"alter Vdv dc={dv}", f"alter Vod dc={out}", "op",
                  f"echo point {name}",
                  "let idd = -i(Vdd)",
                  "print idd v(vsum) v(ibias) v(outp) v(outn) v(inp) v(inn) v(cmfb) v(cmbias)"]
        for start in range(0, len(probes), 12):
            lines.append("print " + " ".join(probes[start:start + 12]))
    if nets:
        lines += _state_lines(corner, targets, nets)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), [point[0] for point in points]


def _parse_points(output, names):
    points, current = {}, None
    for line in output.splitlines():
        if line.startswith("point "):
            current = line.split()[1]
            points[current] = {}
        elif line.startswith("state "):
            current = None
        elif current is not None:
            found = spice.values(line)
            points[current].update(found)
    missing = [name for name in names if not points.get(name)]
    if missing:
        raise SizingError(f"no values for the points {', '.join(missing)}")
    return points


def corner_points(netlist_path, targets, devices, corners, workdir=WORK, jobs=2):
    def one(corner):
        deck, names = _op_deck(netlist_path, corner, targets, devices)
        output = spice.run(deck, workdir, f"op_{corner['name']}")
        return corner["name"], _parse_points(output, names)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, corners))


def corner_runs(netlist_path, targets, devices, corners, workdir=WORK, jobs=2):
    """Operating points and enable states of every corner, one deck a corner.

    Returns the points, the states (supply current and the level of every ota
    net in each state) and each device's terminal nets.
    """
    terminals = netlist_nets(netlist_path)
    nets = sorted({net for found in terminals.values() for net in found})

    def one(corner):
        deck, names = _op_deck(netlist_path, corner, targets, devices, nets=nets)
        output = spice.run(deck, workdir, f"op_{corner['name']}")
        found = _parse_states(output, nets)
        states = {state: {"idd": values["idd"],
                          "levels": {net: 0.0 if net == "vss" else values[f"v({_node(net)})"] for net in nets}}
                  for state, values in found.items()}
        return corner["name"], (_parse_points(output, names), states)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = dict(pool.map(one, corners))
    return ({corner: points for corner, (points, _) in found.items()},
            {corner: states for corner, (_, states) in found.items()}, terminals)


def device_value(point, name, devices, quantity):
    key = f"{_probe(name, devices[name])}[{quantity}]".lower()
    if key not in point:
        raise SizingError(f"no {quantity} of {name} in the operating point")
    return point[key]


def headroom(points, devices, margin):
    """Every saturated device at every corner and condition: (margin, device, corner, point)."""
    rows = []
    for corner, by_point in points.items():
        for point_name, point in by_point.items():
            if point_name == "nominal":
                continue
            for name in SATURATED:
                vds = abs(device_value(point, name, devices, "vds"))
                vdsat = abs(device_value(point, name, devices, "vdsat"))
                rows.append((vds - vdsat, name, corner, point_name))
    if not rows:
        raise SizingError("no operating point to judge")
    least = min(rows)
    return least, [row for row in rows if row[0] < margin]


def gain_db(point, devices):
    """Differential DC gain from one operating point: the input pair's gm into the cascoded output."""
    def value(name, quantity):
        return abs(device_value(point, name, devices, quantity)) * devices[name].fingers

    gm = value("input_a", "gm")
    below = (value("input_a", "gds") + value("fold_a", "gds") + value("fold_cm_a", "gds")
             + value("sense_a", "gds")) * \
        value("ncas_a", "gds") / (value("ncas_a", "gm") + value("ncas_a", "gmbs") + value("ncas_a", "gds"))
    above = value("load_a", "gds") * value("pcas_a", "gds") / \
        (value("pcas_a", "gm") + value("pcas_a", "gmbs") + value("pcas_a", "gds"))
    return 20 * math.log10(gm / (below + above + value("boost_a", "gds")))


def corner_settle(point, devices, design):
    def value(name, quantity):
        return abs(device_value(point, name, devices, quantity)) * devices[name].fingers

    couple = mim_ff(devices["couple_a"].w, devices["couple_a"].l) * 1e-15
    gate = value("fold_a", "cgg")
    coupling = couple / (couple + gate)
    physics = dict(design["physics"])
    physics.update(gm_eff=value("input_a", "gm") + coupling * value("fold_a", "gm"),
                   gm_input=value("input_a", "gm"), tail=value("tail", "id"),
                   cascode=value("load_a", "id"),
                   cp=physics["cp"] - design["predicted"]["ota_input_ff"] * 1e-15
                   + value("input_a", "cgg") + couple * gate / (couple + gate),
                   boost_ratio=devices["boost_a"].fingers)
    return settle(physics)


def refresh_tau(point, devices):
    """Resistance of one refresh switch in ph1 and the time constant of a folding gate's refresh.

    Each gate shares its charge through its switch with the hold capacitor of
    cmbias, so the switch sees the gate in series with that capacitor less
    the other gate's share. The third value is the time constant of cmbias
    itself after such a share, both gates' capacitance over the replica
    diode's gm.
    """
    def value(name, quantity):
        return abs(device_value(point, name, devices, quantity)) * devices[name].fingers

    conductance, level = value("refresh_a", "gds"), value("cm_diode", "gm")
    if conductance <= 0 or level <= 0:
        raise SizingError("the refresh switch or the cmbias diode does not conduct")
    gate = value("fold_a", "cgg") + mim_ff(devices["couple_a"].w, devices["couple_a"].l) * 1e-15
    hold = mim_ff(devices["hold_cmbias"].w, devices["hold_cmbias"].l) * 1e-15
    series = gate * (hold + gate) / (hold + 2 * gate)
    return 1 / conductance, series / conductance, 2 * gate / level


def worst_refresh(refreshes, limit):
    """The corner of the longest refresh time constant, and every corner past the limit."""
    if not refreshes:
        raise SizingError("no refresh to judge")
    worst = max(refreshes.items(), key=lambda item: item[1][1])
    return worst, sorted(corner for corner, (_, tau, _) in refreshes.items() if tau > limit)


# ---------------------------------------------------------------------------
# enable states: every node within the rails, every device within its stress
# ---------------------------------------------------------------------------
# en_bias, en_amp and the reference current of each state
STATES = {"enabled": (1, 1, 1), "bias_only": (1, 0, 1), "all_off": (0, 0, 0)}


def netlist_nets(netlist_path, subckt="ota"):
    """Each device's terminal nets in one subckt, read from a rendered netlist."""
    try:
        with open(netlist_path) as handle:
            text = handle.read()
    except OSError as error:
        raise SizingError(f"no netlist at {netlist_path}") from error
    terminals, inside = {}, False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", subckt]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].startswith("X"):
            model = next((index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
            if model is None or model < 3:
                raise SizingError(f"{netlist_path}: unread device line: {line}")
            terminals[words[0][1:]] = tuple(words[1:model])
    if not terminals:
        raise SizingError(f"{netlist_path}: no devices in subckt {subckt}")
    return terminals


def _node(net):
    """The name of an ota net as the testbench sees it."""
    if net == "vss":
        return "0"
    return net if net in PORTS else f"xota.{net}"


def _state_lines(corner, targets, nets):
    """Control lines that take the ota through its enable states, printing every net."""
    nodes = [_node(net) for net in nets if net != "vss"]
    reference = targets["supply"]["ibias_ua"]
    lines = ["alter Vdv dc=0", "alter Vod dc=0"]
    for state, (bias_on, amp_on, reference_on) in STATES.items():
        lines += [f"alter Ven_bias dc={corner['vdd'] * bias_on}",
                  f"alter Ven_amp dc={corner['vdd'] * amp_on}",
                  f"alter Iref dc={reference * reference_on}u",
                  "op", f"echo state {state}", "let idd = -i(Vdd)", "print idd"]
        for start in range(0, len(nodes), 12):
            lines.append("print " + " ".join(f"v({node})" for node in nodes[start:start + 12]))
    return lines


def _parse_states(output, nets):
    states, current = {}, None
    for line in output.splitlines():
        if line.startswith("state "):
            current = line.split()[1]
            states[current] = {}
        elif line.startswith("point "):
            current = None
        elif current is not None:
            states[current].update(spice.values(line))
    for state in STATES:
        if state not in states or "idd" not in states[state]:
            raise SizingError(f"no operating point in the state {state}")
        for net in nets:
            if net != "vss" and f"v({_node(net)})" not in states[state]:
                raise SizingError(f"no level of {net} in the state {state}")
    return states


def rails(states, terminals, supplies, margin, stress):
    """The node furthest outside the rails and the device with the largest terminal voltage.

    Returns the worst rows (excess in V, net, corner, state) and (voltage, device,
    corner, state), and the rows past the margin or the stress limit.
    """
    outside, across = [], []
    for corner, by_state in states.items():
        vdd = supplies[corner]
        for state, found in by_state.items():
            levels = found["levels"]
            for net, level in levels.items():
                outside.append((max(level - vdd, -level), net, corner, state))
            for device, nets in terminals.items():
                try:
                    seen = [levels[net] for net in nets]
                except KeyError as error:
                    raise SizingError(f"no level of {error} for {device}") from error
                across.append((max(seen) - min(seen), device, corner, state))
    if not outside or not across:
        raise SizingError("no enable state to judge")
    worst_outside, worst_across = max(outside), max(across)
    failures = ([row for row in outside if row[0] > margin]
                + [row for row in across if row[0] > stress])
    return worst_outside, worst_across, failures


# ---------------------------------------------------------------------------
# the step in the charge-transfer network at every corner
# ---------------------------------------------------------------------------
PH2_START_NS = 100.0
PH2_END_NS = 1100.0


def _step_deck(netlist_path, corner, targets, cmfb_load_ff, cmfb_coupling,
               options="reltol=1e-5 vntol=1e-7 abstol=1e-13"):
    """Reset in ph1, then a step of the given size in a 1 us ph2, in both signs.

    The switches are ideal, half the path limit each, and the common mode is
    held by an ideal servo on cmfb that moves by the switched-capacitor
    cmfb's ph2 coupling from the output common mode: a study network, never
    a signed-off block.
    """
    caps, settling, vdd = targets["caps"], targets["settling"], corner["vdd"]
    half = settling["step_v"] / 2 * caps["ci_pf"] / caps["cs_pf"]
    vcm = targets["levels"]["vcm"]
    start, end = PH2_START_NS, PH2_END_NS
    lines = [spice.header(f"ota step, {corner['name']}", corner["process"], corner["temp"]),
             f".options {options}",
             f".include {netlist_path}",
             f"Vdd vdd 0 {vdd}",
             f"Iref vdd ibias {targets['supply']['ibias_ua']}u",
             f"Ven_bias en_bias 0 {vdd}",
             f"Ven_amp en_amp 0 {vdd}",
             f"Vcm vcm 0 {vcm}",
             f"Vph1 ph1 0 pwl(0 {vdd} {start - 10}n {vdd} {start - 9.5}n 0)",
             f"Vph2 ph2 0 pwl(0 0 {start}n 0 {start + 0.5}n {vdd})",
             f"Vrst rst 0 pwl(0 {vdd} {start - 10}n {vdd} {start - 9.5}n 0)",
             f"Vinp vinp 0 {vcm - half / 2:.6f}",
             f"Vrfp vrfp 0 {vcm + half / 2:.6f}",
             f"Vinn vinn 0 {vcm + half / 2:.6f}",
             f"Vrfn vrfn 0 {vcm - half / 2:.6f}",
             "Xota " + " ".join(PORTS).replace("vss", "0") + " ota",
             f"Bcm cmfb 0 v=v(cmbias)+{cmfb_coupling:.6f}*((v(outp)+v(outn))/2-{vcm})",
             f".model switch sw vt={vdd / 2} vh=0.05 ron={caps['path_kohm'] / 2}k roff=1e13"]
    for side, summing, output, sample, reference in (("a", "inp", "outn", "vinp", "vrfp"),
                                                     ("b", "inn", "outp", "vinn", "vrfn")):
        lines += [f"Cs_{side} top_{side} bottom_{side} {caps['cs_pf']}p",
                  f"S1{side} bottom_{side} {sample} ph1 0 switch",
                  f"S2{side} top_{side} vsum ph1 0 switch",
                  f"S3{side} bottom_{side} {reference} ph2 0 switch",
                  f"S4{side} top_{side} {summing} ph2 0 switch",
                  f"Ci_{side} {output} {summing} {caps['ci_pf']}p",
                  f"Cp_{side} {summing} 0 {caps['cp_pf']}p",
                  f"Cl_{side} {output} 0 {caps['load_pf'] * 1e3 + cmfb_load_ff:.3f}f",
                  f"Sr{side} {summing} vsum rst 0 switch",
                  f"So{side} {output} vcm rst 0 switch"]
    lines.append(".control")
    for sign in ("rising", "falling"):
        lines += [f"tran 0.1n {end}n",
                  "let vd = v(outp) - v(outn)",
                  f"meas tran before find vd at={start - 1}n",
                  f"meas tran after find vd at={end - 1}n",
                  "let deviation = 100 * abs(vd - after) / abs(after - before)",
                  f"meas tran worst max deviation from={start + settling['time_ns']}n to={end - 1}n",
                  f"let {sign}_error_pct = worst",
                  f"let {sign}_step_v = after - before",
                  f"print {sign}_error_pct {sign}_step_v"]
        if sign == "rising":
            lines += [f"alter Vinp dc={vcm + half / 2:.6f}", f"alter Vrfp dc={vcm - half / 2:.6f}",
                      f"alter Vinn dc={vcm - half / 2:.6f}", f"alter Vrfn dc={vcm + half / 2:.6f}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_step(output, step_v):
    """Error and step of both signs from one step run; SizingError if either is missing or odd."""
    found = spice.values(output)
    result = {}
    for sign, direction in (("rising", 1), ("falling", -1)):
        error, step = found.get(f"{sign}_error_pct"), found.get(f"{sign}_step_v")
        if error is None or step is None:
            raise SizingError(f"the step run printed no {sign} error or step")
        if not 0.9 < direction * step / step_v < 1.1:
            raise SizingError(f"the {sign} step is {step:.4f} V, not {direction * step_v} V")
        result[sign] = error
    result["error_pct"] = max(result["rising"], result["falling"])
    return result


def step_check(netlist_path, targets, cmfb_load_ff, cmfb_coupling, corners, workdir=WORK, jobs=2):
    step_v = targets["settling"]["step_v"]

    def one(corner):
        output = spice.run(_step_deck(netlist_path, corner, targets, cmfb_load_ff, cmfb_coupling), workdir,
                           f"step_{corner['name']}")
        return corner["name"], parse_step(output, step_v)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, corners))


def worst_step(steps, limit):
    """The corner of the largest step error, and every corner past the limit."""
    if not steps:
        raise SizingError("no step run to judge")
    worst = max(steps.items(), key=lambda item: item[1]["error_pct"])
    return worst, sorted(corner for corner, found in steps.items() if found["error_pct"] > limit)


# ---------------------------------------------------------------------------
# table against a direct operating point of the drawn device
# ---------------------------------------------------------------------------
def table_check(design, tables, devices, workdir=WORK):
    lines = [spice.header("table points against the drawn devices", "tt", 27)]
    sign = {"nfet": 1, "pfet": -1}
    for index, (name, (kind, l, vgs, vds, vsb)) in enumerate(sorted(design["points"].items())):
        device = devices[name]
        s = sign[kind]
        lines += [f"Vg{index} g{index} 0 {s * vgs}", f"Vd{index} d{index} 0 {s * vds}",
                  f"Vb{index} b{index} 0 {-s * vsb}"]
        for finger in range(device.fingers):
            lines.append(f"X{name}_f{finger} d{index} g{index} 0 b{index} {spice.MODELS[kind]} "
                         f"w={device.w} l={device.l}")
    lines += [".control", "op"]
    for index, name in enumerate(sorted(design["points"])):
        lines.append(f"let id_{index} = abs(i(Vd{index}))")
        lines.append(f"print id_{index} @m.x{name}_f0.m{spice.MODELS[devices[name].kind]}[gm] "
                     f"@m.x{name}_f0.m{spice.MODELS[devices[name].kind]}[gds]")
    lines += [".endc", ".end", ""]
    found = spice.values(spice.run("\n".join(lines), workdir, "table_check"))
    rows = {}
    for index, (name, (kind, l, vgs, vds, vsb)) in enumerate(sorted(design["points"].items())):
        device = devices[name]
        model = spice.MODELS[kind]
        table = tables[kind].lookup(l, vgs, vds, vsb)
        try:
            direct = {"id": found[f"id_{index}"] / device.fingers,
                      "gm": found[f"@m.x{name}_f0.m{model}[gm]"],
                      "gds": found[f"@m.x{name}_f0.m{model}[gds]"]}
        except KeyError as error:
            raise SizingError(f"table check: ngspice printed no {error}") from error
        rows[name] = {"vgs_v": vgs, "vds_v": vds, "vsb_v": vsb}
        for quantity in ("id", "gm", "gds"):
            rows[name][f"table_{quantity}"] = table[quantity]
            rows[name][f"direct_{quantity}"] = direct[quantity]
            rows[name][f"{quantity}_error_pct"] = 100 * (table[quantity] / direct[quantity] - 1)
    return rows


# ---------------------------------------------------------------------------
# sizes.toml
# ---------------------------------------------------------------------------
def _number(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def _table(lines, title, values):
    lines.append(f"\n[{title}]")
    width = max(len(key) for key in values)
    for key, value in values.items():
        text = f'"{value}"' if isinstance(value, str) else _number(value)
        lines.append(f"{key:<{width}} = {text}")


def write_sizes(path, targets, design, devices, checks, points, least, short, gains, settles, states,
                enables, steps, refreshes):
    levels = targets["levels"]
    lines = ["# ---------------------------------------------------------------------------",
             "# sizes.toml: device sizes of the integrator1 ota",
             "# ---------------------------------------------------------------------------",
             "# Generated by python -m vibra_tiles.sizing.ota from targets.toml; do not edit."]
    caps = targets["caps"]
    _table(lines, "assumed", {"cs_pf": caps["cs_pf"], "ci_pf": caps["ci_pf"],
                              "cp_pf": caps["cp_pf"], "load_pf": caps["load_pf"],
                              "cmfb_load_ff": design["cmfb"]["load_ff"],
                              "path_kohm": caps["path_kohm"],
                              "cp_source": "at least 0.45 pF until the redrawn array is extracted, caps_ref alone gives about 220 fF"})
    for name in sorted(devices):
        device = devices[name]
        _table(lines, f"device.{name}", {"kind": device.kind, "w": device.w, "l": device.l,
                                         "fingers": device.fingers, "role": device.role})
    for name, device in sorted(design["cmfb"]["devices"].items()):
        _table(lines, f"cmfb.{name}", {"kind": device.kind, "w": device.w, "l": device.l,
                                       "role": device.role})
    _table(lines, "cmfb", {key: value for key, value in design["cmfb"].items() if key != "devices"})
    _table(lines, "predicted", design["predicted"])
    for name, row in sorted(checks.items()):
        _table(lines, f"table_check.{name}", row)
    _table(lines, "headroom", {"least_mv": least[0] * 1e3, "device": least[1], "corner": least[2],
                               "condition": least[3], "margin_mv": levels["headroom_v"] * 1e3,
                               "devices_short": len(short)})
    outside, across = enables
    _table(lines, "enable_states", {"furthest_outside_mv": outside[0] * 1e3, "net": outside[1],
                                    "net_corner": outside[2], "net_state": outside[3],
                                    "rail_margin_mv": levels["rail_margin_v"] * 1e3,
                                    "largest_terminal_v": across[0], "device": across[1],
                                    "device_corner": across[2], "device_state": across[3],
                                    "stress_v": levels["stress_v"]})
    (worst_corner, worst), _ = worst_step(steps, targets["settling"]["error_pct"])
    caps = targets["caps"]
    _table(lines, "step", {"worst_error_pct": worst["error_pct"], "corner": worst_corner,
                           "limit_pct": targets["settling"]["error_pct"],
                           "step_v": targets["settling"]["step_v"],
                           "from_ns": targets["settling"]["time_ns"],
                           "to_ns": PH2_END_NS - PH2_START_NS,
                           "cp_pf": caps["cp_pf"], "path_kohm": caps["path_kohm"],
                           "load_ff": caps["load_pf"] * 1e3 + design["cmfb"]["load_ff"]})
    for corner, by_point in points.items():
        nominal = by_point["nominal"]
        vsum = [point["v(vsum)"] for point in by_point.values()]
        vbn = [point["v(cmbias)"] for point in by_point.values()]
        _table(lines, f"corner.{corner}", {
            "idd_ua": nominal["idd"] * 1e6,
            "cmbias_error_mv": (nominal["v(cmfb)"] - nominal["v(cmbias)"]) * 1e3,
            "vsum_v": nominal["v(vsum)"],
            "gain_db": gains[corner],
            "tau_ns": settles[corner]["tau"] * 1e9,
            "slew_ns": settles[corner]["t_slew"] * 1e9,
            "settle_error_pct": settles[corner]["error_pct"],
            "step_error_pct": steps[corner]["error_pct"],
            "step_rising_pct": steps[corner]["rising"],
            "step_falling_pct": steps[corner]["falling"],
            "idd_bias_ua": states[corner]["bias_only"]["idd"] * 1e6,
            "idd_off_na": states[corner]["all_off"]["idd"] * 1e9,
            "summing_switch_min_v": min(vsum) - levels["dv_v"],
            "summing_switch_max_v": max(vsum) + levels["dv_v"],
            "refresh_switch_min_v": min(vbn),
            "refresh_switch_max_v": max(vbn),
            "refresh_kohm": refreshes[corner][0] / 1e3,
            "refresh_tau_ns": refreshes[corner][1] * 1e9,
            "cmbias_tau_ns": refreshes[corner][2] * 1e9,
            "output_switch_min_v": levels["vcm"] - levels["out_diff_v"] / 2,
            "output_switch_max_v": levels["vcm"] + levels["out_diff_v"] / 2})
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# the whole run
# ---------------------------------------------------------------------------
def run(targets_path=TARGETS, sizes_path=SIZES, netlist_path=NETLIST, table_dir=lut.LUT_DIR,
        workdir=WORK, jobs=2):
    targets = load_targets(targets_path)
    tables = {kind: lut.load(kind, folder=table_dir) for kind in ("nfet", "pfet")}
    every = spice.corners()
    typical = [corner for corner in every if corner["name"] == "tt"]

    # the largest folding current whose measured supply stays within the aim
    design = size(targets, tables)
    fingers = design["devices"]["fold_a"].fingers + design["devices"]["fold_cm_a"].fingers
    while True:
        write_netlist(design["devices"], netlist_path)
        nominal = corner_points(netlist_path, targets, design["devices"], typical, workdir, 1)["tt"]["nominal"]
        if nominal["idd"] * 1e6 <= targets["supply"]["current_ua"]:
            break
        fingers -= 1
        design = size(targets, tables, fingers)

    devices = design["devices"]
    points, states, terminals = corner_runs(netlist_path, targets, devices, every, workdir, jobs)
    least, short = headroom(points, devices, targets["levels"]["headroom_v"])
    gains = {corner: min(gain_db(point, devices) for name, point in by_point.items() if name != "nominal")
             for corner, by_point in points.items()}
    settles = {corner: corner_settle(by_point["nominal"], devices, design) for corner, by_point in points.items()}
    refreshes = {corner: refresh_tau(by_point["nominal"], devices) for corner, by_point in points.items()}
    levels = targets["levels"]
    outside, across, rail_failures = rails(states, terminals, {corner["name"]: corner["vdd"] for corner in every},
                                           levels["rail_margin_v"], levels["stress_v"])
    steps = step_check(netlist_path, targets, design["cmfb"]["load_ff"], design["cmfb"]["coupling"],
                       every, workdir, jobs)
    checks = table_check(design, tables, devices, workdir)
    write_sizes(sizes_path, targets, design, devices, checks, points, least, short, gains, settles, states,
                (outside, across), steps, refreshes)
    with open(netlist_path, "w") as handle:
        handle.write(netlist(devices_from_sizes(sizes_path)))
    return {"least": least, "short": short, "gains": gains, "settles": settles, "design": design,
            "checks": checks, "points": points, "targets": targets, "states": states,
            "outside": outside, "across": across, "rail_failures": rail_failures, "steps": steps,
            "refreshes": refreshes}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the ota, check it at the corners, write sizes.toml.")
    parser.add_argument("--targets", default=TARGETS)
    parser.add_argument("--sizes", default=SIZES)
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--tables", default=lut.LUT_DIR)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--render", action="store_true",
                        help="only render the netlist from the sizes file")
    args = parser.parse_args(argv)
    if args.render:
        try:
            write_netlist(devices_from_sizes(args.sizes), args.netlist)
        except SizingError as error:
            print(f"SIZING FAIL: {error}", file=sys.stderr)
            return 1
        print(f"wrote {args.netlist} from {args.sizes}")
        return 0
    try:
        result = run(args.targets, args.sizes, args.netlist, args.tables, jobs=args.jobs)
    except (SizingError, lut.TableError, spice.SpiceError) as error:
        print(f"SIZING FAIL: {error}", file=sys.stderr)
        return 1
    targets = result["targets"]
    least = result["least"]
    worst_gain = min(result["gains"].items(), key=lambda item: item[1])
    worst_settle = max(result["settles"].items(), key=lambda item: item[1]["error_pct"])
    print(f"least headroom {least[0] * 1e3:.1f} mV: {least[1]} at {least[2]}, {least[3]}")
    print(f"least gain {worst_gain[1]:.1f} dB at {worst_gain[0]}")
    print(f"predicted settling error {worst_settle[1]['error_pct']:.4f} % at {worst_settle[0]}")
    limit = targets["settling"]["error_pct"]
    (step_corner, step), missed = worst_step(result["steps"], limit)
    print(f"step error {step['error_pct']:.4f} % at {step_corner} (rising {step['rising']:.4f} %, "
          f"falling {step['falling']:.4f} %)")
    refresh_limit = targets["settling"]["refresh_ns"] * 1e-9
    (refresh_corner, (_, refresh, _)), slow = worst_refresh(result["refreshes"], refresh_limit)
    print(f"longest common-mode refresh time constant {refresh * 1e9:.2f} ns at {refresh_corner}")
    outside, across = result["outside"], result["across"]
    print(f"furthest outside the rails {outside[0] * 1e3:.1f} mV: {outside[1]} at {outside[2]}, {outside[3]}")
    print(f"largest terminal voltage {across[0]:.3f} V: {across[1]} at {across[2]}, {across[3]}")
    status = 0
    if result["short"]:
        print(f"SIZING FAIL: {len(result['short'])} device points under the "
              f"{targets['levels']['headroom_v'] * 1e3:.0f} mV headroom margin")
        for margin, name, corner, point in sorted(result["short"])[:12]:
            print(f"  {margin * 1e3:6.1f} mV  {name:<12} {corner:<13} {point}")
        status = 1
    if missed:
        print(f"SIZING FAIL: the step misses {limit} % at {len(missed)} corners")
        for corner in missed:
            print(f"  {result['steps'][corner]['error_pct']:.4f} %  {corner}")
        status = 1
    if slow:
        print(f"SIZING FAIL: the refresh is slower than {refresh_limit * 1e9:.1f} ns at {', '.join(slow)}")
        status = 1
    if result["rail_failures"]:
        print(f"SIZING FAIL: {len(result['rail_failures'])} nets outside the rails by more than "
              f"{targets['levels']['rail_margin_v'] * 1e3:.0f} mV or devices over "
              f"{targets['levels']['stress_v']} V")
        for value, name, corner, state in sorted(result["rail_failures"], reverse=True)[:12]:
            print(f"  {value:7.3f} V  {name:<16} {corner:<13} {state}")
        status = 1
    print(f"wrote {args.sizes} and {args.netlist}")
    return status


if __name__ == "__main__":
    sys.exit(main())
