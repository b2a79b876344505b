Open-loop DC gain of the ota over its differential output range
* ---------------------------------------------------------------------------
* dcgain.sp: least DC gain from -0.5 V to +0.5 V differential output
* ---------------------------------------------------------------------------
.options num_threads=1

* supply, reference current and enables
Vdd      vdd     0      {vdd}
Vref     vref    0      {vdd}
Iref     vref    ibias  2u
Ven_bias en_bias 0      {vdd}
Ven_amp  en_amp  0      {vdd}

* ph1 high: the folding gates sit on their refresh switches, so the driven
* folding sources add nothing at DC and the gain is the input pair's
Vph1     ph1     0      {vdd}

* input common mode at vsum + level, level -70 mV and +70 mV in turn
Vlevel   level   0      -0.07
Vtarget  target  0      0

* slow servo on the differential input holds the output at target; it is
* open at 1 Hz, where the gain is read
Bservo   servo   0      v = v(target) - (v(outp) - v(outn))
Rservo   servo   vd     1e9
Cservo   vd      0      1
Binp     inpx    0      v = v(vsum) + v(level) + v(vd)/2
Binn     inn     0      v = v(vsum) + v(level) - v(vd)/2
Vac      inp     inpx   dc 0 ac 1

* common mode held at 0.9 V through the cmfb port
Bcm      cmfb    0      v = v(cmbias) + 10*((v(outp) + v(outn))/2 - 0.9)

Xdut vdd 0 ibias inp inn outp outn cmfb vsum cmbias ph1 en_bias en_amp ota

* gain_min_db is the least of 22 points; servo_mv is the largest miss of a
* target, which must stay far under the 100 mV point spacing
.control
set least = 1000
set miss = 0
foreach dv -0.07 0.07
  alter Vlevel dc = $dv
  foreach vod -0.5 -0.4 -0.3 -0.2 -0.1 0 0.1 0.2 0.3 0.4 0.5
    alter Vtarget dc = $vod
    op
    let held = abs(v(outp) - v(outn) - $vod) * 1000
    if held > $miss
      set miss = "$&held"
    end
    ac lin 1 1 1
    let gain = db(v(outp) - v(outn))
    if gain < $least
      set least = "$&gain"
    end
  end
end
let gain_min_db = $least
let servo_mv = $miss
print gain_min_db
print servo_mv
.endc

.end
