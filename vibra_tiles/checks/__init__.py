# ---------------------------------------------------------------------------
# __init__.py: layout loading shared by the own checks
# ---------------------------------------------------------------------------
import os

import klayout.db as kdb

from vibra_tiles import tech


def load(path, cell, error):
    """The layout of path and its cell, or error raised with the reason."""
    if not os.path.isfile(path):
        raise error(f"no file {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as reason:
        raise error(f"cannot read {path}: {reason}") from None
    if abs(layout.dbu - tech.DBU_UM) > 1e-9:
        raise error(f"{path} has a database unit of {layout.dbu} um, not {tech.DBU_UM} um")
    top = layout.cell(cell)
    if top is None:
        raise error(f"no cell {cell} in {path}")
    return layout, top
