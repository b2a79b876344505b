=====================================
Reference pair and mirror, matching
=====================================

The matching of the tiles library is judged on two reference instances.
pair_ref is a PMOS ABBA common-centroid pair with dummies, four units a side
of pfet_01v8 (W = 4 um, L = 1 um). mirror_ref is an NMOS 1:1 low-voltage
cascode mirror. Its mirror devices are four units a side of nfet_01v8
(W = 1 um, L = 4 um) and its cascodes four units a side of W = 1 um,
L = 1 um. Every finger is its own instance in both schematics, and the
dummies have gate, drain and source tied to S. The testbenches pair_mc and
mirror_mc measure both cells at 5 uA, and signoff supplies the models,
corners, seeds and cell netlists.


1 Testbenches
=============

The pair testbench diode-connects each half (GA to DA, GB to DB), puts S and
B at vdd and sinks 5 uA from each drain to ground. The mirror testbench
forces 5 uA from vdd into IN, holds OUT at 0.9 V with a voltage source and
puts S and B at 0 V. The cascode gates are driven by a voltage-controlled
source at VC = V(IN) + 0.35 V, so the cascode bias follows the mirror's gate
voltage over the corners (section 2). The input current is measured by a
0 V source in series with IN.

The figures printed by the testbenches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 50 8

   * - figure
     - bench
     - definition
     - unit
   * - offset_mv
     - pair_mc
     - \|VGS\| of half A minus \|VGS\| of half B, that is V(GB) - V(GA).
       It is positive when half A needs the larger source-gate voltage.
     - mV
   * - ratio_err_pct
     - mirror_mc
     - (Iout / Iin - 1) x 100, with Iout the current into OUT
     - %
   * - vds_mirror_v
     - mirror_mc
     - V(NIN), the drain-source voltage of the input mirror device
     - V
   * - vds_cascode_v
     - mirror_mc
     - V(IN) - V(NIN), the drain-source voltage of the input cascode
     - V


2 Cascode bias
==============

The offset delta between VC and V(IN) sets the drain voltage of the mirror
devices against the headroom of the input cascode. A small delta leaves the
mirror devices near the edge of saturation, and the output resistance of the
mirror devices then turns the unequal cascode drain voltages (V(IN) on the
input side, 0.9 V on the output side) into ratio error. A large delta
squeezes the input cascode. The sweep below was run at all 21 corners on the
schematic with

``signoff sim signoff/tiles.toml mirror_mc --schematic --samples 0 --at delta=0.2,0.25,0.3,0.35,0.4,0.45``

The two columns of margins over VDSAT were read in the same sweep from a
working copy of the deck that also printed the BSIM VDSAT of one input-side
finger of each device type. Those probes work on the schematic only, and the
working copy was not committed, so these two columns cannot be reproduced
from this repository. The other columns come from the committed deck.

The worst case of each column over the 21 corners is listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 18 12 14 16 18

   * - delta (V)
     - worst ratio error (%)
     - least V(NIN) (V)
     - least Vds, input cascode (V)
     - least Vds - VDSAT, mirror (V)
     - least Vds - VDSAT, input cascode (V)
   * - 0.20
     - 0.1000 (sf_hot_low)
     - 0.220
     - 0.446
     - 0.009
     - 0.306
   * - 0.25
     - 0.0535 (sf_hot_low)
     - 0.260
     - 0.405
     - 0.050
     - 0.264
   * - 0.30
     - 0.0328 (sf_hot_low)
     - 0.301
     - 0.364
     - 0.091
     - 0.222
   * - 0.35
     - 0.0237 (sf_hot_low)
     - 0.342
     - 0.322
     - 0.132
     - 0.181
   * - 0.40
     - 0.0199 (sf_hot_low)
     - 0.384
     - 0.281
     - 0.173
     - 0.139
   * - 0.45
     - 0.0190 (sf_hot_low)
     - 0.426
     - 0.240
     - 0.215
     - 0.097

delta = 0.35 V was chosen. The mirror devices keep at least 0.34 V of Vds,
more than twice the 0.15 V required, and both the mirror devices and the
input cascode stay at least 0.13 V above VDSAT at every corner. The output
cascode has the most headroom, at least 0.37 V above VDSAT. The worst ratio
error is 0.024 %, a quarter of the 0.1 % design target, while 0.20 V would
sit exactly at that target. Above 0.35 V the error improves little and the
input cascode loses margin. The supply does not enter the mirror bench,
because IN is fed by a current source and OUT by a fixed source, so each
low and high supply corner gives the same figures.


3 Mismatch
==========

