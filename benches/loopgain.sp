Differential loop gain of the ota in the charge-transfer network, by probe
* ---------------------------------------------------------------------------
* loopgain.sp: loop gain, unity-gain frequency and phase margin
* ---------------------------------------------------------------------------
.options num_threads=1

* supply, reference current and enables
Vdd      vdd     0      {vdd}
Vref     vref    0      {vdd}
Iref     vref    ibias  2u
Ven_bias en_bias 0      {vdd}
Ven_amp  en_amp  0      {vdd}

* ph2: refresh open, the folding gates keep the refresh level, which the
* inductors give at DC only
Vph1     ph1     0      0
Lhold_a  xdut.gate_a ibias 1e12
Lhold_b  xdut.gate_b ibias 1e12

* summing nodes at vsum + level through inductors, open in AC; a slow servo
* holds the differential output at zero
Vlevel   level   0      -0.07
Bservo   servo   0      v = -(v(outp) - v(outn))
Rservo   servo   vd     1e9
Cservo   vd      0      1
Bsump    sump_dc 0      v = v(vsum) + v(level) + v(vd)/2
Bsumn    sumn_dc 0      v = v(vsum) + v(level) - v(vd)/2
Lsump    sump_dc sump   1e12
Lsumn    sumn_dc sumn   1e12

* common mode held at 0.9 V through the cmfb port
Bcm      cmfb    0      v = v(cmbias) + 10*((v(outp) + v(outn))/2 - 0.9)

Xdut vdd 0 ibias sump sumn outp outn cmfb vsum cmbias ph1 en_bias en_amp ota

* charge-transfer network: Cs to the reference, Cp, Ci across, and the load
* of the next stage and the cmfb capacitors (sizes.toml, assumed)
Csp      sump    0      0.55p
Csn      sumn    0      0.55p
Cpp      sump    0      0.45p
Cpn      sumn    0      0.45p
Cip      sumn    netp   1.83p
Cin      sump    netn   1.83p
Clp      netp    0      0.15p
Cln      netn    0      0.15p
Cfp      netp    0      98.29f
Cfn      netn    0      98.29f

* probe at the outputs, driven in antiphase: voltage in series, current shunt
Vprobep  outp    netp   dc 0 ac 0
Vproben  outn    netn   dc 0 ac 0
Iprobep  0       netp   dc 0 ac 0
Iproben  0       netn   dc 0 ac 0

* the loop gain combines a voltage and a current injection (Tian), each
* differential, and each figure is the worse of the two levels
.control
set least_db = 1000
set least_mhz = 1e6
set least_deg = 1000
foreach dv -0.07 0.07
  alter Vlevel dc = $dv
  alter Iprobep acmag = 0
  alter Iproben acmag = 0
  alter Vprobep acmag = 1
  alter Vproben acmag = -1
  ac dec 20 10 1e9
  let tv = -(v(outp) - v(outn)) / (v(netp) - v(netn))
  set voltage_run = $curplot
  alter Vprobep acmag = 0
  alter Vproben acmag = 0
  alter Iprobep acmag = 1
  alter Iproben acmag = -1
  ac dec 20 10 1e9
  let returned = i(Vprobep) - i(Vproben)
  let ti = -returned / (returned + 2)
  let tv = {$voltage_run}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_deg = cph(loop) * 180 / pi
  let low_db = db(loop[0])
  meas ac ugf_hz when loop_mag = 1 fall = 1
  meas ac ugf_deg find loop_deg when loop_mag = 1 fall = 1
  let ugf = ugf_hz / 1e6
  let margin = 180 + ugf_deg
  if low_db < $least_db
    set least_db = "$&low_db"
  end
  if ugf < $least_mhz
    set least_mhz = "$&ugf"
  end
  if margin < $least_deg
    set least_deg = "$&margin"
  end
end
let loop_db = $least_db
let ugf_mhz = $least_mhz
let pm_deg = $least_deg
print loop_db
print ugf_mhz
print pm_deg
.endc

.end
