Supply current of the ota: enabled, bias only and all off
* ---------------------------------------------------------------------------
* supply.sp: vdd current plus the reference current in three enable states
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

* common mode held at 0.9 V through the cmfb port while en_amp is high; with
* en_amp low the cmfb capacitors hold cmfb at cmbias
Bcm      cmfb    0      v = v(cmbias) + 10*v(en_amp)/v(vdd)*((v(outp) + v(outn))/2 - 0.9)

Xdut vdd 0 ibias inp inn outp outn cmfb vsum cmbias ph1 en_bias en_amp ota

.control
* enabled, the worse input level
set most = 0
foreach dv -0.07 0.07
  alter Vlevel dc = $dv
  op
  let drawn = -(i(Vdd) + i(Vref)) * 1e6
  if drawn > $most
    set most = "$&drawn"
  end
end

* bias first: en_bias high, en_amp low
alter Ven_amp dc = 0
op
let drawn = -(i(Vdd) + i(Vref)) * 1e6
set bias = "$&drawn"

* all off, the reference current off too
alter Ven_bias dc = 0
alter Iref dc = 0
op
let idd_off_na = -(i(Vdd) + i(Vref)) * 1e9
let idd_enabled_ua = $most
let idd_bias_ua = $bias

* the current row takes the worse of the enabled and bias-only states
let idd_ua = idd_enabled_ua
if idd_bias_ua > idd_enabled_ua
  let idd_ua = idd_bias_ua
end
print idd_ua idd_enabled_ua idd_bias_ua idd_off_na
.endc

.end
