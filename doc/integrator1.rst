=====================================
integrator1 design description
=====================================

integrator1 is the chopped first integrator of the 2nd-order CIFB incremental
delta-sigma ADC. The architecture of release 1 (sections 7 and 8) holds, with
the changes below. They follow the second review of the plan, whose cases were
checked with the study decks in benches/study (integrator1 review cases,
measured figures), and the design review of these changes (vibra-tiles review,
section 3). None of these parts is built yet, so every rule here stands as a
row of signoff/pending until its bench passes.

1 Ports and common modes
========================

The ota cell gains one output, vsum, the summing-node common-mode reference
made by the replica of the input pair. The replica and its buffer sit inside
ota, so the supply bench counts their current. The ota ports are listed below.

==============  =========================================================
port            function
==============  =========================================================
vdd, vss        1.8 V supply and ground
ibias           reference current input
inp, inn        summing nodes (OTA inputs)
outp, outn      differential output
cmfb            common-mode control from the switched-capacitor CMFB
vsum            summing-node common-mode reference (replica output)
cmbias          nominal gate level of the loads, the cmfb's reference
ph1             refresh clock of the coupled folding-source gates
en_bias,        enables, bias first
en_amp
==============  =========================================================

The folding sources are driven from the summing nodes through coupling
capacitors, and their gates are returned to the bias level by switches while
ph1 is high, so the ota takes ph1. The refresh switches are NMOS alone,
because the refresh level (0.53 to 0.71 V over 21 corners) lies below
\|Vtp\|. The switched-capacitor CMFB in integrator1
needs the loads' nominal gate level as its reference, which the ota gives on
cmbias.

The integrator1 port table of the architecture is kept. Its analog inputs carry
the common-mode conditions below.

===========  =====================================================  ==================
port         condition                                              range
===========  =====================================================  ==================
inp, inn     input common mode, a bridge supplied from vdd          vdd/2 +/- 50 mV
refp, refn   reference common mode, ratiometric to vdd              vdd/2 +/- 20 mV
vcm          output common-mode reference                           0.9 V
===========  =====================================================  ==================

A difference dV between the reference and input common modes moves the summing
node to vsum + dV within about ten periods, because Cs samples the input
against vsum and then takes the reference. dV spans +/- 70 mV over the ranges
above. The sizing headroom check at 21 corners therefore takes the summing node
at vsum + 70 mV and vsum - 70 mV, and the ota benches (dcgain, loopgain,
noise, supply) tie their input common mode to vsum + 70 mV and vsum - 70 mV in
turn. The settle and modulator64 benches run at both extremes of dV after the
common mode has settled.

2 Clocks
========

The clock period is 200 ns. ph1 and ph2 are each high for 90 ns, with a 10 ns
non-overlap gap between them, and ph1d and ph2d fall 2 ns after ph1 and ph2.
The chop phase toggles in the gap before ph1.

3 Reset
=======

While rst is asserted, the output plate of each Ci is held at vcm and its
summing plate at vsum. Ci then starts every conversion with the charge of the
operating point. A switch across Ci is not used, because it would pull the
summing node to the output common mode and put the tail node above the supply
(\|VGS\| of 1.179 V at ss, -40 C, 1.62 V).

The bench reset_cm runs 16 periods after rst falls at all 21 corners and at
both extremes of dV. It prints the differential residue left on Ci after the
reset (out_diff_residue_uv), which the model takes as its reset residue, and
the summing-node and output common-mode errors at period 16 against their
settled values vsum + dV and vcm (sum_cm_err_mv, out_cm_err_mv). The
common-mode errors must lie within 2 mV.

4 Switches
==========

Every switch that passes a level between 0.3 V and vdd - 0.3 V is a
transmission gate of nfet_01v8_lvt and pfet_01v8_lvt devices. That covers the
Cs path (input, reference and bottom-plate switches), the reset switches, both
choppers and the CMFB switches. A standard-threshold gate (nfet 4/0.15, pfet
16/0.15) reaches 174 kOhm at 0.88 V at ss, -40 C, 1.62 V, while the
low-threshold gate of the same widths (pfet at its least length of 0.35 um)
stays under 2.08 kOhm. The clock inverters of the switches use standard
devices, because an off pfet_01v8_lvt 16/0.35 leaks 16.6 nA at tt, 27 C
(vibra-tiles review, R3-9, rerun with benches/study/lvt_switch_tt.sp).

