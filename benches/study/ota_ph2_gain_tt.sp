ota open-loop gain and folding-gate coupling in ph2 against ph1, tt
* ---------------------------------------------------------------------------
* ota_ph2_gain_tt.sp: driven folding sources, gain and coupling by frequency
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options num_threads=1
.include ../../cells/ota.spice

* supply, reference current and enables
Vdd      vdd     0      1.8
Vref     vref    0      1.8
Iref     vref    ibias  2u
Ven_bias en_bias 0      1.8
Ven_amp  en_amp  0      1.8

* ph2 first: refresh open, gates held at vbn by inductors at DC only
Vphase   phase   0      0
Bph1     ph1     0      v = 1.8 * v(phase)
Lhold_a  xdut.gate_a ibias 1e12
Lhold_b  xdut.gate_b ibias 1e12

* summing node at vsum - 70 mV, output held at zero by a slow servo
Bservo   servo   0      v = -(v(outp) - v(outn))
Rservo   servo   vd     1e9
Cservo   vd      0      1
Binp     inpx    0      v = v(vsum) - 0.07 + v(vd)/2
Binn     inn     0      v = v(vsum) - 0.07 - v(vd)/2
Vac      inp     inpx   dc 0 ac 1
Bcm      cmfb    0      v = v(cmbias) + 10*((v(outp) + v(outn))/2 - 0.9)

Xdut vdd 0 ibias inp inn outp outn cmfb vsum cmbias ph1 en_bias en_amp ota

.control
ac dec 1 10 1e7
let gain_db = db(v(outp) - v(outn))
let coupling = mag(v(xdut.gate_a))
echo "ph2: frequency, gain_db, coupling"
print gain_db coupling
alter Vphase dc = 1
ac dec 1 10 1e7
let gain_db = db(v(outp) - v(outn))
echo "ph1: frequency, gain_db"
print gain_db
.endc
.end
