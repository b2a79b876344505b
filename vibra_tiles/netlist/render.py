# ---------------------------------------------------------------------------
# render.py: schematic netlists from Jinja2 templates
# ---------------------------------------------------------------------------
import os
from dataclasses import dataclass, field

import jinja2

TEMPLATES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "templates")

MODELS = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
    "nfet_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_lvt": "sky130_fd_pr__pfet_01v8_lvt",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
}


@dataclass
class Element:
    name: str
    nodes: tuple
    model: str
    params: tuple = field(default_factory=tuple)


def _um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def mos(name, kind, w, l, fingers, drain, gate, source, body):
    """One element a finger, as Magic extracts them; never m=."""
    return [Element(f"{name}_f{finger}", (drain, gate, source, body), MODELS[kind],
                    (("w", _um(w)), ("l", _um(l))))
            for finger in range(int(fingers))]


def mim(name, w, l, top, bottom):
    """MiM capacitor, top plate first."""
    return [Element(name, (top, bottom), MODELS["mim"], (("w", _um(w)), ("l", _um(l))))]


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                              undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def render(cell, ports, elements, template="tile.spice.j2"):
    names = [e.name for e in elements]
    if len(names) != len(set(names)):
        raise ValueError(f"{cell}: element names repeat")
    return environment().get_template(template).render(cell=cell, ports=ports, devices=elements)
