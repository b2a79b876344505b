=====================
vibra-tiles review
=====================

The plan of release 1 was reviewed against its requirements before design
work began, and the findings were closed in the plan without easing any
requirement or limit. This table keeps each finding with the test or run that
covers it. Where that test belongs to a later build step, the row names the
step, and the item stands in signoff/pending until it is built.

1 Findings of the first review
==============================

The findings of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - DR-1
     - high
     - CI came to 50 to 85 minutes on 2 cores with modulator64 and the sndr
       row re-simulated at 21 corners, against 60 allowed.
     - Aim at 40 minutes. bitstream runs at tt only, sndr uses one ngspice
       session per corner, and each step from 6 on keeps a cost table.
     - .ci/run prints the wall time of each stage. The cost table per bench
       comes with build step 6.
   * - DR-2
     - critical
     - Without a reset, a residue of 0.2 V gives about 0.5 mV of output error,
       so SNDR near 56 dB while the model reports 85 dB or more.
     - rst port and reset of Ci. Every conversion holds rst during ph1 of its
       first period, and the model counts that period and the residue.
     - Model test that a non-zero start state lowers SNDR and reset restores
       it (build step 7). Every integrator1 bench starts with reset (build
       step 5). The reset itself changed after the second review, see R2-1.
   * - DR-3
     - critical
     - The switched-capacitor CMFB has no DC operating point, so the DC, AC
       and noise benches of the ota float the common mode to a rail.
     - The CMFB lives in integrator1 and drives the cmfb port. The ota
       benches close the common mode with a testbench servo, and the CMFB is
       judged in transient.
     - dcgain, loopgain, noise and supply converge at all 21 corners with
       the testbench servo on cmfb (signoff run signoff/integrator1.toml on
       645ecf5, ota benches, section 4). The cm_error row waits for the
       settle bench (build step 5).
   * - DR-4
     - high
     - Power-up of the open-loop ota settles in about 25 periods, the CMFB
       hold charge decays over 30 periods, and clock-edge spikes defeat a
       point-by-point current test.
     - powerup runs on integrator1 with clocks running and rst asserted,
       strobes nodes once a period and compares charge per period. The CMFB
       capacitors hold their reference charge while en_amp is low.
     - powerup bench and a test case of its measurement that settles just
       past 10 periods (build step 5). The reference run changed after the
       second review, see R2-6.
   * - DR-5
     - high
     - With the reference current flowing while disabled, the disabled
       current is 2.5 uA against 50 nA, and an opened ideal source voids the
       operating point of a shared deck.
     - powerdown is its own deck with the reference current off. ibias and
       every bias gate are clamped to a rail while disabled.
     - powerdown and supply benches at tt (build steps 4 and 5).
   * - DR-6
     - high
     - One vcm can't serve both common modes of a PMOS-input OTA. \|VGS\| of the
       reference pair is 1.06 V at tt, 27 C and 1.18 V at ss, -40 C, so the
       input common mode must be near 0.3 V.
     - The summing-node common mode comes from a replica of the pair, and the
       sizing checks every device's headroom at 21 corners.
     - Sizing headroom test at 21 corners (build step 4). dc_gain at
       ss_cold_low is 71.86 dB on the schematic with the summing node at
       vsum - 70 mV and + 70 mV (signoff run on 645ecf5, ota benches,
       section 3). Settling at ss_cold_low waits for the settle bench (build
       step 5). The \|VGS\| figures were measured again, 1.061 V and 1.179 V
       (integrator1 review cases, section 1).
   * - DR-7
     - high
     - With a1 = 0.5 the first integrator steps 0.62 V and peaks at 0.66 V at
       -3.6 dBFS, outside the gain row's range and the settling row's step.
     - a1 = 0.30 with the input fed to the second integrator, Ci = 1.83 pF a
       side.
     - Model test that the first integrator's peak and step stay within
       0.5 V at -3.6 dBFS (build step 7).
   * - DR-8
     - medium
     - The noise estimate used the output noise gain, where the charge on Ci
       sees (Cs + Cp)/Cs. A 100 kHz spot value with flicker is the wrong model
       input.
     - The model integrates the ota's .noise spectrum under the closed-loop
       response.
     - Model hand check of SNR from kT/C and a white ota noise, within 1 dB
       (build step 7).
   * - DR-9
     - medium-high
     - The output chopper flips the outputs by twice the output voltage. At
       the ph2 edge the flip adds to the 0.5 V step, and no bench measured it.
     - The chop phase toggles in the non-overlap gap before ph1. The settle
       bench steps in both chopper states and also measures at the end of ph1.
     - settle bench (build step 5).
   * - DR-10
     - medium
     - The matching limits are 1.23 and 1.22 times the device-limited 3 sigma,
       while a 40-sample 3 sigma carries about 11 % sampling error.
     - No limit, seed or instance changes. signoff's 40 seeds run on the
       schematics before layout, and the mirror's systematic error is designed
       under 0.1 %.
     - signoff's 40 seeds on the schematics and on the extracted cells,
       runs M1 to M4 and S1 to S4, and the sign-off runs with wire
       resistance on commits de7ff84 and b28261d (Reference pair and mirror,
       matching, sections 3 and 4).
       All four rows are met. The mirror's systematic error is at most
       0.024 % over 21 corners on the schematic.
   * - DR-11
     - medium
     - The default reltol of 1e-3 on a 0.9 V node is about 0.9 mV, more than
       the 0.5 mV that the settling row resolves.
     - The settle deck runs at reltol 1e-5 or less.
     - A second run at tenfold tighter tolerance agrees within 5 % (build
       step 5).
   * - DR-12
     - medium
     - Magic's pfet generator draws its own n-well, so grid-padded neighbours
       leave wells closer than the 1.27 um spacing and every PMOS primitive
       fails DRC.
     - The pfet unit draws its n-well to the tile edge.
     - drc of tile_pfet_row4, four abutted pfet units over one n-tap, in
       signoff/tiles.toml, and the test that its well is one merged piece
       (build step 1).
   * - DR-13
     - low
     - The noise row read total noise at 100 kHz with flicker, while the
       specification names thermal noise.
     - vin_nv sums thermal contributions only; vin_total_nv is the stretch
       row noise_total.
     - vin_nv drops ngspice's flicker contributions and keeps every other
       one, and vin_total_nv is the stretch row noise_total. At tt the hand
       value 4kT (2/3) over gm, with the folding sources' share, is
       8.88 nV/rtHz against 11.90 nV/rtHz from the bench, inside the factor
       of sqrt(2) that the test holds (signoff run on 645ecf5, ota benches,
       section 4).

2 Cases of the second review
============================

