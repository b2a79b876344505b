=====================================
integrator1 design description
=====================================

integrator1 is the chopped first integrator of the 2nd-order CIFB incremental
delta-sigma ADC. The architecture of release 1 (sections 7 and 8) holds, with
the changes below. They follow the second review of the plan, whose cases were
checked with the study decks in benches/study (integrator1 review cases,
measured figures), and the design review of these changes (vibra-tiles review,
section 3). The bootstrapped switch is built as a schematic (section 4), and
the fourth schematic of integrator1 (section 10) holds its output common
mode within 20 mV in normal operation at 8 corners once the start is over
(section 11), but its start, its switches' drivers and its layout are not
done, so every rule here stands as a row of
signoff/pending until its bench passes.

1 Ports and common modes
========================

The ota cell gains two outputs, vsum, the summing-node common-mode level, and
cmbias, the folding level. Their generators sit inside ota, so the supply
bench counts their current. The ota ports are listed below.

==============  =========================================================
port            function
==============  =========================================================
vdd, vss        1.8 V supply and ground
ibias           reference current input
inp, inn        summing nodes (OTA inputs)
outp, outn      differential output
cmfb            common-mode control from the switched-capacitor CMFB
vsum            summing-node common-mode level
cmbias          folding level, the refresh level and the cmfb's reference
ph1             refresh clock of the coupled folding-source gates
en_bias,        enables, bias first
en_amp
==============  =========================================================

vsum is one bias finger's current (1 uA from vbp) through an nfet diode and a
long triode nfet (0.42/4 um) whose gate rides the diode. A follower matched
to the diode drives vsum from vdd against a 1 uA sink, with a 30 x 30 um MiM
to vss, so the generator draws 2 uA. The level and gate nodes of the
generator carry small MiMs (5 x 5 and 8 x 8 um), because without them the
level went up to 1.39 V past a rail when en_bias rose (ota benches,
section 8). vsum lies between 0.176 and 0.299 V over
21 corners (make sizes on 3dda3c1). It rises with temperature, where the
tail's VSG falls. Without the follower, the top plates pulled the level
30 mV down for ten periods after rst at dV of +70 mV, because the triode
device alone gives up little current.

Each half has twelve folding fingers driven from its summing node through a
coupling capacitor and four on cmfb. The pmos loads take the tail's gate,
so the tail, the loads and every folding finger share one ratio. cmbias is
the gate level of one folding finger at one tail finger's current, made by a
1 uA branch of replicas (pfet source at vbp, an input finger with its gate at
vsum, the nmos cascode and a diode) and held on a 30 x 30 um MiM. The coupled
gates are returned to cmbias by nmos switches while ph1 is high, so the ota
takes ph1, and the switched-capacitor CMFB takes cmbias as its reference. The
refresh switches are NMOS alone, because cmbias (0.53 to 0.72 V over 21
corners) lies below \|Vtp\|. A dummy finger on each gate, on while ph1 is
low, takes back the switch's channel charge.

The CMFB maps the level that its fingers need, less cmbias, one to one onto
the output common mode. A gate offset of the twelve driven fingers needs
three times that offset on the four cmfb fingers, so cmbias and the refreshed
gates must stay within a few millivolts of each other. The static error at
the sizing's operating points is 0.14 to 1.37 mV over 21 corners.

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
turn. The summing common mode walks to vsum + dV by (Ci + Cp)/(Ci + Cp + Cs),
about 0.82 a period, and each period's move shifts the coupled gates before
the next refresh. The settle bench runs at both extremes of dV in normal
operation and reads cm_error from period 11, because the power_up row gives
the start ten periods. By then the walk has about 14 % of dV left and moves the
gates by under 2 mV a period.

2 Clocks
========

The clock period is 200 ns. ph1 and ph2 are each high for 90 ns, with a 10 ns
non-overlap gap between them, and ph1d and ph2d fall 2 ns after ph1 and ph2.
The chop phase toggles in the gap before ph1.

3 Reset
=======

