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
PARAMETER = re.compile(r"(\w+)=(\S+)")
# largest error of a ratio against its hand value
LIMIT_PCT = 0.5
# device counts that multiply a line
COUNTS = ("m", "mult")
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
            values = _values(rest, source, number, line)
            if "w" not in values or "l" not in values:
                raise RatioError(f"{source}:{number}: MiM without w and l: {line}")
            count = 1.0
            for key in COUNTS:
                if key in values:
                    if values[key] <= 0:
                        raise RatioError(f"{source}:{number}: {key}={values[key]:g} is no device count: {line}")
                    count *= values[key]
            groups.setdefault((top, bottom), []).append(count * mim_ff(values["w"], values["l"]))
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


def _values(text, source, number, line):
    """Numeric w, l, m and mult of a device line, keys in lower case."""
    values = {}
    for key, value in PARAMETER.findall(text):
        key = key.lower()
        if key not in ("w", "l") + COUNTS:
            continue
        if not re.fullmatch(NUMBER, value):
            raise RatioError(f"{source}:{number}: {key}={value} is not a plain number: {line}")
        values[key] = float(value)
    return values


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
            if found[group] <= 0:
                raise RatioError(f"{path}: no capacitance between T{group} and B{group}")
        result.append(Ratio(numerator, denominator, found[numerator] / found[denominator], expected))
    return result


def _fraction(text):
    """A positive hand value A/B, such as 10/3."""
    parts = text.split("/")
    if len(parts) != 2 or not all(re.fullmatch(NUMBER, part.strip()) for part in parts):
        raise RatioError(f"--expect {text!r} is not A/B")
    top, bottom = (float(part) for part in parts)
    if top <= 0 or bottom <= 0:
        raise RatioError(f"--expect {text!r} needs A and B above zero")
    return top / bottom


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vibra_tiles.checks.capratio")
    parser.add_argument("netlist")
    parser.add_argument("--ratio", action="append", required=True, metavar="NUM:DEN")
    parser.add_argument("--expect", required=True, metavar="A/B", help="hand value, such as 10/3")
    args = parser.parse_args(argv)
    try:
        expected = _fraction(args.expect)
        pairs = [tuple(item.split(":")) for item in args.ratio]
        if any(len(pair) != 2 or not all(pair) for pair in pairs):
            raise RatioError(f"ratios {args.ratio} are not all NUM:DEN")
        result = ratios(args.netlist, pairs, expected)
    except RatioError as error:
        print(f"CAPRATIO ERROR: {error}")
        return 2

    worst = max(result, key=lambda r: (abs(r.error_pct), r.numerator, r.denominator))
    for ratio in result:
        print(f"{ratio.numerator}/{ratio.denominator} = {ratio.value:.5f}  "
              f"hand {ratio.expected:.5f}  error {ratio.error_pct:+.3f} %")
    if abs(worst.error_pct) <= LIMIT_PCT:
        print(f"CAPRATIO PASS worst {worst.numerator}/{worst.denominator} {worst.error_pct:+.3f} %")
        return 0
    print(f"CAPRATIO FAIL {worst.numerator}/{worst.denominator} {worst.error_pct:+.3f} % "
          f"over {LIMIT_PCT} %")
    return 1


if __name__ == "__main__":
    sys.exit(main())
