# ---------------------------------------------------------------------------
# noise.py: thermal and total input noise of the noise bench
# ---------------------------------------------------------------------------
import math
import os
import sys

FLICKER = "1overf"
SPECTRA = ("frequency", "inoise_spectrum", "onoise_spectrum")
TOLERANCE = 1e-3

# figure, the raw files of its two levels, whether flicker counts
FIGURES = (
    ("vin_nv", ("noise_low.raw", "noise_high.raw"), False),
    ("vin_total_nv", ("noise_low.raw", "noise_high.raw"), True),
    ("vin_ph1_nv", ("noise_ph1_low.raw", "noise_ph1_high.raw"), False),
)


class NoiseError(RuntimeError):
    pass


def read_raw(path):
    """Vectors of a one-point ASCII raw file, by name."""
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
    if points != 1:
        raise NoiseError(f"{path}: {points} points, expected 1")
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
            numbers.append(float(words[-1]))
        except ValueError as error:
            raise NoiseError(f"{path}: unreadable value line {line!r}") from error
    if len(names) != count or len(numbers) != count:
        raise NoiseError(f"{path}: {len(names)} names and {len(numbers)} values, expected {count}")
    vectors = dict(zip(names, numbers))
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


def figures(folder):
    """Each figure in nV/rtHz, the worse of its two levels."""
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