While rst is asserted, the output plate of each Ci is held at vcm and the two
summing plates are shorted by an nfet (1/0.15 um). Ci then starts every
conversion with no differential charge, and the summing nodes keep the common
mode that the last conversion left, vsum + dV. The architecture resets them
to vsum instead, which would restart in every conversion the walk to
vsum + dV that the first conversion after power-up goes through. In that
conversion the output common mode is 124 to 152 mV off in period 1 at tt
and inside 20 mV from period 5 or 8 on, the amplifier's start and the walk
together (study run w4, section 11). No bench runs a second conversion yet,
so the gain is argued, not measured (release1:bench:cm_start). A switch across Ci is not used,
because it would pull the summing node to the output common mode and put the
tail node above the supply (\|VGS\| of 1.179 V at ss, -40 C, 1.62 V). While
en_amp is low, the summing nodes and the Cs top plates are held at vsum, so
the first conversion after power-up starts its walk from vsum.

The bench reset_cm runs 16 periods after rst falls at all 21 corners and at
both extremes of dV. It prints the differential residue left on Ci after the
reset (out_diff_residue_uv), which the model takes as its reset residue, and
the summing-node and output common-mode errors at period 16 against their
settled values vsum + dV and vcm (sum_cm_err_mv, out_cm_err_mv) in the first
conversion after power-up. The
common-mode errors must lie within 2 mV.

4 Switches
==========

Every clocked switch that passes a level between about 0.45 V and
vdd - 0.45 V at any corner is a bootstrapped NMOS switch, the cell bootswitch
(vibra_tiles.primitives.bootswitch). It covers the input, reference,
output-chopper, output-plate reset and CMFB switches. The summing-node
switches (top plate, transfer, summing reset and input chopper) pass vsum -
70 mV to vsum + 70 mV, 0.11 to 0.37 V over 21 corners, so they are plain
nfets with their gates at the clock levels. The kick at the start of ph2
lifts the summing node about 0.3 V more for a few nanoseconds, above the
level rule's 0.45 V at the hot corners, and no bench has judged the
transfer nfet's resistance there (release1:bench:paths_ref). A
transmission gate of standard devices (nfet 4/0.15, pfet 16/0.15) reaches
174 kOhm at 0.88 V at ss, -40 C, 1.62 V. The low-threshold gate of the same
widths would stay under 2.08 kOhm, but nfet_01v8_lvt and pfet_01v8_lvt are not
among the specification's devices, so the level rule asks for the
bootstrapped switch instead. A switch held on while disabled (the CMFB hold)
is a standard transmission gate with its gates at the rails, because a
bootstrapped switch that was never opened has no charge on its boost
capacitor.

The ports of bootswitch are listed below.

==========  ==========================================================
port        function
==========  ==========================================================
A           side that holds the level (input, reference, vsum, vcm)
Z           side of the capacitor plate
CK          on while high
VDD, VSS    supply and ground
==========  ==========================================================

While CK is low, the boost capacitor (MiM 8 x 8 um, about 140 fF) is charged
to VDD between its plates TOP and BOT, and the gate G is held at VSS through
a stack of two nfets. When CK rises, BOT is tied to A and TOP to G, so that
VGS stays near VDD at every level (the gate settles at about 0.92 VDD above A
at tt). The switch and the device that ties BOT to A sit in a p-well W that
is tied to A while the switch is on and to VSS while it is off. The boosted
gate then never faces the substrate, and no body junction conducts when Z
lies below A. The upper device of the pull-down stack sits in its own p-well
at its source. BOT and W are released three inverters after the gate is
pulled down. The layout of build step 6 needs deep n-well under both p-wells
and an n-well at TOP for the three pfets of the boost.

