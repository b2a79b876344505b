# ---------------------------------------------------------------------------
# cmfb.py: switched-capacitor common-mode feedback of integrator1
# ---------------------------------------------------------------------------
import math

from vibra_tiles.checks.capratio import mim_ff
from vibra_tiles.sizing.devices import Device, SizingError

# the cmfb node carries the common-mode folding gates of both halves; its
# sense capacitors must dominate them
SENSE_OVER_GATE = 1.5
# The reference pair is at least the sense pair, so that a period removes at
# least half of an error once cmfb holds.
REFERENCE_SHARE = 1.0
START_ERROR_MV = 50.0
SETTLED_MV = 1.0
MIM_STEP_UM = 0.5


def mim_side(target_ff):
    """Side of the least square MiM unit on a 0.5 um step that holds target_ff."""
    side = 2.0
    while mim_ff(side, side) < target_ff:
        side += MIM_STEP_UM
        if side > 30.0:
            raise SizingError(f"{target_ff:.0f} fF does not fit one MiM unit")
    return side


def size(gate_ff):
    """Sense and reference capacitors for a cmfb node loaded by gate_ff."""
    if gate_ff <= 0:
        raise SizingError(f"cmfb gate load {gate_ff} fF")
    sense_side = mim_side(SENSE_OVER_GATE * gate_ff / 2)
    sense = mim_ff(sense_side, sense_side)
    reference_side = mim_side(REFERENCE_SHARE * sense)
    reference = mim_ff(reference_side, reference_side)
    moving, holding = decays(sense, reference, gate_ff)
    periods = math.ceil(math.log(SETTLED_MV / START_ERROR_MV) / math.log(moving))
    attenuation = 2 * sense / (2 * sense + gate_ff)
    # in ph2 the reference pair joins the sense pair between the outputs and cmfb
    coupling = 2 * (sense + reference) / (2 * (sense + reference) + gate_ff)
    return {
        "devices": {"cm_sense": Device("mim", sense_side, sense_side, 1, "output to cmfb, each side"),
                    "cm_reference": Device("mim", reference_side, reference_side, 1,
                                           "vcm and cmbias, swapped in each period, each side")},
        "sense_ff": sense,
        "reference_ff": reference,
        "gate_ff": gate_ff,
        "load_ff": sense + reference,
        "attenuation": attenuation,
        "coupling": coupling,
        "decay_per_period": moving,
        "decay_holding": holding,
        "periods_to_1mv": periods,
    }


def decays(sense, reference, gate):
    """Error left after one period, with the outputs held and with cmfb held.

    With the outputs held, the charge that the reference pair brings in ph2
    is shared by both sense capacitors, both reference capacitors and the
    gates on cmfb, while the error sits on the sense capacitors and the gates.
    With cmfb held by the amplifier's own loop, each reference capacitor
    shares the error with its sense capacitor alone.
    """
    if min(sense, reference) <= 0 or gate < 0:
        raise SizingError(f"cmfb capacitors {sense}, {reference} and gates {gate} fF")
    moving = (2 * sense + gate) / (2 * sense + 2 * reference + gate)
    holding = sense / (sense + reference)
    return moving, holding
