=====================
ota benches
=====================

The ota of integrator1 is judged at schematic level by five ngspice decks
under benches/, run by `signoff run signoff/integrator1.toml` at the 21
locked corners. The ota cell has no layout until build step 6, so signoff
holds each row on the schematic through its item ROW/schematic, and the row
itself stands in signoff/pending. Every figure below comes from that command
on the commit that brought this revision of the note (2aa37d4), on the
schematic cells/ota.spice rendered from design/integrator1/sizes.toml.

1 Benches
=========

Each deck instantiates the ota by name, takes {vdd} from the corner, feeds the
2 uA reference current from its own source at vdd and runs one thread. The
switched-capacitor CMFB has no DC operating point, so every deck closes the
common mode with a testbench servo of gain 10 on the cmfb port. It holds the
output common mode within 3 mV of 0.9 V, because cmbias lies at most 21.4 mV
from the gate level that the loads need (sizes.toml). The differential output is held by a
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
noise       vin_nv (every contribution but flicker), vin_total_nv, at     ph2
            100 kHz, input-referred; vin_ph1_nv for the record            (vin_ph1_nv: ph1)
supply      idd_ua, the worse of idd_enabled_ua and idd_bias_ua, each     ph1 high
            the vdd current plus the reference current; idd_bias_ua
            with en_bias high and en_amp low; idd_off_na with every
            enable low and the reference current off
offset      offset_mv, the source in series with inp that nulls the       ph1 high
            output, 40 mismatch samples at tt
==========  ============================================================  ===================

The input common mode of dcgain, loopgain, noise and supply is vsum - 70 mV
and then vsum + 70 mV, and each figure is the worse of the two. The offset
bench takes the summing node at vsum. While en_amp is low the supply bench
holds cmfb at cmbias, as the CMFB's capacitors do in integrator1.

vin_nv keeps the channel and resistance noise of every device, and the
gate-current noise, which these models give as zero. It is the thermal noise
of the row. The reduction is done by vibra_tiles.benches.noise after the deck,
which checks that the contributions add up to ngspice's output noise within
0.1 % in power before it takes the flicker terms out.

2 Conditions
============

The folding-source gates are refreshed to vbn while ph1 is high and float on
their coupling capacitors during ph2, so the ota has a DC operating point only
with ph1 high. The benches treat the two phases as follows.

- dcgain, supply and offset keep ph1 high. The refresh switches then hold the
  folding gates at vbn, so the DC gain is that of the input pair alone. During
  ph2 the gates float, and at DC they would still sit at their held charge,
  so the driven folding sources add nothing at DC in either phase.
- loopgain and noise are run in ph2, with the refresh switches open. An
  inductor of 1e12 H from each folding gate to ibias gives the gate its
  refresh level at DC and is open at every analysis frequency, so the gates
  are driven through the coupling capacitors as in the charge-transfer phase.
  The inductor adds no noise. The kT/C noise that each refresh leaves on the
  gates is a sampled noise and is not in vin_nv (release1:model:refresh_noise).
  The inductors reach the inner nets gate_a and gate_b of the ota, so the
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

3 Results at 21 corners
=======================

The figures of each corner are listed below (signoff run on 2aa37d4, schematic). idd_ua is the
enabled current, which is the worse state at every corner, bias_ua the
bias-only current and off_na the current with every enable low.

