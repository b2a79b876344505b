=====================
ota benches
=====================

The ota of integrator1 is judged at schematic level by five ngspice decks
under benches/, run by `signoff run signoff/integrator1.toml` at the 21
locked corners. The ota cell has no layout until build step 6, so signoff
holds each row on the schematic through its item ROW/schematic, and the row
itself stands in signoff/pending. Every figure below comes from that command
on e6662ce, on the schematic cells/ota.spice rendered from
design/integrator1/sizes.toml, which is unchanged since 2aa37d4.

The ota of fcc412e (cmfb on four folding fingers a side, the vsum generator
and the cmbias replica, integrator1 design description, section 1) gives
the row figures below, from the same command in a clean clone of fcc412e.
The tables of sections 2 to 5 keep the figures of e6662ce and were not
regenerated.

=============  ==================  ==================  ===============================  ====================================
row            figure              limit               worst, and range over 21         status
=============  ==================  ==================  ===============================  ====================================
dc_gain        dcgain.gain_min_db  at least 60 dB      69.96 dB at ff_hot_low           met on the schematic
                                                       (69.96 to 73.76)
noise          noise.vin_nv        at most 25 nV/rtHz  16.09 nV/rtHz at ff_hot_low      met on the schematic
                                                       (9.32 to 16.09)
current        supply.idd_ua       at most 50 uA       48.73 uA at ff_hot_high          missed on the schematic (the CMFB's
                                                       (44.65 to 48.73, clocked)        switches are not in this figure)
noise_total    noise.vin_total_nv  at most 25 nV/rtHz  39.89 nV/rtHz at ff_hot_high     missed (stretch)
                                                       (32.17 to 39.89)
phase_margin   loopgain.pm_deg     at least 60 deg     79.33 deg at ss_cold_low         met (stretch)
power_down     powerdown.idd_na    at most 50 nA       11.36 nA at tt                   met (stretch)
=============  ==================  ==================  ===============================  ====================================

The supply bench gives 41.62 to 45.59 uA enabled, 8.30 to 9.12 uA with
en_bias alone and 0.06 to 207 nA with every enable low. noise_total rises
from 34.71 to 39.89 nV/rtHz, because the four folding fingers on cmfb add
their flicker noise without adding gm.

1 Benches
=========

Each deck instantiates the ota by name, takes {vdd} from the corner, feeds the
2 uA reference current from its own source at vdd and runs one thread. The
switched-capacitor CMFB has no DC operating point, so every deck closes the
common mode with a testbench servo of gain 10 on the cmfb port. It holds the
output common mode within 3 mV of 0.9 V, because cmbias lies within 1.4 mV
of the level that the cmfb fingers need (sizes.toml). The differential output is held by a
servo on the differential input through an RC of 1e9 s, which is open at
every analysis frequency. The benches are listed below.

==========  ============================================================  ===================
bench       figures                                                       state
==========  ============================================================  ===================
dcgain      gain_min_db, the least of 11 output points from -0.5 V to     ph1 high
            +0.5 V differential, read at 1 Hz; servo_mv, the largest
            miss of an output target
loopgain    loop_db at 10 Hz, ugf_mhz, pm_deg, by a differential probe    ph2
            (Tian's voltage and current injection) at the ota outputs
noise       vin_nv, the ota's thermal noise (vin_thermal_nv, every        ph2
            contribution but flicker) at 100 kHz with the refresh's       (vin_ph1_nv: ph1)
            sampled noise (vin_refresh_nv) added in power;
            vin_total_nv, the same with flicker; vin_ph1_nv for the
            record
supply      idd_ua, the worst of idd_enabled_ua, idd_bias_ua and          ph1 high, and
            idd_clocked_ua, each the vdd current plus the reference       clocked
            current; idd_bias_ua with en_bias high and en_amp low;
            idd_clocked_ua, the average over two whole periods in the
            charge-transfer network; idd_off_na with every enable low
            and the reference current off
offset      offset_mv, the source in series with inp that nulls the       ph1 high
            output, 40 mismatch samples at tt
==========  ============================================================  ===================

The input common mode of dcgain, loopgain, noise and supply is vsum - 70 mV
and then vsum + 70 mV, and each figure is the worse of the two. The offset
bench takes the summing node at vsum. While en_amp is low the supply bench
holds cmfb at cmbias, as the CMFB's capacitors do in integrator1.

