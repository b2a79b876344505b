Supply current of the ota, enabled, with its reference current
* ---------------------------------------------------------------------------
* supply.sp: vdd current plus the reference current
* ---------------------------------------------------------------------------
.options num_threads=1

* supply, reference current and enables; the reference has its own source
Vdd      vdd     0      {vdd}
Vref     vref    0      {vdd}
Iref     vref    ibias  2u
Ven_bias en_bias 0      {vdd}
Ven_amp  en_amp  0      {vdd}
Vph1     ph1     0      {vdd}

* input common mode at vsum + level, level -70 mV and +70 mV in turn, and
* the differential output held at zero
Vlevel   level   0      -0.07
Bservo   servo   0      v = -(v(outp) - v(outn))
Rservo   servo   vd     1e9
Cservo   vd      0      1
Binp     inp     0      v = v(vsum) + v(level) + v(vd)/2
Binn     inn     0      v = v(vsum) + v(level) - v(vd)/2

* common mode held at 0.9 V through the cmfb port
Bcm      cmfb    0      v = v(cmbias) + 10*((v(outp) + v(outn))/2 - 0.9)

Xdut vdd 0 ibias inp inn outp outn cmfb vsum cmbias ph1 en_bias en_amp ota

.control
set most = 0
foreach dv -0.07 0.07
  alter Vlevel dc = $dv
  op
  let drawn = -(i(Vdd) + i(Vref)) * 1e6
  if drawn > $most
    set most = "$&drawn"
  end
end
let idd_ua = $most
print idd_ua
.endc

.end
