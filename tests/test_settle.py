# ---------------------------------------------------------------------------
# test_settle.py: the settle bench on a behavioural integrator1
# ---------------------------------------------------------------------------
import math
import os

import pytest

from vibra_tiles.sizing import spice

DECK = os.path.join(spice.ROOT, "benches", "settle.sp")

# Cs/Ci of the cell, the deck's input and reference swing, and the tau that
# meets the 0.1 % row 40 ns into ph2
GAIN = 0.5547 / 1.8750
SWING = 0.5 * 1875 / 554 / 4
TAU_AT_LIMIT_NS = 40 / math.log(1000)


def run_settle(workdir, netlist, vdd=1.8, temp=27):
    """The settle deck on a stand-in netlist: its figures and the whole output."""
    with open(DECK) as handle:
        lines = handle.read().splitlines(keepends=True)
    deck = f"{lines[0].strip()}\n.temp {temp}\n" + netlist + f".param vdd={vdd}\n" + "".join(lines[1:])
    output = spice.run(deck, str(workdir), "settle")
    return spice.values(output), output


# ---------------------------------------------------------------------------
# a behavioural integrator1: sampled input, held output, one pole in ph2
# ---------------------------------------------------------------------------
# tau_ns and cm_mv are B-source expressions over the local nodes chopped,
# rising and high_cm, each 1 or 0
def either(node, low, high):
    return f"({low} + ({high} - ({low})) * v({node}))"


def stand_in(tau_ns=5.0, cm_mv=0.0, gain=GAIN, flip_mv=0.0, gate_mv=0.0):
    return f"""\
.subckt ota_probe vss level offset
Bgate_a  gate_a   vss  v = v(level) + v(offset)
Bgate_b  gate_b   vss  v = v(level) + v(offset)
.ends ota_probe

.subckt integrator1 vdd vss ibias vcm refp refn inp inn outp outn ph1 ph1d ph2 ph2d chop dac rst en_bias en_amp
.model sample sw vt=0.9   vh=0 ron=1 roff=1e12
.model hold   sw vt=-0.02 vh=0 ron=1 roff=1e12
.model track  sw vt=0.05  vh=0 ron=1m roff=1e12
.model clear  sw vt=-0.05 vh=0 ron=1 roff=1e12
Rbias    ibias    vss  300k

* folding level and gates, strobed with the common mode
Vcmbias  cmbias   vss  0.63
Boffset  offset   vss  v = {gate_mv} * 1e-3
Xota     vss      cmbias offset ota_probe

* input sampled on ph1d
Binput   input    vss  v = v(inp) - v(inn)
Ssample  input    sampled ph1d vss sample
Csampled sampled  vss  1p

* vd at the start of ph2, and the step
Bcopy    copy     vss  v = v(vd)
Shold    copy     start vss ph2 hold
Cstart   start    vss  1p
Bdelta   delta    vss  v = {gain} * (v(sampled) - (v(dac) > v(vdd) / 2 ? -1 : 1) * (v(refp) - v(refn)))

* conditions
Bchopped chopped  vss  v = v(chop) > v(vdd) / 2 ? 1 : 0
Brising  rising   vss  v = v(delta) > 0 ? 1 : 0
Bhigh_cm high_cm  vss  v = (v(inp) + v(inn)) / 2 > v(vcm) ? 1 : 0

* time into ph2 in ns, a ramp that every integration method takes exactly
Bcount   vss      elapsed i = 1m * (v(ph2) > 0.05 ? 1 : 0)
Celapsed elapsed  vss  1p
Sclear   elapsed  vss  vss ph2 clear

* the pole in closed form, tracked in ph2 and held after it
Bsettle  settle   vss  v = v(start) + v(delta) * (1 - exp(-v(elapsed) / ({tau_ns})))
Strack   settle   vd   ph2 vss track
Sreset   vd       vss  rst vss sample

* Cvd is 1 nF so that the truncation-error control takes steps of under 1 ns
* through the settling, which keeps the deck's interpolation 40 ns into ph2
* within 1 % of the closed form
Cvd      vd       vss  1n

* outputs
Bflip    flip     vss  v = v(ph1) > v(vdd) / 2 ? {flip_mv} * 1e-3 : 0
Boutp    outp     vss  v = v(vcm) + (v(vd) + v(flip)) / 2 + {cm_mv} * 1e-3
Boutn    outn     vss  v = v(vcm) - (v(vd) + v(flip)) / 2 + {cm_mv} * 1e-3
.ends integrator1
"""