vin_thermal_nv keeps the channel and resistance noise of every device, and
the gate-current noise, which these models give as zero. The reduction is
done by vibra_tiles.benches.noise after the deck, which checks that the
contributions add up to ngspice's output noise within 0.1 % in power before
it takes the flicker terms out. The refresh term of vin_nv and vin_total_nv is
described in section 3.

2 Conditions
============

The folding-source gates are refreshed to vbn while ph1 is high and float on
their coupling capacitors during ph2, so the ota has a DC operating point only
with ph1 high. The benches treat the two phases as follows.

- dcgain, supply and offset keep ph1 high. The refresh switches then hold the
  folding gates at vbn, so the DC gain is that of the input pair alone. During
  ph2 the gates float on their held charge and follow the input through the
  coupling capacitors down to DC, so the driven folding sources add to the
  gain. The study deck benches/study/ota_ph2_gain_tt.sp gives 78.2 dB at
  10 Hz in ph2 against 73.0 dB with ph1 high (section 5). The dc_gain row
  takes the lower figure, with ph1 high.
- loopgain and noise are run in ph2, with the refresh switches open. An
  inductor of 1e12 H from each folding gate to ibias gives the gate its
  refresh level at DC and is open at every analysis frequency, so the gates
  are driven through the coupling capacitors as in the charge-transfer phase.
  The inductor adds no noise. The kT/C noise that each refresh leaves on the
  gates is a sampled noise, which a second ota in the same deck gives (section
  3). The inductors reach the inner nets gate_a and gate_b of the ota, so the
  layout of build step 6 must label both nets in its top cell.
- loopgain places Cs 0.55 pF and Cp 0.45 pF from each summing node to ground,
  Ci 1.83 pF across, and loads each output with the next stage's 0.15 pF and
  the CMFB's 98.29 fF, all from the assumed values of sizes.toml, which a test
  compares with the deck. The summing nodes take their DC level through
  inductors of 1e12 H.

The noise figure with ph1 high, vin_ph1_nv, is printed for the record. It is
larger (21 to 48 nV/rtHz) because the folding sources' noise is then not
divided by their own gain. In ph1 the ota only holds its output for the next
stage, whose input noise is shaped by the loop.

3 Refresh noise and clocked current
===================================

Each refresh leaves kT/C noise on the folding gates when ph1 falls. The gates
then float through ph2, so this noise acts as an input error held for the
whole charge-transfer phase. The noise bench holds a second ota in the
charge-transfer network of the loopgain bench, in ph2, with its summing nodes
held at DC only and both switches of each Cs path (2 x 1.2 kOhm) in series.
Four further runs give the term at each corner.

- A .noise of v(gate_a, gate_b) with ph1 high, integrated from 1 kHz to
  100 GHz, gives sigma, the noise across the gates.
- 1 A at 10 MHz into each gate, in opposite senses and with ph1 high, gives
  the capacitance of each gate from the imaginary part of its admittance.
- 1 A at 1 kHz into each gate of the second ota gives the differential input
  that a charge held on the gates leaves once the loop has settled. With the
  gate capacitance this is the gate-to-input ratio.
- A sweep from a source in series with the second ota's inputs gives the
  loop's -3 dB frequency and so tau = 1/(2 pi f3).

vin_refresh_nv is ratio x sigma x sqrt(4 tau), the white density that gives
the same variance over the loop's noise bandwidth of 1/(4 tau). vin_nv and
vin_total_nv add it in power to the ota's own figures. The noise bench also
prints refresh_gate_uv, refresh_gate_pf, refresh_ratio and refresh_tau_ns.

The supply bench holds a second ota with its own supply in the
charge-transfer network of the sizing's step check. It has ideal switches of
1.2 kOhm, 200 ns periods with ph1 and ph2 of 90 ns, rst in the first ph1,
and input and reference swapped every period, so that the output steps 0.5 V
up and down in turn. idd_clocked_ua is the average of its supply current,
reference included, over periods 2 and 3, taken with the first ota switched
off. The bench prints idd_ua only when the measured steps are within 0.05 V
of 0.5 V, so a network that did not step leaves the current row without a
figure, which fails.

4 Results at 21 corners
=======================

The figures of each corner are listed below (signoff run on e6662ce's tree,
schematic). thermal_nv and refresh_nv are vin_thermal_nv and vin_refresh_nv,
which vin_nv adds in power.

