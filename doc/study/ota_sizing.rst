=====================
ota sizing study
=====================

The ota of integrator1 is a folded cascode with a PMOS input pair whose NMOS
folding sources are driven from the summing nodes through coupling
capacitors, so the transconductance of both adds (pseudo class-AB). The
folding-source gates return to the bias level vbn through NMOS switches while
ph1 is high. A slew-boost mirror on each side senses the folding node with a
diode-connected nfet, which conducts only when the folding source is cut off
by a large step, and mirrors the excess input current into the rising output
six times over. A bleed pfet pulls the boost gate back to vdd. The
summing-node reference vsum is made by one diode-connected pfet at a higher
density than an input finger, so vsum follows vdd - \|VGS\| and leaves the tail
its saturation voltage plus margin.

The reference branch and every bias level (vbp, vcn, vcp, vsum and cmbias)
conduct on en_bias alone. en_bias low clamps ibias, vbp, vcn, vcp and vsum to
their rails and switches off the supply of the vsum diode. en_amp switches
only the ota's own branches. It passes vbp to the tail gate and vcn and vcp to
the cascode gates through transmission gates, and clamps the tail gate, both
cascode gates and both folding nodes to their rails while low, so the cascodes
are the power-down switches. MiM capacitors hold vcn, vcp and the two replica
drops, whose small nodes were pumped past the rails when en_bias rose.

The figures below come from `make sizes` on 2aa37d4
(design/integrator1/sizes.toml holds every one of them), unless a section
names another run.

1 Devices
=========

The sizes are written by vibra_tiles.sizing.ota into
design/integrator1/sizes.toml, and cells/ota.spice is rendered from that file
with every finger its own instance. The main devices of one half are listed
below.

================  =====  ======  ======  =======  ================================
device            kind   W (um)  L (um)  fingers  role
================  =====  ======  ======  =======  ================================
input             pfet   4       0.5     10       input pair, body at the tail
fold              nfet   2       0.5     15       folding source, driven
couple            MiM    23.5    23.5    1        summing node to folding gate
refresh           nfet   1       0.15    2        folding gate to vbn in ph1
tail              pfet   4       1       24       tail, shared by both halves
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
38 uA aim less the bias, and the coupling capacitor at 0.94 of the folding
gate's total. It then renders the netlist, measures the supply and the tail's
finger current at tt, and corrects the tail and the folding current until the
supply is within the aim.

The rendered ota is then checked at all 21 corners of the limits file, in one
operating-point deck and one transient deck a corner. Each check fails
`make sizes`, and so CI, when it misses. The checks are listed below.

===============  ================================================================  ===============
check            condition                                                         aim
===============  ================================================================  ===============
headroom         every saturated device, summing node at vsum -/+ 70 mV, output    VDS - VDSAT of
                 at -0.5, 0 and +0.5 V differential                                50 mV or more
enable states    enabled, bias only (en_amp low) and all off (the reference        within 10 mV of
                 current off too): every net of the ota within the rails, and      the rails; at
                 every device's largest voltage between two terminals              most 1.98 V
refresh          common-mode time constant of the folding gates in ph1: the        at most 90 ns
                 switch plus twice the reference diode's 1/gm, times the
                 folding gate and coupling capacitance
step             0.5 V differential step in the charge-transfer network, both      at most 0.1 %
                 signs, largest error from 40 ns to the end of a 1 us ph2
===============  ================================================================  ===============

Both folding gates draw their charge from ibias, whose impedance is the
reference diode's 1/gm, so a common-mode error of the gates decays through
the switch and twice that impedance. The refresh aim lets such an error fall
by e within one ph1. It does not cover the charging of uncharged gates at
power-up, which the 2 uA of the reference limits (section 5). The corners' operating points are
direct simulations, so the checks need no tables away from tt. Each table
point that the sizing uses was compared with a direct operating point of the
drawn device, and the six points agree within 2.2 % in drain current, gm and
gds.

3 Results at the corners
========================

The figures of the sizing over the 21 corners are listed below.