def hand_pct(tau_ns):
    return math.exp(-40 / tau_ns) * 100


# ---------------------------------------------------------------------------
# error_pct
# ---------------------------------------------------------------------------
def test_error_against_hand(tmp_path):
    found, _ = run_settle(tmp_path, stand_in(tau_ns=5.0))
    assert found["error_pct"] == pytest.approx(hand_pct(5.0), rel=0.02)


@pytest.mark.parametrize("scale, inside", [(0.97, True), (1.03, False)])
def test_error_on_either_side_of_the_limit(tmp_path, scale, inside):
    found, _ = run_settle(tmp_path, stand_in(tau_ns=scale * TAU_AT_LIMIT_NS))
    assert (found["error_pct"] <= 0.1) == inside


# each pair once with the slower tau on the 1 side and once on the 0 side
@pytest.mark.parametrize("node", ["chopped", "rising", "high_cm"])
@pytest.mark.parametrize("fast, slow", [(5.0, 5.5), (5.5, 5.0)])
def test_error_takes_the_worst(tmp_path, node, fast, slow):
    found, _ = run_settle(tmp_path, stand_in(tau_ns=either(node, fast, slow)))
    assert found["error_pct"] == pytest.approx(hand_pct(5.5), rel=0.02)


# a step off 0.5 V by over 50 mV has no figure
@pytest.mark.parametrize("step, printed", [(0.445, False), (0.455, True), (0.545, True), (0.555, False)])
def test_error_needs_the_nominal_step(tmp_path, step, printed):
    found, output = run_settle(tmp_path, stand_in(gain=step / (4 * SWING)))
    assert ("error_pct" in found) == printed
    assert ("is not a 0.5 V step" in output) != printed


def test_error_of_a_stand_in_that_does_not_step(tmp_path):
    found, output = run_settle(tmp_path, stand_in(gain=0))
    assert "error_pct" not in found
    assert "step in period 6, side -1: 0 V to 0 V is not a 0.5 V step" in output
    assert "cm_error_mv" in found


# no netlist, and one cut off in the middle of a line
@pytest.mark.parametrize("part", [0.0, 0.5])
def test_missing_or_garbled_stand_in_fails(tmp_path, part):
    text = stand_in()
    with pytest.raises(spice.SpiceError):
        run_settle(tmp_path, text[:int(len(text) * part)])


# ---------------------------------------------------------------------------
# cm_error_mv
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("low, high, worst", [(15, -25, -25), (-25, 15, -25), (-15, 25, 25), (25, -15, 25)])
def test_cm_error_takes_the_signed_worst(tmp_path, low, high, worst):
    found, _ = run_settle(tmp_path, stand_in(cm_mv=either("high_cm", low, high)))
    assert found["cm_error_mv"] == pytest.approx(worst, abs=0.01)


# the gates and cmbias are those of the worst side's strobe
@pytest.mark.parametrize("low, high, gate", [(15, -25, -2.0), (-25, 15, -1.0)])
def test_cm_error_carries_its_gates_and_level(tmp_path, low, high, gate):
    found, _ = run_settle(tmp_path, stand_in(cm_mv=either("high_cm", low, high),
                                             gate_mv=either("high_cm", -1.0, -2.0)))
    assert found["cm_gate_mv"] == pytest.approx(gate, abs=0.01)
    assert found["cm_cmbias_mv"] == pytest.approx(630.0, abs=0.01)


# ---------------------------------------------------------------------------
# flip_error_pct
# ---------------------------------------------------------------------------
def test_flip_error_of_a_held_output(tmp_path):
    found, _ = run_settle(tmp_path, stand_in())
    assert found["flip_error_pct"] == pytest.approx(0.0, abs=1e-4)


# an output 1 mV off through ph1 is 0.2 % of the step; the worse chopper state rules
@pytest.mark.parametrize("low, high", [(1.0, 1.5), (1.5, 1.0)])
def test_flip_error_takes_the_worst(tmp_path, low, high):
    found, _ = run_settle(tmp_path, stand_in(flip_mv=either("chopped", low, high)))
    assert found["flip_error_pct"] == pytest.approx(0.3, rel=0.01)


# a bias that is not up at the operating point leaves error_pct unprinted
def test_error_needs_the_bias_up(tmp_path):
    found, output = run_settle(tmp_path, stand_in().replace("ibias    vss  300k", "ibias    vss  100k"))
    assert "error_pct" not in found
    assert "the operating point has ibias at 0.2 V" in output