============  ===========  =======  =======  ======  ==========  ==========  ======  ============  ==========
corner        gain_min_db  loop_db  ugf_mhz  pm_deg  thermal_nv  refresh_nv  vin_nv  vin_total_nv  vin_ph1_nv
============  ===========  =======  =======  ======  ==========  ==========  ======  ============  ==========
tt            72.23        72.32    38.06    80.14   9.49        6.31        11.39   31.00         23.65
tt_cold_low   71.19        71.24    44.26    80.65   7.55        4.96        9.03    29.09         21.78
tt_cold_high  73.63        72.99    43.51    79.27   7.39        4.99        8.92    28.64         17.29
tt_hot_low    70.32        71.07    31.39    80.63   12.43       7.96        14.76   34.46         31.60
tt_hot_high   71.90        72.10    30.90    79.59   12.25       7.87        14.56   34.05         29.44
ss_cold_low   71.73        72.09    45.35    80.36   7.57        4.48        8.79    29.09         28.25
ss_cold_high  74.16        73.82    44.65    79.01   7.42        4.64        8.75    28.66         17.72
ss_hot_low    70.66        71.75    31.99    80.30   12.47       7.40        14.50   34.36         32.80
ss_hot_high   72.21        72.74    31.53    79.28   12.28       7.32        14.30   33.95         30.02
ff_cold_low   70.56        70.27    43.08    80.98   7.54        5.47        9.32    29.15         19.33
ff_cold_high  73.05        72.10    42.09    79.62   7.38        5.41        9.15    28.68         16.92
ff_hot_low    69.69        70.14    30.81    81.13   12.45       8.64        15.15   34.71         30.84
ff_hot_high   71.37        71.26    30.31    80.14   12.25       8.53        14.93   34.28         29.04
sf_cold_low   70.46        70.63    43.90    81.08   7.57        5.12        9.14    29.12         19.31
sf_cold_high  73.16        72.61    43.43    79.81   7.41        4.99        8.94    28.63         17.23
sf_hot_low    70.03        70.83    31.27    80.92   12.45       8.02        14.81   34.47         31.11
sf_hot_high   71.66        71.91    30.83    79.94   12.27       7.89        14.58   34.05         29.39
fs_cold_low   71.84        71.77    44.54    80.24   7.53        4.67        8.86    29.04         34.13
fs_cold_high  74.06        73.34    43.53    78.74   7.38        4.98        8.90    28.64         17.43
fs_hot_low    70.05        70.92    31.65    80.80   12.50       7.94        14.80   34.64         33.25
fs_hot_high   71.74        72.00    31.32    79.78   12.30       7.87        14.60   34.20         29.93
============  ===========  =======  =======  ======  ==========  ==========  ======  ============  ==========

The supply figures and the terms of the refresh noise of each corner are
listed below. enabled_ua, bias_ua and clocked_ua are the three states of
which idd_ua takes the worst, and off_na is the current with every enable
low. gate_uv is the noise across the folding gates in ph1, gate_pf the
capacitance of each gate, ratio the gate-to-input ratio and tau_ns the
loop's time constant.

