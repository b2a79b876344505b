# ---------------------------------------------------------------------------
# lut.py: gm/ID tables of the unit fingers, swept in ngspice
# ---------------------------------------------------------------------------
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from vibra_tiles.sizing import spice

LUT_DIR = os.path.join(spice.ROOT, "build", "lut")

# the finger widths that the ota's tiles draw
FINGER_W = {"nfet": 2.0, "pfet": 4.0}
LENGTHS = (0.15, 0.25, 0.5, 1.0, 2.0, 4.0)
VGS = np.round(np.arange(0.0, 1.8001, 0.05), 3)
VDS = np.round(np.arange(0.05, 1.8001, 0.05), 3)
VSB = (0.0, 0.2, 0.4)
QUANTITIES = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgd", "cdd")
# magnitudes, so that a pfet table reads like an nfet one
MAGNITUDE = ("id", "vth", "vdsat", "cgg", "cdd")
LOGARITHMIC = ("id", "gm", "gds")
FLOOR = 1e-30
NOISE_VDS = 0.9
NOISE_LOW_HZ = 1e3
NOISE_HIGH_HZ = 1e9
TABLE_CORNERS = (("tt", 27),)


class TableError(ValueError):
    pass


def _instance(kind):
    return f"@m.xm.m{spice.MODELS[kind]}"


def _deck(kind, w, l, process, temp):
    sign = 1 if kind == "nfet" else -1
    device = _instance(kind)
    saves = " ".join(f"{device}[{name}]" for name in QUANTITIES)
    sweeps = []
    for index, vsb in enumerate(VSB):
        sweeps.append(f"alter Vb dc={-sign * vsb}\n"
                      f"dc Vg 0 {sign * VGS[-1]} {sign * 0.05} Vd {sign * VDS[0]} {sign * VDS[-1]} {sign * 0.05}\n"
                      f"wrdata dc{index}.txt {saves}")
    # noise first, so that its plots are noise1, noise3 and so on
    noise = (f"alter Vd dc={sign * NOISE_VDS}\n"
             "setplot const\nlet k = 1\n"
             f"foreach vg {' '.join(str(sign * v) for v in VGS[1:])}\n"
             "alter Vg dc=$vg\n"
             f"noise v(out) Vg lin 2 {NOISE_LOW_HZ} {NOISE_HIGH_HZ}\n"
             "setplot noise$&k\n"
             "let low = onoise_spectrum[0]\nlet high = onoise_spectrum[1]\n"
             "echo \"noise $vg $&low $&high\"\n"
             "setplot const\nlet k = k + 2\nend")
    return (spice.header(f"{kind} w={w} l={l} table", process, temp)
            + "Vg g 0 dc 0 ac 1\nVd dd 0 0\nVm dd d 0\nVb b 0 0\n"
            + f"Xm d g 0 b {spice.MODELS[kind]} w={w} l={l}\n"
            + "H1 out 0 Vm 1\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
            + noise + "\n" + f"save {saves}\n" + "\n".join(sweeps) + "\n.endc\n.end\n")


def _read_dc(path):
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise TableError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape != (len(VGS) * len(VDS), len(QUANTITIES) + 1):
        raise TableError(f"{path}: {data.shape} values, expected {len(VGS) * len(VDS)} rows")
    return data[:, 1:].reshape(len(VDS), len(VGS), len(QUANTITIES))


def _read_noise(output):
    rows = [line.split()[1:] for line in output.splitlines() if line.startswith("noise ")]
    if len(rows) != len(VGS) - 1:
        raise TableError(f"{len(rows)} noise points, expected {len(VGS) - 1}")
    low = np.array([0.0] + [float(row[1]) for row in rows]) ** 2
    high = np.array([0.0] + [float(row[2]) for row in rows]) ** 2
    thermal = high
    flicker = np.maximum(low - high, 0.0) * NOISE_LOW_HZ
    return thermal, flicker


def sweep_one(kind, l, process="tt", temp=27, workdir=None):
    """One length of one kind: the dc grid and the noise column."""
    w = FINGER_W[kind]
    name = f"{kind}_l{l:g}_{process}_{temp}".replace("-", "m")
    workdir = workdir or os.path.join(LUT_DIR, "runs", name)
    output = spice.run(_deck(kind, w, l, process, temp), workdir, name)
    grid = np.stack([_read_dc(os.path.join(workdir, f"dc{index}.txt")) for index in range(len(VSB))])
    for column, quantity in enumerate(QUANTITIES):
        if quantity in MAGNITUDE:
            grid[..., column] = np.abs(grid[..., column])
    thermal, flicker = _read_noise(output)
    return grid, thermal, flicker