The series resistance of each path is limited at every corner and at every
level of its range, as listed below.

===============================  ================================  ===========
path                             switches in series                limit
===============================  ================================  ===========
sampling (ph1)                   input and bottom-plate switch     7.5 kOhm
charge transfer (ph2)            reference and ph2 switch          2.4 kOhm
===============================  ================================  ===========

With 550 fF the sampling limit gives a time constant of 7.5 kOhm x 550 fF =
4.1 ns, so a 90 ns ph1 holds about 22 time constants.
The charge-transfer limit keeps the switch pole within the 5.8 ns that the
settling row allows, less the 4.5 ns aimed at for the OTA. The bench sample
extracts the ph1 sampling error against input level at every corner
(sample_err_uv), and the sndr model includes it.

5 Chopping
==========

The single chop wire is turned into two non-overlapping phases inside
integrator1, and the straight and crossed switches of both choppers are driven
break-before-make. An overlap of 0.1 ns shorts the Ci pair through two
switches and loses 20 % of the integrator state through the input chopper at
the summing node (244 Ohm at tt). The dead time must be at least 0.5 ns at
ff, -40 C, 1.98 V on the extracted netlist, which the bench leak prints
(chop_dead_ns). During the dead time the summing nodes float, which keeps the
integrator state.

The bench leak also extracts the state lost per period with chopping running
(state_loss_pct), at every corner and at five state levels across +/- 0.4 V
differential. The model takes its leakage from these points and keeps the
dcgain curve, so that a leakage that depends on the level shows as distortion.

6 Power-up and power-down
=========================

The reference branch and every bias level of the ota conduct on en_bias
alone, and en_amp switches only the ota's own branches, through the tail gate
and the gates of both cascodes. While en_bias is low, vsum is clamped to vss
and its diode's supply is switched off, so the summing nodes rest at vss and
come up with vsum. The bias-first state (en_bias high, en_amp
low) draws 7.28 to 7.87 uA over 21 corners, and with every enable low the
ota draws 0.11 nA at tt and up to 34.4 nA at 125 C (supply bench,
idd_bias_ua and idd_off_na). The sizing
checks in all three states that no net leaves the rails and that no device
sees more than 1.98 V (ota sizing study, section 2).

In the powerup bench, rst is asserted during ph1 of every period, and the
outputs and the cmfb node are strobed at the end of ph2, so that the OTA and
the CMFB loops are closed when strobed. The settled values come from a second
run of the same netlist with the enables high from the start. Its ota bias
nodes are loaded with .ic from an operating point of the ota with the
testbench cmfb servo, as in dcgain, and its CMFB capacitors start at their
reference charge. The deck checks that this reference run has itself settled
within 0.5 mV over its last 10 of 40 periods, and compares every strobed node
of the power-up run with it.

The powerdown bench holds every clock static, because one low-threshold switch
takes about 0.16 uA of gate charge at 5 MHz (vibra-tiles review, R3-9, rerun
with benches/study/lvt_switch_tt.sp).

7 Benches added
===============

The benches below are added to those of architecture section 8. Each is also
added to the cost table per bench of build step 6. At 0.31 s per period they
come to 8 to 10 minutes of single-core schematic time at 21 corners.

==========  ===========  =============================================================
bench       cell         figures
==========  ===========  =============================================================
reset_cm    integrator1  out_diff_residue_uv, sum_cm_err_mv, out_cm_err_mv
sample      integrator1  sample_err_uv, ph1 sampling error against input level
leak        integrator1  state_loss_pct at five state levels, chop_dead_ns
==========  ===========  =============================================================

8 Library additions
===================

The low-threshold switches need nfet_01v8_lvt and pfet_01v8_lvt unit tiles,
which are built (tile_nfet_lvt_w4_l0p15_nf1 and tile_pfet_lvt_w4_l0p35_nf4 in
signoff/tiles.toml), entries in the gm/ID tables (build step 4) and a
low-threshold variant of the switch primitive (build step 3).
