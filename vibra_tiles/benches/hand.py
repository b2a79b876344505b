# ---------------------------------------------------------------------------
# hand.py: hand values of the ota bench figures at tt
# ---------------------------------------------------------------------------
import argparse
import math
import sys
import tomllib

from vibra_tiles.checks.capratio import mim_ff
from vibra_tiles.sizing import ota

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
GAMMA = 2.0 / 3.0

# ibias-gated nfets, each mirroring the reference diode
SINKS = ("pbias_sink", "pcas_sink", "vsum_sink")
# vbp-gated pfets, each mirroring the pmos bias diode
SOURCES = ("ncas_source", "vsum_source", "cm_source")


class HandError(RuntimeError):
    pass


def load(sizes_path=ota.SIZES, targets_path=ota.TARGETS):
    try:
        with open(sizes_path, "rb") as handle:
            sizes = tomllib.load(handle)
        with open(targets_path, "rb") as handle:
            targets = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise HandError(str(error)) from error
    return sizes, targets


def _get(table, *keys):
    value = table
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise HandError(f"no {'.'.join(keys)}")
        value = value[key]
    return value


def _aspect(sizes, name):
    return _get(sizes, "device", name, "w") / _get(sizes, "device", name, "l") * _get(sizes, "device", name, "fingers")


def bias_ua(sizes, targets):
    """Reference and its mirrored branches, the current with en_bias alone."""
    reference = _get(targets, "supply", "ibias_ua")
    per_aspect = reference / _aspect(sizes, "ref")
    branches = {name: per_aspect * _aspect(sizes, name) for name in SINKS}
    # the cascode, vsum and cmbias sources mirror the pmos bias diode's current
    for name in SOURCES:
        branches[name] = branches["pbias_sink"] * _aspect(sizes, name) / _aspect(sizes, "pbias_diode")
    terms = {"reference": reference, **branches}
    return sum(terms.values()), terms


def supply_ua(sizes, targets):
    """The bias branches and the folding sources of both halves, driven and on cmfb."""
    bias, terms = bias_ua(sizes, targets)
    per_aspect = _get(targets, "supply", "ibias_ua") / _aspect(sizes, "ref")
    folding = per_aspect * sum(_aspect(sizes, f"{name}_{side}") for name in ("fold", "fold_cm")
                               for side in "ab")
    return bias + folding, {**terms, "folding": folding}


def gain_db(sizes):
    """gm of the input side times the cascoded output resistance, refresh on."""
    def point(name, quantity):
        return _get(sizes, "table_check", name, f"direct_{quantity}")

    fold = _get(sizes, "device", "fold_a", "fingers") + _get(sizes, "device", "fold_cm_a", "fingers")
    pair = _get(sizes, "device", "input_a", "fingers")
    load_fingers = _get(sizes, "device", "load_a", "fingers")
    nmos = (point("ncas_a", "gm") / point("ncas_a", "gds")
            / (fold * point("fold_a", "gds") + pair * point("input_a", "gds")))
    pmos = point("pcas_a", "gm") / point("pcas_a", "gds") / (load_fingers * point("load_a", "gds"))
    resistance = nmos * pmos / (nmos + pmos)
    gm = _get(sizes, "predicted", "gm_input_us") * 1e-6
    return 20 * math.log10(gm * resistance), {"gm_us": gm * 1e6, "nmos_mohm": nmos / 1e6,
                                              "pmos_mohm": pmos / 1e6, "rout_mohm": resistance / 1e6}


def noise_nv(sizes):
    """4kT gamma gm of the input, folding (driven and on cmfb) and load devices of both halves, over gm_eff."""
    load_gm = _get(sizes, "device", "load_a", "fingers") * _get(sizes, "table_check", "load_a", "direct_gm")
    gm_sum = (_get(sizes, "predicted", "gm_input_us") + _get(sizes, "predicted", "gm_fold_us")
              + _get(sizes, "predicted", "gm_cmfb_us")) * 1e-6 + load_gm
    gm_eff = _get(sizes, "predicted", "gm_eff_us") * 1e-6
    density = math.sqrt(2 * 4 * BOLTZMANN * KELVIN * GAMMA * gm_sum) / gm_eff
    return density * 1e9, {"gm_sum_us": gm_sum * 1e6, "gm_eff_us": gm_eff * 1e6, "gamma": GAMMA}