The second review raised six cases by reading the plan. Each was checked with
the shortest run that shows it, one block at one corner, in the note
integrator1 review cases, measured figures. All six held for the plan. None of
the blocks involved is built yet, so each fix is written into the integrator1
design description and the bench that guards it stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R2-1
     - high
     - A short across Ci during reset pulls the summing node to the output
       common mode. With \|VGS\| of 1.179 V at ss, -40 C, 1.62 V the pair is
       then off, and only Cs restores the common mode, over about ten periods
       of every conversion.
     - During reset, Ci's output plate is held at vcm and its summing plate at
       vsum (integrator1 design description, section 3).
     - pair \|VGS\| measured (review cases, section 1). Bench reset_cm at every
       corner (build step 5), release1:bench:reset_cm.
   * - R2-2
     - high
     - A standard-threshold transmission gate (nfet 4/0.15, pfet 16/0.15)
       reaches 174 kOhm at 0.88 V at ss, -40 C, 1.62 V, and 0.47 V of a 1.2 V
       step remains on 550 fF after 90 ns. No row measured input sampling.
     - Low-threshold switches (2.08 kOhm at the same corner) with a series
       limit per path (description, section 4, as changed by R3-1 and R3-3).
     - tgate_ron_ss.sp and tgate_ron_lvt_ss.sp (review cases, section 2).
       Bench sample at every corner (build step 5), release1:bench:sample.
   * - R2-3
     - high
     - A difference between the reference and input common modes moves the
       summing node by the same amount. At +0.09 V the tail source keeps
       51 mV instead of 141 mV at ss, -40 C, 1.62 V.
     - The port table states both common modes and a difference within
       20 mV, and the headroom check takes the summing node at vsum plus and
       minus the whole difference (description, section 1, as changed by
       R3-4).
     - pair_vgs_ss.sp (review cases, section 3). Headroom check (build step 4)
       and settle and modulator64 at the extremes (build steps 5 and 8).
   * - R2-4
     - medium
     - The replica that makes the summing-node common mode sat outside ota,
       so the supply bench missed its current (48 uA shown where 53 uA flows).
     - The replica and its buffer move into ota, which gains the port vsum
       (description, section 1).
     - supply bench on ota (build step 4), release1:cell:ota.
   * - R2-5
     - high
     - Chopper switches driven from one wire overlap at each toggle and short
       the Ci pair. With 1.64 kOhm switches at tt a 0.1 ns overlap loses
       3.3 % of the state through the output chopper, and 20 % through the
       input chopper at the summing node (244 Ohm).
     - Non-overlapping chop phases made inside integrator1, break-before-make
       (description, section 5).
     - Hand calculation in tgate_ron_tt.sp (review cases, section 4). Bench
       leak at every corner, used as the model's leakage (build steps 5 and
       7), release1:bench:leak.
   * - R2-6
     - medium
     - The power-up bench compares each node with its own value at period 30,
       so a bias node with a 10 ms time constant passes while it is 200 mV
       off.
     - The settled values come from a second run started at the solved
       operating point (description, section 6, as changed by R3-2).
     - powerup bench (build step 5), release1:bench:powerup. Not simulated here,
       because the ota does not exist yet.

3 Design review of the changes
==============================

The changes of section 2 were reviewed against the requirements and the plan
alone, by working concrete cases through them in three passes (ordinary
operation, limits and mode changes, budgets). The review ran its own short
ngspice decks outside the repository, at the corners named, and its other
figures are hand calculations. Every finding below was taken into the
integrator1 design description, and none of the parts is built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R3-1
     - critical
     - The reset switches to vcm and the output chopper pass about 0.9 V but
       were left as standard-threshold gates (174 kOhm at 0.88 V, ss, -40 C,
       1.62 V). A 90 ns reset then leaves 0.153 V of a 0.4 V state, an
       input-referred error of 2 x 0.153 / (0.3 x 1501) = 0.68 mV, and SNDR
       near 61 dB. No bench measured the differential residue.
     - Every switch that passes 0.3 V to vdd - 0.3 V is low-threshold, and
       reset_cm prints out_diff_residue_uv at 21 corners for the model
       (description, sections 3 and 4).
     - reset_cm and sndr benches (build steps 5 and 7),
       release1:bench:reset_cm.
   * - R3-2
     - high
     - With rst held through power-up the outputs are pinned to vcm, so the
       strobes pass whatever the OTA and CMFB do. A CMFB node held only by
       capacitors has no DC solution (ngspice falls back to a transient
       operating point that depends on the capacitor ratio), and the
       reference run needs the enables high from the start.
     - rst only during ph1, strobes at the end of ph2, reference bias from an
       ota operating point with the testbench servo loaded with .ic, and a
       settling check of the reference run (description, section 6).
     - powerup bench (build step 5), release1:bench:powerup.
   * - R3-3
     - medium
     - A 10 kOhm rule per switch ignores two switches in series. On ph2,
       20 kOhm x 550 fF = 11 ns leaves 2.6 % at 40 ns, 26 times the settling
       row. On ph1, 11 ns leaves 350 uV of a 1.24 V step after 90 ns.
     - Series limits per path, 7.5 kOhm on ph1 and 2.4 kOhm on ph2, and the
       ph1 length stated (description, sections 2 and 4).
     - sample and settle benches (build step 5), release1:bench:sample.
   * - R3-4
     - medium
     - With the input common mode at vdd/2 - 50 mV on 1.62 V and a fixed
       0.9 V reference, dV is 140 mV and the tail source keeps 1 mV at ss,
       -40 C, 1.62 V. The 20 mV check did not cover the stated ranges.
     - Ratiometric references within 20 mV of vdd/2, so dV spans +/- 70 mV,
       and the headroom check and benches take the whole span (description,
       section 1).
     - Sizing headroom check at 21 corners (build step 4).
   * - R3-5
     - medium
     - The ota benches stated no input common mode, and integrator1 benches
       from reset see only part of dV (6.0 mV after one period, 18.4 mV
       after ten, of 20 mV). reset_cm had no pass band.
     - ota benches at vsum +/- 70 mV, reset_cm over 16 periods within 2 mV of
       vsum + dV (description, sections 1 and 3).
     - ota benches (build step 4), reset_cm (build step 5).
   * - R3-6
     - medium
     - One state_loss_pct drops the level dependence of leakage. An OTA with
       60 dB at +/- 0.5 V and 75 dB at 0 V leaks 0.14 % and 0.025 % per
       period, which the model would see as distortion.
     - state_loss_pct at five state levels and the dcgain curve kept in the
       model (description, section 5).
     - leak bench and model (build steps 5 and 7), release1:bench:leak.
   * - R3-7
     - low
     - The overlap figure of 3 % was for the output chopper. At the summing
       node the switch is 244 Ohm at tt and a 0.1 ns overlap loses 20 %, and
       "positive dead time" had no margin.
     - Dead time of at least 0.5 ns at ff, -40 C, 1.98 V on the extracted
       netlist, printed as chop_dead_ns (description, section 5).
     - tgate_ron_tt.sp (review cases, section 4); leak bench (build step 5).
   * - R3-8
     - low
     - The lvt devices had no unit tiles, gm/ID table entries or switch
       variant.
     - nfet_01v8_lvt and pfet_01v8_lvt units (description, section 8).
     - tile_nfet_lvt_w4_l0p15_nf1, tile_pfet_lvt_w4_l0p35_nf4 and the
       low-threshold switch switch_lvt clean in drc, lvs and pex in
       signoff/tiles.toml. The gm/ID table entries come with build step 4.
   * - R3-9
     - low
     - With clocks running in power-down one lvt switch takes 33 fC a cycle,
       0.16 uA at 5 MHz. An off pfet_01v8_lvt 16/0.35 leaks 16.6 nA at tt,
       27 C, so three lvt inverters pass the 50 nA stretch row. Both figures
       were first taken with uncommitted decks and were rerun with
       benches/study/lvt_switch_tt.sp (32.8 fC, 0.164 uA, 16.65 nA).
     - powerdown holds the clocks static, and only the transmission-gate
       devices are lvt (description, sections 4 and 6).
     - powerdown bench (build step 5), release1:bench:powerdown.
   * - R3-10
     - low
     - The four added runs cost 8 to 10 minutes of single-core schematic time
       at 21 corners, and no budget held them.
     - They join the cost table per bench (description, section 7).
     - Cost table (build step 6).

4 Guard-ring ties and placement templates
=========================================

