=========================
vibra-tiles, tile library
=========================

The tile library places sky130A devices on one grid of 0.46 um by 0.34 um,
the li1 and met1 pitches. Every unit is a laygo2 template whose size is a
whole number of pitches, and whose pins lie on the routing grids. The devices
inside the units are drawn by Magic's own sky130 generators in one batch
session and merged into the layout from their GDS. The layouts are written
through klayout.db, never through laygo2's own GDS export.

1 Grids
=======

The placement grid and the routing grids are listed below.

=========  =============  ==========  ======================================
grid       direction      pitch       use
=========  =============  ==========  ======================================
placement  x, y           0.46, 0.34  unit origins and sizes
met1       horizontal     0.34        unit bars (pins), straps
met2       vertical       0.46        drops from bars, risers
met3       horizontal     0.68        trunks of matched arrays, cap trunks
met4       vertical       0.92        top-plate pins and cap risers
=========  =============  ==========  ======================================

2 Units
=======

A MOS unit holds one device of W per finger, L and a number of fingers, with
its gate contacts on the top or the bottom. Source and drain are li1 strips
from the generator, and the unit joins them with met1 bars on every second
met1 track, source and drain in turn below the gate bar. The pins G, S and D
are the first bar of each terminal. An mcon bar is 0.23 um tall, so two bars
on neighbouring tracks would break the met1 spacing, and bars keep two
tracks apart. The pfet unit fills its tile with n-well, so abutting units
share one well.

The units are listed below.

========  =====================================================  ============
unit      contents                                               pins
========  =====================================================  ============
nfet      nfet_01v8 or nfet_01v8_lvt, nsdm over the tile         G, S, D
pfet      pfet_01v8 or pfet_01v8_lvt, psdm and n-well over tile  G, S, D
ptap      p+ tap strip, psdm                                     B
ntap      n+ tap strip in n-well                                 B
mim       cap_mim_m3_1, 0.6 um of margin round the bottom plate  T (met4),
                                                                 B (met3)
========  =====================================================  ============

A size off the 5 nm manufacturing grid, or under the PDK's least W or L, is
refused. A multi-finger unit at 0.15 um is refused too, because the generator
then puts every second gate contact at the bottom. An nfet unit keeps only
half the diffusion spacing to its tile edge, so it must never abut a well
tile; a tap strip or a spacer is placed between them.

3 Primitives
============

The primitives are built from the units and are listed below.

==========  ===================================================================
primitive   construction
==========  ===================================================================
pair        rows X A B B A X and, mirrored about the line between them,
            X B A A B X; dummies tied to S; drops on met2 to met3 trunks that
            sit on mirrored tracks with A and B exchanged; risers in side
            channels, A nets left and B nets right
mirror      low-voltage cascode mirror of ratio 1:N in four rows, cascode,
            mirror, mirror, cascode, on the same scheme, so that all four
            groups share one centroid; for N above 1 each row is a
            palindrome repeated unswapped above; VC from outside, NIN and
            NOUT brought out
caparray    MiM units dealt point-symmetrically over an array with an even
            dimension, a ring of dummy units tied to DUM; each group has its
            own top and bottom plate nets, on met3 trunks in channels between
            the rows, with a DUM trunk between the bottom-plate and top-plate
            bundles; the trunk order turns over from channel to channel
switch      transmission gate and its clock inverter, NMOS row over a p-tap,
            PMOS row under an n-tap; the low-threshold variant uses lvt
            devices in the gate and standard devices in the inverter
guardring   four overlapping segments of tap, li1 and met1 around a box, with
            the n-well over the whole ring for an n-tap ring
==========  ===================================================================

4 Cells signed off
==================

The cells of signoff/tiles.toml are listed below with the areas of the
sign-off run ``signoff run signoff/tiles.toml`` (run R3, on the commit that
added mirror_1to2, 25 s on 8 cores). Every cell is clean in drc, lvs and pex
in that run, and its last line was SIGNOFF PASS.

===========================  =====================================  =========
cell                         contents                               area, um2
===========================  =====================================  =========
tile_nfet_w1_l0p5_nf2        nfet 1/0.5, 2 fingers, p-tap           6.26
tile_nfet_w1_l4_nf1          nfet 1/4 (mirror unit), p-tap          13.76
tile_pfet_w4_l1_nf1          pfet 4/1 (pair unit), n-tap            14.86
tile_pfet_w2_l0p5_nf2_gb     pfet 2/0.5, 2 fingers, gate at bottom  10.17
tile_pfet_row4               four abutted pfet 4/1 in one well      59.43
tile_nfet_lvt_w4_l0p15_nf1   nfet_01v8_lvt 4/0.15, p-tap            7.98
tile_pfet_lvt_w4_l0p35_nf4   pfet_01v8_lvt 4/0.35, 4 fingers        20.80
tile_mim_w6p6_l6p6           one MiM unit                           82.11
pair_ref                     reference pair, 4 units a side         225.84
mirror_ref                   reference mirror, 4 units a side       626.23
mirror_1to2                  1:2 mirror, 4 in and 8 out units       805.15
caps_ref                     Cs and Ci a side, 6:6:20:20 units      12864
switch_svt                   transmission gate, standard devices    45.04
switch_lvt                   transmission gate, lvt devices         45.04
ring_pair_ref                pair_ref in an n-tap ring              345.33
ring_mirror_ref              mirror_ref in a p-tap ring             824.23
===========================  =====================================  =========

The matching rows of the reference pair and mirror are reported in Reference
pair and mirror, matching. caps_ref spends most of its area on its routing
channels and its dummy ring (52 active units of 91.7 fF in 12864 um2).

5 Own checks
============

The centroid check groups the units of a matched cell by the net that their
drain (or a capacitor's top plate) reaches through the drawn metal, traced
from the port labels, and fails when two group centroids lie more than one
placement pitch apart in x or y. The ring check takes the tap and li1 pieces
outside the guarded box and fails unless each is one polygon with one hole
that holds every gate. The capacitor-ratio check sums the MiM units and the
wiring between the two plates of each group in the extracted netlist.

The figures of these checks on the layouts of run R3 are listed below.

==================  =============================================  ==========
check               figure                                         limit
==================  =============================================  ==========
centroid            pair_ref, mirror_ref, mirror_1to2, caps_ref:   0.46, 0.34
                    0 um in x and y
ring                ring_pair_ref, ring_mirror_ref: 1 piece, 1     1, 1
                    hole, every gate inside, tap and li1
capacitor ratio     Ci+/Cs+ 3.33875, Ci-/Cs- 3.33892 against 10/3  0.5 %
                    (+0.163 % and +0.168 %)
==================  =============================================  ==========

A hand calculation from the wiring capacitance between the plates of each
group in the same extracted netlist (93.2 fF for each Ci, 27.0 fF for each
Cs) gives (20 x 91.67 + 93.2) / (6 x 91.67 + 27.0) = 3.3387, which agrees
with the script.

6 Planted faults
================

The faults below are patches under tests/faults, applied by signoff to a copy
of the project. Each was caught in run R3.

=============  ====================================================  ============
fault          change                                                caught by
=============  ====================================================  ============
pair_swap      the first A and B units of the pair's row 0 swapped   centroid
                                                                     check
ring_gap       the left segment of every guard ring left out         ring check
spacing_cut    the met1 spacing rule m1.2 in tech.py cut to 100 nm   drc
=============  ====================================================  ============