Both rows are judged on 40 mismatch samples at tt with signoff's fixed
seeds, as the 3 sigma about the mean. The schematic runs were made first, and
the extracted runs on the layouts built by ``make layouts``.
The runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 60

   * - run
     - command
   * - M1
     - ``signoff sim signoff/tiles.toml pair_mc --schematic --samples 40``
   * - M2
     - ``signoff sim signoff/tiles.toml pair_mc --samples 40``
   * - M3
     - ``signoff sim signoff/tiles.toml mirror_mc --schematic --samples 40``
   * - M4
     - ``signoff sim signoff/tiles.toml mirror_mc --samples 40``

The mean and sigma were computed from the 40 values that each run's logs
hold, with the sample sigma (n - 1) that signoff uses. The bounds are the mean
plus and minus 3 sigma, which the rows judge against their limits. The
results are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 6 10 8 8 8 16 10 8

   * - row
     - run
     - netlist
     - mean
     - sigma
     - 3 sigma
     - mean - 3 sigma to mean + 3 sigma
     - limit
     - status
   * - pair_offset
     - M1
     - schematic
     - -0.081 mV
     - 1.754 mV
     - 5.263 mV
     - -5.343 to 5.182 mV
     - +/- 7.5 mV
     - met
   * - pair_offset
     - M2
     - extracted
     - -0.056 mV
     - 2.245 mV
     - 6.734 mV
     - -6.790 to 6.678 mV
     - +/- 7.5 mV
     - met
   * - mirror_ratio
     - M3
     - schematic
     - 0.335 %
     - 1.476 %
     - 4.427 %
     - -4.092 to 4.762 %
     - +/- 5.5 %
     - met
   * - mirror_ratio
     - M4
     - extracted
     - 0.272 %
     - 1.473 %
     - 4.418 %
     - -4.146 to 4.689 %
     - +/- 5.5 %
     - met

The device-limited sigmas expected from longer schematic runs are 2.03 mV
and 1.50 %. The measured sigmas differ from them by -14 % to +11 %, within
1.2 standard errors of a 40-sample sigma (about 11 %). Note that the extracted
netlist lists the same devices in another order, so a seed draws its
mismatch for other physical fingers than on the schematic. The schematic and
extracted runs are therefore two independent draws, and the difference
between 1.754 mV and 2.245 mV is sampling spread, not an effect of the
layout. The extracted pair run leaves 0.71 mV to its limit.


4 Systematic error
==================

The systematic rows are judged without mismatch at each of the 21 corners.
The runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 60

   * - run
     - command
   * - S1
     - ``signoff sim signoff/tiles.toml pair_mc --schematic``
   * - S2
     - ``signoff sim signoff/tiles.toml pair_mc``
   * - S3
     - ``signoff sim signoff/tiles.toml mirror_mc --schematic``
   * - S4
     - ``signoff sim signoff/tiles.toml mirror_mc``

These commands also repeat the 40-sample runs of section 3, with identical
figures. The worst value of each row over the 21 corners is given below.

.. list-table::
   :header-rows: 1
   :widths: 18 6 12 18 16 12 8

   * - row
     - run
     - netlist
     - worst value
     - corner
     - limit
     - status
   * - pair_systematic
     - S1
     - schematic
     - 2.3e-10 mV
     - fs_hot_low
     - +/- 0.1 mV
     - met
   * - pair_systematic
     - S2
     - extracted
     - 1.7e-10 mV
     - tt_hot_low
     - +/- 0.1 mV
     - met
   * - mirror_systematic
     - S3
     - schematic
     - 0.0237 %
     - sf_hot_low
     - +/- 0.5 %
     - met
   * - mirror_systematic
     - S4
     - extracted
     - 0.0237 %
     - sf_hot_low
     - +/- 0.5 %
     - met