The guard rings of the plan (architecture, section 4) were closed loops of tap,
li1 and met1 with no port. They now carry ports, and the n-well ring around a
PMOS primitive has a p-tap ring outside it. The primitives became laygo2
templates, and Magic's script of the unit devices moved into the package. No
fresh review of this change was run, because this session had no helper to
give it to. The concrete cases below were worked instead, each with the run
that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - id
     - case
     - outcome
     - test or run
   * - GR-1
     - The via between the n-tap ring's port tab and the ring is left out in
       ring_pair_ref, and the via of the p-tap ring's tab in
       ring_mirror_ref.
     - LVS fails on both cells: the port B reaches no body, and the bodies
       sit on a net of their own.
     - Fault ring_tie_cut in signoff/tiles.toml, caught by lvs and by the
       ring check.
   * - GR-2
     - The via of the outer p-tap ring's tab around the PMOS pair is left out.
     - LVS passes, because nothing in ring_pair_ref sits on the substrate, so
       a floating VSUB port and a substrate without a port look alike. The
       ring check fails the cell, because the port VSUB reaches no ring.
     - Ring check test test_outer_tie_cut; the LVS run was made by hand with
       the via left out and is not kept as a fault.
   * - GR-3
     - A p-tap ring around the PMOS pair, or an n-tap ring around the NMOS
       mirror, would tie the ring's B port to the wrong body.
     - RingCell refuses a ring kind that does not match the primitive's
       device kind.
     - test_ring_matches_the_bodies
   * - GR-4
     - One port label reaches both rings through metal, shorting the well
       and the substrate.
     - The ring check fails the cell.
     - test_shorted_rings

5 Sizing of the ota
===================

The sizing fixes the ota's topology, so the plan (architecture, sections 6
and 7) was to be handed to a fresh reviewer before any sizing code. No helper
could be started at the time, so no fresh review was run then. The fresh
review came with the repair of the ota (section 7). The cases below were worked
through the plan instead, each with the run or test that shows it. The runs
are `make sizes` and `make study-ota` on 75d73cb (ota sizing study,
sections 3 and 4).

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - id
     - case
     - outcome
     - test or run
   * - SZ-1
     - The folding-source gates are driven through coupling capacitors, and
       their DC level must be refreshed by switches, but the ota ports of the
       design description had no clock. The switched-capacitor CMFB also
       needs the loads' nominal gate level as its reference.
     - The ota takes ph1 (refresh while ph1 is high) and gives cmbias
       (integrator1 design description, section 1).
     - test_ota_netlist_devices checks the port list of cells/ota.spice.
   * - SZ-2
     - An NMOS refresh switch alone passing the folding gate level (about
       0.7 V) at ss, -40 C, 1.62 V keeps about 0.9 V of gate drive against a
       threshold raised by the body effect, so it barely conducts.
     - The refresh switch is a transmission gate. Its level range per corner
       is written to sizes.toml (0.53 to 0.71 V over 21 corners).
     - make sizes; the resistance over 21 corners is open
       (release1:sizing:refresh_switch).
   * - SZ-3
     - Each refresh samples kT/C noise on the folding gate, about 90 uV rms
       on 0.5 pF. Referred to the summing node it is an offset of about
       50 uV rms a side that changes every period, so it is noise per sample
       that no density bench sees.
     - Kept for the loop model (release1:model:refresh_noise).
     - Hand calculation only.
   * - SZ-4
     - The bias sinks sit at a larger VDS than the cascoded reference and
       carry about 8 % more. The tail then took 19.5 uA instead of 18 uA, the
       cascode branches 1.3 uA instead of 2 uA, and cmbias sat 30 mV from the
       gate level the loads needed.
     - The tail's finger count is set from its measured finger current at
       tt. cmbias still sits up to 26.4 mV off at ff_hot_high, because the
       tail's excess differs by corner. A cascoded load replica in place of
       the cmbias diode gave 29.4 mV and was not kept.
     - make sizes (cmbias_error_mv per corner in sizes.toml);
       release1:sizing:cmbias_offset.
   * - SZ-5
     - vsum comes from one diode-connected pfet at a higher density than an
       input finger. The tail must keep its VDSAT plus margin with the
       summing node at vsum + 70 mV at every corner.
     - vsum spans 0.20 V (sf_cold_low) to 0.81 V over 21 corners, and no
       saturated device falls under the 50 mV margin. The diode is not
       buffered (release1:sizing:vsum_buffer).
     - make sizes (least headroom 64.3 mV, load_a at sf_cold_low, outputs at
       -0.5 V, summing node at vsum - 70 mV);
       test_headroom_just_past_margin_fails.
   * - SZ-6
     - With the load drains held about 0.35 V under vdd, the pmos cascode at
       1.62 V and 125 C kept 10 to 30 mV of headroom with its output at
       +0.25 V.
     - pcas_drop shortened from 4 um to 2 um, which moves the load drains up.
     - make sizes (no device under the margin).
   * - SZ-7
     - The sizing's settling model counts the kick, the slew on the boosted
       side and linear settling, but not the boost's turn-off. On an earlier
       netlist with 8 input fingers the study step at ss_hot_low left
       0.128 % with a boost ratio of 4, 0.083 % with 5 and 0.027 % with 6.
     - The boost ratio is the targets' choice (6). The model's prediction is
       2.0 times the study at tt and 4.7 times at ss_hot_low.
     - make study-ota against make sizes (ota sizing study, section 4);
       release1:sizing:settle_model.
   * - SZ-8
     - Linear interpolation between table points 50 mV apart read a drain
       current 22 % high below threshold at an off-grid point.
     - Currents and conductances are interpolated as logarithms. The table
       points used by the sizing agree with direct operating points of the
       drawn devices within 2.2 %.
     - test_table_against_direct_op_off_grid; table_check in sizes.toml.
   * - SZ-9
     - A DC or noise bench of the ota needs an operating point. With ph1 low
       the folding gates float and settle where junction leakage puts them
       (0.90 V at tt against 0.63 V of vbn), and with ph1 high the
       transmission gates hold them at vbn, so the driven path is off.
     - With the refresh on, the thermal input noise is 29.1 nV/rtHz by the
       tables, over the 25 nV/rtHz noise row, against 12.0 nV/rtHz with the
       folding sources driven as in ph2. The noise and loopgain benches now
       run in ph2, with inductors of 1e12 H holding the folding gates at vbn
       at DC only, and print the ph1 figure for the record (ota benches,
       section 2).
     - test_noise_figure_against_a_noise_run: a .noise run with ph1 high
       gives 86.97 nV/rtHz at 100 kHz, flicker included, against
       70.03 nV/rtHz from the tables. The noise bench at tt gives
       11.90 nV/rtHz in ph2 and 29.40 nV/rtHz with ph1 high (signoff run on
       645ecf5).
   * - SZ-10
     - The noise column of the tables was taken at one VDS (0.9 V) and read
       at equal VGS, so DIBL gave a device at a lower VDS the noise of a
       larger current.
     - The noise is read at equal drain current. The predicted input noise
       went from 13.4 to 12.0 nV/rtHz.
     - test_table_against_direct_op_off_grid compares the thermal density
       with a .noise run of the drawn finger (within 1.5 % at both points).

6 Repair of the ota
===================

