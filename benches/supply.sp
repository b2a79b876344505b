Supply current of the ota: enabled, bias only, clocked and all off
* ---------------------------------------------------------------------------
* supply.sp: ota current in its enable states and clocked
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

* ---------------------------------------------------------------------------
* second ota, clocked in the charge-transfer network, its own supply
* ---------------------------------------------------------------------------
* 200 ns periods, ph1 and ph2 of 90 ns with 10 ns gaps, rst in the first ph1
Vdd_clk  vdd_clk  0  {vdd}
Iref_clk vdd_clk  ibias_clk  2u
Vph1_clk ph1_clk  0  pulse({vdd} 0 95n 0.5n 0.5n 109.5n 200n)
Vph2_clk ph2_clk  0  pulse(0 {vdd} 105n 0.5n 0.5n 89.5n 200n)
Vrst_clk rst_clk  0  pwl(0 {vdd} 95n {vdd} 95.5n 0)
Vcm_clk  vcm_clk  0  0.9
Xclk vdd_clk 0 ibias_clk sum_a sum_b out_p out_n cmfb_clk vsum_clk cmbias_clk ph1_clk vdd_clk vdd_clk ota
Bcm_clk  cmfb_clk 0  v = v(cmbias_clk) + 2*((v(out_p) + v(out_n))/2 - 0.9)

* input and reference swap every period, so the output steps 0.5 V up and down
.param half = {0.5 * 1.83 / 0.55 / 2}
Vin_a    in_a     0  pulse({0.9 - half/2} {0.9 + half/2} 200n 0.5n 0.5n 199.5n 400n)
Vrf_a    ref_a    0  pulse({0.9 + half/2} {0.9 - half/2} 200n 0.5n 0.5n 199.5n 400n)
Vin_b    in_b     0  pulse({0.9 + half/2} {0.9 - half/2} 200n 0.5n 0.5n 199.5n 400n)
Vrf_b    ref_b    0  pulse({0.9 - half/2} {0.9 + half/2} 200n 0.5n 0.5n 199.5n 400n)

* Cs with two switches of 1.2 kOhm a phase, Cp, Ci, the next stage's load
.model clk_switch sw vt={vdd / 2} vh=0.05 ron=1.2k roff=1e13
Cs_a     top_a    bottom_a  0.55p
S1a      bottom_a in_a      ph1_clk 0 clk_switch
S2a      top_a    vsum_clk  ph1_clk 0 clk_switch
S3a      bottom_a ref_a     ph2_clk 0 clk_switch
S4a      top_a    sum_a     ph2_clk 0 clk_switch
Cp_a     sum_a    0         0.45p
Ci_a     out_n    sum_a     1.83p
Cl_a     out_n    0         0.248p
Sra      sum_a    vsum_clk  rst_clk 0 clk_switch
Soa      out_n    vcm_clk   rst_clk 0 clk_switch
Cs_b     top_b    bottom_b  0.55p
S1b      bottom_b in_b      ph1_clk 0 clk_switch
S2b      top_b    vsum_clk  ph1_clk 0 clk_switch
S3b      bottom_b ref_b     ph2_clk 0 clk_switch
S4b      top_b    sum_b     ph2_clk 0 clk_switch
Cp_b     sum_b    0         0.45p
Ci_b     out_p    sum_b     1.83p
Cl_b     out_p    0         0.248p
Srb      sum_b    vsum_clk  rst_clk 0 clk_switch
Sob      out_p    vcm_clk   rst_clk 0 clk_switch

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
set off = "$&idd_off_na"

* clocked, the first ota left off: the average over periods 2 and 3, one
* step of each sign
tran 0.1n 800n
meas tran clocked avg i(Vdd_clk) from=400n to=800n
let step_v = v(out_p, out_n)
meas tran high find step_v at=595n
meas tran low find step_v at=795n
let idd_clocked_ua = -clocked * 1e6
let clocked_step_v = high - low
let idd_enabled_ua = $most
let idd_bias_ua = $bias
let idd_off_na = $off

* the current row takes the worst of the enabled, bias-only and clocked runs,
* and has no figure unless the clocked network made its 0.5 V steps
let idd_ua = idd_enabled_ua
if idd_bias_ua > idd_ua
  let idd_ua = idd_bias_ua
end
if idd_clocked_ua > idd_ua
  let idd_ua = idd_clocked_ua
end
print idd_enabled_ua idd_bias_ua idd_clocked_ua idd_off_na clocked_step_v
if abs(clocked_step_v - 0.5) < 0.05
  print idd_ua
else
  echo "supply: the clocked network stepped $&clocked_step_v V, not 0.5 V"
end
.endc

.end
