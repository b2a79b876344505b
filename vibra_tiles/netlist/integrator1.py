# ---------------------------------------------------------------------------
# integrator1.py: the integrator1 schematic from sizes.toml
# ---------------------------------------------------------------------------
import argparse
import os
import sys
import tomllib

from vibra_tiles.checks.capratio import mim_ff
from vibra_tiles.netlist import render
from vibra_tiles.primitives.bootswitch import BootSwitch
from vibra_tiles.sizing import ota

NETLIST = os.path.join(os.path.dirname(ota.NETLIST), "integrator1.spice")
PORTS = ("vdd", "vss", "ibias", "vcm", "refp", "refn", "inp", "inn", "outp", "outn",
         "ph1", "ph1d", "ph2", "ph2d", "chop", "dac", "rst", "en_bias", "en_amp")

# side, other side, input, reference on take_pos, on take_neg, and the ota
# outputs that reach this side's output straight and crossed
SIDES = (("p", "n", "inp", "refp", "refn", "ota_outn", "ota_outp"),
         ("n", "p", "inn", "refn", "refp", "ota_outp", "ota_outn"))

LOGIC = {"n_w": 0.42, "p_w": 0.84, "wide_w": 1.68, "l": 0.15, "slow_l": 0.5, "delay_stages": 4}
HOLD = {"n_w": 1.0, "p_w": 2.0}
# The summing-node switches pass vsum - 70 mV to vsum + 70 mV, 0.11 to 0.37 V
# over 21 corners, under the 0.45 V of the level rule, so they are plain nfets
# with their gates at the rails. The kick at the start of ph2 lifts the
# summing node about 0.3 V more for a few ns. Widths in um.
SUMMING = {"top": 2.0, "transfer": 4.0, "reset": 1.0, "chop": 4.0}
# The cmfb switches only move the reference capacitors' charge, so they are
# narrow. The channel charge of 4 um switches left on the cmfb node moved the
# sense capacitors' voltage by about 9 mV a period at tt.
CM_SWITCH_W = 0.42
MIM_STEP_UM = 0.5
MIM_MAX_UM = 30.0


class NetlistError(RuntimeError):
    pass


def units(target_ff):
    """The fewest equal square MiM units, on a 0.5 um step, that hold at least target_ff."""
    for count in range(1, 17):
        side = 2.0
        while side <= MIM_MAX_UM:
            if count * mim_ff(side, side) >= target_ff:
                return {"w": render._um(side), "l": render._um(side), "count": count,
                        "ff": count * mim_ff(side, side)}
            side += MIM_STEP_UM
    raise NetlistError(f"{target_ff:.0f} fF needs more than 16 MiM units")


def capacitors(sizes):
    try:
        assumed, cmfb = sizes["assumed"], sizes["cmfb"]
        return {"cs": units(assumed["cs_pf"] * 1e3), "ci": units(assumed["ci_pf"] * 1e3),
                "sense": units(cmfb["sense_ff"]), "reference": units(cmfb["reference_ff"])}
    except KeyError as error:
        raise NetlistError(f"sizes.toml has no {error}") from error


def _subckt(text, source):
    """The netlist from its first .subckt on, without the title lines."""
    start = text.find(".subckt")
    if start < 0:
        raise NetlistError(f"{source}: no .subckt")
    return text[start:].rstrip() + "\n"


def netlist(sizes_path=ota.SIZES, ota_path=ota.NETLIST):
    try:
        with open(sizes_path, "rb") as handle:
            sizes = tomllib.load(handle)
        with open(ota_path) as handle:
            amplifier = handle.read()
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise NetlistError(str(error)) from error
    switch = BootSwitch("bootswitch").schematic()
    common_mode = BootSwitch("bootswitch_cm", switch_w=CM_SWITCH_W, referenced=True).schematic()
    template = render.environment().get_template("integrator1.spice.j2")
    return template.render(ports=PORTS, sides=SIDES, caps=capacitors(sizes), logic=LOGIC, hold=HOLD,
                           summing=SUMMING, models=render.MODELS, ota=_subckt(amplifier, ota_path),
                           bootswitch=_subckt(switch, "bootswitch"),
                           bootswitch_cm=_subckt(common_mode, "bootswitch_cm"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render cells/integrator1.spice from sizes.toml.")
    parser.add_argument("--sizes", default=ota.SIZES)
    parser.add_argument("--ota", default=ota.NETLIST)
    parser.add_argument("--netlist", default=NETLIST)
    args = parser.parse_args(argv)
    try:
        text = netlist(args.sizes, args.ota)
    except NetlistError as error:
        print(f"NETLIST FAIL: {error}", file=sys.stderr)
        return 1
    with open(args.netlist, "w") as handle:
        handle.write(text)
    print(f"wrote {os.path.relpath(args.netlist, os.path.dirname(os.path.dirname(args.netlist)))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
