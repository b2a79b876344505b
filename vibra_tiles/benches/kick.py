# ---------------------------------------------------------------------------
# kick.py: ibias and vsum disturbed at the falling edges of ph1
# ---------------------------------------------------------------------------
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from vibra_tiles.sizing import ota, spice

WORK = os.path.join(spice.ROOT, "build", "kick")
SUPPLY = os.path.join(spice.ROOT, "benches", "supply.sp")
NETS = ("ibias_clk", "vsum_clk")

# ph1 falls at 295, 495 and 695 ns in the supply bench's clocked network, and
# ph2 rises 10 ns after each
FALLS_NS = (295.0, 495.0, 695.0)
BEFORE_NS = 1.0
WINDOW_NS = 10.0
END_NS = 720.0


class KickError(RuntimeError):
    pass


def network(path=SUPPLY):
    """The clocked charge-transfer network of the supply bench, as it stands."""
    try:
        with open(path) as handle:
            text = handle.read()
        return text[text.index("* second ota"):text.index(".control")]
    except (OSError, ValueError) as error:
        raise KickError(f"{path}: no clocked network") from error


def deck(netlist_path, corner, data_path):
    return (spice.header(f"ph1 kick, {corner['name']}", corner["process"], corner["temp"])
            + f".include {netlist_path}\n.param vdd={corner['vdd']}\n" + network()
            + f".control\ntran 0.05n {END_NS}n 0 0.1n\n"
            + f"wrdata {data_path} " + " ".join(f"v({net})" for net in NETS) + "\n.endc\n.end\n")


def read(data_path):
    try:
        data = np.loadtxt(data_path, ndmin=2)
    except (OSError, ValueError) as error:
        raise KickError(f"{data_path}: {error}") from error
    if data.shape[1] != 2 * len(NETS) or data.shape[0] < 2:
        raise KickError(f"{data_path}: {data.shape[1]} columns for {len(NETS)} nets")
    return data[:, 0], {net: data[:, 1 + 2 * index] for index, net in enumerate(NETS)}


def kicks(time, levels, falls_ns=FALLS_NS):
    """Largest excursion of each net within the window after a fall, from its level just before.

    Each is (volts, time in s, volts left at the end of the window), the
    excursion's sign kept, the largest left of any fall.
    """
    found = {}
    for net, level in levels.items():
        largest, left = None, 0.0
        for fall in falls_ns:
            start, end = (fall - BEFORE_NS) * 1e-9, (fall + WINDOW_NS) * 1e-9
            if time[0] > start or time[-1] < end:
                raise KickError(f"the run does not cover the fall at {fall} ns")
            base = float(np.interp(start, time, level))
            inside = (time > start) & (time <= end)
            excursion = level[inside] - base
            index = int(np.abs(excursion).argmax())
            candidate = (float(excursion[index]), float(time[inside][index]))
            if largest is None or abs(candidate[0]) > abs(largest[0]):
                largest = candidate
            left = max(left, abs(float(np.interp(end, time, level)) - base))
        found[net] = (*largest, left)
    return found


def run(netlist_path, corners, workdir=WORK, jobs=2):
    os.makedirs(workdir, exist_ok=True)

    def one(corner):
        data_path = os.path.join(workdir, f"kick_{corner['name']}.txt")
        spice.run(deck(netlist_path, corner, data_path), workdir, f"kick_{corner['name']}")
        return corner["name"], kicks(*read(data_path))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, corners))


def main(argv=None):
    parser = argparse.ArgumentParser(description="ibias and vsum disturbed at the falling edges of ph1.")
    parser.add_argument("--netlist", default=ota.NETLIST)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        found = run(args.netlist, spice.corners(), jobs=args.jobs)
    except (KickError, spice.SpiceError) as error:
        print(f"KICK FAIL: {error}", file=sys.stderr)
        return 1
    print(f"{'corner':<14} {'ibias, at, left after 10 ns':<34} {'vsum, at, left after 10 ns'}")
    for corner, each in found.items():
        print(f"{corner:<14} " + "   ".join(f"{kick * 1e3:7.1f} mV {at * 1e9:6.1f} ns {left * 1e3:5.2f} mV"
                                           for kick, at, left in (each[net] for net in NETS)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