============  ======  ==========  =======  ==========  ======  =======  =======  =====  ======
corner        idd_ua  enabled_ua  bias_ua  clocked_ua  off_na  gate_uv  gate_pf  ratio  tau_ns
============  ======  ==========  =======  ==========  ======  =======  =======  =====  ======
tt            40.60   37.55       7.51     40.60       0.109   76.8     1.255    0.645  4.06
tt_cold_low   40.09   37.27       7.34     40.09       0.052   65.2     1.259    0.635  3.58
tt_cold_high  40.79   37.82       7.70     40.79       0.074   66.9     1.266    0.626  3.55
tt_hot_low    40.48   37.42       7.40     40.48       6.490   89.1     1.246    0.642  4.84
tt_hot_high   41.13   37.82       7.66     41.13       9.988   89.0     1.253    0.637  4.82
ss_cold_low   39.96   37.19       7.28     39.96       0.052   60.2     1.391    0.629  3.50
ss_cold_high  40.76   37.72       7.64     40.76       0.080   63.6     1.398    0.620  3.46
ss_hot_low    40.40   37.33       7.34     40.40       2.024   84.3     1.382    0.638  4.74
ss_hot_high   41.04   37.68       7.58     41.04       2.971   84.4     1.388    0.632  4.71
ff_cold_low   40.17   37.36       7.40     40.17       0.053   70.1     1.134    0.643  3.69
ff_cold_high  40.84   37.94       7.77     40.84       0.073   70.4     1.142    0.635  3.67
ff_hot_low    40.62   37.63       7.52     40.62       20.862  94.3     1.119    0.650  4.97
ff_hot_high   41.42   38.21       7.87     41.42       34.374  94.0     1.125    0.644  4.95
sf_cold_low   40.06   37.21       7.30     40.06       0.051   66.7     1.260    0.637  3.64
sf_cold_high  40.72   37.78       7.68     40.72       0.072   66.5     1.266    0.627  3.59
sf_hot_low    40.39   37.37       7.36     40.39       2.088   89.2     1.247    0.644  4.88
sf_hot_high   41.03   37.76       7.61     41.03       3.197   88.7     1.253    0.638  4.86
fs_cold_low   40.14   37.33       7.38     40.14       0.054   62.0     1.258    0.634  3.54
fs_cold_high  40.90   37.86       7.73     40.90       0.077   67.1     1.266    0.626  3.52
fs_hot_low    40.45   37.48       7.45     40.45       21.178  88.6     1.245    0.645  4.82
fs_hot_high   41.14   37.93       7.74     41.14       31.361  89.1     1.250    0.638  4.78
============  ======  ==========  =======  ==========  ======  =======  =======  =====  ======

The rows are summarised below.

=============  ==================  ==================  =============  ====================================
row            figure              limit               worst          status
=============  ==================  ==================  =============  ====================================
dc_gain        dcgain.gain_min_db  at least 60 dB      69.69 dB       met on the schematic
noise          noise.vin_nv        at most 25 nV/rtHz  15.15 nV/rtHz  met on the schematic
current        supply.idd_ua       at most 50 uA       49.03 uA       missed on the schematic (the CMFB's
                                                                      switches are not in this figure)
noise_total    noise.vin_total_nv  at most 25 nV/rtHz  34.71 nV/rtHz  missed (stretch)
phase_margin   loopgain.pm_deg     at least 60 deg     78.74 deg      met (stretch)
=============  ==================  ==================  =============  ====================================

The current row's figure is that of f1f814b, where vsum's replica, sink
and supply switch became eight fingers (7 uA more than before, integrator1
design description, section 10). `signoff run signoff/integrator1.toml` on
f1f814b gives 47.20 to 49.03 uA for idd_ua (clocked, ff_hot_high the most),
44.33 to 45.94 uA enabled and 14.42 to 15.62 uA with en_bias alone; on
df8a1c7, with four fingers, it gave 43.09 to 44.63 uA. The figures of the
rows dc_gain, noise, noise_total and phase_margin moved by at most 0.02 % at
any corner, and the 40-sample ota_offset moved because its draws follow the
order of the devices. The table above keeps the supply figures of e6662ce.

The worst corners are ff_hot_low for dc_gain, noise and noise_total,
ff_hot_high for current and fs_cold_high for phase_margin. The refresh adds
4.48 to 8.64 nV/rtHz to the noise row, the most at ff_hot_low, where the gate
capacitance is least. It leaves the row 9.85 nV/rtHz inside its limit, so the
gate capacitance was not raised. The clocked current is the worst supply state
at every corner, 2.8 to 3.2 uA above the enabled DC point, because the boost
draws while the steps settle. The supply bench's switches are ideal, so
idd_ua leaves out the CMFB's switches, which draw current while clocked and
leak at 125 C. With them the row is missed (integrator1:spec:current). With
en_bias alone the ota draws 7.28 to 7.87 uA, the reference and its five
branches, and with every enable low 0.11 nA at tt and at most 34.4 nA at
125 C (ff_hot_high), where the minimum-length vsum switch leaks.

The unity-gain frequency falls to 30.3 MHz at 125 C, a closed-loop time
constant of 5.3 ns against the 4.5 ns aim, and the step in the
charge-transfer network meets the settling row at every corner (ota sizing
study, section 4) (release1:sizing:tau_aim). Flicker noise is 90 % of the
noise power at 100 kHz at tt (vin_thermal_nv against the total without the
refresh term, 30.35 nV/rtHz), and nearly all of
it comes from the folding sources (the contributions in noise_low.raw of the
tt run). noise_total therefore misses by a factor of 1.1 to 1.4 and stays
listed in signoff/pending. In integrator1, chopping at fs/2 moves the
ota's flicker noise out of the signal band.