==============================  =====================  ============================
figure                          value                  where
==============================  =====================  ============================
least headroom                  53.9 mV                load, sf_cold_low
least DC gain (gm of the pair)  68.3 dB                ff_hot_low
supply current, enabled         37.2 to 38.2 uA        ff_hot_high highest
supply current, bias only       7.28 to 7.89 uA        ff_hot_high highest
supply current, all off         0.052 to 35.9 nA       ff_hot_high highest
furthest outside the rails      1.0 mV                 pcas_drop, ff_hot_low, all off
largest terminal voltage        1.980 V                vdd across, 1.98 V corners
step error                      0.0277 to 0.0511 %     ss_hot_high
refresh time constant           50.9 to 77.7 ns        fs_cold_low
refresh switch resistance       0.41 to 22.6 kOhm      fs_cold_low
vsum                            0.19 to 0.81 V         sf_cold_low lowest
summing-node switch range       0.12 to 0.88 V         vsum -/+ 70 mV
refresh switch level            0.53 to 0.71 V
cmbias against the load gate    -12.2 to +21.4 mV      ff_hot_high highest
thermal input noise (tables)    9.66 nV/rtHz           tt, folding driven
==============================  =====================  ============================

The DC gain is taken from the operating points as the input pair's gm over
the output conductance of the cascoded branches, with the refresh switches on,
because a DC bench holds ph1 high. The dcgain bench of the ota replaces it
(ota benches, section 4).

The largest terminal voltage is the supply itself, across a device whose
terminals sit at vdd and vss in a static state. No net leaves the rails by
more than the 1.0 mV of pcas_drop, which floats on leakage while the ota is
off. The all-off current rises to 35.9 nA at 125 C, mostly the off-leakage of
the minimum-length vsum switch, and is 0.10 nA at tt.

4 Step in the charge-transfer network
=====================================

The step check puts cells/ota.spice between Cs of 0.55 pF and Ci of 1.83 pF,
with 0.45 pF on each summing node (the value to hold until the redrawn array
is extracted) and 0.248 pF on each output (the 0.15 pF load and the CMFB's
98.3 fF). The switches are ideal, 1.2 kOhm each and two in each
charge-transfer path (the 2.4 kOhm path limit), and the common mode is held
by an ideal servo of gain 2 on cmfb, so the deck is a study network and not a
bench of the signed-off block. It resets the integrator during ph1, with each
Ci's output plate at vcm and its summing plate at vsum, and then steps the
differential output by 0.5 V of either sign in a 1 us ph2, at reltol 1e-5.
The error is the largest distance from the value at the end of ph2 from 40 ns
after ph2 rises to the end of ph2, over the step.

The step check and the sizing's settling model are compared below.

=============  ====================  ======================  =====
corner         step error (%)        predicted error (%)     ratio
=============  ====================  ======================  =====
tt             0.0351                0.0092                  0.26
tt_cold_low    0.0278                0.0032                  0.12
tt_cold_high   0.0295                0.0026                  0.09
tt_hot_low     0.0434                0.0355                  0.82
tt_hot_high    0.0444                0.0316                  0.71
ss_cold_low    0.0277                0.0034                  0.12
ss_cold_high   0.0322                0.0028                  0.09
ss_hot_low     0.0495                0.0369                  0.75
ss_hot_high    0.0511                0.0330                  0.65
ff_cold_low    0.0284                0.0030                  0.11
ff_cold_high   0.0287                0.0025                  0.09
ff_hot_low     0.0365                0.0349                  0.96
ff_hot_high    0.0375                0.0309                  0.82
sf_cold_low    0.0279                0.0033                  0.12
sf_cold_high   0.0285                0.0027                  0.09
sf_hot_low     0.0441                0.0359                  0.82
sf_hot_high    0.0448                0.0319                  0.71
fs_cold_low    0.0307                0.0031                  0.10
fs_cold_high   0.0306                0.0026                  0.08
fs_hot_low     0.0402                0.0370                  0.92
fs_hot_high    0.0413                0.0328                  0.79
=============  ====================  ======================  =====

Both signs give the same error at every corner, because the ota and the
network are symmetric. The model is within a factor of 2 at the ten hot
corners and predicts 4 to 12 times too little at tt and the ten cold ones,
where it sees only linear settling and the step is set by the boost's
overshoot, so release1:sizing:settle_model stays in signoff/pending. The
check's network was also compared with a second deck, a copy of the former
study deck benches/study/ota_step.inc with Cp set to 0.45 pF, on the netlist
before the power-down additions of section 5. At ff_hot_low it gave 0.0570 %
against the check's 0.0541 % on the same netlist, with a 0.8333 V input step
where the check takes 0.8318 V and a switch threshold of 0.9 V where the
check takes vdd/2.

5 Why the currents and the coupling changed
===========================================

The ota of d9da641 (30 uA aim, coupling 0.87, Cp 0.30 pF in its study)
missed the step at 11 of 21 corners once Cp was raised to 0.45 pF, with
0.363 % at ff_hot_low. With the switches set to 1 Ohm the same corner gave
0.118 %, and a step of 10 mV gave 0.235 %, more than the 0.5 V step. The
miss is therefore the small-signal time constant at 125 C, where the
devices' gm/ID falls with the thermal voltage, together with the 1.3 ns that
2.4 kOhm adds in series with Cs. Only current and a stronger coupling raise
gm_eff there, because the input finger cannot reach more than about 16 S/A at
L 0.5 um (the sizing found no input density at 18 or 20 S/A).

