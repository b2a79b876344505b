Power-up of integrator1 from every node at 0 V against a settled reference
* ---------------------------------------------------------------------------
* powerup.sp: cold start and reference run, strobed once a period
* ---------------------------------------------------------------------------
.options num_threads=1 reltol=1e-4 bypass=1

* ngspice's default true gmin stepping ended at a false operating point at
* ss_cold_high (ibias at 0.3 mV, logic at mid-rail); spice3 gmin stepping
* followed by source stepping finds the true one
.options gminsteps=100

* period of 200 ns with ph1 from 0 to 90 ns and ph2 from 100 to 190 ns. Chop
* changes 5 ns before every ph1, so the chopper runs at half the clock rate.
.param period    = 200n
.param edge      = 0.5n
.param amp_delay = 195n

* cold is 0 for the reference run, whose operating point is solved with
* en_bias high and en_amp low, and alterparam sets it to 1 for the power-up run
.param cold      = 0
.param bias_from = {cold ? 0 : vdd}
.param amp_at    = {cold ? amp_delay : 2n}

Vdd      vdd      0   {vdd}
Iref     vdd      ibias  2u
Vcm      vcm      0   0.9
Vrefp    refp     0   {vdd/2 + 0.02}
Vrefn    refn     0   {vdd/2 - 0.02}
Vinp     inp      0   {vdd/2}
Vinn     inn      0   {vdd/2}
Vdac     dac      0   0

* clocks, with rst high in every ph1
Vph1     ph1      0   pulse({vdd} 0 90n {edge} {edge} {period - 90n - edge} {period})
Vph1d    ph1d     0   pulse({vdd} 0 92n {edge} {edge} {period - 92n - edge} {period})
Vph2     ph2      0   pulse(0 {vdd} 100n {edge} {edge} {90n - edge} {period})
Vph2d    ph2d     0   pulse(0 {vdd} 100n {edge} {edge} {92n - edge} {period})
Vrst     rst      0   pulse({vdd} 0 90n {edge} {edge} {period - 90n - edge} {period})
Vchop    chop     0   pulse(0 {vdd} {period - 5n} {edge} {edge} {period - edge} {2*period})

* enables
Ven_bias en_bias  0   pwl(0 {bias_from} {edge} {vdd})
Ven_amp  en_amp   0   pwl(0 0 {amp_at} 0 {amp_at + edge} {vdd})

* the next stage's sampling capacitors
Cload_p  outp     0   0.15p
Cload_n  outn     0   0.15p

Xdut vdd 0 ibias vcm refp refn inp inn outp outn ph1 ph1d ph2 ph2d chop dac rst en_bias en_amp integrator1

.save v(vdd) i(Vdd) v(chop) v(outp) v(outn) v(ibias) v(xdut.cmfb) v(xdut.vsum) v(xdut.cmbias)
+ v(xdut.xota.vbp) v(xdut.xota.vcn) v(xdut.xota.vcp) v(xdut.xota.vbt) v(xdut.xota.ncas_gate)
+ v(xdut.xota.pcas_gate) v(xdut.xota.gate_a) v(xdut.xota.gate_b)

* The reference runs 40 periods from the operating point, and the power-up
* run 20 periods from every node and capacitor at 0 V. Each period is strobed
* 188 ns in, at the end of ph2, and its charge from vdd is taken over the
* whole period. vibra_tiles.benches.powerup reads both files.
.control
set wr_vecnames
set wr_singlescale
foreach periods 40 20
  let stop = $periods * 200e-9
  if $periods = 40
    set file = reference.txt
    tran 1n $&stop
  else
    set file = powerup.txt
    alterparam cold = 1
    reset
    tran 1n $&stop uic
  end

  * strobes on the 1 ns grid of linearize
  let drawn = integ(-i(Vdd))
  linearize v(vdd) v(chop) drawn v(outp) v(outn) v(ibias) v(xdut.cmfb) v(xdut.vsum) v(xdut.cmbias)
  + v(xdut.xota.vbp) v(xdut.xota.vcn) v(xdut.xota.vcp) v(xdut.xota.vbt) v(xdut.xota.ncas_gate)
  + v(xdut.xota.pcas_gate) v(xdut.xota.gate_a) v(xdut.xota.gate_b)
  let period = vector($periods) + 1
  let at_ns = period * 0
  let chop_state = period * 0
  let charge_pc = period * 0
  let outp_v = period * 0
  let outn_v = period * 0
  let cmfb_v = period * 0
  let ibias_v = period * 0
  let vsum_v = period * 0
  let cmbias_v = period * 0
  let vbp_v = period * 0
  let vcn_v = period * 0
  let vcp_v = period * 0
  let vbt_v = period * 0
  let ncas_gate_v = period * 0
  let pcas_gate_v = period * 0
  let gate_a_v = period * 0
  let gate_b_v = period * 0
  let k = 0
  while k < $periods
    let start = 200 * k
    let strobe = start + 188
    let at_ns[k] = time[strobe] * 1e9
    let chop_state[k] = v(chop)[strobe] / v(vdd)[strobe]
    let charge_pc[k] = (drawn[start + 200] - drawn[start]) * 1e12
    let outp_v[k] = v(outp)[strobe]
    let outn_v[k] = v(outn)[strobe]
    let cmfb_v[k] = v(xdut.cmfb)[strobe]
    let ibias_v[k] = v(ibias)[strobe]
    let vsum_v[k] = v(xdut.vsum)[strobe]
    let cmbias_v[k] = v(xdut.cmbias)[strobe]
    let vbp_v[k] = v(xdut.xota.vbp)[strobe]
    let vcn_v[k] = v(xdut.xota.vcn)[strobe]
    let vcp_v[k] = v(xdut.xota.vcp)[strobe]
    let vbt_v[k] = v(xdut.xota.vbt)[strobe]
    let ncas_gate_v[k] = v(xdut.xota.ncas_gate)[strobe]
    let pcas_gate_v[k] = v(xdut.xota.pcas_gate)[strobe]
    let gate_a_v[k] = v(xdut.xota.gate_a)[strobe]
    let gate_b_v[k] = v(xdut.xota.gate_b)[strobe]
    let k = k + 1
  end

  setscale period
  wrdata $file at_ns chop_state charge_pc outp_v outn_v cmfb_v ibias_v vsum_v cmbias_v vbp_v vcn_v
  + vcp_v vbt_v ncas_gate_v pcas_gate_v gate_a_v gate_b_v
end
.endc

.end