5 Hand checks
=============

Each kind of figure was compared at tt with a value worked by hand from
sizes.toml (`python -m vibra_tiles.benches.hand` on e6662ce, bench figures
from the signoff run of section 4).
The tests hold every bench figure within a factor of sqrt(2) of its hand
value and both supply figures within 10 %,
so an error of a factor of 2 either way fails. The comparison is listed
below.

=============  =========================================  =============  =============  =====
figure         hand calculation                           hand           bench (tt)     ratio
=============  =========================================  =============  =============  =====
dc gain        gm of the input (193.1 uS) times the       70.70 dB       72.23 dB       1.19
               cascoded output resistance: nmos side
               18.3 MOhm, pmos side 589 MOhm, 17.7 MOhm
noise          sqrt(2 x 4kT (2/3) (gm_in + gm_fold +      7.13 nV/rtHz   9.49 nV/rtHz   1.33
               gm_load)) / gm_eff, with gm_eff 479.0 uS
unity gain     beta gm_eff / (2 pi C), beta 0.614,        48.97 MHz      38.07 MHz      0.78
               C 0.955 pF (load, cmfb and Ci in series
               with the summing node)
supply         2 uA reference, four sinks and the nmos    37.0 uA        37.55 uA       1.01
               cascode source at 1 uA, 2 x 15 folding
               fingers at 1 uA
bias only      2 uA reference, four sinks and the nmos    7.0 uA         7.51 uA        1.07
               cascode source at 1 uA
refresh gates  sqrt(2kT/C) across both gates, C the       83.51 uV       76.80 uV       0.92
               coupling capacitor over the sizing's
               coupling, 1.189 pF a gate
refresh noise  gates' noise x gm_fold/gm_eff (0.634) x    6.04 nV/rtHz   6.31 nV/rtHz   1.04
               sqrt(4 tau), tau 3.25 ns from the hand
               unity-gain frequency
=============  =========================================  =============  =============  =====

The tests compare the refresh's gate noise and its conversion to the input
(vin_refresh_nv over the gate noise) each with its hand value, within sqrt(2).
The bench's gate capacitance is 1.255 pF against 1.189 pF by hand, its ratio
0.645 against 0.634 and its tau 4.06 ns against 3.25 ns. The clocked current
has no hand value. A second simulation of the clocked network alone at tt,
with reltol 1e-5 and its current integrated by the test over the same two
periods, gives 40.60 uA against the bench's 40.60 uA, and the test holds the
two within 1 %.

The gain's hand value leaves out the cascodes' body effect, which raises
their gain. The noise and the unity-gain frequency use the sizing's coupling
of 0.94 from the summing node to the folding gate. The study deck
benches/study/ota_ph2_gain_tt.sp (`make study-ota`, on the same netlist)
gives an open-loop gain in ph2 of 78.2 dB at 10 Hz and 75.1 dB at 1 MHz,
against 73.0 dB with ph1 high, at 0 V output. The coupling to the folding
gate is 0.72 up to 100 kHz and rises to 0.81 at 1 MHz and 0.87 at 10 MHz.
The folding gate's capacitance to its drain is multiplied by the gain
to the folding node, which the sizing did not model. The folding sources
also sit at a VDS of about 0.2 V, near the edge of saturation, where their
channel noise is above 4kT (2/3) gm. Both make the bench's noise higher than
the hand value. The bias sinks sit at a larger VDS than the cascoded
reference and carry up to 8 % more each, which the bias-only figure shows
and the enabled one hides.

6 Mismatch
==========

The offset bench gives the ota's input offset over signoff's 40 fixed-seed
mismatch samples at tt: 3 sigma about the mean spans -7.35 mV to +6.52 mV
(signoff run on 2aa37d4). The row ota_offset has no limit. It records what
the chopper at fs/2 must remove, which the chopped_offset row judges in
integrator1 (build step 5).

7 Costs
=======

The costs below are wall times of `signoff sim signoff/integrator1.toml
BENCH --schematic` at 21 corners, and of the whole configuration, on 2 cores
(taskset). dcgain, loopgain and offset were timed on 645ecf5's tree, and the
noise and supply benches, with the second ota of section 3, on e6662ce's tree.