The series resistance of each path is limited at every corner and at every
level of its range, as listed below. The bench paths measures one switch at
0.1, 0.4, 0.7, 1.0 and 1.3 V, which covers every switch's range at every
corner, and takes the worst level twice for the sampling path and three
times for the charge-transfer path (`signoff sim signoff/integrator1.toml
paths --schematic` on d4c938b's tree, 21 corners).

===============================  ===========================================  ===========  ======================
path                             switches in series                           limit        bench, 21 corners
===============================  ===========================================  ===========  ======================
sampling (ph1)                   input and top-plate switch                   7.5 kOhm     0.268 to 0.706 kOhm
charge transfer (ph2)            reference, top-plate and input-chopper       2.4 kOhm     0.401 to 1.058 kOhm
===============================  ===========================================  ===========  ======================

The worst corner of both is fs_hot_low. At tt one switch measures 0.21 kOhm,
against 0.21 kOhm for its main device alone at VGS = 0.92 VDD in a second
simulation. With 550 fF the sampling limit gives a time constant of
7.5 kOhm x 550 fF = 4.1 ns, so a 90 ns ph1 holds about 22 time constants.
The charge-transfer limit keeps the switch pole within the 5.8 ns that the
settling row allows, less the 4.5 ns aimed at for the OTA. The bench sample
extracts the ph1 sampling error against input level at every corner
(sample_err_uv), and the sndr model includes it.

No device may see more than 1.98 V between two terminals at the 1.98 V
corners. The bench switch_stress clocks the switch with 0.5 ns edges at a
level of 0.12 V and of 1.3 V, with its plate reset to the other end while
the switch is off, and vibra_tiles.benches.stress takes the largest voltage
between two terminals of any device of the cell. The switch reaches 2.07 to
2.14 V, 0.09 to 0.16 V over the limit, at the clock edges, where capacitive
kicks carry nodes past the rails (the output of the last delay inverter, and
the clock against BOT at turn-on). The row stays open as
integrator1:spec:switch_stress (section 9 lists the attempts).

A fresh review of the switch's study version (design review, section 10)
found that each switching cycle draws charge from A, that junctions conduct
after turn-off, that the plate takes a level-dependent pedestal when the
switch opens, and that devices holding exactly VDD at rest cannot meet the
stress limit once an edge kicks a node past a rail. Only its turn-off hang
is mended in the committed switch. The others stand in signoff/pending.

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
and the gates of both cascodes. While en_bias is low, vsum and cmbias are
clamped to vss, and while en_amp is low the summing nodes and the Cs top
plates are held at vsum. The bias-first state (en_bias high, en_amp low)
draws 8.30 to 9.16 uA over 21 corners, and with every enable low the ota
draws 0.41 nA at tt and up to 224 nA at 125 C (make sizes on 3dda3c1,
idd_bias_ua and idd_off_na). The sizing
checks in all three states that no net leaves the rails and that no device
sees more than 1.98 V (ota sizing study, section 2).

In the powerup bench, rst is asserted during ph1 of every period, and the
outputs, cmfb and the bias nodes are strobed at the end of ph2, so that the
OTA and the CMFB loops are closed when strobed. Its reference run starts from
the operating point with en_amp low, so that the holds set the outputs,
cmfb and the CMFB capacitors, and must itself settle within 0.5 mV over its
last 10 of 40 periods (section 11).

The powerdown bench (benches/powerdown.sp) holds every enable, clock and
logic input low with the reference current off, and prints the vdd current.
On the first schematic it gave 16.99 nA at tt against the 50 nA of the
power_down row, on the second (df8a1c7, `signoff run
signoff/integrator1.toml`) 16.17 nA and on the third (f1f814b) 16.35 nA. The bootstrapped switches leak about
0.5 nA each through their clock inverters, and a second simulation that
adds each kind of switch, run alone, and the ota agrees within the tests'
factor of sqrt(2). At ff,
125 C, 1.98 V the same netlist draws 10.0 uA, 293 nA a switch, outside the
row's corner.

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

The library gains the bootstrapped switch (cells/bootswitch.spice, written
by `make schematics` from vibra_tiles.primitives.bootswitch). It has no
layout yet. Its layout needs deep n-well, which no tile of the library
draws so far. The low-threshold tiles (tile_nfet_lvt_w4_l0p15_nf1 and
tile_pfet_lvt_w4_l0p35_nf4) and the switch_lvt cell stay in the library and
in signoff/tiles.toml, but no signed-off block uses them.

9 Stress of the bootstrapped switch
===================================

The switch was sized for its path resistance first and then changed four
times against the stress limit, each change run with `signoff sim
signoff/integrator1.toml switch_stress --schematic` at the ten 1.98 V
corners. The last step is d4c938b. The steps are listed below.

=====  ===================================================================  ==============  ====================
step   change                                                               largest         worst device
=====  ===================================================================  ==============  ====================
1      first sizing, the gate lifted by a 1/0.15 pfet                       2.30 to 2.42 V  switch, gate against
                                                                                            the plate at turn-on
2      a second nfet holds the lift's gate at BOT while on, BOT pulled      2.18 to 2.21 V  lift_on, clock
       down by 2/0.15, the lift 0.5/0.15                                                    against BOT
3      BOT pulled down by 4/0.15, the lift 0.5/0.3                          2.13 to 2.15 V  drop_hi, VDD against
                                                                                            X below VSS
4      the lower pull-down device 0.42/0.15 instead of 0.42/0.5             2.07 to 2.14 V  last delay inverter,
                                                                                            lift_on
=====  ===================================================================  ==============  ====================

Each step moved the worst pair to another node that a clock edge kicks past a
rail by 0.1 to 0.2 V. A limit equal to the highest supply leaves no room for
the overshoot of an ordinary inverter driven by a 0.5 ns edge, so the row
stays open with its best figure, 2.14 V. A study before these steps, with
the clock inverted by an ideal source, put the largest voltage away from the
inverters at 2.08 to 2.10 V.

10 Schematic
============

cells/integrator1.spice is written by `make netlist`
(vibra_tiles.netlist.integrator1) from sizes.toml, cells/ota.spice and the
switch's parameters. It holds the ota, two kinds of bootstrapped switch, five
logic cells and integrator1 with the ports of the architecture. Cs is one
MiM of 16.5 um a side (554 fF), Ci two of 21.5 um (1875 fF), and the cmfb's
sense and reference capacitors one of 4 um each (34 fF). The switches of each
side are listed below. R is the level from which a referenced switch lifts
its gate.

=================  ================  ============  ============  ================  =====
switch             A (level side)    Z             R             on while          kind
=================  ================  ============  ============  ================  =====
Ssample            inp or inn        Cs bottom                   ph1d              boot
Mtop               vsum              Cs top                      ph1               nfet 2
Sref_pos           refp or refn      Cs bottom                   ph2d, not dac     boot
Sref_neg           refn or refp      Cs bottom                   ph2d and dac      boot
Mtransfer          summing node      Cs top                      ph2               nfet 4
Mreset_sum         sum_p             sum_n                       rst               nfet 1
Sreset_out         vcm               output                      rst               boot
Mchop_in, _x       summing node      ota input                   straight, cross   nfet 4
Schop_out, _x      ota output        output                      straight, cross   boot
Scm_vcm            vcm               Cref plate    vcm           ph1               cm
Scm_bias           cmbias            Cref plate    vsum          ph1               cm
Scm_out            output            Cref plate    output        ph2               cm
Scm_fb             cmfb              Cref plate    vsum          ph2               cm
=================  ================  ============  ============  ================  =====

The nfets are 0.15 um long, with the width in um given in the table, and
Mreset_sum is one device across both sides. A plain bootstrapped switch
(boot) ties its boost capacitor's bottom plate and its well to A while it is
on, so each cycle draws the charge that lifts the gate, 15 to 18 fC, from A.
That is harmless where A is driven. The cmfb switches (cm) are referenced
and 0.42 um wide. They take that charge, about 8 fC a cycle, from R, a
driven level within a few hundred millivolts of A, because cmfb is held only
by capacitors. The switches on cmbias and cmfb lift from vsum rather than
cmbias, because the four lifts pulled cmbias about 5 mV under its level at
tt, and the cmfb needed four times that to make up the folding current (study
runs w3 and w4 of section 11). Their gates then sit about 1.4 V above the
channel instead of 1.8 V.

The ota's refresh input is driven by ph1 or not en_amp, so that the folding
gates charge to cmbias while en_amp is low instead of loading it at the first
ph1. The summing nodes and the Cs top plates are held at vsum by nfets
(0.42/0.5 um) while en_amp is low, because the output holds lift the floating
summing plates through Ci at power-up. Held at vss instead, they started the
first conversion about 115 mV under vsum at tt (study run w1).

The chop phases come from two cross-coupled NOR gates, each fed back through
four inverters of L 0.5 um, so that straight and cross never overlap, and
both wait for en_amp. A bootstrapped switch that has never been opened has no
charge on its boost capacitor, so a chopper resting on from power-up would
stay open. Two transmission gates hold each output at vcm and cmfb at
cmbias while en_amp is low.

11 Transient benches
====================

The settle bench (benches/settle.sp) runs sixteen periods of 1.2 us, in each
of which ph2 lasts 1 us, once at each extreme of dV (input at vdd/2 +/- 50 mV,
references at vdd/2 -/+ 20 mV), in normal operation with rst only in the
first ph1. The input and the references swing 0.423 V about their common
modes, so that one period moves the output by 0.5 V. After four periods with
no step, the steps run +, -, -, +, +, -, -, + with chop set so that the steps
of periods 6, 8, 10 and 12 leave +0.5 V or -0.5 V just as the chopper flips,
falling and rising in each chopper state, and four periods with no step and
chop toggling follow. error_pct is the largest distance from the value at the
end of the 1 us ph2, from 40 ns to 90 ns after ph2 rises, over the step.
cm_error_mv is the signed largest output common mode against vcm 90 ns after
ph2 rises in periods 11 to 16, once the ten periods that the power_up row
gives the start are over (section 1), and the deck prints the coupled gates'
offset from cmbias and cmbias at that strobe (cm_gate_mv, cm_cmbias_mv).
flip_error_pct is the output's distance at the end of ph1 from the value
that the last ph2 left, over 0.5 V, in the four periods whose chopper flips
(DR-9), printed with no row. The deck runs at reltol 1e-5. Its operating
point is solved with every clocked switch open and en_amp low, and rst clears
Ci in the first ph1. An earlier start in ph1 with rst high left the boost
charges of the closed switches to the operating point, and the figures then
changed with the tolerance (design review, section 11, TB-1).

The common-mode design was found with study runs of the settle deck's circuit
that strobe, in each period, the output and summing common modes, cmfb
against cmbias, the coupled gates against cmbias, vsum and cmbias. They ran
on uncommitted steps towards 3dda3c1, whose netlist is that of w4, and their
output common mode at period 12 is listed below for tt (dV of -70 and
+70 mV).

=====  ====================================================================  ==============  ==============
run    netlist                                                               output mV       cmbias mV
=====  ====================================================================  ==============  ==============
v4     cmfb on four folding fingers, vsum from the level alone, no dummy     24.8 and 14.4   627.0 and 627.8
w1     vsum follower and refresh dummy added                                 21.7 and 14.4   627.1 and 627.9
w2     summing nodes and top plates held at vsum while en_amp is low         32.9 and 23.8   626.1 and 626.9
w3     summing reset across the two summing plates                           29.6 and 23.2   626.4 and 627.0
w4     switches on cmbias and cmfb lift from vsum                            15.0 and 8.7    630.9 and 631.5
=====  ====================================================================  ==============  ==============

cmbias sits at 631.9 mV at tt at the sizing's operating point. The lifts of
the cmfb switches drew it about 5 mV lower, and each millivolt of that needs
four on cmfb, which w4 removed. The runs used 1.2 us periods. At the real
200 ns period the review's deck gave 20.1 and 5.5 mV at period 11 and 6.9
and 5.3 mV at period 25 on w4's netlist, so the settle bench's longer
periods read the common mode a little low (release1:bench:cm_period).

The first `make transient`, on df8a1c7, met the row settling at 5 corners
only (0.038 % at tt, 0.10 to 26.6 % at 16 corners) with the output common
mode 60 to 567 mV above vcm, and most of that came from false operating
points: ngspice's default true gmin stepping ended at ss_cold_high with
ibias at 0.3 mV and the logic at mid-rail (design review, section 11, TB-3).
The decks now ask for spice3 gmin stepping and source stepping, and the
settle deck withholds error_pct when ibias is not up at the operating point.
`make transient` on f1f814b met the row settling at 14 corners with 0.029 to
0.061 % and missed cm_error at every corner with a figure but one (17.8 to
116 mV off, 920 mV at fs_hot_high). On 13763a8 it gave the figures below, with
the cost of each corner's run (both sides, one core, while up to six other
runs and the CI shared the machine). A run is void where a side's steps
were not 0.5 V, so that error_pct is withheld, or where ngspice did not end
within the bench's time-out. At most corners spice3 gmin and source stepping
failed and ngspice fell back to a transient operating point at 17 corners, which
is where the slow and void runs lie (review CR-4, release1:bench:start).

