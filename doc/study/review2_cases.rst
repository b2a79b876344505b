===========================================
integrator1 review cases, measured figures
===========================================

integrator1 is the chopped first integrator of the 2nd-order CIFB incremental
delta-sigma ADC. Its OTA is a pseudo class-AB folded cascode with a PMOS input
pair, the 550 fF sampling capacitors Cs are shared with the 1-bit DAC, and
Ci is 1.83 pF a side. The chopper runs at fs/2 from a 5 MHz clock on a 1.8 V
+/- 10 % supply. The OTA is not designed yet, so four of the cases raised in
the second review were checked with small study decks at the corner each case
names. Every deck uses the combined sky130A model library, one thread and DC
analysis only.


1 Case 1, input pair gate-source voltage
========================================

The reference pair half is four parallel pfet_01v8 instances of W = 4 um and
L = 1 um, diode connected with source and body at the supply and biased at
5 uA. Its \|VGS\| sets the tail node at the summing-node voltage plus
\|VGS\|, and the tail PMOS current source is left with VDD minus that sum.
With the summing node at 0.30 V the measured headroom is 439 mV at tt 27 C
1.8 V and 141 mV at ss -40 C 1.62 V.

The case holds as measured. The plan's \|VGS\| estimates of 1.06 V and 1.18 V
agree with the measured 1.061 V and 1.179 V to within 1 mV, and only 141 mV is
left for the tail source at ss -40 C 1.62 V.


2 Case 2, sampling switch on-resistance
=======================================

The switch is one nfet_01v8 instance of W = 4 um, L = 0.15 um in parallel with
one pfet_01v8 instance of W = 16 um, L = 0.15 um. The NMOS gate is at VDD and
its body at 0 V, the PMOS gate at 0 V and its body at VDD. A DC source holds
1 mV across the switch while the signal level is swept from 0.1 V to
VDD - 0.1 V in 0.01 V steps, and the on-resistance is 1 mV over the current.
The settling error is the part of a 1.2 V step left on 550 fF after 90 ns,
1.2 V x exp(-90 ns / (R x 550 fF)), taken at the worst on-resistance.

At tt 27 C 1.8 V the resistance peaks at 1.92 kOhm (0.95 V) and a 550 fF
sample settles in about 85 time constants. At ss -40 C 1.62 V both devices are
nearly off around mid-supply, and the resistance rises from 914 Ohm at 0.60 V
to 174 kOhm at 0.88 V. The time constant there is 95.5 ns, so 0.468 V of a
1.2 V step remains after 90 ns.

The ss -40 C 1.62 V sweep was repeated with low-threshold devices of the same
widths, nfet_01v8_lvt at L = 0.15 um and pfet_01v8_lvt at its minimum length
of 0.35 um. The resistance then peaks at 2.08 kOhm (0.83 V), close to the
standard devices at tt, and the sample settles in about 79 time constants.

The case holds as measured. The standard-threshold switch cannot settle a
550 fF sample at mid-supply at ss -40 C 1.62 V, while the low-threshold switch
does.


3 Case 3, summing-node shift
============================

With the input common mode at 0.81 V and the references centred on 0.9 V, the
summing node moves up by 0.09 V to 0.39 V, and the tail node moves with it.
The \|VGS\| of section 1 then leaves 349 mV for the tail source at tt 27 C 1.8 V
and 51 mV at ss -40 C 1.62 V.

The case holds as measured. The 0.09 V shift cuts the tail-source headroom at
ss -40 C 1.62 V from 141 mV to 51 mV.


4 Case 5, chopper overlap loss
==============================

When the input and output choppers overlap, the differential Ci pair (1.83 pF
a side, 0.915 pF in series) is shorted through about two switch resistances.
The fraction of the integrated charge lost in one overlap of length t_ov is
1 - exp(-t_ov / (2 R_on x 0.915 pF)), and the integrator behaves as if its DC
gain were the inverse of that fraction. This is a hand calculation evaluated
in the tt deck of section 2 with its measured resistance at mid-supply
(1.64 kOhm at 0.90 V) and t_ov = 0.1 ns.

The time constant is 3.00 ns, the loss is 3.28 % per overlap and the
equivalent DC gain is 30.5. Rounding the series capacitance to 0.92 pF gives
3.26 % and 30.7.

The input chopper sits at the summing node, near 0.3 V, where the same switch
measures 244 Ohm at tt. Through two such switches the time constant is
0.45 ns, and a 0.1 ns overlap loses 20 % of the integrator charge.