=====================================================  ========
run                                                    wall (s)
=====================================================  ========
dcgain, 21 corners, 22 operating points and 1 Hz runs  41.4
loopgain, 21 corners                                   10.7
noise, 21 corners, four .noise runs and the refresh    73.4
supply, 21 corners, three DC states and 800 ns clocked 155.0
offset, tt, 40 mismatch samples                        10.1
=====================================================  ========

In CI on a clean clone of e6662ce (`taskset -c 0,1 bash .ci/run`, empty HOME),
the stage signoff-integrator1 took 366.9 s, of which the spec check took
301 s and the fault 66 s, and the whole run took 839 s against the 40-minute
aim. The clocked run of the supply bench is the largest part. Its deck also
carries the first ota, switched off, which doubles the size of the matrix, so
the same network alone runs in about half the time (9.5 s against 19 s a
corner at tt).

8 Enable edges and the ph1 kick
================================

The DC states are checked by the sizing. The edges between them are run by
`make study-edges` (vibra_tiles.benches.edges) at 21 corners, outside CI. The
ota sits in the charge-transfer network with ideal switches, reset in every
ph1, with ph1 and ph2 running. en_bias rises at 200 ns, en_amp rises at
1000 ns and falls at 2000 ns, and en_bias falls at 2600 ns, each in 0.5 ns.
The plates take vsum from the ota's own follower. The study prints the
largest voltage between two terminals of any device and the furthest
excursion of any net past a rail, after the first 5 ns. Its figures on 13763a8's
netlist are listed below.

=============  ==========================================  ==================================
corner         largest terminal voltage                    furthest past a rail
=============  ==========================================  ==================================
tt             1.832 V  inv_refresh_p_f0 at 400.4 ns       483.9 mV  load_b at 2012.5 ns
tt_cold_low    1.657 V  inv_refresh_p_f0 at 400.4 ns       436.0 mV  load_b at 2008.3 ns
tt_cold_high   2.018 V  pass_vbt_p_f0 at 1000.4 ns         451.5 mV  load_b at 2005.4 ns
tt_hot_low     1.732 V  cm_source_f0 at 211.3 ns           374.2 mV  load_b at 2014.8 ns
tt_hot_high    2.082 V  cm_source_f0 at 211.3 ns           385.2 mV  load_b at 2011.8 ns
ss_cold_low    1.666 V  refresh_dummy_b_f0 at 2800.2 ns    426.3 mV  load_b at 2010.5 ns
ss_cold_high   2.022 V  inv_refresh_p_f0 at 400.4 ns       445.0 mV  load_b at 2006.4 ns
ss_hot_low     1.716 V  cm_source_f0 at 211.6 ns           371.3 mV  load_b at 2018.7 ns
ss_hot_high    2.066 V  cm_source_f0 at 211.6 ns           384.1 mV  load_b at 2014.4 ns
ff_cold_low    1.652 V  inv_refresh_p_f0 at 200.4 ns       445.2 mV  load_b at 2006.6 ns
ff_cold_high   1.999 V  inv_refresh_p_f0 at 2600.3 ns      458.0 mV  load_b at 2004.6 ns
ff_hot_low     1.748 V  cm_source_f0 at 211.2 ns           375.9 mV  load_b at 2012.0 ns
ff_hot_high    2.097 V  cm_source_f0 at 211.2 ns           385.6 mV  load_b at 2009.8 ns
sf_cold_low    1.654 V  refresh_dummy_b_f0 at 2800.2 ns    421.2 mV  load_b at 2012.0 ns
sf_cold_high   2.022 V  inv_refresh_p_f0 at 400.3 ns       443.4 mV  load_b at 2006.8 ns
sf_hot_low     1.684 V  cm_source_f0 at 211.1 ns           388.3 mV  load_b at 2019.4 ns
sf_hot_high    2.034 V  cm_source_f0 at 211.1 ns           402.1 mV  load_b at 2014.8 ns
fs_cold_low    1.658 V  inv_refresh_p_f0 at 2800.5 ns      444.3 mV  load_b at 2006.6 ns
fs_cold_high   2.017 V  inv_refresh_p_f0 at 1200.4 ns      456.2 mV  load_b at 2004.7 ns
fs_hot_low     1.777 V  cm_source_f0 at 211.7 ns           355.5 mV  load_b at 2012.2 ns
fs_hot_high    2.127 V  cm_source_f0 at 211.6 ns           365.3 mV  load_b at 2009.9 ns
=============  ==========================================  ==================================