==============  ==============  ==============  ==============  ==========  ==========================================
corner          error_pct (%)   cm_error_mv     cm_gate_mv      cost (s)    note
==============  ==============  ==============  ==============  ==========  ==========================================
tt              0.0626          16.7            -4.1            178         
tt_cold_low     0.0544          13.7            -3.2            187         
tt_cold_high    0.0524          29.3            -9.2            200         
tt_hot_low      none            125.5           -385.5          609         void, steps not 0.5 V on side -1;
                                                                            misses the row at 200 ns periods (below)
tt_hot_high     none            -879.2          -20.7           400         void, steps not 0.5 V on side +1
ss_cold_low     0.0491          -54.0           7.4             200         
ss_cold_high    0.0530          17.9            -4.6            208         
ss_hot_low      none            none            none            3138        void, side -1's operating point failed;
                                                                            misses the row at 200 ns periods by more
                                                                            than any corner listed as missed (below)
ss_hot_high     none            none            none            > 3600      void, time-out at 60 min after side -1's operating point failed;
                                                                            misses the row at 200 ns periods by more
                                                                            than any corner listed as missed (below)
ff_cold_low     0.0699          12.6            -2.9            201         
ff_cold_high    0.0510          15.3            -3.9            195         
ff_hot_low      none            none            none            3355        void, the bias check's op failed
ff_hot_high     none            none            none            > 3600      void, time-out at 60 min in the operating point
sf_cold_low     0.0600          14.3            -3.0            219         
sf_cold_high    0.0478          16.9            -4.2            230         
sf_hot_low      0.1333          20.3            -4.7            252         settling missed
sf_hot_high     0.1348          87.1            -40.0           297         settling missed
fs_cold_low     0.1521          25.2            -7.7            320         settling missed
fs_cold_high    0.0501          15.8            -4.1            375         
fs_hot_low      none            none            none            > 3600      void, time-out at 60 min, steps not 0.5 V on side -1
fs_hot_high     none            215.8           -357.5          342         void, steps not 0.5 V
==============  ==============  ==============  ==============  ==========  ==========================================

