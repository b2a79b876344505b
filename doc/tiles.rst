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

The primitives are built from the units and are listed below. Each is a laygo2
template whose boundary is its full extent, rings included, and whose pins are
its ports. A placed primitive is written to GDS as a subcell that keeps its
own port labels.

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
            PMOS row under an n-tap, each device with its own W, L and finger
            count; the low-threshold variant uses lvt devices in the gate and
            standard devices in the inverter
guardring   closed rings of tap, li1 and met1 around a box, each drawn as four
            overlapping segments; a p-tap ring alone, or an n-tap ring with
            the n-well over everything inside it and a p-tap ring outside it;
            each ring has its port on a met2 tab joined to the ring's met1 by
            a via1
ringcell    a pair or mirror placed inside guard rings; the innermost ring
            shares the well or substrate of the bodies, so it carries the
            port B and the body straps are joined to it by met1; the outer
            p-tap ring of a PMOS primitive carries VSUB
==========  ===================================================================

A device kind is given as nfet or nmos, pfet or pmos, and any other kind is
refused when the primitive is made. A multi-finger switch device needs an L
of 0.3 um or more, because the generator staggers the gate contacts of
shorter fingers and the unit refuses them.

4 Cells signed off
==================

The cells of signoff/tiles.toml are listed below with the areas of the
sign-off run ``signoff run signoff/tiles.toml`` on commit b28261d (32 s on 8
cores, through ``make signoff``). Every cell is clean in drc, lvs and pex in
that run, and its last line was SIGNOFF PASS.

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
switch_svt_nf2               transmission gate, 2 fingers a device  32.38
ring_pair_ref                pair_ref in an n-tap and a p-tap ring  422.28
ring_mirror_ref              mirror_ref in a p-tap ring             824.23
demo_placement               the README's placement example         7865.7
===========================  =====================================  =========

The matching rows of the reference pair and mirror are reported in Reference
pair and mirror, matching. caps_ref spends most of its area on its routing
channels and its dummy ring (52 active units of 91.7 fF in 12864 um2, 17.7 %
of it active MiM). Its trunk coupling, the balance of its halves and its area
stand in signoff/pending as rows to be mended in the integrator1 layout.

5 Own checks
============

The centroid check groups the units of a matched cell by the net that their
drain (or a capacitor's top plate) reaches through the drawn metal, traced
from the port labels of the top cell, and fails when two group centroids lie
more than one placement pitch apart in x or y. A finger on a net outside the
given groups, or one whose drain reaches no port, fails the check with its
position, and so does a port label with no drawn metal under it.

The ring check is given the box of the guarded primitive and the port of each
ring. Tap and li1 lying wholly inside the box belong to the primitive, so a
tap of the primitive that reaches out of the box fails as a broken ring.
Every other piece of tap and of li1 must be one polygon with one hole that
holds every gate of the cell. Each port label must reach exactly one tap ring
through metal, contacts and li1, and every tap ring must be reached by
exactly one port.

The capacitor-ratio check sums the MiM units and the wiring between the two
plates of each group in the extracted netlist. A device line multiplies by
its m and mult, and a zero or negative count, or a size with a unit suffix,
is refused.

The figures of these checks on the layouts of commit b28261d are listed
below.

==================  =============================================  ==========
check               figure                                         limit
==================  =============================================  ==========
centroid            pair_ref, mirror_ref, mirror_1to2, caps_ref:   0.46, 0.34
                    0 um in x and y, no unmatched finger
ring                ring_mirror_ref: 1 ring, port B; ring_pair_ref:  1 hole,
                    2 rings, ports B and VSUB; each ring one        one port
                    piece with one hole and every gate inside       a ring
capacitor ratio     Ci+/Cs+ 3.33875, Ci-/Cs- 3.33892 against 10/3  0.5 %
                    (+0.163 % and +0.168 %)
==================  =============================================  ==========

A hand calculation from the wiring capacitance between the plates of each
group in the same extracted netlist (93.2 fF for each Ci, 27.0 fF for each
Cs) gives (20 x 91.67 + 93.2) / (6 x 91.67 + 27.0) = 3.3387, which agrees
with the script. The unit value of 91.67 fF was compared with the PDK model:
``ngspice -b benches/mim_unit.sp`` gives 91.666 fF for one 6.62 um unit at
tt, and a test holds the two within 0.5 %.

LVS cannot see a cut tie of the outer p-tap ring around the PMOS pair,
because nothing else in ring_pair_ref sits on the substrate. The ring check
stands in for it there.

6 Planted faults
================

The faults below are patches under tests/faults, applied by signoff to a copy
of the project. Each was caught in the run of commit b28261d.

=============  ====================================================  ============
fault          change                                                caught by
=============  ====================================================  ============
pair_swap      the first A and B units of the pair's row 0 swapped   centroid
                                                                     check
ring_gap       the left segment of every guard ring left out         ring check
ring_tie_cut   the via1 under the innermost ring's port tab left     lvs
               out
ring_tie_cut   the same patch                                        ring check
spacing_cut    the met1 spacing rule m1.2 in tech.py cut to 100 nm   drc
=============  ====================================================  ============