At the 1.62 V and 1.8 V corners no device sees more than 1.84 V. At the
1.98 V corners the worst devices see 2.00 to 2.13 V at the enable edges and
at ph1's edges, against the 1.98 V of the plan: cm_source when en_bias rises
at the hot corners, the pfet of the refresh inverter at the edges of ph1, and
pass_vbt_p when en_amp rises. The load drains rise 0.36 to 0.48 V above vdd
when en_amp falls, because the loads take the tail's gate, which its clamp
pulls to vdd while the pmos cascodes are already off. On 2aa37d4's netlist,
with the loads on cmfb, the worst were 2.030 to 2.062 V and ref_drain was
kicked 167 to 338 mV below vss when en_bias fell. Before vsum's level and
gate nodes had their capacitors (3dda3c1), vsum_level went up to 1.39 V past a rail
when en_bias rose and vsum_drop saw up to 3.17 V. These stay in
signoff/pending as release1:sizing:enable_edges for the stress bench of
integrator1.

The refresh also disturbs its own bias when ph1 falls. `make study-kick`
(vibra_tiles.benches.kick, outside CI) runs the supply bench's clocked
network at 21 corners and takes, at the falls of ph1 at 295, 495 and 695 ns,
the largest excursion of ibias and of vsum within 10 ns from their levels
1 ns before the edge, and what is left of it 10 ns after the edge, when ph2
rises. Its figures on 45fb872 (the netlist of
2aa37d4) are listed below.

=============  ========  ======  =======  =======  ======  =======
corner         ibias mV  at ns   left mV  vsum mV  at ns   left mV
=============  ========  ======  =======  =======  ======  =======
tt             -56.6     295.5   0.57     45.2     297.0   3.71
tt_cold_low    -48.4     695.5   0.53     39.7     696.8   3.10
tt_cold_high   -56.8     295.5   1.10     47.3     296.9   3.67
tt_hot_low     -56.6     695.5   0.26     43.4     697.1   5.32
tt_hot_high    -63.3     295.5   2.05     48.5     297.2   6.19
ss_cold_low    -45.3     695.5   0.70     37.2     696.8   3.35
ss_cold_high   -56.8     295.5   0.77     47.3     296.9   3.41
ss_hot_low     -55.9     695.5   0.36     42.9     697.1   5.98
ss_hot_high    -63.9     295.5   1.61     49.1     297.2   6.33
ff_cold_low    -50.8     695.5   0.28     41.4     696.8   2.65
ff_cold_high   -57.9     295.5   1.45     48.3     296.9   4.04
ff_hot_low     -57.2     695.5   0.24     43.9     697.1   4.92
ff_hot_high    -62.9     295.5   2.21     48.2     297.2   5.94
sf_cold_low    -50.1     695.5   0.72     40.7     696.8   3.41
sf_cold_high   -57.3     295.5   0.90     47.7     296.9   3.35
sf_hot_low     -55.7     695.5   0.23     42.7     697.1   5.35
sf_hot_high    -60.7     295.5   1.90     46.3     297.2   5.81
fs_cold_low    -45.1     695.5   0.29     37.1     696.8   2.49
fs_cold_high   -58.6     295.5   1.30     48.7     296.9   3.93
fs_hot_low     -56.8     695.5   0.59     44.1     697.1   6.00
fs_hot_high    -65.3     295.5   1.49     50.5     297.2   6.12
=============  ========  ======  =======  =======  ======  =======

ibias is pulled down by 45.1 to 65.3 mV within 0.5 ns of the edge, by the
channel charge of the refresh switches, and is back within 2.2 mV when ph2
rises. vsum rises by 37.1 to 50.5 mV about 2 ns after the edge and is still
2.5 to 6.3 mV off when ph2 rises. The Cs top plates leave vsum at this edge,
so the sampled charge can carry part of the kick. The switches of this
network are ideal and open at mid-swing of ph1, later than the refresh, so
the study does not show how much is sampled. The row
release1:sizing:ph1_kick holds these figures for the sample and reset_cm
benches of integrator1, or for the vsum buffer to mend. On 13763a8 the
refresh takes cmbias and vsum has its follower, and the same study finds
ibias and vsum moved by under 0.05 mV at every corner. It does not watch
cmbias, which now takes the refresh's charge.