def sweep(kind, process="tt", temp=27, jobs=2):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        parts = list(pool.map(lambda l: sweep_one(kind, l, process, temp), LENGTHS))
    grid = np.stack([part[0] for part in parts])
    thermal = np.stack([part[1] for part in parts])
    flicker = np.stack([part[2] for part in parts])
    path = table_path(kind, process, temp)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    np.savez_compressed(path, kind=kind, w=FINGER_W[kind], process=process, temp=temp,
                        lengths=np.array(LENGTHS), vsb=np.array(VSB), vds=VDS, vgs=VGS,
                        quantities=np.array(QUANTITIES), grid=grid,
                        noise_vds=NOISE_VDS, thermal=thermal, flicker=flicker)
    return path


def table_path(kind, process="tt", temp=27, folder=LUT_DIR):
    return os.path.join(folder, f"{kind}_w{FINGER_W[kind]:g}_{process}_{temp}.npz".replace("-", "m"))


# ---------------------------------------------------------------------------
# look-up
# ---------------------------------------------------------------------------
SLICE_VGS = (0.3, 1.0)
SLICE_VDS = (0.1, 1.0)
SLICE_VSB = (0.0, 0.2)


def write_slice(table, path, l):
    """A small text slice of one table at one length, for the tests."""
    row = table._length(l)
    vgs = (table.vgs >= SLICE_VGS[0] - 1e-9) & (table.vgs <= SLICE_VGS[1] + 1e-9)
    vds = (table.vds >= SLICE_VDS[0] - 1e-9) & (table.vds <= SLICE_VDS[1] + 1e-9)
    vsb = np.isin(np.round(table.vsb, 3), SLICE_VSB)
    cube = table.grid[row][vsb][:, vds][:, :, vgs]
    lines = [f"# {table.kind} finger w={table.w:g} l={l:g} at {table.process}, {table.temp:g} C",
             "# Generated by python -m vibra_tiles.sizing.lut --slice from the swept table; do not edit.",
             f"# kind {table.kind}", f"# w {table.w:g}", f"# process {table.process}",
             f"# temp {table.temp:g}", f"# lengths {l:g}", f"# noise_vds {table.noise_vds:g}",
             "# vsb " + " ".join(f"{v:g}" for v in table.vsb[vsb]),
             "# vds " + " ".join(f"{v:g}" for v in table.vds[vds]),
             "# vgs " + " ".join(f"{v:g}" for v in table.vgs[vgs]),
             "# thermal " + " ".join(f"{v:.6e}" for v in table.thermal[row][vgs]),
             "# flicker " + " ".join(f"{v:.6e}" for v in table.flicker[row][vgs]),
             "# columns " + " ".join(table.quantities)]
    for index in np.ndindex(cube.shape[:3]):
        lines.append(" ".join(f"{v:.7e}" for v in cube[index]))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def _read_slice(path):
    header, rows = {}, []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if words[0] == "#":
                if len(words) > 2 and words[1] in ("kind", "w", "process", "temp", "lengths", "noise_vds",
                                                   "vsb", "vds", "vgs", "thermal", "flicker", "columns"):
                    header[words[1]] = words[2:]
                continue
            try:
                rows.append([float(word) for word in words])
            except ValueError as error:
                raise TableError(f"{path}:{number}: not a number row") from error
    for key in ("kind", "w", "process", "temp", "lengths", "noise_vds", "vsb", "vds", "vgs",
                "thermal", "flicker", "columns"):
        if key not in header:
            raise TableError(f"{path}: no '# {key}' line")
    axes = [np.array([float(v) for v in header[key]]) for key in ("vsb", "vds", "vgs")]
    quantities = tuple(header["columns"])
    shape = (1, len(axes[0]), len(axes[1]), len(axes[2]), len(quantities))
    grid = np.array(rows)
    if grid.size != np.prod(shape):
        raise TableError(f"{path}: {len(rows)} rows, expected {np.prod(shape[:4])}")
    return {"kind": header["kind"][0], "w": float(header["w"][0]), "process": header["process"][0],
            "temp": float(header["temp"][0]), "lengths": np.array([float(header["lengths"][0])]),
            "vsb": axes[0], "vds": axes[1], "vgs": axes[2], "quantities": np.array(quantities),
            "grid": grid.reshape(shape), "noise_vds": float(header["noise_vds"][0]),
            "thermal": np.array([[float(v) for v in header["thermal"]]]),
            "flicker": np.array([[float(v) for v in header["flicker"]]])}