=============  ===========  =======  =======  ======  ======  ============  ==========  ======  =======  ========
corner         gain_min_db  loop_db  ugf_mhz  pm_deg  vin_nv  vin_total_nv  vin_ph1_nv  idd_ua  bias_ua  off_na
=============  ===========  =======  =======  ======  ======  ============  ==========  ======  =======  ========
tt             72.23        72.32    38.06    80.14   9.49    30.35         23.65       37.55   7.51     0.109
tt_cold_low    71.19        71.24    44.26    80.65   7.55    28.66         21.78       37.27   7.34     0.052
tt_cold_high   73.63        72.99    43.51    79.27   7.39    28.20         17.29       37.82   7.70     0.074
tt_hot_low     70.32        71.07    31.39    80.63   12.43   33.53         31.60       37.42   7.40     6.490
tt_hot_high    71.90        72.10    30.90    79.59   12.25   33.12         29.44       37.82   7.66     9.988
ss_cold_low    71.73        72.09    45.35    80.36   7.57    28.74         28.25       37.19   7.28     0.052
ss_cold_high   74.16        73.82    44.65    79.01   7.42    28.28         17.72       37.72   7.64     0.080
ss_hot_low     70.66        71.75    31.99    80.30   12.47   33.55         32.80       37.33   7.34     2.024
ss_hot_high    72.21        72.74    31.53    79.28   12.28   33.15         30.02       37.68   7.58     2.971
ff_cold_low    70.56        70.27    43.08    80.98   7.54    28.63         19.33       37.36   7.40     0.053
ff_cold_high   73.05        72.10    42.09    79.62   7.38    28.17         16.92       37.94   7.77     0.073
ff_hot_low     69.69        70.14    30.81    81.13   12.45   33.61         30.84       37.63   7.52     20.862
ff_hot_high    71.37        71.26    30.31    80.14   12.25   33.20         29.04       38.21   7.87     34.374
sf_cold_low    70.46        70.63    43.90    81.08   7.57    28.66         19.31       37.21   7.30     0.051
sf_cold_high   73.16        72.61    43.43    79.81   7.41    28.20         17.23       37.78   7.68     0.072
sf_hot_low     70.03        70.83    31.27    80.92   12.45   33.52         31.11       37.37   7.36     2.088
sf_hot_high    71.66        71.91    30.83    79.94   12.27   33.12         29.39       37.76   7.61     3.197
fs_cold_low    71.84        71.77    44.54    80.24   7.53    28.66         34.13       37.33   7.38     0.054
fs_cold_high   74.06        73.34    43.53    78.74   7.38    28.21         17.43       37.86   7.73     0.077
fs_hot_low     70.05        70.92    31.65    80.80   12.50   33.72         33.25       37.48   7.45     21.178
fs_hot_high    71.74        72.00    31.32    79.78   12.30   33.28         29.93       37.93   7.74     31.361
=============  ===========  =======  =======  ======  ======  ============  ==========  ======  =======  ========

The rows are summarised below.

=============  ==================  ==================  =============  =====================
row            figure              limit               worst          status
=============  ==================  ==================  =============  =====================
dc_gain        dcgain.gain_min_db  at least 60 dB      69.69 dB       met on the schematic
noise          noise.vin_nv        at most 25 nV/rtHz  12.50 nV/rtHz  met on the schematic
current        supply.idd_ua       at most 50 uA       38.21 uA       met on the schematic
noise_total    noise.vin_total_nv  at most 25 nV/rtHz  33.72 nV/rtHz  missed (stretch)
phase_margin   loopgain.pm_deg     at least 60 deg     78.74 deg      met (stretch)
=============  ==================  ==================  =============  =====================

The worst corners are ff_hot_low for dc_gain, fs_hot_low for noise and
noise_total, ff_hot_high for current and fs_cold_high for phase_margin. The
current row counts the ota and its bias, as integrator1's switched-capacitor
CMFB draws no static current. With en_bias alone the ota draws 7.28 to
7.87 uA, the reference and its five branches, and with every enable low
0.11 nA at tt and at most 34.4 nA at 125 C (ff_hot_high), where the
minimum-length vsum switch leaks.

The unity-gain frequency falls to 30.3 MHz at 125 C, a closed-loop time
constant of 5.3 ns against the 4.5 ns aim, and the step in the
charge-transfer network meets the settling row at every corner (ota sizing
study, section 4) (release1:sizing:tau_aim). Flicker noise is 90 % of the
noise power at 100 kHz at tt (vin_nv against vin_total_nv), and nearly all of
it comes from the folding sources (the contributions in noise_low.raw of the
tt run). noise_total therefore misses by a factor of 1.1 to 1.4 and stays
listed in signoff/pending. In integrator1, chopping at fs/2 moves the
ota's flicker noise out of the signal band.

4 Hand checks
=============

Each kind of figure was compared at tt with a value worked by hand from
sizes.toml (`python -m vibra_tiles.benches.hand` on 2aa37d4).
The tests hold every bench figure within a factor of sqrt(2) of its hand
value, the enabled supply within 5 % and the bias-only supply within 10 %,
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
=============  =========================================  =============  =============  =====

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

5 Mismatch
==========

The offset bench gives the ota's input offset over signoff's 40 fixed-seed
mismatch samples at tt: 3 sigma about the mean spans -7.35 mV to +6.52 mV
(signoff run on 2aa37d4). The row ota_offset has no limit. It records what
the chopper at fs/2 must remove, which the chopped_offset row judges in
integrator1 (build step 5).

6 Costs
=======

The costs below are wall times of `signoff sim signoff/integrator1.toml
BENCH --schematic` at 21 corners, and of the whole configuration, on 2 cores
(taskset) on 645ecf5's tree. The supply bench, with its bias-only and all-off
points, was timed again on 2aa37d4.

=====================================================  ========
run                                                    wall (s)
=====================================================  ========
dcgain, 21 corners, 22 operating points and 1 Hz runs  41.4
loopgain, 21 corners                                   10.7
noise, 21 corners, four .noise runs each               11.7
supply, 21 corners, three enable states                7.9
offset, tt, 40 mismatch samples                        10.1
signoff run signoff/integrator1.toml, with the fault   120.5
=====================================================  ========