The ota of d9da641 was found to fail in the bias-first state and to miss the
settling row at corners that its study never ran. The plan's review of that
ota names these faults OT-1 to OT-6. The repair's own findings are listed
below, each with the run that covers it. The runs are `make sizes` and
`signoff run signoff/integrator1.toml` on 2aa37d4 (ota sizing study and ota
benches).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - RP-1
     - critical
     - With en_bias high and en_amp low, the reference cascode's gate vcn was
       clamped by en_amp and the nmos cascode source hung on the tail gate,
       so the 2 uA had no path. ibias rose to 2.43 V and the sinks on ibias
       drew 234.5 uA at tt (OT-1).
     - vcn and vcp are made and clamped on en_bias. The ota's cascode gates
       take vcn and vcp through transmission gates on en_amp and are clamped
       to their rails while en_amp is low, as the tail gate is. The nmos
       cascode source mirrors vbp, not the tail gate.
     - Supply bench: idd_bias_ua 7.28 to 7.87 uA over 21 corners, 7.51 uA
       at tt against 7.0 uA by hand, idd_off_na 0.11 nA at tt and at most
       34.4 nA at 125 C. The sizing's enable-state check: no net more than
       1.0 mV outside the rails and no device over 1.98 V in the enabled,
       bias-only and all-off states at 21 corners.
   * - RP-2
     - critical
     - With Cp 0.45 pF and 2.4 kOhm in each charge-transfer path, the 0.5 V
       step left 0.363 % at ff_hot_low and missed 0.1 % at 11 of 21
       corners, the hot ones and the cold corners at 1.62 V (OT-2). A step
       of 10 mV left 0.235 % at ff_hot_low, so the miss was the small-signal
       time constant at 125 C, not slewing.
     - Supply aim raised from 30 to 38 uA and coupling from 0.87 to 0.94
       (15 folding and 10 input fingers, 23.5 um coupling capacitors). The
       sizing steps the ota at all 21 corners with Cp 0.45 pF and fails on a
       miss.
     - The sizing's step check: 0.0277 to 0.0511 % over 21 corners, both
       signs, worst at ss_hot_high (0.0541 % at ff_hot_low on d4dcf55,
       before the power-down additions of RV-2). The variants tried are in
       the ota sizing study, section 5. The settle bench on integrator1
       follows in build step 5.
   * - RP-3
     - high
     - The step was read at 40 ns alone, which can fall on a crossing of the
       final value (OT-3).
     - The step check takes the largest error from 40 ns to the end of a
       1 us ph2. At ff_hot_low the error changes sign between 40 and 50 ns
       (boost overshoot against the linear tail).
     - test_step_of_a_single_pole_stand_in against the exponential by hand
       (within 5 %); the check's figure against a second deck at ff_hot_low
       on d4dcf55 (0.0541 % against 0.0570 %).
   * - RP-4
     - low
     - The pmos half of each refresh switch never conducts, because the
       refresh level (0.53 to 0.71 V) lies below \|Vtp\|. Its junction
       clamped ibias in RP-1 (OT-6). SZ-2 had chosen the transmission gate.
     - NMOS refresh switches alone, two fingers of W 1 um and L 0.15 um. Each
       finger injects charge onto the folding gate when ph1 falls, so one
       finger gave 0.050 % at ff_hot_low and four gave 0.072 %.
     - The sizing's refresh check: switch resistance 0.41 to 22.6 kOhm and
       the gates' common-mode time constant 50.9 to 77.7 ns over 21 corners
       against the 90 ns aim (one ph1), worst at fs_cold_low.
   * - RP-5
     - high
     - The coupling capacitors grew from 0.35 pF to 1.12 pF a side, and both
       folding gates take their charge from ibias, which carries the 2 uA of
       the reference. From uncharged gates, with the summing nodes held at
       0.48 V, the gates slew by about 80 mV a period and reach their level
       within 1.4 mV only at period 8 at tt, against the power_up row's 10
       periods for the whole block.
     - Not mended here. The powerup bench of integrator1 (build step 5)
       judges it together with vsum, and the choices are a refresh held on
       while en_amp is low, a refresh level with a current of its own, or
       smaller coupling capacitors with more current.
     - benches/study/refresh_powerup_tt.sp (`make study-ota`);
       release1:sizing:refresh_charge.

7 Fresh review of the resized ota
=================================

One fresh reviewer was given the architecture, the limits file and the
resized ota of d4dcf55 (cells/ota.spice and sizes.toml), and nothing else of
the project. It worked the bias-first state and the enable transitions, the
0.5 V step at 21 corners, smaller steps and the refresh through its own
ngspice decks, with ideal switches and servos, and reported the faults below.
Its clean results were the DC enable states at 21 corners (7.28 to 7.89 uA
with en_bias alone, at most 0.8 nA with every enable low), the step at 21
corners (0.0535 % at worst, ff_hot_low, against the sizing's 0.0541 %, and
the same within 0.0003 points with a common-mode servo of gain 0.64 or 4),
and a drift of the floating folding gates under 0.024 mV/us at 125 C. It did
not run dc_gain, noise, loop gain, mismatch, the extracted netlist or the
crossings, and ran power-up at two corners and the refresh at ten.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - RV-1
     - critical
     - vsum is the replica diode alone, with 1 uA to pull down about 5.6 pF
       of summing plates and Cs top plates in reset. From uncharged nodes,
       with rst in every ph1 and en_amp 1 period after en_bias, the summing
       node at tt is 188.9 mV off the reference run at period 10 and still
       22.4 mV off at period 50 (fs_cold_low 348.5 mV and 57.3 mV), against
       the power_up row's 10 periods.
     - Not mended here. The buffer of the plan (architecture section 7)
       comes with the integrator1 schematic and its powerup bench.
     - release1:sizing:vsum_buffer (build step 5).
   * - RV-2
     - high
     - When en_bias rose at the 1.98 V corners, the reference cascode was
       off until vcn came up, ibias overshot to 0.8 to 1.0 V, vcn rose at
       more than 1 V/ns and the channel charge pumped ncas_drop to 2.84 V
       at tt_hot_high (2.27 to 2.69 V at the other 1.98 V corners). A fold
       node pushed below vss by its gate's refresh after en_bias fell put
       2.27 V across sense_mirror_a at fs_cold_high.
     - MiM capacitors on ncas_drop and pcas_drop (5 um) and on vcn and vcp
       (8 um), and folding nodes clamped to vss while en_amp is low. The
       study of the edges then found vsum floating to vdd - \|VGS\| while
       disabled, which dragged the coupled folding gates 0.4 V below vss
       when the bias came back (2.42 V across the refresh switches), so vsum
       is clamped to vss and its diode switched off while en_bias is low. A
       clamp of the tail node to vdd was tried and dropped, because with the
       folding nodes clamped it drew 24 to 54 uA through the input pair in
       the bias-only state.
     - `make study-edges` (vibra_tiles.benches.edges, 21 corners, ota
       benches, section 8): ncas_drop is no longer pumped, and the worst
       device sees 2.030 to 2.062 V at the 1.98 V corners, which stays open
       as release1:sizing:enable_edges.
   * - RV-3
     - high
     - The refresh switches pass 0.53 to 0.71 V, inside the band where the
       plan's rule asks for bootstrapped switches. At fs_cold_low they are
       in weak inversion (VGS 0.908 V against Vth 0.985 V), and a gate
       disturbance of 268 mV leaves 15.7 mV after a 90 ns ph1.
     - Not mended here. The refresh switches become bootstrapped NMOS
       switches with the switch primitive of build step 5.
     - release1:sizing:refresh_switch.
   * - RV-4
     - medium
     - The refresh draws from ibias, the reference diode, so each refresh
       moves ibias and every bias level derived from it (38.3 mV at tt at
       the end of ph1 after a -0.1 V common-mode offset), and the sizing's
       refresh time constant left out the diode's 1/gm.
     - The sizing's refresh check now takes the switch plus twice the
       diode's 1/gm (50.9 to 77.7 ns against one ph1). A refresh level with
       a low impedance of its own is open with RP-5.
     - make sizes; release1:sizing:refresh_charge.
   * - RV-5
     - medium
     - The boost also turns on for small steps, and its gate recovers over
       about 80 ns, so a 0.05 V step leaves 1.363 % (0.68 mV) at
       sf_hot_high and every hot corner leaves more than 0.5 mV, against
       0.27 mV for the 0.5 V step. The settling row, defined for 0.5 V,
       passes, but the loop model would take the error as a coefficient
       error and understate it for small steps.
     - Not mended here. A faster boost turn-off cost the 0.5 V step (ota
       sizing study, section 5). The settle bench takes a small step and the
       model an error that does not scale with the step.
     - A copy of the former study step deck with a 0.05 V step on
       d4dcf55's netlist: 1.21 % at sf_hot_high and 0.389 % at tt;
       release1:sizing:small_step.

