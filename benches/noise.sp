Input-referred noise of the ota at 100 kHz, charge-transfer state
* ---------------------------------------------------------------------------
* noise.sp: thermal and total input noise density
* ---------------------------------------------------------------------------
.options num_threads=1

* supply, reference current and enables
Vdd      vdd     0      {vdd}
Vref     vref    0      {vdd}
Iref     vref    ibias  2u
Ven_bias en_bias 0      {vdd}
Ven_amp  en_amp  0      {vdd}

* ph2: refresh open, the folding gates keep the refresh level, which the
* inductors give at DC only; the refresh's own sampled noise is not here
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
.endc

.end