class Table:
    """One finger of one kind at one corner: quantities against L, VSB, VDS, VGS."""

    def __init__(self, path):
        try:
            data = _read_slice(path) if path.endswith(".txt") else np.load(path, allow_pickle=False)
            self.kind = str(data["kind"])
            self.w = float(data["w"])
            self.process, self.temp = str(data["process"]), float(data["temp"])
            self.lengths = tuple(float(l) for l in data["lengths"])
            self.vsb, self.vds, self.vgs = data["vsb"], data["vds"], data["vgs"]
            self.quantities = tuple(str(q) for q in data["quantities"])
            self.grid = data["grid"]
            self.noise_vds = float(data["noise_vds"])
            self.thermal, self.flicker = data["thermal"], data["flicker"]
        except FileNotFoundError as error:
            raise TableError(f"no table at {path}; run python -m vibra_tiles.sizing.lut") from error
        except TableError:
            raise
        except (OSError, KeyError, ValueError, EOFError) as error:
            raise TableError(f"{path}: not a table ({error})") from error
        expected = (len(self.lengths), len(self.vsb), len(self.vds), len(self.vgs), len(self.quantities))
        if self.grid.shape != expected or not np.all(np.isfinite(self.grid)):
            raise TableError(f"{path}: grid {self.grid.shape} does not match its axes {expected}")
        self.path = path

    def _length(self, l):
        for index, length in enumerate(self.lengths):
            if abs(length - l) < 1e-9:
                return index
        raise TableError(f"L = {l} um is not a table length {self.lengths}")

    def _inside(self, name, value, axis):
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            raise TableError(f"{name} = {value} V is outside the table ({axis[0]} to {axis[-1]} V)")

    def _interpolate(self, values, quantity, point):
        # currents and conductances grow exponentially below threshold, so they
        # are interpolated as logarithms
        axes = (self.vsb, self.vds, self.vgs)
        if quantity in LOGARITHMIC:
            logs = np.log(np.maximum(np.abs(values), FLOOR))
            return float(np.exp(RegularGridInterpolator(axes, logs)(point)[0]))
        return float(RegularGridInterpolator(axes, values)(point)[0])

    def lookup(self, l, vgs, vds, vsb=0.0):
        """Every quantity of one finger, interpolated; magnitudes for a pfet."""
        self._inside("VGS", vgs, self.vgs)
        self._inside("VDS", vds, self.vds)
        self._inside("VSB", vsb, self.vsb)
        cube = self.grid[self._length(l)]
        result = {}
        for column, quantity in enumerate(self.quantities):
            result[quantity] = self._interpolate(cube[..., column], quantity, [vsb, vds, vgs])
        result.update(self._noise(self._length(l), result["id"]))
        return result

    def _noise(self, row, current):
        # the noise column was taken at one VDS, so it is read at equal drain
        # current, not at equal VGS, which DIBL would shift
        column = np.flatnonzero(np.isclose(self.vds, self.noise_vds))
        if column.size != 1:
            raise TableError(f"{self.path}: no VDS column at the noise point {self.noise_vds} V")
        currents = self.grid[row, 0, column[0], :, self.quantities.index("id")]
        found = {}
        for name, density in (("thermal", self.thermal[row]), ("flicker", self.flicker[row])):
            usable = (currents > FLOOR) & (density > 0)
            if usable.sum() < 2:
                raise TableError(f"{self.path}: no {name} noise column")
            found[name] = float(np.exp(np.interp(np.log(current), np.log(currents[usable]),
                                                 np.log(density[usable]))))
        return found

    def vgs_for(self, l, current, vds, vsb=0.0):
        """The VGS at which one finger carries current (A), by bisection on the grid curve."""
        cube = self.grid[self._length(l)]
        column = self.quantities.index("id")
        curve = np.array([self._interpolate(cube[..., column], "id", [vsb, vds, vgs]) for vgs in self.vgs])
        if not curve[0] < current < curve[-1]:
            raise TableError(f"{current:.3g} A a finger is outside the table at L = {l} um")
        return float(np.interp(np.log(current), np.log(curve), self.vgs))


def load(kind, process="tt", temp=27, folder=LUT_DIR):
    table = Table(table_path(kind, process, temp, folder))
    if table.kind != kind:
        raise TableError(f"{table.path} holds a {table.kind} table, not {kind}")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the gm/ID tables into build/lut.")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--kind", choices=sorted(FINGER_W), action="append")
    parser.add_argument("--slice", nargs=3, metavar=("KIND", "L", "PATH"),
                        help="write a text slice of a swept table instead of sweeping")
    args = parser.parse_args(argv)
    try:
        if args.slice:
            kind, l, path = args.slice
            write_slice(load(kind), path, float(l))
            print(path)
            return 0
        for kind in args.kind or sorted(FINGER_W):
            for process, temp in TABLE_CORNERS:
                print(sweep(kind, process, temp, args.jobs))
    except (spice.SpiceError, TableError) as error:
        print(f"LUT FAIL: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