8 Repair of the noise and current rows
======================================

The noise row left out the noise that each refresh holds on the folding
gates, and the current row was read at DC with ph1 high only. The findings
and their mends are listed below. The runs are `signoff run
signoff/integrator1.toml` on e6662ce's tree and `make study-kick` on
45fb872 (ota benches, sections 3, 4 and 8).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - RN-1
     - high
     - The noise bench held the folding gates with inductors, so the kT/C
       noise left on them when ph1 falls, which acts as an input error
       through ph2, was in no figure while the noise row was called met. On
       d9da641 it was estimated at 13.3 nV/rtHz at tt against 25.
     - The noise bench holds a second ota in the charge-transfer network
       and prints vin_refresh_nv from the gates' ph1 noise, their
       capacitance, the gate-to-input ratio of a held charge and the loop's
       tau at each corner. vin_nv and vin_total_nv add it in power.
     - vin_refresh_nv 4.48 to 8.64 nV/rtHz, vin_nv 8.75 to 15.15 nV/rtHz
       (ff_hot_low) over 21 corners. At tt the gates' noise is 76.80 uV
       against 83.51 uV by kT/C and the term 6.31 against 6.04 nV/rtHz by
       hand (test_refresh_against_hand, test_refresh_of_a_hand_case and the
       missing, garbled and dead-run cases in test_benches.py). The loop
       model's per-sample variance stays open as
       release1:model:refresh_noise.
   * - RN-2
     - medium
     - The supply bench was DC with ph1 high, while a clocked run with
       alternating 0.5 V steps drew about 3 uA more (32.8 uA against
       29.58 uA at tt on the 30 uA sizing).
     - The supply bench clocks a second ota in the charge-transfer network
       and prints idd_clocked_ua, the average over two whole periods. idd_ua
       is the worst of the enabled, bias-only and clocked states, and is
       printed only when the network made its 0.5 V steps.
     - idd_clocked_ua 39.96 to 41.42 uA (ff_hot_high), the worst state at
       every corner. A second run at tt with reltol 1e-5, integrated by the
       test, gives 40.60 uA against 40.60 uA
       (test_clocked_against_a_second_run). The worst of three states in
       four orders and a network without steps are covered by
       test_supply_takes_the_worst_state and
       test_supply_needs_the_clocked_steps. release1:sizing:supply_aim
       carries the new figures.
   * - RN-3
     - low
     - The ota benches note said that the floating folding gates add nothing
       at DC. They follow the input through the coupling capacitors in ph2.
     - The sentence is corrected (ota benches, section 2). The dc_gain row
       still takes the figure with ph1 high, the lower one.
     - `make study-ota` on 2aa37d4's netlist: 78.2 dB at 10 Hz in ph2
       against 73.0 dB with ph1 high.
   * - RN-4
     - low
     - pyproject.toml refused every Python but 3.11, so the installed-package
       test failed on Debian's Python 3.13.
     - requires-python is ">=3.11".
     - The whole test suite on /usr/bin/python3 (3.13.5) in a venv made by
       tools/venv: 355 passed in 65.7 s, on the tests of ceede64 with the
       new pyproject.toml. Before the change the same venv failed
       test_installed_package_finds_its_magic_script.
   * - RN-5
     - medium
     - A dummy MiM unit whose top plate reached DUM and whose bottom plate
       reached no port counted as a dummy, so the centroid check passed a
       dummy that floats. The check traced the top plates only. Moving a
       dummy tile of caps_ref by 0.34 um, as the finding describes, was
       tried at a corner, in a dummy row, in a dummy column and on the far
       side, and left both plates on DUM every time, because the row plate,
       the column strap and the bridge overlap the tile by more than that.
     - The check traces the bottom plates too. A unit whose bottom plate
       reaches no port is listed as unmatched and fails the check, as an
       open top plate already did.
     - test_mim_dummy_with_open_bottom, test_mim_dummy_off_both_wires and
       test_cli_caps_unmatched on drawn cases, and on caps_ref itself
       test_dummy_with_open_bottom_plate (fails) and
       test_dummy_moved_one_pitch_stays_tied (passes, 38 dummies).
   * - RN-6
     - medium
     - At each fall of ph1 the refresh kicks ibias and vsum just as the Cs
       top plates leave vsum.
     - Not mended here. The figures are kept for the sample and reset_cm
       benches of integrator1 and for the vsum buffer.
     - `make study-kick`: ibias -45.1 to -65.3 mV within 0.5 ns, vsum
       +37.1 to +50.5 mV and still 2.5 to 6.3 mV off when ph2 rises;
       release1:sizing:ph1_kick.

9 First integrator1 schematic
=============================

The first integrator1 schematic (cells/integrator1.spice from its template,
every clocked switch bootstrapped) was run at tt for eight periods with
inp - inn = 50 mV, chop and dac low and equal references. It should step the
output by Cs/Ci x 50 mV = 14.8 mV a period and moved it by 0.3 to 2.1 mV a
period in the wrong sense.
A helper traced the causes with its own decks on copies of the netlist. Its
findings are listed below. IN-1 was mended in the first schematic, IN-2 and
IN-3 in the second, and IN-4 in part.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - IN-1
     - critical
     - A bootstrapped switch held on from power-up never charges its boost
       capacitor. The output chopper's straight switches, on while chop
       rests low, start with 0.447 V on the capacitor and stay open, so the
       ota is out of the loop (ota_outp and ota_outn at 1.800 V from 1 ns
       to 1608 ns).
     - Both chop phases now wait for en_amp (a NAND with en_amp in place of
       the first buffer), so a chopper that rests on sees its turn-on edge
       when en_amp rises. With en_amp rising at 10 ns and nothing started by
       hand, the output stepped 14.75 mV a period at tt (14.75, 29.55, 44.30
       and 59.06 mV at the ends of ph2), while its common mode still rose
       from 1.245 V to 1.355 V (IN-3).
     - Decks f1 and f3 on the first schematic; the four-period run on
       the mended one.
   * - IN-2
     - high
     - The charges start arbitrary. The folding gates start near 0 V, and
       the first refresh pulls ibias from 0.628 V to 0.106 V, which starves
       the tail and the sinks for about seven periods. cmfb starts at
       0.229 V and the summing nodes at 0.588 V.
     - Mended in 216d152: the ota's refresh input is ph1 or not en_amp, so
       the folding gates charge to the bias while en_amp is low. In a
       power-up study at tt from every node at 0 V (en_amp 195 ns after
       en_bias) gate_a read 0.6275 V at the end of the first ph2 against
       ibias at 0.6275 V.
     - Deck f2; powerup bench.
   * - IN-3
     - high
     - A bootstrapped switch draws 15 to 18 fC a cycle from its A terminal
       (levels 0.48 to 0.9 V) and kicks a floating Z when it opens. On the
       summing nodes and the cmfb node this drives the common modes away:
       with IN-1 and IN-2 mended the output common mode ran from 0.872 V to
       1.592 V over eight periods, and the reference capacitors of the cmfb
       doubled their charge at the end of ph1 (0.152 V to 0.306 V).
       Turning A and Z round does not help, and a later release of the
       bottom plate changed nothing (15.27 fC).
     - Mended in a8de003 within the level rule: the switches whose A is a
       floating node lift their gates from a driven copy of the level (the
       referenced switch: its bottom plate and well tie to R, vsum for the
       transfer and input-chopper switches, cmbias for Scm_fb), and the cmfb
       switches are 0.42 um wide. In the settle bench at tt (df8a1c7) the
       output returns to within 0.4 mV of zero after each pair of 0.5 V
       steps.
     - Decks f5 and f6 and a single-switch deck into 2.5 pF (-3.8 mV a
       cycle); settle bench.
   * - IN-4
     - high
     - vsum, the replica diode at 1 uA, cannot hold the summing nodes and
       the returning top plates: it jumps from 0.477 V to 0.765 V when the
       reset connects, and the top plates lift it to 0.689 V at the start
       of ph1.
     - Mended in part in ebb7dfe and 216d152: vsum is four fingers of its
       replica (3 uA more, eight fingers in the third schematic, TB-4), and
       each summing node is held at vss while
       en_amp is low, so that the reset lifts it to vsum through the pfet
       diode, which sources readily. The output holds had lifted the
       floating summing nodes to 0.9 V through Ci at power-up, and the
       one-finger vsum needed more than 14 periods to take them down.
     - Deck f8; release1:sizing:vsum_buffer (RV-1).
   * - IN-5
     - medium
     - Once the switches are clean, the output common mode settles 45 to
       50 mV above vcm, because cmfb settles at 0.775 to 0.781 V against
       cmbias at 0.747 V and the switched-capacitor cmfb is a level shift
       from cmbias.
     - Not mended.
     - Decks f5, f7 and f8; release1:sizing:cmbias_offset.
   * - IN-6
     - none
     - Chopper, output wiring, cmfb sense and reference polarity were
       checked: chop high steps +14.78 mV as chop low does, and with refp
       1.0 V and refn 0.8 V dac low gives -44.34 mV and dac high +73.90 mV,
       0.2957 x (50 -/+ 200) mV.
     - None needed. The quantizer must drive dac low while the output is
       positive.
     - Decks dac0, dac1 and chopx.