In CI on a clean clone of 645ecf5 (`taskset -c 0,1 bash .ci/run`, empty HOME),
the stage signoff-integrator1 took 140.4 s, of which the spec check took 91 s
and the fault 49 s, and the whole run took 426 s against the 40-minute aim.

7 Enable edges
==============

The DC states are checked by the sizing. The edges between them are run by
`make study-edges` (vibra_tiles.benches.edges) at 21 corners, outside CI. The
ota sits in the charge-transfer network with ideal switches, reset in every
ph1, with ph1 and ph2 running. en_bias rises at 200 ns, en_amp rises at
1000 ns and falls at 2000 ns, and en_bias falls at 2600 ns, each in 0.5 ns.
vsum reaches the plates through an ideal buffer in the testbench, because
the ota has no buffer yet (release1:sizing:vsum_buffer). The study prints the
largest voltage between two terminals of any device and the furthest
excursion of any net past a rail, after the first 5 ns. Its figures on 2aa37d4's
netlist are listed below.

=============  ==========================================  ==================================
corner         largest terminal voltage                    furthest past a rail
=============  ==========================================  ==================================
tt             1.850 V  sense_mirror_b_f0 at 2600.6 ns     271.0 mV  ref_drain at 2613.3 ns
tt_cold_low    1.656 V  inv_bias_n_f0 at 200.2 ns          294.1 mV  ref_drain at 2622.9 ns
tt_cold_high   2.031 V  sense_mirror_b_f0 at 2600.6 ns     333.2 mV  ref_drain at 2608.8 ns
tt_hot_low     1.670 V  sense_mirror_b_f0 at 2600.7 ns     178.7 mV  ref_drain at 2613.5 ns
tt_hot_high    2.054 V  refresh_b_f1 at 2609.4 ns          238.2 mV  ref_drain at 2607.1 ns
ss_cold_low    1.665 V  inv_bias_n_f0 at 200.2 ns          282.3 mV  ref_drain at 2631.6 ns
ss_cold_high   2.033 V  sense_mirror_b_f0 at 2600.6 ns     324.9 mV  ref_drain at 2610.6 ns
ss_hot_low     1.672 V  sense_mirror_b_f0 at 2600.7 ns     167.2 mV  ref_drain at 2619.5 ns
ss_hot_high    2.056 V  sense_mirror_b_f0 at 2600.6 ns     225.0 mV  ref_drain at 2608.9 ns
ff_cold_low    1.653 V  sense_mirror_b_f0 at 2600.6 ns     299.1 mV  ref_drain at 2617.9 ns
ff_cold_high   2.030 V  sense_mirror_b_f0 at 2600.5 ns     337.8 mV  ref_drain at 2607.5 ns
ff_hot_low     1.669 V  sense_mirror_b_f0 at 2600.6 ns     184.6 mV  ref_drain at 2610.3 ns
ff_hot_high    2.062 V  refresh_b_f1 at 2608.4 ns          245.5 mV  ref_drain at 2605.7 ns
sf_cold_low    1.667 V  pass_vbt_p_f0 at 1000.4 ns         288.9 mV  ref_drain at 2620.9 ns
sf_cold_high   2.035 V  pass_vbt_p_f0 at 1000.4 ns         329.0 mV  ref_drain at 2608.4 ns
sf_hot_low     1.664 V  sense_mirror_b_f0 at 2600.6 ns     166.8 mV  ref_drain at 2611.5 ns
sf_hot_high    2.048 V  refresh_b_f1 at 2609.1 ns          230.5 mV  ref_drain at 2606.1 ns
fs_cold_low    1.659 V  pass_vbt_p_f0 at 1000.5 ns         287.1 mV  ref_drain at 2627.5 ns
fs_cold_high   2.036 V  sense_mirror_b_f0 at 2600.6 ns     322.7 mV  ref_drain at 2609.8 ns
fs_hot_low     1.676 V  sense_mirror_b_f0 at 2600.7 ns     183.5 mV  ref_drain at 2616.3 ns
fs_hot_high    2.061 V  refresh_b_f1 at 2609.8 ns          239.0 mV  ref_drain at 2608.3 ns
=============  ==========================================  ==================================

At the 1.62 V and 1.8 V corners no device sees more than 1.85 V. At the
1.98 V corners the worst devices see 2.030 to 2.062 V at the enable edges,
against the 1.98 V of the plan: sense_mirror_b just after en_bias falls,
the refresh switches about 9 ns later and pass_vbt_p when en_amp rises.
ref_drain is kicked 167 to 338 mV below vss when en_bias falls, as far as
its junction lets it. These stay in signoff/pending as
release1:sizing:enable_edges for the stress bench of integrator1.
