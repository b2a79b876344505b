Settling of integrator1 after 0.5 V steps in both chopper states
* ---------------------------------------------------------------------------
* settle.sp: 0.5 V output steps into a 1 us ph2, both extremes of dV
* ---------------------------------------------------------------------------
.options num_threads=1 reltol=1e-5 bypass=1

* ngspice's default true gmin stepping ended at a false operating point at
* ss_cold_high (ibias at 0.3 mV, logic at mid-rail); spice3 gmin stepping
* followed by source stepping finds the true one
.options gminsteps=100

* period of 1.2 us with ph1 from 0 to 90 ns and ph2 from 100 ns to 1.1 us, so
* every ph2 settles for 1 us; chop, dac and the input change 5 ns before ph1;
* the first period starts at t0
.param period = 1.2u
.param edge   = 0.5n
.param t0     = 20n
.param change = {t0 + period - 5n}

* input and reference levels: each swings 0.423 V about its common mode, so
* input and reference together move the output by Cs/Ci x 1.69 V = 0.5 V with
* Cs 554 fF and Ci 1875 fF as drawn; side -1 puts dV at -70 mV, side 1 at +70 mV
.param swing  = {0.5 * 1875 / 554 / 4}
.param side   = -1
.param cm_in  = {vdd/2 - 0.05 * side}
.param cm_ref = {vdd/2 + 0.02 * side}

Vdd      vdd      0   {vdd}
Iref     vdd      ibias  2u
Vcm      vcm      0   0.9
Vrefp    refp     0   {cm_ref + swing}
Vrefn    refn     0   {cm_ref - swing}

* clocks; the operating point is solved with every clocked switch open, so
* that each boost capacitor holds its charge, and en_amp low, so that the holds
* set the outputs and cmfb; rst clears Ci in the first ph1
Vph1     ph1      0   pulse(0 {vdd} {t0} {edge} {edge} {90n - edge} {period})
Vph1d    ph1d     0   pulse(0 {vdd} {t0} {edge} {edge} {92n - edge} {period})
Vph2     ph2      0   pulse(0 {vdd} {t0 + 100n} {edge} {edge} {1u - edge} {period})
Vph2d    ph2d     0   pulse(0 {vdd} {t0 + 100n} {edge} {edge} {1u + 2n - edge} {period})
Vrst     rst      0   pwl(0 0 {t0} 0 {t0 + edge} {vdd} {t0 + 90n} {vdd} {t0 + 90n + edge} 0)
Ven_bias en_bias  0   {vdd}
Ven_amp  en_amp   0   pwl(0 0 10n 0 {10n + edge} {vdd})

* sign of the input, dac and chop over sixteen periods: four with no step,
* then steps of +, -, -, +, +, -, -, + with chop 1, 0, 0, 1, 0, 1, 1, 0, so
* that the steps of periods 6, 8, 10 and 12 leave +0.5 V or -0.5 V just as
* the chopper flips (falling in state 0, rising in 1, falling in 1, rising
* in 0), then four with no step, the dac back at 0, and chop toggling
Vsign    sign     0   pwl(0 1
+ {4*period + change} 1  {4*period + change + edge} -1
+ {6*period + change} -1 {6*period + change + edge} 1
+ {8*period + change} 1  {8*period + change + edge} -1
+ {10*period + change} -1 {10*period + change + edge} 1)
Vdac     dac      0   pwl(0 0
+ {3*period + change} 0     {3*period + change + edge} {vdd}
+ {4*period + change} {vdd} {4*period + change + edge} 0
+ {6*period + change} 0     {6*period + change + edge} {vdd}
+ {8*period + change} {vdd} {8*period + change + edge} 0
+ {10*period + change} 0    {10*period + change + edge} {vdd}
+ {11*period + change} {vdd} {11*period + change + edge} 0)
Vchop    chop     0   pwl(0 0
+ {0*period + change} 0     {0*period + change + edge} {vdd}
+ {1*period + change} {vdd} {1*period + change + edge} 0
+ {2*period + change} 0     {2*period + change + edge} {vdd}
+ {4*period + change} {vdd} {4*period + change + edge} 0
+ {6*period + change} 0     {6*period + change + edge} {vdd}
+ {7*period + change} {vdd} {7*period + change + edge} 0
+ {8*period + change} 0     {8*period + change + edge} {vdd}
+ {10*period + change} {vdd} {10*period + change + edge} 0
+ {12*period + change} 0     {12*period + change + edge} {vdd}
+ {13*period + change} {vdd} {13*period + change + edge} 0
+ {14*period + change} 0     {14*period + change + edge} {vdd}
+ {15*period + change} {vdd} {15*period + change + edge} 0)
Binp     inp      0   v = {cm_in} + v(sign) * {swing}
Binn     inn      0   v = {cm_in} - v(sign) * {swing}