At tt_hot_low, ss_hot_low and ss_hot_high, the void runs are not good
corners left unmeasured: in the first conversion after power-up at 200 ns
periods they miss the settling row while the common mode still comes in, as
the corners listed as missed do.

At ss_hot_low the side at +70 mV alone gave 0.0676 % and at ff_hot_low the
transient went on past the failed bias check to 0.0721 % and 18.8 mV, but
neither counts, because an ngspice error voids the run. The hot corners whose
operating point fell back to a transient took 50 to over 60 minutes, against
3 to 6 minutes where the start went right, so the settle time-out is now
60 minutes.

The rows settling and cm_error are met at the corners where the start went
right and ended within ten periods. The settling misses at sf_hot_low,
sf_hot_high and fs_cold_low fall as the common mode comes in: at fs_cold_low
the residue runs from 0.152 % in period 6 to 0.092 % in period 12 on one
side. cm_error follows the coupled gates' offset, three times over, as the
hand value of section 1 says. At tt the bench gives 16.67 mV with the gates
4.10 mV under cmbias and cmbias 1.01 mV under its operating point, and the
hand value from sizes.toml is 1.00 + 4 x 1.01 + 3 x 4.10 = 17.3 mV
(tests/test_benches.py, tests/cases/settle_tt_13763a8.txt).