The variants below were sized by `make sizes` with the targets changed as
listed, and stepped at 21 corners by the copy of the former study deck with
Cp 0.45 pF. Each row gives the worst corner.

========================================================  ==========  ===============
variant                                                   worst (%)   corner
========================================================  ==========  ===============
30 uA, coupling 0.87 (d9da641's sizes), nmos refresh      0.363       ff_hot_low
36 uA                                                     0.147       ff_hot_low
36 uA, bleed of two tail fingers (2 uA)                   0.244       ff_hot_low
36 uA, boost ratio 8                                      0.136       ss_hot_high
36 uA, boost devices at L 0.15 um                         0.256       ff_hot_low
38 uA                                                     0.102       ff_hot_low
36 uA, coupling 0.92                                      0.095       ff_hot_low
36 uA, coupling 0.92, boost ratio 7                       0.073       ss_hot_high
38 uA, coupling 0.92                                      0.065       ff_hot_low
38 uA, coupling 0.92, boost ratio 7                       0.071       ss_hot_high
36 uA, coupling 0.94                                      0.079       ff_hot_low
38 uA, coupling 0.94, one refresh finger                  0.050       ff_hot_low
38 uA, coupling 0.94, four refresh fingers                0.072       ff_hot_low
38 uA, coupling 0.94, two refresh fingers (kept)          0.057       ff_hot_low
38 uA, coupling 0.94, four refresh, two ncas fingers      0.088       ss_hot_low
========================================================  ==========  ===============

The aim of 38 uA and the coupling of 0.94 are kept. The power-down additions
that followed the fresh review (MiM holds on vcn, vcp and the replica drops,
clamps on the folding nodes, the vsum switch and clamp) moved ff_hot_low from
0.054 % to 0.037 % and left the worst corner at ss_hot_high, 0.051 %. The
supply is 37.2 to 38.2 uA at DC against the 50 uA current row, and 40.0 to
41.4 uA when clocked with alternating steps (ota benches, section 4). The
coupling capacitor grows from 13 um to 23.5 um a side (552 um2 each). A larger bleed or shorter boost
devices turn the boost off sooner, and both made the step worse, because the
boost still carries the rising output through the first 20 ns. A boost ratio
of 7 or 8 helps ff_hot_low and overshoots at ss_hot, so the ratio stays 6.
The refresh switch is NMOS alone, because the refresh level (0.53 to 0.71 V)
lies below \|Vtp\| and the PMOS half never conducts. Its charge, injected onto
the folding gate when ph1 falls, lowers the folding current through ph2, so
two fingers are kept. Their resistance stays under the reference diode's
1/gm (21 to 30 kOhm) at every corner but fs_cold_low (22.6 kOhm).

The larger coupling capacitors hold more charge, and both gates take it from
ibias, which carries the 2 uA of the reference. The study deck
benches/study/refresh_powerup_tt.sp (`make study-ota`) starts every node at
0 V with the summing nodes held at 0.48 V and both enables rising together.
The gates then slew by about 80 mV a period (2 uA for 90 ns into 2.38 pF) and
come within 1.4 mV of their level at the end of ph1 of period 8 and within
0.3 mV at period 9, against the
power_up row's 10 periods for the whole block. The powerup bench of
integrator1 must judge this together with vsum, which drives the summing
plates in reset from 1 uA (release1:sizing:refresh_charge and
release1:sizing:vsum_buffer).

At ff_hot_low the boosted rising output runs 150 mV of common mode above vcm
and passes its pmos cascode's drain (outp reaches 1.20 V at 112 ns while the
load drain sits at 1.19 V), and the falling side is limited by its folding
node, which collapses to 15 mV. The boost gate then recovers over about
60 ns, so its overshoot crosses the linear tail near 40 ns. This is why that
corner moves most with current, coupling and the refresh. The testbench servo
of gain 2 holds the common mode harder than the switched-capacitor CMFB,
whose attenuation is 0.64, so the settle bench of integrator1 must judge this
corner with the CMFB in place.

6 Costs
=======

The step check is the sizing's costliest part. At 21 corners with both signs
in one deck a corner it took 199.8 s wall with two jobs on two cores
(taskset, on d4dcf55). The enable states are three more operating points in
each corner's operating-point deck, whose cost is mostly loading the models.