* the next stage's sampling capacitors
Cload_p  outp     0   0.15p
Cload_n  outn     0   0.15p

Xdut vdd 0 ibias vcm refp refn inp inn outp outn ph1 ph1d ph2 ph2d chop dac rst en_bias en_amp integrator1

* flip_error_pct is the output's distance at the end of ph1 from the value that
* the last ph2 left, over 0.5 V, in each period whose chopper flipped;
* each step's error is the largest distance from its value at the end
* of the 1 us ph2, from 40 ns to 90 ns after ph2 rises, over the step's size;
* the common-mode error is read 90 ns after ph2 rises from period 5 on
.control
set worst = 0
set flip_worst = 0
set cm_worst = 0
set cm_gate = 0
set cm_cmbias = 0
set stray = 0
foreach side -1 1
  alterparam side = $side
  reset

  * the bias must be up at the operating point, or the run tests power-up
  op
  let bias_v = v(ibias)
  if bias_v < 0.3
    echo "side $side: the operating point has ibias at $&bias_v V"
    set stray = 1
  end
  tran 5n 19.22u
  let vd = v(outp) - v(outn)
  let cm_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
  let gate_mv = ((v(xdut.xota.gate_a) + v(xdut.xota.gate_b)) / 2 - v(xdut.cmbias)) * 1000
  let cmbias_mv = v(xdut.cmbias) * 1000

  * steps
  foreach k 6 8 10 12
    let t_before = ($k - 1) * 1.2e-6 + 20e-9 + 99e-9
    let t_final = ($k - 1) * 1.2e-6 + 20e-9 + 1099e-9
    let t_from = ($k - 1) * 1.2e-6 + 20e-9 + 140e-9
    let t_to = ($k - 1) * 1.2e-6 + 20e-9 + 190e-9
    meas tran before find vd at=$&t_before
    meas tran final find vd at=$&t_final
    let size = abs(final - before)

    * error_pct is withheld after any step more than 50 mV away from 0.5 V,
    * because the row is written for that step
    if abs(size - 0.5) > 0.05
      echo "step in period $k, side $side: $&before V to $&final V is not a 0.5 V step"
      set stray = 1
    else
      let residue = abs(vd - final)
      meas tran peak max residue from=$&t_from to=$&t_to
      meas tran start find residue at=$&t_from
      let pct = max(peak, start) / size * 100
      echo "step in period $k, side $side: $&before V to $&final V, residue $&pct %"
      if pct > $worst
        set worst = $&pct
      end
    end

    * the chopper flips the ota's outputs before ph1, and the output must be
    * back at the last ph2's value by the end of ph1
    let t_held = ($k - 2) * 1.2e-6 + 20e-9 + 1099e-9
    let t_ph1 = ($k - 1) * 1.2e-6 + 20e-9 + 89e-9
    meas tran held find vd at=$&t_held
    meas tran flipped find vd at=$&t_ph1
    let flip = abs(flipped - held) / 0.5 * 100
    if flip > $flip_worst
      set flip_worst = $&flip
    end
  end

  * output common mode, once the start is over
  foreach k 11 12 13 14 15 16
    let strobe = ($k - 1) * 1.2e-6 + 20e-9 + 190e-9
    meas tran cm find cm_mv at=$&strobe
    meas tran gate find gate_mv at=$&strobe
    meas tran level find cmbias_mv at=$&strobe
    if abs(cm) > abs($cm_worst)
      set cm_worst = $&cm
      set cm_gate = $&gate
      set cm_cmbias = $&level
    end
  end
end
if $stray = 0
  echo "error_pct = $worst"
end
echo "flip_error_pct = $flip_worst"
echo "cm_error_mv = $cm_worst"
echo "cm_gate_mv = $cm_gate"
echo "cm_cmbias_mv = $cm_cmbias"
.endc

.end