The powerup bench (benches/powerup.sp) runs a reference of 40 periods from
the operating point (en_amp low, ph1 and rst high) and a power-up run of 20
periods from every node at 0 V, en_bias rising at 0 and en_amp 195 ns later,
with rst high in every ph1, chop toggling every period and the input at
zero. vibra_tiles.benches.powerup strobes the outputs, cmfb, ibias, vsum,
cmbias and every bias gate of the ota at the end of each ph2 and takes the
charge per period. settle_periods is the first period from which every
strobe stays within 1 mV of the reference's last value for the same chopper
state and the charge within 1 %, and it reads 21 when the run ends unsettled.
The reference must itself hold within 0.5 mV and 1 % over its last ten
periods, or the bench gives no figure. On a8de003 at tt the reference
passed and the power-up run did not settle within 20 periods (settle_periods
= 21): cmfb, the outputs, vcn and the folding gates were still 2 to 13 mV off
in period 20, decaying by about 0.95 a period. `make transient` on df8a1c7
gave 12 to 21 periods at 9 corners and no figure at the other 12, where the
reference's cmfb still moved 0.50 to 2.34 mV over its last ten periods. On
f1f814b, with vsum at eight fingers and the operating point found as above,
it gave the figures below (design review, section 11, TB-4 and TB-7). The
power-up tail is the cmfb, which decays by about 0.74 a period because some
130 fF of load gates share each correction.