The pair offset without mismatch is zero within the simulator's numerical
noise at every corner. The mirror's systematic error must also stay under
0.1 % on the schematic at every corner (finding DR-10 of the vibra-tiles
review, section 1). It is positive at every corner, because the output
cascode sees the larger drain voltage. The per-corner values of runs S3 and
S4 are given below, with the headroom figures of run S3.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 16

   * - corner
     - ratio_err_pct, S3 (%)
     - ratio_err_pct, S4 (%)
     - vds_mirror_v (V)
     - vds_cascode_v (V)
   * - tt
     - 0.0108
     - 0.0108
     - 0.360
     - 0.406
   * - tt_cold_low
     - 0.0076
     - 0.0076
     - 0.345
     - 0.445
   * - tt_cold_high
     - 0.0076
     - 0.0076
     - 0.345
     - 0.445
   * - tt_hot_low
     - 0.0190
     - 0.0190
     - 0.379
     - 0.358
   * - tt_hot_high
     - 0.0190
     - 0.0190
     - 0.379
     - 0.358
   * - ss_cold_low
     - 0.0060
     - 0.0060
     - 0.345
     - 0.469
   * - ss_cold_high
     - 0.0060
     - 0.0060
     - 0.345
     - 0.469
   * - ss_hot_low
     - 0.0161
     - 0.0161
     - 0.381
     - 0.382
   * - ss_hot_high
     - 0.0161
     - 0.0161
     - 0.381
     - 0.382
   * - ff_cold_low
     - 0.0092
     - 0.0092
     - 0.344
     - 0.421
   * - ff_cold_high
     - 0.0092
     - 0.0092
     - 0.344
     - 0.421
   * - ff_hot_low
     - 0.0218
     - 0.0218
     - 0.378
     - 0.334
   * - ff_hot_high
     - 0.0218
     - 0.0218
     - 0.378
     - 0.334
   * - sf_cold_low
     - 0.0100
     - 0.0100
     - 0.347
     - 0.410
   * - sf_cold_high
     - 0.0100
     - 0.0100
     - 0.347
     - 0.410
   * - sf_hot_low
     - 0.0237
     - 0.0237
     - 0.381
     - 0.322
   * - sf_hot_high
     - 0.0237
     - 0.0237
     - 0.381
     - 0.322
   * - fs_cold_low
     - 0.0053
     - 0.0053
     - 0.342
     - 0.481
   * - fs_cold_high
     - 0.0053
     - 0.0053
     - 0.342
     - 0.481
   * - fs_hot_low
     - 0.0146
     - 0.0146
     - 0.378
     - 0.394
   * - fs_hot_high
     - 0.0146
     - 0.0146
     - 0.378
     - 0.394

Runs S2 and S4 were made with signoff's default capacitance-only
parasitics, so their netlists carry no wiring resistance and cannot show an
IR drop in the source or drain straps. Both cells are therefore extracted
with parasitics "rc" in signoff/tiles.toml. The sign-off run
``signoff run signoff/tiles.toml`` on commit b28261d gave the figures below,
the same to four digits as the first run with wire resistance, on commit
de7ff84.

.. list-table::
   :header-rows: 1
   :widths: 18 22 16 14 10

   * - row
     - figure, commit b28261d
     - corner
     - limit
     - status
   * - pair_offset
     - -6.791 mV (mean - 3 sigma)
     - tt, 40 samples
     - +/- 7.5 mV
     - met
   * - pair_systematic
     - 1.7e-7 mV
     - fs_hot_high
     - +/- 0.1 mV
     - met
   * - mirror_ratio
     - 4.682 % (mean + 3 sigma)
     - tt, 40 samples
     - +/- 5.5 %
     - met
   * - mirror_systematic
     - 0.0237 %
     - sf_hot_low
     - +/- 0.5 %
     - met

The wiring resistance adds nothing measurable, because the A and B halves
see the same wire. The extracted coupling capacitances of pair_ref in the run
on commit de7ff84 show the same balance: 1.032 fF and 1.035 fF from DA and DB
to the well, 1.325 fF from each of GA and GB to the well, and 7.33 fF and
7.29 fF from DA and DB to S.


5 Long runs
===========

500 samples of each bench are run outside CI by

``python -m vibra_tiles.stats pair_mc offset_mv --samples 500 --out doc/mc500.rst``

``python -m vibra_tiles.stats mirror_mc ratio_err_pct --samples 500 --out doc/mc500.rst``

Each command runs
``signoff sim signoff/tiles.toml BENCH --samples 500 --out build/stats/BENCH``
on the extracted netlists, reads the figure from every sample's log and
rewrites its own bench's section of doc/mc500.rst, which is generated. The
section also quotes signoff's row lines. A row that misses at 500 samples is
written to the report all the same, and the command then ends with status 1.
The command stops with an error and writes nothing when signoff is missing,
when it ends non-zero without judging a row, when the per-sample folders
(CORNER_sample_N) are missing or do not number 1 to N, when a value is
missing or garbled, or when the number of values differs from the number of
samples asked.

``make mc500`` was run on the layouts of commit de7ff84 (48 s on
8 cores). Its figures, on the extracted cells with wire resistance, are in
the generated page Mismatch statistics, long runs: the pair's sigma is
2.018 mV (3 sigma 6.05 mV) and the mirror's 1.349 % (3 sigma 4.05 %). The
pair agrees with the device-limited 2.03 mV, and the mirror lies 10 % under
the 1.50 % of the plan's 96 schematic samples.