The case holds as measured. A 0.1 ns overlap loses 3.3 % of the integrator
charge through the output chopper at mid-supply and 20 % through the input
chopper at the summing node.


5 Figures
=========

The figures below are printed by the decks exactly as listed, rounded for the
table.

===================  ======================================  ===============  ======================
Corner               Figure                                  Value            Deck
===================  ======================================  ===============  ======================
tt 27 C 1.8 V        pair half \|VGS\|                       1.061 V          pair_vgs_tt.sp
tt 27 C 1.8 V        tail headroom, summing node 0.30 V      439 mV           pair_vgs_tt.sp
tt 27 C 1.8 V        tail headroom, summing node 0.39 V      349 mV           pair_vgs_tt.sp
ss -40 C 1.62 V      pair half \|VGS\|                       1.179 V          pair_vgs_ss.sp
ss -40 C 1.62 V      tail headroom, summing node 0.30 V      141 mV           pair_vgs_ss.sp
ss -40 C 1.62 V      tail headroom, summing node 0.39 V      51 mV            pair_vgs_ss.sp
tt 27 C 1.8 V        switch R_on, worst (at 0.95 V)          1.92 kOhm        tgate_ron_tt.sp
tt 27 C 1.8 V        switch R_on at 0.90 V                   1.64 kOhm        tgate_ron_tt.sp
tt 27 C 1.8 V        settling error, 90 ns, 1.2 V step       1.2e-37 V        tgate_ron_tt.sp
ss -40 C 1.62 V      switch R_on, worst (at 0.88 V)          174 kOhm         tgate_ron_ss.sp
ss -40 C 1.62 V      worst time constant with 550 fF         95.5 ns          tgate_ron_ss.sp
ss -40 C 1.62 V      settling error, 90 ns, 1.2 V step       0.468 V          tgate_ron_ss.sp
ss -40 C 1.62 V      lvt switch R_on, worst (at 0.83 V)      2.08 kOhm        tgate_ron_lvt_ss.sp
ss -40 C 1.62 V      lvt settling error, 90 ns, 1.2 V step   7.3e-35 V        tgate_ron_lvt_ss.sp
tt 27 C 1.8 V        overlap loss, t_ov = 0.1 ns             3.28 %           tgate_ron_tt.sp
tt 27 C 1.8 V        equivalent integrator DC gain           30.5             tgate_ron_tt.sp
tt 27 C 1.8 V        switch R_on at 0.30 V                   244 Ohm          tgate_ron_tt.sp
tt 27 C 1.8 V        overlap loss at 0.30 V, t_ov = 0.1 ns   20.1 %           tgate_ron_tt.sp
===================  ======================================  ===============  ======================

The decks are in benches/study and were run one at a time with ngspice 45,
each taking about 4 s on one core. Each reads the PDK's model library from
$PDK_ROOT, which ngspice expands in the .lib line. lvt_switch_tt.sp gives the
two power-down figures of the review table, R3-9: an off pfet_01v8_lvt 16/0.35
leaks 16.65 nA at tt, 27 C, and one low-threshold switch (nfet 4/0.15, pfet
16/0.35) takes 32.8 fC of gate charge a cycle, 0.164 uA at 5 MHz.

======================  ============================================
Deck                    Command, run in benches/study
======================  ============================================
pair_vgs_tt.sp          ``ngspice -b pair_vgs_tt.sp``
pair_vgs_ss.sp          ``ngspice -b pair_vgs_ss.sp``
tgate_ron_tt.sp         ``ngspice -b tgate_ron_tt.sp``
tgate_ron_ss.sp         ``ngspice -b tgate_ron_ss.sp``
tgate_ron_lvt_ss.sp     ``ngspice -b tgate_ron_lvt_ss.sp``
lvt_switch_tt.sp        ``ngspice -b lvt_switch_tt.sp``
======================  ============================================


6 Limits of these figures
=========================

The on-resistance is sampled on a 0.01 V grid. A first run on a 0.05 V grid
gave 147 kOhm at 0.90 V, because the steep peak fell between its points.
For the switch only ss was run at -40 C 1.62 V, and sf and fs at the same
temperature and supply were not. The headroom figures give the voltage left
across the tail source but not the voltage it needs, because the tail device
is not sized yet. The settling and overlap figures are single-pole estimates
from the DC resistance and leave out charge injection, clock feedthrough and
the OTA's own settling.