==============  ================  ==============================================
corner          settle_periods    last to settle, or why no figure
==============  ================  ==============================================
tt              none              reference: cmfb moves 0.565 mV
tt_cold_low     none              reference: cmfb moves 0.539 mV
tt_cold_high    14                cmfb
tt_hot_low      void              operating point failed
tt_hot_high     none              reference: outp moves 37.4 mV
ss_cold_low     21                cmfb 6.47 mV off, charge 2.34 % off
ss_cold_high    none              reference: outp moves 2.11 mV
ss_hot_low      21                cmfb 2.68 mV off
ss_hot_high     void              operating point failed
ff_cold_low     none              reference: outp moves 0.546 mV
ff_cold_high    none              reference: cmfb moves 0.562 mV
ff_hot_low      16                cmfb
ff_hot_high     21                cmfb 2.31 mV off
sf_cold_low     21                cmfb 4.23 mV off, charge 1.41 % off
sf_cold_high    none              reference: cmfb moves 0.73 mV
sf_hot_low      void              operating point failed
sf_hot_high     void              operating point failed
fs_cold_low     none              reference: cmfb moves 0.545 mV
fs_cold_high    13                cmfb
fs_hot_low      none              reference: outp moves 4.07 mV
fs_hot_high     21                cmfb 2.77 mV off
==============  ================  ==============================================

Both benches take several minutes a corner, so they sit in
signoff/integrator1_transient.toml, which only `make transient` runs through
signoff sim, and the rows settling, power_up and cm_error stay on the pending
list. That configuration loads the kit in ngspice's own mode, because the
HSPICE-compatible mode that signoff/integrator1.toml uses loads integrator1
in about 2 s against 27 s but made its transients about a third slower.
The costs are listed below, each run on one core of the same machine while
other runs shared it (df8a1c7; on f1f814b the runs that converged took 103
to 1581 s for settle and 74 to 358 s for powerup, whose voided runs end early).
On 13763a8 the sixteen-period settle bench took 178 to 609 s a corner where
it ended, and 50 to over 60 minutes at the hot corners whose operating point
fell back to a transient, so 21 corners need about 1 h 50 min on 7 cores.

=============  ==============================  ============  ====================
bench          corners                         per corner    21 corners, 2 cores
=============  ==============================  ============  ====================
settle         21                              224 to 468 s  about 58 min
powerup        21                              290 to 500 s  about 65 min
=============  ==============================  ============  ====================

The benches of the switch and of integrator1 that signoff/integrator1.toml
runs cost the wall times below, with `signoff sim signoff/integrator1.toml BENCH --schematic -j 2` on
2 cores (taskset) on df8a1c7.

=============  ==============================  ========
bench          corners                         wall (s)
=============  ==============================  ========
paths          21                              26.6
switch_stress  10 (the 1.98 V corners)         25.2
powerdown      1 (tt, the row's corner)        2.7
=============  ==============================  ========
