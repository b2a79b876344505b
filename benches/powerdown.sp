Supply current of integrator1 with every enable low and the reference off
* ---------------------------------------------------------------------------
* powerdown.sp: vdd current, clocks static, reference current off
* ---------------------------------------------------------------------------
.options num_threads=1

* supply; the reference current is off, so ibias has no source at all
Vdd      vdd      0   {vdd}
Iref     vdd      ibias  0

* inputs, references and vcm at their nominal levels
Vcm      vcm      0   0.9
Vrefp    refp     0   {vdd/2 + 0.02}
Vrefn    refn     0   {vdd/2 - 0.02}
Vinp     inp      0   {vdd/2}
Vinn     inn      0   {vdd/2}

* every enable, clock and logic input held low
Ven_bias en_bias  0   0
Ven_amp  en_amp   0   0
Vph1     ph1      0   0
Vph1d    ph1d     0   0
Vph2     ph2      0   0
Vph2d    ph2d     0   0
Vchop    chop     0   0
Vdac     dac      0   0
Vrst     rst      0   0

* the next stage's sampling capacitors
Cload_p  outp     0   0.15p
Cload_n  outn     0   0.15p

Xdut vdd 0 ibias vcm refp refn inp inn outp outn ph1 ph1d ph2 ph2d chop dac rst en_bias en_amp integrator1

.control
op
let idd_na = -i(Vdd) * 1e9
print idd_na
.endc

.end
