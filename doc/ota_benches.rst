=====================
ota benches
=====================

The ota of integrator1 is judged at schematic level by five ngspice decks
under benches/, run by `signoff run signoff/integrator1.toml` at the 21
locked corners. The ota cell has no layout until build step 6, so signoff
holds each row on the schematic through its item ROW/schematic, and the row
itself stands in signoff/pending. Every figure below comes from that command
on 645ecf5, on the schematic cells/ota.spice rendered from
design/integrator1/sizes.toml.

1 Benches
=========

Each deck instantiates the ota by name, takes {vdd} from the corner, feeds the
2 uA reference current from its own source at vdd and runs one thread. The
switched-capacitor CMFB has no DC operating point, so every deck closes the
common mode with a testbench servo of gain 10 on the cmfb port. It holds the
output common mode within 3 mV of 0.9 V, because cmbias lies at most 26.4 mV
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
supply      idd_ua, the vdd current plus the reference current            ph1 high
offset      offset_mv, the source in series with inp that nulls the       ph1 high
            output, 40 mismatch samples at tt
==========  ============================================================  ===================

The input common mode of dcgain, loopgain, noise and supply is vsum - 70 mV
and then vsum + 70 mV, and each figure is the worse of the two. The offset
bench takes the summing node at vsum.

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
- loopgain places Cs 0.55 pF and Cp 0.30 pF from each summing node to ground,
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

The figures of each corner are listed below (signoff run on 645ecf5, schematic).

=============  ===========  =======  =======  ======  =======  ============  ==========  ======
corner         gain_min_db  loop_db  ugf_mhz  pm_deg  vin_nv   vin_total_nv  vin_ph1_nv  idd_ua
=============  ===========  =======  =======  ======  =======  ============  ==========  ======
tt             72.12        71.11    31.50    82.56   11.90    38.04         29.40       29.58
tt_cold_low    71.29        70.29    36.68    82.83   9.49     36.04         28.63       29.35
tt_cold_high   73.43        71.71    36.51    81.91   9.28     35.38         21.35       29.81
tt_hot_low     70.22        69.96    25.98    82.83   15.58    41.98         39.48       29.49
tt_hot_high    71.66        70.79    25.81    82.15   15.33    41.42         36.24       29.84
ss_cold_low    71.86        71.35    37.73    82.55   9.46     35.91         38.94       29.27
ss_cold_high   73.98        72.73    37.65    81.61   9.26     35.26         22.00       29.72
ss_hot_low     70.56        70.82    26.61    82.53   15.52    41.75         41.38       29.38
ss_hot_high    71.97        71.61    26.51    81.83   15.28    41.21         37.09       29.69
ff_cold_low    70.65        69.11    35.39    83.18   9.55     36.26         24.62       29.43
ff_cold_high   72.84        70.60    35.16    82.27   9.33     35.58         20.81       29.91
ff_hot_low     69.63        68.88    25.22    83.29   15.71    42.39         38.27       29.78
ff_hot_high    71.15        69.77    25.06    82.64   15.45    41.81         35.65       30.41
sf_cold_low    70.65        69.78    36.35    83.15   9.53     36.06         24.46       29.30
sf_cold_high   72.99        71.37    36.36    82.29   9.31     35.38         21.22       29.78
sf_hot_low     69.94        69.75    25.86    83.04   15.60    41.98         38.62       29.42
sf_hot_high    71.40        70.61    25.73    82.39   15.36    41.42         36.11       29.76
fs_cold_low    71.87        70.74    36.95    82.52   9.46     36.02         47.85       29.39
fs_cold_high   73.83        72.02    36.61    81.54   9.26     35.37         21.64       29.84
fs_hot_low     70.02        69.86    26.13    82.94   15.66    42.22         41.79       29.61
fs_hot_high    71.56        70.73    26.06    82.26   15.40    41.63         36.91       30.05
=============  ===========  =======  =======  ======  =======  ============  ==========  ======

The rows are summarised below.

=============  ==================  ==================  =============  =====================
row            figure              limit               worst          status
=============  ==================  ==================  =============  =====================
dc_gain        dcgain.gain_min_db  at least 60 dB      69.63 dB       met on the schematic
noise          noise.vin_nv        at most 25 nV/rtHz  15.71 nV/rtHz  met on the schematic
current        supply.idd_ua       at most 50 uA       30.41 uA       met on the schematic
noise_total    noise.vin_total_nv  at most 25 nV/rtHz  42.39 nV/rtHz  missed (stretch)
phase_margin   loopgain.pm_deg     at least 60 deg     81.54 deg      met (stretch)
=============  ==================  ==================  =============  =====================

