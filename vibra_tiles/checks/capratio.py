# ---------------------------------------------------------------------------
# capratio.py: extracted capacitor ratios against their hand values
# ---------------------------------------------------------------------------
import argparse
import os
import re
import sys
from dataclasses import dataclass

from vibra_tiles import tech

MIM = "sky130_fd_pr__cap_mim_m3_1"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DEVICE = re.compile(rf"^X\S*\s+(\S+)\s+(\S+)\s+{MIM}\s+(.*)$")
WIRE = re.compile(rf"^C\S*\s+(\S+)\s+(\S+)\s+({NUMBER})$")
PARAMETER = re.compile(rf"(\w+)=({NUMBER})")
# resistors carry no capacitance; they are read and passed over
RESISTOR = re.compile(rf"^R\S*\s+\S+\s+\S+\s+{NUMBER}[a-zA-Z]*$")


class RatioError(Exception):
    """A netlist that can't be read, or a group that isn't in it."""


@dataclass
class Ratio:
    numerator: str
    denominator: str
    value: float
    expected: float

    @property
    def error_pct(self):
        return (self.value / self.expected - 1) * 100


def mim_ff(w, l):
    return tech.MIM_FF_PER_UM2 * (w + tech.MIM_DW_UM) * (l + tech.MIM_DW_UM)


def capacitances(text, source="netlist"):
    """fF between T<group> and B<group> for every group: MiM units plus wiring."""
    groups = {}
    wiring = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*") or line.startswith(".") or line.startswith("+"):
            continue
        device = DEVICE.match(line)
        if device:
            top, bottom, rest = device.groups()
            values = dict(PARAMETER.findall(rest))
            if "w" not in values or "l" not in values:
                raise RatioError(f"{source}:{number}: MiM without w and l: {line}")
            groups.setdefault((top, bottom), []).append(mim_ff(float(values["w"]), float(values["l"])))
            continue
        wire = WIRE.match(line)
        if wire:
            first, second, farads = wire.groups()
            key = frozenset((first, second))
            wiring[key] = wiring.get(key, 0.0) + float(farads) * 1e15
            continue
        if RESISTOR.match(line):
            continue
        raise RatioError(f"{source}:{number}: line not understood: {line}")
    found = {}
    for (top, bottom), units in groups.items():
        if top.startswith("T") and bottom == "B" + top[1:]:
            found[top[1:]] = sum(units) + wiring.get(frozenset((top, bottom)), 0.0)
    return found


def ratios(path, pairs, expected):
    """Ratio of each (numerator, denominator) group pair from an extracted netlist."""
    if not os.path.isfile(path):
        raise RatioError(f"{path}: no extracted netlist")
    with open(path) as handle:
        text = handle.read()
    if not text.strip():
        raise RatioError(f"{path}: empty netlist")
    found = capacitances(text, path)
    result = []
    for numerator, denominator in pairs:
        for group in (numerator, denominator):
            if group not in found:
                raise RatioError(f"{path}: no capacitor between T{group} and B{group}")
        result.append(Ratio(numerator, denominator, found[numerator] / found[denominator], expected))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vibra_tiles.checks.capratio")
    parser.add_argument("netlist")
    parser.add_argument("--ratio", action="append", required=True, metavar="NUM:DEN")
    parser.add_argument("--expect", required=True, metavar="A/B", help="hand value, such as 10/3")
    parser.add_argument("--tolerance-pct", type=float, default=0.5)
    args = parser.parse_args(argv)
    try:
        top, bottom = (float(v) for v in args.expect.split("/"))
        pairs = [tuple(item.split(":")) for item in args.ratio]
        if any(len(pair) != 2 for pair in pairs):
            raise RatioError(f"ratios {args.ratio} are not all NUM:DEN")
        result = ratios(args.netlist, pairs, top / bottom)
    except (RatioError, ValueError, ZeroDivisionError) as error:
        print(f"CAPRATIO ERROR: {error}")
        return 2

    worst = max(result, key=lambda r: (abs(r.error_pct), r.numerator, r.denominator))
    for ratio in result:
        print(f"{ratio.numerator}/{ratio.denominator} = {ratio.value:.5f}  "
              f"hand {ratio.expected:.5f}  error {ratio.error_pct:+.3f} %")
    if abs(worst.error_pct) <= args.tolerance_pct:
        print(f"CAPRATIO PASS worst {worst.numerator}/{worst.denominator} {worst.error_pct:+.3f} %")
        return 0
    print(f"CAPRATIO FAIL {worst.numerator}/{worst.denominator} {worst.error_pct:+.3f} % "
          f"over {args.tolerance_pct} %")
    return 1


if __name__ == "__main__":
    sys.exit(main())