10 Fresh review of the bootstrapped switch
==========================================

One fresh reviewer was given the plan's requirements for the switches
(architecture, sections 7 and 8) and the study netlist of the switch with its
testbench, and nothing else of the project. That netlist preceded the
committed switch: its clkb came from the testbench, its bottom plate and well
were released two inverters after clkb, and its lower pull-down device was
0.42/0.5 um. The reviewer added diffusion areas and stand-in well
capacitances and worked the cases below with its own decks. Its clean
results were the on-resistance (133 to 379 Ohm over 21 corners and levels
0.07 to 1.29 V, three in series 1.14 kOhm), turn-on in every case, off
leakage of at most 160 pA at 125 C, no forward bias of the switched well, of
X or of TOP against the substrate, and at most 1.785 V on the main switch
within the listed ranges. It did not run mismatch, a layout, the PDK's well
diodes, or the switch with its own clock inverters.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - BS-1
     - critical
     - At 125 C and low levels the gate hung at 0.6 to 0.75 V after turn-off,
       because the bottom plate and the well reached VSS before the gate
       fell: at ss, 125 C, 1.62 V with A at 0.07 V the switch still
       conducted 18.7 ns after clk fell.
     - The committed switch releases BOT and W three inverters after CKB and
       its lower pull-down is 0.42/0.15 um, as the reviewer proposed.
     - A check of the committed switch at ss 125 C 1.62 V, tt 125 C 1.62 V,
       ss 125 C 1.98 V, ss -40 C 1.62 V and ff -40 C 1.98 V, levels 0.07,
       0.3 and 0.9 V: the gate falls below the level plus 0.35 V within
       0.41 to 0.59 ns and below 50 mV within 0.74 ns. Not run at the other
       16 corners.
   * - BS-2
     - critical
     - Each turn-on draws 23 to 132 fC from A (a floating 0.55 pF plate
       drops by 21 to 120 mV at tt, levels 0.12 to 1.15 V), about three
       quarters of it while the bottom plate's pull-down still conducts,
       and each turn-off draws 29 to 195 fC more from an ideal A.
     - Not mended. The committed switch draws 15 to 18 fC a cycle (IN-3).
       A release of BOT and W before the gate rises and a pull-down only
       after the gate is off would cut it further.
     - release1:sizing:switch_charge.
   * - BS-3
     - critical
     - Devices that hold exactly VDD between two terminals at rest (the
       upper pull-down against X, the charge pfet, the bottom pull-down,
       every inverter, the MiM at 1.980 V) exceed 1.98 V at every 1.98 V
       corner as soon as an edge kicks a node past a rail: 2.025 to
       2.100 V in the core with 5 to 0.2 ns edges, 2.076 to 2.418 V on the
       delay inverters.
     - Not mended. A topology in which no device holds the full supply at
       rest, or a statement of how the rule applies to devices held at a
       rail, is needed. The committed switch reaches 2.07 to 2.14 V.
     - integrator1:spec:switch_stress (integrator1 design description,
       section 9).
   * - BS-4
     - high
     - Junctions conduct every cycle: the charge pfet's p+ at VDD into the
       floating TOP well by 0.57 to 0.85 V after turn-off for 1.3 to 17 ns
       (6.1 uA for 17 ns at ss, 125 C, 1.62 V), the emitter of a vertical
       pnp into the substrate, and the lift's gate node 0.58 V below VSS
       for 3.9 ns.
     - Not run in full on the committed switch. Its stress runs at the ten
       1.98 V corners (d4c938b's tree, levels 0.12 and 1.3 V) keep TOP
       within 0.19 to 0.38 V below VDD and every inner node within 0.18 V
       below VSS (BOT the lowest), short of forward bias. The 1.62 V corners
       and the wells' own diodes were not run.
     - release1:sizing:switch_junctions.
   * - BS-5
     - high
     - Conduction stops up to 1.27 ns after the clk edge at output levels,
       so the output chopper needs at least 1.56 ns of clock dead time to
       keep 0.5 ns at conduction. With the BS-1 hang the input chopper
       would have needed 19.4 ns.
     - The chop phases of integrator1 are separated by four inverters of
       L 0.5 um. Their dead time at conduction is not measured yet.
     - release1:bench:leak (chop_dead_ns).
   * - BS-6
     - medium
     - The plate takes a pedestal of -1.9 to -14.1 mV when the switch
       opens, with a slope of -4.2 to -7.8 mV/V over the input and output
       ranges, about 85 % of it from the well swinging from A to VSS through
       the plate-side junction.
     - Not mended. A small plate-side diffusion and a budget in the sample
       bench.
     - release1:sizing:switch_pedestal; release1:bench:sample.
   * - BS-7
     - low
     - The plan's level list puts the summing-node switches at 0.12 to
       0.88 V, while vsum reaches about 1.05 V at fs, 125 C, 1.98 V.
     - The paths bench takes every switch from 0.1 V to 1.3 V at every
       corner.
     - paths bench, 21 corners.
   * - BS-8
     - low
     - The netlists carry no diffusion areas and no well capacitance, so the
       boost is optimistic: 1.32 to 1.45 V at 1.62 V and 1.58 to 1.75 V at
       1.98 V with them, against 1.46 to 1.79 V without.
     - Not mended. The extracted netlist of build step 6 carries them.
     - release1:layout:bootswitch.
   * - BS-9
     - low
     - By reasoning from the deep n-well and n-well spacings, each switch
       takes 200 to 300 um2, 6000 to 9000 um2 for 30 switches, 20 to 30 %
       of the 30000 um2 area row.
     - Not mended. Shared deep n-well among switches.
     - release1:layout:bootswitch; release1:row:area.

11 Transient benches of integrator1
===================================

The settle and powerup benches were built on the second schematic, and the
settle bench was run at 21 corners by `make transient` (integrator1 design
description, section 11). The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - TB-1
     - high
     - The first settle deck solved its operating point in ph1 with rst high,
       so the boost capacitors of the closed switches held whatever charge
       the operating point left them. At tt with dV at +70 mV its figures
       moved with the tolerance: error_pct 0.0433 % at reltol 1e-5 against
       0.0500 % at 1e-6, cm_error_mv 35.9 against -189.3, and the output
       kept 22 to 60 mV of offset through the run.
     - The deck solves its operating point with every clocked switch open
       and en_amp low, and rst clears Ci in the first ph1 (df8a1c7).
     - At tt the deck at reltol 1e-6 gives 0.03815 % and -29.28 mV against
       0.03829 % and -29.19 mV at 1e-5 (DR-11), and each pair of steps
       returns the output to within 0.5 mV of zero.
   * - TB-2
     - high
     - integrator1 costs about 15 to 20 s a 200 ns period at reltol 1e-5 on one
       core, so the settle bench takes 224 to 468 s a corner and about
       58 min at 21 corners on 2 cores, and the powerup bench 290 to 500 s a
       corner and about 65 min. Both rows together would take about two
       hours against the 60 minute CI budget. ngspice's HSPICE-compatible mode loads the kit's device
       subcircuits about ten times faster but made the transients about a
       third slower, and the option bypass=1 cut the transient time by about
       40 % with the same figures to 0.1 mV.
     - The two benches sit in signoff/integrator1_transient.toml, run by
       `make transient` outside CI, and their rows stay pending with that
       run's figures. signoff/integrator1.toml loads the kit in the
       HSPICE-compatible mode, with every figure unchanged.
     - integrator1 design description, section 11; a signoff run with and
       without the mode on the same tree gave the same 158 figures.
   * - TB-3
     - critical
     - At 20 of 21 corners the output common mode runs 60 to 567 mV above
       vcm through the settle run (ss_cold_high the most). At ss_cold_high
       cmfb sits at 1.23 to 1.32 V, and the summing node starts 0.26 V above
       vsum at the end of the first ph2 and comes down to 0.04 V above it by
       period 12. The steps then settle to 0.10 to 0.74 % at 40 ns, and at
       ss_cold_low the first measured step is still 25 % off. A helper traced
       it at ss_cold_high on copies. The deck's operating point there was
       false (ngspice's true gmin stepping left ibias at 0.3 mV and the logic
       at mid-rail), so the first ph2 began with the folding gates near 0.3 V
       against 0.696 V: the folding sinks carried nothing, the boost fired in
       both halves (151 uA peak) and the output common mode rose by 490 mV
       within 30 ns. It then stays: in ph2 the AC-coupled folding gates
       (30 fingers following 0.91 of an input step) hold the ota's own common
       mode against the cmfb's four load fingers, cmfb runs out of range
       (1.23 V against cmbias at 0.805 V, the loads under 20 nA), and only ph1
       pulls the common mode back, about 52 mV a ph1, while each ph2 adds a
       packet of Cs/Ci times the summing node's offset. With the bias settled
       for 2 us first the kick still came, because the ota inputs float to
       0.88 V while en_amp is low and drop to the held summing nodes when it
       rises. Removing the boost, an ideal ibias or folding gates held at
       ibias each removed the latch; an ideal tail did not.
     - The transient decks find their operating point by spice3 gmin and
       source stepping, and the settle deck withholds error_pct when ibias is
       not up (f1f814b). Not mended in the circuit. On copies, folding gates
       refreshed from their own bias branch (5 uA more) removed the latch
       (526 mV to -66 mV at ss_cold_high, the step residue 0.141 % to
       0.030 %) but made the start at tt worse; adding the summing-node holds
       tied to vsum gave 36 mV at ss_cold_high and -107 mV in the first
       periods at tt. Still to try: stopping en_amp's kick to the bias, and a
       cmfb with authority in ph2, such as trimming the folding gates'
       refresh level.
       With spice3 gmin and source stepping and vsum at eight fingers
       (f1f814b) the settle bench met the row at 14 of the 15 corners that
       gave a figure (0.029 to 0.061 %); ss_cold_high was among the void
       runs, and fs_hot_high read 13.65 % with the common mode 920 mV off in
       one run (TB-7).
     - Settle bench at 21 corners; the helper's decks at ss_cold_high and tt;
       integrator1:spec:settling, release1:row:cm_error.
   * - TB-4
     - high
     - In the powerup bench at tt on a8de003 the power-up run did not settle
       within 20 periods, and the reference run itself moved cmfb by
       0.47 mV over its last 10 of 40 periods: cmfb, the outputs, vcn and the
       folding gates decay by about 0.95 a period in both runs, while the
       sized cmfb alone should take 0.65. On df8a1c7 the bench gave 12 to 21
       periods at 9 corners and no figure at 12, where the reference's cmfb
       still moved 0.50 to 2.34 mV. A helper traced it on copies at tt. The
       common-mode charge of each summing node, with Ci, the top plate and
       the ota input, is set by vsum alone, through the top plates in ph1,
       and vsum's diode (21 uS at four fingers) sinks no more than its
       bias, so the error decays by 0.84 a period. Its step between ph1 and
       ph2 reaches gate_a, and the refresh carries it into ibias (6.0 mV
       high at the end of ph1 in period 10 of the reference run) and cmfb
       (18.6 mV low). With an ideal vsum in the testbench, cmfb still decays
       by 0.74 a period, because about 130 fF of load gates share each
       correction, and en_amp's turn-on leaves it 78 mV off. The same decay
       at reltol 1e-5 without bypass (0.745 against 0.740) rules out the
       options.
     - A reference pair of 128 fF a side in place of 34 fF gave power-up at
       period 12 and a settled reference, and with an ideal vsum on top
       period 9; holding the summing nodes at vsum instead of vss while
       en_amp is low was worse. A reference pair of twice the sense pair
       (133 fF) missed the sizing's step at ff_hot_low (0.173 %) and
       sf_hot_low (0.107 %), because the pair loads each output in ph2, and
       one equal to it left 0.093 % there against 0.051 %, so the pair stays
       at half and the cmfb's decay is not mended. The third schematic takes
       vsum at eight fingers (4 uA more).
     - Powerup bench at 21 corners; the helper's decks at tt;
       integrator1:spec:power_up.
   * - TB-7
     - high
     - integrator1's operating point is not robust. With spice3 gmin and
       source stepping it failed with an ngspice error at 5 of 21 corners of
       the settle bench (tt_hot_low, ss_cold_high, ss_hot_low, ss_hot_high,
       ff_hot_low) and at 4 of the powerup bench, and at sf_hot_low and
       fs_hot_high one side's run started from a state whose common mode ran
       off (steps of 1.3 V, 920 mV of common-mode error). The default true
       gmin stepping converged everywhere but to a false point at
       ss_cold_high.
     - Not mended. A start that needs no operating point, every node at 0 V
       with the bias given time before en_amp and the clocks, as in the
       powerup bench's cold run, is the next step.
     - make transient on f1f814b; release1:bench:start.
   * - TB-5
     - medium
     - DR-9 asks the settle bench to read the output also at the end of ph1,
       after the chopper flips it; the first bench read the steps in ph2
       only.
     - The deck prints flip_error_pct, the distance at the end of ph1 from
       the value that the last ph2 left, over 0.5 V, with no row of its own.
     - Stand-in tests (a held output reads 0, an output 1 mV off in ph1 reads
       0.2 % in either chopper state); 0.009 to 0.078 % on f1f814b where the
       run converged and started right.
   * - TB-6
     - low
     - The deck sets no largest time step, so the reading 40 ns into ph2 is
       interpolated between time points. On a behavioural stand-in with
       2.5 ns steps there the figure read 2 to 3 % high.
     - None: on integrator1 the reltol 1e-6 run agrees within 0.4 %.
     - tests/test_settle.py (stand-in within 2 % of the closed form).

12 Review items and their benches
=================================

The items of the plan's review that the integrator1 benches answer are listed
below with the bench that now covers each and where it stands.

=====  ====================================================  ==================================================
item   bench                                                 standing
=====  ====================================================  ==================================================
SW-1   powerup, from every node and boost capacitor at 0 V   built; runs by `make transient`; the cmfb hold is a
                                                             transmission gate; 13 to 21 periods (TB-4)
SW-2   paths, every switch from 0.1 V to 1.3 V at 21         met by the plain switch (0.268 to 0.706 and 0.401
       corners                                               to 1.058 kOhm); the referenced switch is not run
                                                             (release1:bench:paths_ref)
SW-3   switch_stress at the ten 1.98 V corners               missed, 2.07 to 2.14 V; the stress bench of
                                                             integrator1 is not built (release1:bench:stress)
SW-4   leak, chop_dead_ns at switch conduction               not built (release1:bench:leak)
DR-2   settle and powerup (rst in the first ph1, or in       built; the reset residue waits for reset_cm
       every ph1)                                            (release1:bench:reset_cm)
DR-4   powerup, clocks running, rst asserted, charge per     built, strobed at the end of ph2; tests settle at
       period                                                10 and 11 periods; missed (TB-4)
DR-5   powerdown with the reference current off              16.17 nA at tt on df8a1c7 against 50 nA
DR-9   settle, both chopper states with the output at 0.5 V  built; flip_error_pct reads the end of ph1, 0.009
       before the flip                                       to 0.078 % on f1f814b
DR-11  settle at reltol 1e-5 against 1e-6                    0.03829 against 0.03815 % at tt (0.4 %)
=====  ====================================================  ==================================================

13 Common modes of integrator1 in normal operation
==================================================

The third schematic did not hold its output common mode in normal operation
(rst only in the first ph1 of a conversion). Its causes (IR-1 to IR-3) were
mended on 3dda3c1 (integrator1 design description, sections 1, 3 and 10), and
the items and the runs that cover them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - id
     - failing case
     - fix
     - test or run
   * - IR-1
     - The output common mode sat 80 to 199 mV off at tt in normal operation
       at dV of -70 mV, because the cmfb drove loads that carried 3 of 15 uA
       a side while the coupled folding gates sat 6 to 10 mV off their
       refresh level.
     - Four of sixteen folding fingers a side take cmfb, and the loads take
       the tail's gate. The coupled gates refresh to cmbias, the level of one
       folding finger at one tail finger's current, which is also the cmfb's
       reference. A dummy finger returns the refresh switch's charge, and the
       cmfb switches lift their gates from vsum.
     - Settle bench at 21 corners, cm_error from period 11 (make transient
       on 13763a8, integrator1 design description, section 11): within
       20 mV at 8 corners, 20.3 to 87.1 mV at 5, a side started wrong at 3
       and 5 runs void (release1:row:cm_error); hand check of cm_error at tt,
       17.3 against 16.7 mV, in tests/test_benches.py.
   * - IR-2
     - The summing common mode walked 6 to 7 mV a period, and the settle
       bench read cm_error from period 5 while it still moved.
     - vsum is a driven level from a 2 uA generator with a follower. The
       summing reset shorts the two summing plates, so later conversions keep
       vsum + dV. The settle bench reads cm_error from period 11, after the
       ten periods that the power_up row gives the start.
     - Settle bench at 21 corners; study runs w1 to w4 (integrator1 design
       description, section 11). The powerup bench still asserts rst in
       every ph1 (integrator1:spec:power_up).
   * - IR-3
     - cmfb.py predicted a decay of 0.48 a period where the recursion is
       0.77.
     - cmfb.py takes (2S + Cg)/(2S + 2R + Cg) while cmfb moves and S/(S + R)
       while it holds, with R equal to S (34.4 fF, Cg 37.3 fF), so 0.606 and
       0.5.
     - tests/test_sizing.py runs the cmfb alone with ideal switches and reads
       0.6065 and 0.5000 a period, within 10 % of both.

A fresh review of the first new netlist (the plan of 3dda3c1 with the summing
nodes held at vss while en_amp was low, the summing reset to vsum and the cmfb
switches lifting from cmbias) ran short decks at a 200 ns period and the
ota's operating point at 21 corners. Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - CR-1
     - high
     - Steady output common mode +34.2 and +31.7 mV at tt at a 200 ns period
       (+46.5 mV at fs_hot_high), +0.7 mV with the eight cmfb switches
       ideal. The lift charge of the switches on cmbias and cmfb pulled
       cmbias down, and the cmfb made up four times that.
     - The switches on cmbias and cmfb lift from vsum (3dda3c1).
     - The review's 200 ns deck at tt on 3dda3c1: 20.1 and 5.5 mV at period
       11, 6.9 and 5.3 mV at period 25 (dV of -70 and +70 mV).
   * - CR-2
     - high
     - After rst the output common mode is -80 mV at period 1 and inside
       20 mV only from period 7 or 8 at tt, dV of +70 mV, at a 200 ns period,
       because each period's move of the summing common mode reaches the
       output about three times through the gates.
     - Not mended. The summing reset keeps vsum + dV after the first
       conversion, and cm_error is read once the start is over.
     - release1:bench:cm_start lists the start.
   * - CR-3
     - high
     - The summing plates were held at vss while en_amp was low, so the first
       rst took vsum down to 142 mV at tt, and the summing nodes started the
       conversion about 110 mV low.
     - The summing nodes and the Cs top plates are held at vsum while en_amp
       is low, and the summing reset no longer touches vsum (3dda3c1).
     - Study run w4 at tt: the summing common mode reads 158 and 159 mV in
       period 1 against vsum at 226 mV from period 2 on, and vsum itself is
       kicked to 329 to 365 mV in period 1, so the start still disturbs both
       (release1:bench:cm_start).
   * - CR-4
     - high
     - While en_amp is low the ota inputs and outputs, the Cs bottom plates
       and the Cref plates have no DC path. At ss_cold_low gmin and source
       stepping fail and ngspice falls back to a transient operating point,
       and at ff_hot_high one side's operating point aborts.
     - Not mended (IR-4).
     - release1:bench:start; the settle bench's void runs on 3dda3c1.
   * - CR-5
     - high
     - Mismatch alone: 16 samples of the ota at tt with a testbench servo give
       a static cmfb need of -58.1 to +34.1 mV (sigma 24.4 mV), 6 beyond
       20 mV, because one replica finger sets cmbias for twelve driven
       fingers and four correct it.
     - Not mended; a replica of several longer fingers and a larger share of
       the folding current on cmfb are the mends.
     - release1:mismatch:cm_error.
   * - CR-6
     - low
     - The plan gave the cmfb capacitors as 43.2 fF; a 4 x 4 um MiM is
       34.4 fF, so the decay is 0.606 a period.
     - The design description takes its figures from sizes.toml.
     - tests/test_sizing.py (recursion).
   * - CR-7
     - medium
     - cmbias takes 2.4 to 2.9 us after en_bias to come within 1 mV, its
       1 uA source charging the hold and both gates, and vsum 0.66 to
       0.98 us; the plan names no wait from en_bias to en_amp.
     - Not mended (IR-4, start from 0 V).
     - release1:bench:start.
   * - CR-8
     - high
     - integrator1 as a whole, with every switch driver, draws 50.5 to
       50.8 uA at tt, 47.1 to 47.5 uA at ss_cold_low and 58.8 uA at
       fs_hot_high, over the 50 uA of the current row.
     - Not mended (the switches' drivers, IR-8).
     - integrator1:spec:current.
   * - CR-9
     - low
     - The ota inputs reach -0.107 V at tt and the top plates -0.31 V, below
       the -0.21 V taken when the lower bound of vsum was set; the charge
       lost at the hot corners was not measured.
     - Not mended.
     - release1:bench:leak.
