=====================================
integrator1 design description
=====================================

integrator1 is the chopped first integrator of the 2nd-order CIFB incremental
delta-sigma ADC. The architecture of release 1 (sections 7 and 8) holds, with
the changes below. They follow the second review of the plan, whose cases were
checked with the study decks in benches/study (integrator1 review cases,
measured figures). None of these parts is built yet, so every rule here stands
as a row of signoff/pending until its bench passes.

1 Ports
=======

The ota cell gains one output, vsum, the summing-node common-mode reference
made by the replica of the input pair. The replica and its buffer sit inside
ota, so the supply bench counts their current. The ota ports are listed below.

========  =========================================================
port      function
========  =========================================================
vdd, vss  1.8 V supply and ground
ibias     reference current input
inp, inn  summing nodes (OTA inputs)
outp,     differential output
outn
cmfb      common-mode control from the switched-capacitor CMFB
vsum      summing-node common-mode reference (replica output)
en_bias,  enables, bias first
en_amp
========  =========================================================

The integrator1 port table of the architecture is kept. Its analog inputs carry
the common-mode conditions below, which every bench applies at both ends of
their range.

===========  =====================================================  ==============
port         condition                                              range
===========  =====================================================  ==============
inp, inn     input common mode, a bridge supplied from vdd          vdd/2 +/- 50 mV
refp, refn   reference common mode against the input common mode    within 20 mV
vcm          output common-mode reference                           0.9 V
===========  =====================================================  ==============

A difference dV between the reference and input common modes moves the summing
node by dV after about ten periods, because Cs samples the input against vsum
and then takes the reference. The sizing headroom check at 21 corners
therefore takes the summing node at vsum + 20 mV and vsum - 20 mV.

2 Reset
=======

While rst is asserted, the output plate of each Ci is held at vcm and its
summing plate at vsum. Ci then starts every conversion with the charge of the
operating point, and no period is spent restoring the summing-node common
mode. A switch across Ci is not used, because it would pull the summing node
to the output common mode and cut the input pair off (|VGS| of 1.179 V at ss,
-40 C, 1.62 V). The new bench reset_cm measures the summing-node and output
common modes in the first three periods after rst falls.

3 Sampling switches
===================

Every switch in the Cs path passes a level between 0.3 V and vdd - 0.3 V. A
standard-threshold transmission gate (nfet 4/0.15, pfet 16/0.15) reaches
147 kOhm at 0.90 V at ss, -40 C, 1.62 V, which leaves 0.39 V of a 1.2 V step
after 90 ns. The switches in the Cs path therefore use nfet_01v8_lvt and
pfet_01v8_lvt devices, which gave at most 1.98 kOhm there. Each must hold its
on-resistance under 10 kOhm at every level of that range and at every corner,
so that the time constant with 550 fF stays under 5.5 ns. The new bench
sample extracts the ph1 sampling error against input level at every corner,
and the sndr model includes it.

4 Chopping
==========

The single chop wire is turned into two non-overlapping phases inside
integrator1, and the straight and crossed switches of both choppers are driven
break-before-make. The dead time between the phases must be positive at every
corner. An overlap of 0.1 ns would short the Ci pair through two switches and
lose about 3 % of the integrator state per toggle. The new bench leak
extracts the state lost per period from integrator1 with chopping running, at
every corner, and the model takes its leakage from that figure rather than
from the DC gain.

5 Power-up
==========

The powerup bench takes its settled values from a second run of the same deck
whose ota bias nodes start at their solved DC operating point, and compares
every strobed node of the power-up run with that reference. A slow bias node
(a level shift with a large bias resistance, say) then fails the bench instead
of matching its own value at period 30.

6 Benches added
===============

The benches below are added to those of architecture section 8.

==========  ===========  ==========================================================
bench       cell         figures
==========  ===========  ==========================================================
reset_cm    integrator1  sum_cm_err_mv and out_cm_err_mv in the first three periods
                         after rst falls
sample      integrator1  sample_err_uv, ph1 sampling error against input level
leak        integrator1  state_loss_pct, state lost per period with chopping running
==========  ===========  ==========================================================
