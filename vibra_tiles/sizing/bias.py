# ---------------------------------------------------------------------------
# bias.py: reference, cascode gates, vsum and the cmfb level
# ---------------------------------------------------------------------------
from vibra_tiles.sizing.devices import Device, SizingError

LOGIC = {"nfet": (0.42, 0.15), "pfet": (1.0, 0.15)}
CLAMP_W, CLAMP_L = 0.42, 0.15
# Capacitors on the replica drops and the gate levels, the cascodes' and
# vsum's. Without them vcn rose at more than 1 V/ns when en_bias rose, and the
# channel charge of ncas_diode and ncas_drop pumped the small ncas_drop node
# to 2.8 V at the 1.98 V corners; vsum_level went up to 1.39 V past a rail
# in the same way.
DROP_HOLD = (5.0, 5.0)
GATE_HOLD = (8.0, 8.0)

# The cascode and vsum levels come from narrow long devices, whose sizes were
# chosen against the 21-corner headroom check. ncas_drop sets the folding
# nodes near 0.2 V and pcas_drop the load drains about 0.25 V under vdd.
NCAS_DROP = (0.42, 4.0)
PCAS_DROP = (1.0, 2.0)
# The vsum level is one bias finger's current through a long triode device
# whose gate rides a diode above it, 0.18 to 0.30 V over 21 corners; it rises
# with temperature, where the tail's VSG falls. A follower matched to the
# diode drives vsum, because the level alone sources only what its triode
# device gives up, and the top plates took vsum 30 mV down for ten periods
# after rst at dV of +70 mV.
VSUM_DROP = (0.42, 4.0)
# The held levels serve switched loads. vsum gives the top plates their
# common-mode charge in each ph1 (about 77 fC at dV of 70 mV), and cmbias
# refreshes the coupled folding gates and precharges the cmfb reference pair.
LEVEL_HOLD = (30.0, 30.0)


def size(targets, finger_w):
    supply, choices = targets["supply"], targets["choices"]
    unit = supply["unit_ua"]
    reference = supply["ibias_ua"] / unit
    if reference < 1 or abs(reference - round(reference)) > 1e-9:
        raise SizingError(f"ibias {supply['ibias_ua']} uA is not a whole number of {unit} uA fingers")
    wn, wp = finger_w["nfet"], finger_w["pfet"]
    ln, lp = choices["l_fold"], choices["l_pmos"]
    devices = {
        # reference, cascoded so that its drain sits where the folding drains do
        "ref":          Device("nfet", wn, ln, int(round(reference)), "reference diode, vbn"),
        "ref_cascode":  Device("nfet", wn, choices["l_ncas"], 1, "reference cascode"),
        "pbias_sink":   Device("nfet", wn, ln, 1, "pmos bias sink"),
        "pbias_diode":  Device("pfet", wp, lp, 1, "pmos bias diode, vbp"),
        "ncas_source":  Device("pfet", wp, lp, 1, "nmos cascode bias source"),
        "ncas_diode":   Device("nfet", wn, choices["l_ncas"], 1, "nmos cascode gate diode, vcn"),
        "ncas_drop":    Device("nfet", *NCAS_DROP, 1, "folding-node replica, triode"),
        "pcas_sink":    Device("nfet", wn, ln, 1, "pmos cascode bias sink"),
        "pcas_diode":   Device("pfet", wp, choices["l_pcas"], 1, "pmos cascode gate diode, vcp"),
        "pcas_drop":    Device("pfet", *PCAS_DROP, 1, "load-drain replica, triode"),
        "vsum_source":  Device("pfet", wp, lp, 1, "vsum level source"),
        "vsum_diode":   Device("nfet", wn, ln, 1, "vsum level diode"),
        "vsum_drop":    Device("nfet", *VSUM_DROP, 1, "vsum level, triode"),
        "vsum_follower": Device("nfet", wn, ln, 1, "vsum follower, matched to the diode"),
        "vsum_sink":    Device("nfet", wn, ln, 1, "vsum follower sink"),
        # one folding finger's level at one tail finger's current, through
        # replicas of the input finger and the nmos cascode, so that the tail,
        # loads and folding sources share one ratio at every corner
        "cm_source":    Device("pfet", wp, lp, 1, "cmbias replica source"),
        "cm_input":     Device("pfet", wp, choices["l_input"], 1, "input replica, gate at vsum"),
        "cm_cascode":   Device("nfet", wn, choices["l_ncas"], 1, "nmos cascode replica"),
        "cm_diode":     Device("nfet", wn, ln, 1, "folding level, cmbias"),
    }
    for name, kind in (("bias", "p"), ("bias", "n"), ("amp", "p"), ("amp", "n"), ("refresh", "p"),
                       ("refresh", "n")):
        model = "pfet" if kind == "p" else "nfet"
        devices[f"inv_{name}_{kind}"] = Device(model, *LOGIC[model], 1, f"{name} inverter")
    devices.update({
        "hold_vsum":      Device("mim", *LEVEL_HOLD, 1, "vsum to vss"),
        "hold_vsum_level": Device("mim", *DROP_HOLD, 1, "vsum_level to vss"),
        "hold_vsum_gate": Device("mim", *GATE_HOLD, 1, "vsum_gate to vss"),
        "hold_cmbias":    Device("mim", *LEVEL_HOLD, 1, "cmbias to vss"),
        "hold_ncas_drop": Device("mim", *DROP_HOLD, 1, "ncas_drop to vss"),
        "hold_pcas_drop": Device("mim", *DROP_HOLD, 1, "pcas_drop to vdd"),
        "hold_vcn":       Device("mim", *GATE_HOLD, 1, "vcn to vss"),
        "hold_vcp":       Device("mim", *GATE_HOLD, 1, "vcp to vdd"),
    })
    for name, kind, role in (("clamp_ibias", "nfet", "ibias to vss while en_bias is low"),
                             ("clamp_vbp", "pfet", "vbp to vdd while en_bias is low"),
                             ("clamp_vcn", "nfet", "vcn to vss while en_bias is low"),
                             ("clamp_vcp", "pfet", "vcp to vdd while en_bias is low"),
                             ("clamp_vsum", "nfet", "vsum to vss while en_bias is low"),
                             ("clamp_cmbias", "nfet", "cmbias to vss while en_bias is low"),
                             ("clamp_vbt", "pfet", "tail gate to vdd while en_amp is low"),
                             ("pass_vbt_n", "nfet", "vbp to the tail gate"),
                             ("pass_vbt_p", "pfet", "vbp to the tail gate"),
                             ("clamp_ncas", "nfet", "nmos cascode gates to vss while en_amp is low"),
                             ("pass_ncas_n", "nfet", "vcn to the nmos cascode gates"),
                             ("pass_ncas_p", "pfet", "vcn to the nmos cascode gates"),
                             ("clamp_pcas", "pfet", "pmos cascode gates to vdd while en_amp is low"),
                             ("pass_pcas_n", "nfet", "vcp to the pmos cascode gates"),
                             ("pass_pcas_p", "pfet", "vcp to the pmos cascode gates")):
        devices[name] = Device(kind, CLAMP_W, CLAMP_L, 1, role)
    # every sink finger carries the unit current
    branches = sum(device.fingers for device in devices.values() if device.role.endswith(("sink", "source")))
    return devices, supply["ibias_ua"] + branches * unit
