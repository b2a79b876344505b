# ---------------------------------------------------------------------------
# stress.py: largest terminal voltage of a cell's devices in a transient
# ---------------------------------------------------------------------------
import argparse
import glob
import os
import sys

import numpy as np

from vibra_tiles.benches import edges
from vibra_tiles.sizing import ota

# the deck writes vdd, the clock, the level side and the plate side first,
# then the cell's inner nets as v(xname.net)
PORTS = ("VDD", "CK", "A", "Z")
SETTLE_S = 5e-9


class StressError(RuntimeError):
    pass


def read(path):
    """Time and every net of one wrdata file with its header, by the cell's net names."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise StressError(f"{path}: {error}") from error
    if len(header) < len(PORTS) + 1 or header[0] != "time" or data.shape[1] != len(header):
        raise StressError(f"{path}: {data.shape[1]} columns under the header {header}")
    levels = {}
    for index, name in enumerate(header[1:], 1):
        if index <= len(PORTS):
            net = PORTS[index - 1]
        elif name.startswith("v(x") and "." in name and name.endswith(")"):
            net = name[2:-1].split(".", 1)[1].upper()
        else:
            raise StressError(f"{path}: unread column {name}")
        levels[net] = data[:, index]
    levels["VSS"] = np.zeros(len(data))
    return data[:, 0], levels


def worst(folder, cell):
    """The largest terminal voltage over every stress file, with its device, time and file."""
    terminals = ota.netlist_nets(os.path.join(folder, "cells.spice"), cell)
    files = sorted(glob.glob(os.path.join(folder, "stress_*.txt")))
    if not files:
        raise StressError(f"{folder}: no stress_*.txt")
    found = []
    for path in files:
        time, levels = read(path)
        vdd = float(levels["VDD"].max())
        try:
            (span, device, at), _ = edges.worst(time, levels, terminals, vdd, after=SETTLE_S)
        except edges.EdgeError as error:
            raise StressError(f"{path}: {error}") from error
        found.append((span, device, at, os.path.basename(path)))
    return max(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest terminal voltage of a cell's devices.")
    parser.add_argument("cell")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", ""))
    args = parser.parse_args(argv)
    if not args.folder:
        print("stress: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        span, device, at, file = worst(args.folder, args.cell)
    except (StressError, ota.SizingError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    print(f"stress: {device} at {at * 1e9:.2f} ns in {file}")
    print(f"stress_max_v = {span:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
