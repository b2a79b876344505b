=====================
ota sizing study
=====================

The ota of integrator1 is a folded cascode with a PMOS input pair whose NMOS
folding sources are driven from the summing nodes through coupling
capacitors, so the transconductance of both adds (pseudo class-AB). The
folding-source gates return to the bias level vbn through transmission gates
while ph1 is high. A slew-boost mirror on each side senses the folding node
with a diode-connected nfet, which conducts only when the folding source is
cut off by a large step, and mirrors the excess input current into the
rising output six times over. A bleed pfet pulls the boost gate back to vdd.
The summing-node reference vsum is made by one diode-connected pfet at a
higher density than an input finger, so vsum follows vdd - \|VGS\| and leaves
the tail its saturation voltage plus margin. The cascodes are the power-down
switches. en_bias clamps ibias to vss and vbp to vdd, and en_amp clamps the
cascode gates and the tail gate to their rails.

All figures below come from `make sizes` and `make study-ota`, run on
75d73cb. The noise figures come from `make sizes` on f2b5c48, which reads
the noise column at equal drain current and changed no size.

1 Devices
=========

The sizes are written by vibra_tiles.sizing.ota into
design/integrator1/sizes.toml, and cells/ota.spice is rendered from that file
with every finger its own instance. The main devices of one half are listed
below.

================  =====  ======  ======  =======  ================================
device            kind   W (um)  L (um)  fingers  role
================  =====  ======  ======  =======  ================================
input             pfet   4       0.5     7        input pair, body at the tail
fold              nfet   2       0.5     11       folding source, driven
couple            MiM    13      13      1        summing node to folding gate
tail              pfet   4       1       17       tail, shared by both halves
ncas              nfet   2       0.5     1        nmos cascode
load              pfet   4       1       2        pmos load, gate on cmfb
pcas              pfet   4       0.5     2        pmos cascode
sense             nfet   2       0.5     1        slew sense diode
boost             pfet   4       0.5     6        boost output
bleed             pfet   1       1       1        boost gate bleed
================  =====  ======  ======  =======  ================================

The bias takes 2 uA of reference current and five branches of 1 uA. The
switched-capacitor CMFB of integrator1 is sized by cmfb.py at 63.8 fF of sense
and 34.4 fF of reference capacitance a side, which load each output by
98.3 fF and bring a 50 mV common-mode error within 1 mV in 6 periods.

2 Sizing method
===============

lut.py sweeps one nfet finger (W 2 um) and one pfet finger (W 4 um) at tt,
27 C over VGS, VDS and VSB at six lengths from 0.15 um to 4 um, with the
thermal and flicker drain-noise densities from .noise runs. The sizing picks
the input finger density at a gm/ID of 16 S/A, the folding current from the
30 uA aim less the bias, and the coupling capacitor at 0.87 of the folding
gate's total. It then renders the netlist, measures the supply and the tail's
finger current at tt, and corrects the tail and the folding current until the
supply is within the aim.

The headroom check runs the rendered ota at all 21 corners, with a testbench
servo holding the output common mode at 0.9 V and the differential output at
-0.5 V, 0 V and +0.5 V, and with the summing node at vsum - 70 mV and
vsum + 70 mV. Every device that must be saturated keeps VDS - VDSAT of at least
50 mV. The corners' operating points are direct simulations, so the check
needs no tables away from tt. Each table point that the sizing uses was
compared with a direct operating point of the drawn device, and the six
points agree within 2.2 % in drain current, gm and gds.

3 Results at the corners
========================

The figures of the sizing over the 21 corners are listed below.

==============================  =====================  ======================
figure                          value                  where
==============================  =====================  ======================
least headroom                  64.3 mV                load, sf_cold_low
least DC gain (gm of the pair)  68.4 dB                ff_hot_low
supply current                  29.3 to 30.5 uA        ff_hot_high highest
vsum                            0.20 to 0.81 V         sf_cold_low, lowest
summing-node switch range       0.13 to 0.88 V         vsum -/+ 70 mV
refresh switch level            0.53 to 0.71 V
cmbias against the load gate    -4.1 to +26.4 mV       ff_hot_high highest
thermal input noise (tables)    12.0 nV/rtHz           tt, folding driven
same, refresh on                29.1 nV/rtHz           tt, input pair only
==============================  =====================  ======================

The DC gain is taken from the operating points as the input pair's gm over
the output conductance of the cascoded branches, with the refresh switches on,
because a DC bench holds ph1 high. At tt with the output at 0 V it gives
72.92 dB, against 72.88 dB from the input that the same operating-point deck
needs to move the output from -0.1 V to +0.1 V
(test_gain_formula_against_a_second_simulation). The dcgain bench of the ota
replaces it.

The noise figure assumes the folding sources driven, as in ph2. A DC or noise
bench can hold the operating point only with ph1 high, where the refresh
switches tie the folding gates to vbn and the input pair alone transduces, so
the same devices give 29.1 nV/rtHz, over the noise row. With flicker at
100 kHz the tables give 70.03 nV/rtHz in that state, and a .noise run of the
ota gives 86.97 nV/rtHz (test_noise_figure_against_a_noise_run).

4 Step in the charge-transfer network
=====================================

benches/study/ota_step.inc puts cells/ota.spice between Cs of 0.55 pF and Ci of
1.83 pF, with 0.30 pF on each summing node and 0.248 pF on each output (the
0.15 pF load and the CMFB's 98 fF). The switches are ideal resistors of
1.2 kOhm, two in each charge-transfer path, and the common mode is held by an
ideal servo, so the deck is a study and not a bench of the signed-off block.
It resets the integrator during ph1, then steps the differential output by
0.5 V of either sign in a 1 us ph2, at reltol 1e-5. The error is the distance
from the value at the end of ph2, 40 ns after ph2 rises, over the step.

The study and the sizing's prediction are compared below.

=============  ====================  ======================  ==================
corner         study error (%)       predicted error (%)     study supply (uA)
=============  ====================  ======================  ==================
tt             0.0181                0.0364                  29.74
ss_cold_low    0.0196                0.0150                  28.93
ss_hot_low     0.0266                0.1253                  29.33
ff_cold_high   0.0175                0.0110                  30.34
=============  ====================  ======================  ==================

Both signs give the same error at every corner, because the ota and the
network are symmetric. The step meets the settling row's 0.1 % at all four
corners within the 30 uA aim. The prediction is off by more than a factor of
2 at ss_hot_low (4.7 times) and just at the factor at tt. The model takes the
boost as off once the input pair is back in its linear range, while the study
shows the boost gate recovering over some 40 ns and still carrying current
into the linear part, so the model is pessimistic where the time constant is
long. The boost ratio of 6 was chosen from study steps on an earlier netlist
with 8 input fingers (0.128 %, 0.083 % and 0.027 % at ss_hot_low for ratios 4,
5 and 6), and those variants are not kept. Both stand in signoff/pending as
release1:sizing:settle_model.
