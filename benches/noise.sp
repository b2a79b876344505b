Input-referred noise of the ota at 100 kHz, charge-transfer state
* ---------------------------------------------------------------------------
* noise.sp: input noise density, refresh's sampled noise included
* ---------------------------------------------------------------------------
.options num_threads=1

* supply, reference current and enables
Vdd      vdd     0      {vdd}
Vref     vref    0      {vdd}
Iref     vref    ibias  2u
Ven_bias en_bias 0      {vdd}
Ven_amp  en_amp  0      {vdd}

* ph2: refresh open, the folding gates keep the refresh level, which the
* inductors give at DC only; the refresh's sampled noise comes from the
* second ota below
Vphase   phase   0      0
Bph1     ph1     0      v = v(vdd) * v(phase)
Lhold_a  xdut.gate_a ibias 1e12
Lhold_b  xdut.gate_b ibias 1e12

* input common mode at vsum + level, level -70 mV and +70 mV in turn
Vlevel   level   0      -0.07
Bservo   servo   0      v = -(v(outp) - v(outn))
Rservo   servo   vd     1e9
Cservo   vd      0      1
Binp     inpx    0      v = v(vsum) + v(level) + v(vd)/2
Binn     inn     0      v = v(vsum) + v(level) - v(vd)/2
Vac      inp     inpx   dc 0 ac 1

* common mode held at 0.9 V through the cmfb port
Bcm      cmfb    0      v = v(cmbias) + 10*((v(outp) + v(outn))/2 - 0.9)

Xdut vdd 0 ibias inp inn outp outn cmfb vsum cmbias ph1 en_bias en_amp ota

* charge into the folding gates, for their capacitance in ph1
Inode_a  0        xdut.gate_a  dc 0 ac 0
Inode_b  xdut.gate_b  0        dc 0 ac 0

* ---------------------------------------------------------------------------
* second ota in the charge-transfer network, ph2, its own reference
* ---------------------------------------------------------------------------
Iref_ct  vref     ibias_ct  2u
Vph1_ct  ph1_ct   0         0
Xct vdd 0 ibias_ct in_a in_b out_p out_n cmfb_ct vsum_ct cmbias_ct ph1_ct en_bias en_amp ota
Lct_a    xct.gate_a  ibias_ct  1e12
Lct_b    xct.gate_b  ibias_ct  1e12

* Cs with both switches in series, Cp, Ci and the next stage's load
Cs_a     sum_a    bottom_a  0.55p
Rs_a     bottom_a 0         2.4k
Cp_a     sum_a    0         0.45p
Ci_a     out_n    sum_a     1.83p
Cl_a     out_n    0         0.248p
Cs_b     sum_b    bottom_b  0.55p
Rs_b     bottom_b 0         2.4k
Cp_b     sum_b    0         0.45p
Ci_b     out_p    sum_b     1.83p
Cl_b     out_p    0         0.248p

* the ota's input noise in series with its inputs
Vser_a   sum_a    in_a      dc 0 ac 0
Vser_b   sum_b    in_b      dc 0 ac 0

* summing nodes held at DC only, a slow servo nulls the offset
Lsum_a   sum_a    dc_a      1e12
Lsum_b   sum_b    dc_b      1e12
Bdc_a    dc_a     0         v = v(vsum_ct) + v(vd_ct)/2
Bdc_b    dc_b     0         v = v(vsum_ct) - v(vd_ct)/2
Bserv_ct serv_ct  0         v = -(v(out_p) - v(out_n))
Rserv_ct serv_ct  vd_ct     1e9
Cserv_ct vd_ct    0         1
Bcm_ct   cmfb_ct  0         v = v(cmbias_ct) + 2*((v(out_p) + v(out_n))/2 - 0.9)

* charge held on the folding gates
Iheld_a  0        xct.gate_a  dc 0 ac 0
Iheld_b  xct.gate_b  0        dc 0 ac 0

* every contribution is written out; vibra_tiles.benches.noise drops the
* flicker terms, refers the rest to the input and takes the worse level
.control
set filetype = ascii
alter Vlevel dc = -0.07
noise v(outp,outn) Vac lin 1 1e5 1e5 1
write noise_low.raw
alter Vlevel dc = 0.07
noise v(outp,outn) Vac lin 1 1e5 1e5 1
write noise_high.raw

* the same with ph1 high, for the record: refresh closed, folding sources
* undriven
alter Vphase dc = 1
alter Vlevel dc = -0.07
noise v(outp,outn) Vac lin 1 1e5 1e5 1
write noise_ph1_low.raw
alter Vlevel dc = 0.07
noise v(outp,outn) Vac lin 1 1e5 1e5 1
write noise_ph1_high.raw

* refresh: the gates' noise in ph1, 1 kHz to 100 GHz, and their capacitance
noise v(xdut.gate_a, xdut.gate_b) Vac dec 10 1e3 1e11
write refresh_gate.raw onoise_total
alter Vac ac = 0
alter @Inode_a[acmag] = 1
alter @Inode_b[acmag] = 1
ac lin 1 1e7 1e7
let gate = v(xdut.gate_a) - v(xdut.gate_b)
write refresh_node.raw gate
alter @Inode_a[acmag] = 0
alter @Inode_b[acmag] = 0

* ph2: the ota's input for a charge held on the gates, settled at 1 kHz
alter @Iheld_a[acmag] = 1
alter @Iheld_b[acmag] = 1
ac lin 1 1e3 1e3
let input = v(in_a) - v(in_b)
write refresh_charge.raw input
alter @Iheld_a[acmag] = 0
alter @Iheld_b[acmag] = 0

* ph2: the loop's band from the ota's input to its output
alter Vser_a ac = 0.5
alter Vser_b ac = -0.5
ac dec 20 1e3 1e10
let output = v(out_p) - v(out_n)
write refresh_band.raw output
.endc

.end
