# ---------------------------------------------------------------------------
# cmfb.py: switched-capacitor common-mode feedback of integrator1
# ---------------------------------------------------------------------------
import math

from vibra_tiles.checks.capratio import mim_ff
from vibra_tiles.sizing.devices import Device, SizingError

# the cmfb node carries both loads' gates; its sense capacitors must dominate
SENSE_OVER_GATE = 1.5
# A larger reference pair speeds the cmfb, which decays by only 0.74 a
# period in integrator1 because about 130 fF of load gates share each
# correction, but it loads the outputs in ph2: twice the sense pair missed the
# sizing's step at ff_hot_low (0.173 %) and the same as the sense pair left
# 0.093 % there, so the pair stays at half
REFERENCE_SHARE = 0.5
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
    # each period the reference pair shares charge with the sense pair
    decay = 2 * sense / (2 * sense + 2 * reference + gate_ff)
    periods = math.ceil(math.log(SETTLED_MV / START_ERROR_MV) / math.log(decay))
    attenuation = 2 * sense / (2 * sense + gate_ff)
    return {
        "devices": {"cm_sense": Device("mim", sense_side, sense_side, 1, "output to cmfb, each side"),
                    "cm_reference": Device("mim", reference_side, reference_side, 1,
                                           "vcm and cmbias, swapped in each period, each side")},
        "sense_ff": sense,
        "reference_ff": reference,
        "load_ff": sense + reference,
        "attenuation": attenuation,
        "decay_per_period": decay,
        "periods_to_1mv": periods,
    }
