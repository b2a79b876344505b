ota folding gates charged by the refresh from 0 V, tt
* ---------------------------------------------------------------------------
* refresh_powerup_tt.sp: folding-gate level at the end of each ph1
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options num_threads=1
.include ../../cells/ota.spice

* both enables rise together at 10 ns, every node starts at 0 V
Vdd      vdd     0      1.8
Iref     vdd     ibias  2u
Ven_bias en_bias 0      pwl(0 0 10n 0 10.5n 1.8)
Ven_amp  en_amp  0      pwl(0 0 10n 0 10.5n 1.8)
Vph1     ph1     0      pulse(0 1.8 0 0.5n 0.5n 89.5n 200n)

* summing nodes held at the tt level of vsum, common mode by an ideal servo
Vinp     inp     0      0.482
Vinn     inn     0      0.482
Bcm      cmfb    0      v = v(cmbias) + 2*((v(outp) + v(outn))/2 - 0.9)

Xdut vdd 0 ibias inp inn outp outn cmfb vsum cmbias ph1 en_bias en_amp ota

.control
tran 0.5n 4.1u uic
let gate = v(xdut.gate_a)
echo "period, folding gate at the end of ph1 (V), against 4 us (mV)"
meas tran last find gate at=4.089u
let period = 0
while period < 20
  let strobe = period * 200n + 89n
  meas tran level find gate at=$&strobe
  let miss_mv = (level - last) * 1e3
  echo "$&period $&level $&miss_mv"
  let period = period + 1
end
.endc
.end
