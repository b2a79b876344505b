Terminal voltages of the bootstrapped switch through its clock edges
* ---------------------------------------------------------------------------
* switch_stress.sp: every net of the switch, two levels, far plate opposite
* ---------------------------------------------------------------------------
.options num_threads=1 reltol=1e-4

Vdd      vdd      0   {vdd}
Vck      ck       0   pulse(0 {vdd} 20n 0.5n 0.5n 89.5n 200n)

* the level at one end of the range and the plate reset to the other end
* while the switch is off
Vlow     low      0   0.12
Vhigh    high     0   1.30
Vreset   reset    0   pulse(0 1 130n 0.1n 0.1n 60n 200n)
.model reset_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12
Xlow     low   z_low   ck  vdd  0  bootswitch
Xhigh    high  z_high  ck  vdd  0  bootswitch
Clow     z_low   0   0.55p
Chigh    z_high  0   0.55p
Slow     z_low   high  reset  0  reset_switch
Shigh    z_high  low   reset  0  reset_switch

* vibra_tiles.benches.stress reads these columns against the cell's netlist
.control
set wr_vecnames
set wr_singlescale
tran 0.02n 400n
wrdata stress_low.txt v(vdd) v(ck) v(low) v(z_low) v(xlow.ckb) v(xlow.ck2) v(xlow.ckd1) v(xlow.ckd2) v(xlow.ckd) v(xlow.g) v(xlow.w) v(xlow.bot) v(xlow.top) v(xlow.p) v(xlow.x)
wrdata stress_high.txt v(vdd) v(ck) v(high) v(z_high) v(xhigh.ckb) v(xhigh.ck2) v(xhigh.ckd1) v(xhigh.ckd2) v(xhigh.ckd) v(xhigh.g) v(xhigh.w) v(xhigh.bot) v(xhigh.top) v(xhigh.p) v(xhigh.x)
.endc

.end
