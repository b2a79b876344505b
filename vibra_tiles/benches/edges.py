# ---------------------------------------------------------------------------
# edges.py: terminal voltages of the ota through its enable edges
# ---------------------------------------------------------------------------
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from vibra_tiles.sizing import ota, spice

WORK = os.path.join(spice.ROOT, "build", "edges")
# en_bias rises, en_amp rises and falls, en_bias falls, with ph1 and ph2 running
EDGES_NS = {"en_bias": (200.0, 2600.0), "en_amp": (1000.0, 2000.0)}
END_NS = 3200.0
SETTLE_NS = 5.0


class EdgeError(RuntimeError):
    pass


def deck(netlist_path, corner, targets, nets, data_path, edge_ns=0.5):
    """The ota in the charge-transfer network, reset in every ph1, through the enable edges."""
    vdd, caps, vcm = corner["vdd"], targets["caps"], targets["levels"]["vcm"]
    lines = [spice.header(f"ota enable edges, {corner['name']}", corner["process"], corner["temp"]),
             ".options reltol=1e-4",
             f".include {netlist_path}",
             f"Vdd vdd 0 {vdd}",
             f"Iref vdd ibias {targets['supply']['ibias_ua']}u",
             f"Vcm vcm 0 {vcm}",
             f"Vph1 ph1 0 pulse({vdd} 0 90n 0.5n 0.5n 109.5n 200n)",
             f"Vph2 ph2 0 pulse(0 {vdd} 100n 0.5n 0.5n 89.5n 200n)"]
    for name, (rise, fall) in EDGES_NS.items():
        lines.append(f"V{name} {name} 0 pwl(0 0 {rise}n 0 {rise + edge_ns}n {vdd} "
                     f"{fall}n {vdd} {fall + edge_ns}n 0)")
    lines.append(f".model switch sw vt={vdd / 2} vh=0.05 ron={caps['path_kohm'] / 2}k roff=1e13")
    for side, summing, output in (("a", "inp", "outn"), ("b", "inn", "outp")):
        lines += [f"Cs_{side} top_{side} bottom_{side} {caps['cs_pf']}p",
                  f"S1{side} bottom_{side} vcm ph1 0 switch",
                  f"S2{side} top_{side} vsum ph1 0 switch",
                  f"S3{side} bottom_{side} vcm ph2 0 switch",
                  f"S4{side} top_{side} {summing} ph2 0 switch",
                  f"Ci_{side} {output} {summing} {caps['ci_pf']}p",
                  f"Cp_{side} {summing} 0 {caps['cp_pf']}p",
                  f"Cl_{side} {output} 0 {caps['load_pf']}p",
                  f"Sr{side} {summing} vsum ph1 0 switch",
                  f"So{side} {output} vcm ph1 0 switch"]
    nodes = [ota._node(net) for net in nets]
    lines += [f"Bcm cmfb 0 v=v(cmbias)+2*v(en_amp)/{vdd}*((v(outp)+v(outn))/2-{vcm})",
              "Xota " + " ".join(ota.PORTS).replace("vss", "0") + " ota",
              ".control",
              f"tran 0.05n {END_NS}n 0 0.1n",
              f"wrdata {data_path} " + " ".join(f"v({node})" for node in nodes),
              ".endc", ".end", ""]
    return "\n".join(lines)


def read(data_path, nets):
    """Time and the level of every net from ngspice's wrdata columns."""
    try:
        data = np.loadtxt(data_path, ndmin=2)
    except (OSError, ValueError) as error:
        raise EdgeError(f"{data_path}: {error}") from error
    if data.shape[1] != 2 * len(nets) or data.shape[0] < 2:
        raise EdgeError(f"{data_path}: {data.shape[1]} columns for {len(nets)} nets")
    return data[:, 0], {net: data[:, 1 + 2 * index] for index, net in enumerate(nets)}


def worst(time, levels, terminals, vdd, after=SETTLE_NS * 1e-9):
    """The largest voltage between two terminals of a device and the furthest excursion past a rail.

    Each is (volts, name, time in s). Samples before `after` are left out,
    because the run starts from an operating point with ph1 rising.
    """
    keep = time > after
    if not keep.any():
        raise EdgeError("no samples after the start")
    levels = dict(levels, vss=np.zeros_like(time))
    spans = []
    for device, nets in terminals.items():
        try:
            seen = np.array([levels[net][keep] for net in nets])
        except KeyError as error:
            raise EdgeError(f"no level of {error} for {device}") from error
        span = seen.max(axis=0) - seen.min(axis=0)
        spans.append((float(span.max()), device, float(time[keep][span.argmax()])))
    outside = []
    for net, level in levels.items():
        excess = np.maximum(level[keep] - vdd, -level[keep])
        outside.append((float(excess.max()), net, float(time[keep][excess.argmax()])))
    return max(spans), max(outside)


def run(netlist_path, targets, corners, workdir=WORK, jobs=2):
    terminals = ota.netlist_nets(netlist_path)
    nets = sorted({net for found in terminals.values() for net in found} - {"vss"})
    os.makedirs(workdir, exist_ok=True)

    def one(corner):
        data_path = os.path.join(workdir, f"edges_{corner['name']}.txt")
        spice.run(deck(netlist_path, corner, targets, nets, data_path), workdir, f"edges_{corner['name']}")
        time, levels = read(data_path, nets)
        return corner["name"], worst(time, levels, terminals, corner["vdd"])

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, corners))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Terminal voltages of the ota through its enable edges.")
    parser.add_argument("--netlist", default=ota.NETLIST)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        found = run(args.netlist, ota.load_targets(), spice.corners(), jobs=args.jobs)
    except (EdgeError, ota.SizingError, spice.SpiceError) as error:
        print(f"EDGES FAIL: {error}", file=sys.stderr)
        return 1
    print(f"{'corner':<14} {'largest terminal voltage':<44} {'furthest past a rail'}")
    for corner, ((span, device, at), (excess, net, when)) in found.items():
        print(f"{corner:<14} {span:6.3f} V {device:<20} {at * 1e9:7.1f} ns   "
              f"{excess * 1e3:6.1f} mV {net:<12} {when * 1e9:7.1f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