The worst corners are ff_hot_low for dc_gain, noise and noise_total,
ff_hot_high for current and fs_cold_high for phase_margin. The current row
counts the ota and its bias, as integrator1's switched-capacitor CMFB draws
no static current.

The unity-gain frequency falls to 25 MHz at 125 C, a closed-loop time
constant of 6.3 ns against the 4.5 ns aim, which the settling row will judge
in build step 5 (release1:sizing:tau_aim). Flicker noise is 90 % of the
noise power at 100 kHz at tt (vin_nv against vin_total_nv), and nearly all of
it comes from the folding sources (the contributions in noise_low.raw of the
tt run). noise_total therefore misses by a factor of 1.4 to 1.7 and stays
listed in signoff/pending. In integrator1, chopping at fs/2 moves the
ota's flicker noise out of the signal band.

4 Hand checks
=============

Each kind of figure was compared at tt with a value worked by hand from
sizes.toml (`python -m vibra_tiles.benches.hand` on da8c242, whose sizes.toml
takes the pmos cascode's table point at its own finger current).
The tests hold every bench figure within a factor of sqrt(2) of its hand
value (the supply within 5 %), so an error of a factor of 2 either way fails.
The comparison is listed below.

=============  =========================================  =============  =============  =====
figure         hand calculation                           hand           bench (tt)     ratio
=============  =========================================  =============  =============  =====
dc gain        gm of the input (136.6 uS) times the       70.37 dB       72.12 dB       1.22
               cascoded output resistance: nmos side
               25.2 MOhm, pmos side 589 MOhm, 24.2 MOhm
noise          sqrt(2 x 4kT (2/3) (gm_in + gm_fold +      8.88 nV/rtHz   11.90 nV/rtHz  1.34
               gm_load)) / gm_eff, with gm_eff 330.6 uS
unity gain     beta gm_eff / (2 pi C), beta 0.657,        39.47 MHz      31.50 MHz      0.80
               C 0.876 pF (load, cmfb and Ci in series
               with the summing node)
supply         2 uA reference, four sinks and the nmos    29.0 uA        29.58 uA       1.02
               cascode source at 1 uA, 2 x 11 folding
               fingers at 1 uA
=============  =========================================  =============  =============  =====

The gain's hand value leaves out the cascodes' body effect, which raises
their gain. The noise and the unity-gain frequency use the sizing's coupling
of 0.87 from the summing node to the folding gate. The study deck
benches/study/ota_ph2_gain_tt.sp (`make study-ota`, on 645ecf5's netlist)
gives an open-loop gain in ph2 of 75.7 dB at 10 Hz and 72.3 dB at 1 MHz,
against 72.9 dB with ph1 high, at 0 V output. The coupling to the folding
gate is 0.52 up to 100 kHz and rises to 0.67 at 1 MHz and 0.76 at 10 MHz. The folding gate's capacitance to its drain is multiplied by the gain
to the folding node, which the sizing did not model. The folding sources
also sit at a VDS of about 0.2 V, near the edge of saturation, where their
channel noise is above 4kT (2/3) gm. Both make the bench's noise higher than
the hand value.

5 Mismatch
==========

The offset bench gives the ota's input offset over signoff's 40 fixed-seed
mismatch samples at tt: 3 sigma about the mean spans -8.50 mV to +9.60 mV
(signoff run on 645ecf5). The row ota_offset has no limit. It records what
the chopper at fs/2 must remove, which the chopped_offset row judges in
integrator1 (build step 5).

6 Costs
=======

The costs below are wall times of `signoff sim signoff/integrator1.toml
BENCH --schematic` at 21 corners, and of the whole configuration, on 2 cores
(taskset) on 645ecf5's tree.

=====================================================  ========
run                                                    wall (s)
=====================================================  ========
dcgain, 21 corners, 22 operating points and 1 Hz runs  41.4
loopgain, 21 corners                                   10.7
noise, 21 corners, four .noise runs each               11.7
supply, 21 corners                                     7.0
offset, tt, 40 mismatch samples                        10.1
signoff run signoff/integrator1.toml, with the fault   120.5
=====================================================  ========

In CI on a clean clone of 645ecf5 (`taskset -c 0,1 bash .ci/run`, empty HOME),
the stage signoff-integrator1 took 140.4 s, of which the spec check took 91 s
and the fault 49 s, and the whole run took 426 s against the 40-minute aim.
