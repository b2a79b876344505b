# ---------------------------------------------------------------------------
# spice.py: ngspice runs and the locked corners
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LIMITS = os.path.join(ROOT, "signoff", "integrator1.limits.toml")
TIMEOUT_S = 900

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
VALUE = re.compile(r"^\s*([A-Za-z_@][\w@\[\]\.\(\)\-]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SpiceError(RuntimeError):
    pass


def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = os.path.join(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(path):
        raise SpiceError(f"no model library at {path}")
    return path


def corners(path=LIMITS):
    """The locked corners, in file order: name, process, vdd, temp."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{path}: {error}") from error
    found = data.get("corner")
    if not found:
        raise SpiceError(f"{path}: no [[corner]] table")
    return [{key: corner[key] for key in ("name", "process", "vdd", "temp")} for corner in found]


def header(title, process, temp):
    return (f"* {title}\n"
            f".lib {library()} {process}\n"
            f".temp {temp}\n"
            ".options num_threads=1\n")


def run(deck, workdir, name):
    """Run one deck in batch mode; the whole output, or SpiceError."""
    os.makedirs(workdir, exist_ok=True)
    path = os.path.join(workdir, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise SpiceError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{name}: ngspice ran past {TIMEOUT_S} s") from error
    output = done.stdout + done.stderr
    with open(os.path.join(workdir, f"{name}.log"), "w") as handle:
        handle.write(output)
    bad = [line for line in output.splitlines()
           if re.search(r"\berror\b|no such vector|not available|singular|aborted", line, re.I)]
    if done.returncode != 0 or bad:
        detail = "\n".join(bad[:5]) or output[-400:]
        raise SpiceError(f"{name}: ngspice failed (exit {done.returncode})\n{detail}")
    return output


def values(output):
    """Every 'name = number' line of a run, the last one winning."""
    found = {}
    for line in output.splitlines():
        match = VALUE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found
