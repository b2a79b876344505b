# ---------------------------------------------------------------------------
# devices.py: unit devices drawn by Magic's sky130 generators
# ---------------------------------------------------------------------------
import os
import subprocess
from dataclasses import dataclass, field

import klayout.db as kdb

from vibra_tiles import tech
from vibra_tiles.gds import LayoutError, read_device
from vibra_tiles.grid import on_manufacturing_grid

# the Magic script ships inside the package, so an installed copy finds it too
UNITS_SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "magic", "units.tcl")

MIN_W = {"nfet": 0.42, "pfet": 0.42}
MIN_L = {("nfet", "svt"): 0.15, ("pfet", "svt"): 0.15,
         ("nfet", "lvt"): 0.15, ("pfet", "lvt"): 0.35}
FLAVOURS = ("svt", "lvt")
MIM_MIN = 2.0
MIM_MAX = 30.0


def _um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".").replace(".", "p")


def _check_size(what, value, least, most=None):
    if not on_manufacturing_grid(value):
        raise ValueError(f"{what} = {value} um is off the 5 nm manufacturing grid")
    if value < least - 1e-9:
        raise ValueError(f"{what} = {value} um is under the least {least} um")
    if most is not None and value > most + 1e-9:
        raise ValueError(f"{what} = {value} um is over the most {most} um")


@dataclass(frozen=True)
class Device:
    """One device cell for Magic to draw."""
    cell: str
    generator: str
    params: tuple = field(default_factory=tuple)

    def request_line(self):
        words = [self.cell, self.generator]
        for key, value in self.params:
            words += [key, str(value)]
        return " ".join(words)

    @property
    def gds(self):
        return os.path.join(units_dir(), f"{self.cell}.gds")


def model(kind, flavour="svt"):
    """The PDK's device name of a MOS kind and threshold flavour."""
    if kind not in MIN_W:
        raise ValueError(f"unknown MOS kind {kind}")
    if flavour not in FLAVOURS:
        raise ValueError(f"unknown flavour {flavour}, one of {FLAVOURS}")
    return f"sky130_fd_pr__{kind}_01v8" + ("_lvt" if flavour == "lvt" else "")


def mos(kind, w, l, fingers, flavour="svt"):
    """A MOS device with its gate contacts on top and li1 only on source and drain."""
    generator = model(kind, flavour)
    _check_size("W", w, MIN_W[kind])
    _check_size("L", l, MIN_L[(kind, flavour)])
    if int(fingers) != fingers or fingers < 1:
        raise ValueError(f"fingers = {fingers} must be a whole number of one or more")
    tag = kind if flavour == "svt" else f"{kind}_{flavour}"
    cell = f"dev_{tag}_w{_um(w)}_l{_um(l)}_nf{int(fingers)}"
    params = (("w", f"{w:.3f}"), ("l", f"{l:.3f}"), ("nf", int(fingers)), ("m", 1),
              ("guard", 0), ("topc", 1), ("botc", 0), ("full_metal", 0),
              ("viasrc", 0), ("viadrn", 0), ("viagate", 0))
    return Device(cell, generator, params)


def mim(w, l):
    """A MiM capacitor cap_mim_m3_1 without its own bottom-plate strap."""
    _check_size("W", w, MIM_MIN, MIM_MAX)
    _check_size("L", l, MIM_MIN, MIM_MAX)
    cell = f"dev_mim_w{_um(w)}_l{_um(l)}"
    params = (("w", f"{w:.3f}"), ("l", f"{l:.3f}"), ("nx", 1), ("ny", 1),
              ("bconnect", 0), ("tconnect", 0))
    return Device(cell, "sky130_fd_pr__cap_mim_m3_1", params)


# ---------------------------------------------------------------------------
# the batch session
# ---------------------------------------------------------------------------
def magicrc():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", tech.PDK)
    path = os.path.join(root, pdk, "libs.tech", "magic", f"{pdk}.magicrc")
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: Magic start-up file of {pdk} not found")
    return path


def units_dir():
    """Where the unit devices are drawn: build/units under the working folder."""
    return os.path.join(os.getcwd(), "build", "units")


def _magic_says(result):
    """Magic's own error lines, or its last lines where it names none."""
    lines = (result.stderr + result.stdout).strip().splitlines()
    errors = [line for line in lines if "error" in line.lower() or line.startswith("units.tcl:")]
    return "\n".join((errors or lines)[-8:]) or "(Magic printed nothing)"


def draw(devices, outdir=None, script=UNITS_SCRIPT):
    """Draw every device in one Magic session; return {cell: gds path}."""
    outdir = outdir or units_dir()
    if not os.path.isfile(script):
        raise LayoutError(f"{script}: the Magic script of the unit devices is missing "
                          "(it ships as package data of vibra_tiles)")
    devices = sorted(set(devices), key=lambda d: d.cell)
    os.makedirs(outdir, exist_ok=True)
    request = os.path.join(outdir, "request.txt")
    with open(request, "w") as handle:
        handle.write("".join(d.request_line() + "\n" for d in devices))
    for device in devices:
        path = os.path.join(outdir, f"{device.cell}.gds")
        if os.path.exists(path):
            os.remove(path)
    env = dict(os.environ, VT_UNITS_REQUEST=request, VT_UNITS_DIR=outdir)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", magicrc(), script]
    try:
        result = subprocess.run(command, env=env, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=600)
    except FileNotFoundError:
        raise LayoutError("magic is not on PATH") from None
    with open(os.path.join(outdir, "magic.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LayoutError(f"magic ended with {result.returncode}:\n{_magic_says(result)}")
    paths = {}
    for device in devices:
        path = os.path.join(outdir, f"{device.cell}.gds")
        if not os.path.isfile(path):
            raise LayoutError(f"magic wrote no GDS for device {device.cell}:\n{_magic_says(result)}")
        read_device(path, device.cell)
        paths[device.cell] = path
    return paths


# ---------------------------------------------------------------------------
# geometry of a drawn device
# ---------------------------------------------------------------------------
def shapes(path, cellname):
    """{layer name: [klayout Box]} of a device cell, flattened, in nm."""
    layout = read_device(path, cellname)
    cell = layout.cell(cellname)
    found = {}
    for name, (layer, datatype) in tech.LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        region = kdb.Region(cell.begin_shapes_rec(index))
        boxes = [polygon.bbox() for polygon in region.each()]
        if boxes:
            found[name] = boxes
    return found