def ugf_mhz(sizes):
    """beta gm_eff over the output load of the charge-transfer network."""
    def assumed(name):
        return _get(sizes, "assumed", name)

    ci = assumed("ci_pf") * 1e-12
    around = (assumed("cs_pf") + assumed("cp_pf")) * 1e-12 + _get(sizes, "predicted", "ota_input_ff") * 1e-15
    beta = ci / (ci + around)
    load = assumed("load_pf") * 1e-12 + assumed("cmfb_load_ff") * 1e-15 + ci * around / (ci + around)
    gm_eff = _get(sizes, "predicted", "gm_eff_us") * 1e-6
    return beta * gm_eff / (2 * math.pi * load) / 1e6, {"beta": beta, "load_pf": load * 1e12}


def refresh_nv(sizes):
    """kT/C of both folding gates, through gm_fold/gm_eff to the input, over 1/(4 tau)."""
    couple = _get(sizes, "device", "couple_a")
    gate = mim_ff(couple["w"], couple["l"]) * 1e-15 / _get(sizes, "predicted", "coupling")
    sigma = math.sqrt(2 * BOLTZMANN * KELVIN / gate)
    ratio = _get(sizes, "predicted", "gm_fold_us") / _get(sizes, "predicted", "gm_eff_us")
    tau = 1 / (2 * math.pi * ugf_mhz(sizes)[0] * 1e6)
    density = ratio * sigma * math.sqrt(4 * tau)
    return density * 1e9, {"gate_uv": sigma * 1e6, "gate_pf": gate * 1e12, "ratio": ratio,
                           "tau_ns": tau * 1e9}


def cm_error_mv(sizes, gate_mv, cmbias_mv):
    """Output common mode that the switched-capacitor cmfb leaves at tt.

    The cmfb maps the level that its folding fingers need, less cmbias, one
    to one onto the output. That level is the sizing's static one, raised by
    what the driven fingers lose when their gates sit gate_mv under cmbias
    and cmbias sits under its operating point.
    """
    driven = _get(sizes, "device", "fold_a", "fingers")
    common = _get(sizes, "device", "fold_cm_a", "fingers")
    static = _get(sizes, "corner", "tt", "cmbias_error_mv")
    level = _get(sizes, "corner", "tt", "refresh_switch_min_v") * 1e3
    drop = cmbias_mv - level
    ratio = driven / common
    value = static - (1 + ratio) * drop - ratio * gate_mv
    return value, {"static_mv": static, "cmbias_drop_mv": drop, "gate_mv": gate_mv, "ratio": ratio}


def values(sizes_path=ota.SIZES, targets_path=ota.TARGETS):
    sizes, targets = load(sizes_path, targets_path)
    return {"dcgain.gain_db": gain_db(sizes), "noise.vin_thermal_nv": noise_nv(sizes),
            "noise.vin_refresh_nv": refresh_nv(sizes),
            "loopgain.ugf_mhz": ugf_mhz(sizes), "supply.idd_enabled_ua": supply_ua(sizes, targets),
            "supply.idd_bias_ua": bias_ua(sizes, targets)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hand values of the ota bench figures at tt.")
    parser.add_argument("--sizes", default=ota.SIZES)
    parser.add_argument("--targets", default=ota.TARGETS)
    args = parser.parse_args(argv)
    try:
        found = values(args.sizes, args.targets)
    except HandError as error:
        print(f"HAND FAIL: {error}", file=sys.stderr)
        return 1
    width = max(len(name) for name in found)
    for name, (value, terms) in found.items():
        detail = ", ".join(f"{key} {term:.4g}" for key, term in terms.items())
        print(f"{name:<{width}} {value:9.4g}   {detail}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
