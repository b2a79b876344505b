# ---------------------------------------------------------------------------
# noise.py: input noise of the noise bench, refresh term included
# ---------------------------------------------------------------------------
import math
import os
import sys

FLICKER = "1overf"
SPECTRA = ("frequency", "inoise_spectrum", "onoise_spectrum")
TOLERANCE = 1e-3

# figure, the raw files of its two levels, whether flicker counts
FIGURES = (
    ("vin_thermal_nv", ("noise_low.raw", "noise_high.raw"), False),
    ("vin_ota_total_nv", ("noise_low.raw", "noise_high.raw"), True),
    ("vin_ph1_nv", ("noise_ph1_low.raw", "noise_ph1_high.raw"), False),
)

# refresh runs and their vectors; the ac runs drive each gate with 1 A
REFRESH = {
    "gate": ("refresh_gate.raw", ("v(onoise_total)",)),
    "node": ("refresh_node.raw", ("frequency", "gate")),
    "charge": ("refresh_charge.raw", ("frequency", "input")),
    "band": ("refresh_band.raw", ("frequency", "output")),
}
INJECTED_A = 1.0


class NoiseError(RuntimeError):
    pass


def read_table(path):
    """Every vector of an ASCII raw file by name, a list of points each, complex where the file is."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NoiseError(f"{path}: {error}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except (StopIteration, ValueError, IndexError) as error:
        raise NoiseError(f"{path}: not an ASCII raw file") from error
    names = []
    for line in lines[start + 1:values_at]:
        words = line.split()
        if len(words) < 2:
            raise NoiseError(f"{path}: unreadable variable line {line!r}")
        names.append(words[1])
    numbers = []
    for line in lines[values_at + 1:]:
        words = line.split()
        if not words:
            continue
        try:
            numbers.append(complex(*(float(part) for part in words[-1].split(","))))
        except (ValueError, TypeError) as error:
            raise NoiseError(f"{path}: unreadable value line {line!r}") from error
    if count < 1 or points < 1 or len(names) != count or len(numbers) != count * points:
        raise NoiseError(f"{path}: {len(names)} names and {len(numbers)} values, "
                         f"expected {count} x {points}")
    return {name: numbers[column::count] for column, name in enumerate(names)}


def read_raw(path):
    """Vectors of a one-point ASCII raw file of noise spectra, by name."""
    table = read_table(path)
    points = len(next(iter(table.values())))
    if points != 1:
        raise NoiseError(f"{path}: {points} points, expected 1")
    vectors = {name: values[0].real for name, values in table.items()}
    for name in SPECTRA:
        if name not in vectors:
            raise NoiseError(f"{path}: no {name}")
    return vectors


def densities(vectors, path=""):
    """Input-referred white and total density (V/rtHz) at the one frequency."""
    output = vectors["onoise_spectrum"]
    total = vectors["inoise_spectrum"]
    if not (output > 0 and total > 0):
        raise NoiseError(f"{path}: noise spectra are not positive")
    sources = [name for name in vectors if name not in SPECTRA]
    parents = {name.rsplit(".", 1)[0] for name in sources}
    leaves = [name for name in sources if name not in parents]
    if not leaves:
        raise NoiseError(f"{path}: no noise contributions")
    power = sum(vectors[name] ** 2 for name in leaves)
    if abs(power - output ** 2) > TOLERANCE * output ** 2:
        raise NoiseError(f"{path}: contributions add to {math.sqrt(power):.4g} V/rtHz, "
                         f"the output noise is {output:.4g} V/rtHz")
    flicker = sum(vectors[name] ** 2 for name in leaves if name.rsplit(".", 1)[-1] == FLICKER)
    gain = output / total
    return math.sqrt(max(output ** 2 - flicker, 0.0)) / gain, total


def corner_hz(frequency, response):
    """Where the response first falls 3 dB below its lowest-frequency value."""
    reference = abs(response[0])
    if not reference > 0:
        raise NoiseError("the band's response is zero at its first frequency")
    target = reference / math.sqrt(2)
    for index in range(1, len(response)):
        low, high = abs(response[index - 1]), abs(response[index])
        if high <= target < low:
            share = math.log(low / target) / math.log(low / high)
            return frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share
    raise NoiseError("the band never falls 3 dB")


def refresh(folder):
    """Noise held on the folding gates at each refresh, as an input density."""
    read = {}
    for key, (file, names) in REFRESH.items():
        path = os.path.join(folder, file)
        table = read_table(path)
        missing = [name for name in names if name not in table]
        if missing:
            raise NoiseError(f"{path}: no {', '.join(missing)}")
        read[key] = table
    sigma = read["gate"]["v(onoise_total)"][0].real
    node_hz, node = read["node"]["frequency"][0].real, read["node"]["gate"][0]
    charge_hz, held = read["charge"]["frequency"][0].real, read["charge"]["input"][0]
    if not (sigma > 0 and node_hz > 0 and charge_hz > 0 and abs(held) > 0):
        raise NoiseError(f"{folder}: a refresh run is zero or negative")

    # both gates driven in opposite senses, so the difference carries twice the charge
    capacitance = (2 * INJECTED_A / node).imag / (2 * math.pi * node_hz)
    if not capacitance > 0:
        raise NoiseError(f"{folder}: the folding gates show no capacitance")
    per_charge = abs(held) * 2 * math.pi * charge_hz / (2 * INJECTED_A)
    ratio = per_charge * capacitance
    band = read["band"]
    tau = 1 / (2 * math.pi * corner_hz([point.real for point in band["frequency"]], band["output"]))

    # a white density that gives the same variance over the loop's band, 1/(4 tau)
    density = ratio * sigma * math.sqrt(4 * tau)
    return {"vin_refresh_nv": density * 1e9, "refresh_gate_uv": sigma * 1e6,
            "refresh_gate_pf": capacitance * 1e12, "refresh_ratio": ratio, "refresh_tau_ns": tau * 1e9}


def figures(folder):
    """Each figure in nV/rtHz, the worse of its two levels, and the refresh's terms."""
    found = {}
    read = {}
    for name, files, with_flicker in FIGURES:
        worst = None
        for file in files:
            path = os.path.join(folder, file)
            if path not in read:
                read[path] = densities(read_raw(path), path)
            value = read[path][1 if with_flicker else 0] * 1e9
            worst = value if worst is None else max(worst, value)
        found[name] = worst
    found.update(refresh(folder))

    # the rows take the refresh term as one more uncorrelated source
    held = found["vin_refresh_nv"]
    found["vin_nv"] = math.hypot(found["vin_thermal_nv"], held)
    found["vin_total_nv"] = math.hypot(found["vin_ota_total_nv"], held)
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("noise: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        found = figures(folder)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
