# ---------------------------------------------------------------------------
# powerup.py: periods from en_bias rising to the settled operating point
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np

# the deck's two runs, by file and length in periods
REFERENCE = ("reference.txt", 40)
POWERUP = ("powerup.txt", 20)

NODES = ("outp", "outn", "cmfb", "ibias", "vsum", "cmbias", "vbp", "vcn", "vcp", "vbt",
         "ncas_gate", "pcas_gate", "gate_a", "gate_b")
CHARGE = "charge"
COLUMNS = ("period", "at_ns", "chop_state", "charge_pc") + tuple(f"{node}_v" for node in NODES)

PERIOD_NS = 200.0
STROBE_NS = 188.0
TIME_TOLERANCE_NS = 0.01
STATE_TOLERANCE = 0.05

# settling bands
REFERENCE_PERIODS = 10
REFERENCE_BAND_V = 0.5e-3
BAND_V = 1e-3
CHARGE_BAND = 0.01


class PowerupError(RuntimeError):
    pass


def read(path, periods):
    """One run's strobes: the chop state, the charge in pC and every node in V, a value per period."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PowerupError(f"{path}: {error}") from error
    header = lines[0].split() if lines else []
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise PowerupError(f"{path}: no column {', '.join(missing)}")
    rows = [line for line in lines[1:] if line.strip()]
    if len(rows) != periods:
        raise PowerupError(f"{path}: {len(rows)} periods, expected {periods}")
    try:
        data = np.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise PowerupError(f"{path}: {error}") from error
    if data.shape[1] != len(header):
        raise PowerupError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        raise PowerupError(f"{path}: a value of period {row + 1} is not a number")
    column = {name: data[:, header.index(name)] for name in COLUMNS}

    # the strobes must be where the deck is meant to put them
    if not np.array_equal(column["period"], np.arange(1, periods + 1)):
        raise PowerupError(f"{path}: periods are not numbered 1 to {periods}")
    expected_ns = (column["period"] - 1) * PERIOD_NS + STROBE_NS
    late = np.abs(column["at_ns"] - expected_ns) > TIME_TOLERANCE_NS
    if late.any():
        row = int(np.argmax(late))
        raise PowerupError(f"{path}: period {row + 1} strobed at {column['at_ns'][row]:g} ns, "
                           f"expected {expected_ns[row]:g} ns")
    state = np.rint(column["chop_state"])
    if np.any(np.abs(column["chop_state"] - state) > STATE_TOLERANCE) or not set(state) <= {0.0, 1.0}:
        raise PowerupError(f"{path}: chop_state is neither 0 nor 1 in some period")

    strobes = {node: column[f"{node}_v"] for node in NODES}
    strobes[CHARGE] = column["charge_pc"]
    return state.astype(int), strobes


def finals(state, strobes):
    """The reference's last value of every node and of the charge in each chop state, once it is settled."""
    found = {}
    for chop in sorted(set(state[-REFERENCE_PERIODS:])):
        rows = np.flatnonzero(state == chop)
        rows = rows[rows >= len(state) - REFERENCE_PERIODS]
        found[chop] = {}
        for name, values in strobes.items():
            last = values[rows]
            spread = last.max() - last.min()
            if name == CHARGE:
                if not last[-1] > 0:
                    raise PowerupError(f"the reference draws no charge from vdd in chop state {chop}")
                if spread > CHARGE_BAND * last[-1]:
                    raise PowerupError(f"the reference is not settled: its charge per period moves by "
                                       f"{spread / last[-1] * 100:.3g} % over its last {REFERENCE_PERIODS} "
                                       f"periods in chop state {chop}")
            elif spread > REFERENCE_BAND_V:
                raise PowerupError(f"the reference is not settled: {name} moves by {spread * 1e3:.3g} mV "
                                   f"over its last {REFERENCE_PERIODS} periods in chop state {chop}")
            found[chop][name] = last[-1]
    return found


def settling(reference, run):
    """The period from which each node and the charge stay in their bands, and each one's miss in the last period."""
    final = finals(*reference)
    state, strobes = run
    lacking = sorted(set(state) - set(final))
    if lacking:
        raise PowerupError(f"the reference has no period in chop state {lacking[0]}")
    target = {name: np.array([final[chop][name] for chop in state]) for name in strobes}
    periods = len(state)
    settled = {}
    misses = {}
    for name, values in strobes.items():
        if name == CHARGE:
            miss = np.abs(values - target[name]) / target[name]
            outside = miss > CHARGE_BAND
        else:
            miss = np.abs(values - target[name])
            outside = miss > BAND_V
        missed = np.flatnonzero(outside)
        settled[name] = int(missed[-1]) + 2 if missed.size else 1
        misses[name] = miss[-1]
    return settled, misses, periods


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("powerup: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        reference = read(os.path.join(folder, REFERENCE[0]), REFERENCE[1])
        run = read(os.path.join(folder, POWERUP[0]), POWERUP[1])
        settled, misses, periods = settling(reference, run)
    except PowerupError as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1

    worst = max(settled.values())
    last = [name for name, period in settled.items() if period == worst]
    if worst > periods:
        described = ", ".join(f"{name} still {misses[name] * 100:.3g} % off" if name == CHARGE
                              else f"{name} still {misses[name] * 1e3:.3g} mV off" for name in last)
        print(f"powerup: not settled within {periods} periods, {described} in period {periods}")
    else:
        print(f"powerup: {', '.join(last)} settled last, in period {worst}")
    print(f"settle_periods = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
