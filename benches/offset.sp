Input offset of the ota with mismatch, output held at zero
* ---------------------------------------------------------------------------
* offset.sp: input offset voltage of one mismatch sample
* ---------------------------------------------------------------------------
.options num_threads=1

* supply, reference current and enables
Vdd      vdd     0      {vdd}
Vref     vref    0      {vdd}
Iref     vref    ibias  2u
Ven_bias en_bias 0      {vdd}
Ven_amp  en_amp  0      {vdd}
Vph1     ph1     0      {vdd}

* input common mode at vsum; the servo finds the differential input that
* brings the differential output to zero
Bservo   servo   0      v = -(v(outp) - v(outn))
Rservo   servo   vd     1e9
Cservo   vd      0      1
Binp     inp     0      v = v(vsum) + v(vd)/2
Binn     inn     0      v = v(vsum) - v(vd)/2

* common mode held at 0.9 V through the cmfb port
Bcm      cmfb    0      v = v(cmbias) + 10*((v(outp) + v(outn))/2 - 0.9)

Xdut vdd 0 ibias inp inn outp outn cmfb vsum cmbias ph1 en_bias en_amp ota

* offset_mv is the source in series with inp that stands for the mismatch,
* the negative of the input that nulls the output
.control
op
let offset_mv = -1000 * v(vd)
print offset_mv
.endc

.end
