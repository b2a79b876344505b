Low-threshold switch leakage and gate charge, tt 27 C 1.8 V
* ---------------------------------------------------------------------------
* lvt_switch_tt.sp: off lvt pfet leakage and lvt switch gate charge
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options num_threads=1

Vdd vdd 0 1.8

* off pfet_01v8_lvt 16/0.35, gate and source at vdd, drain held at ground
Vdrain drain 0 0
Xoff drain vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35

* lvt transmission gate nfet 4/0.15, pfet 16/0.35, both ends at mid-supply
Vsig sig 0 0.9
Xn sig ck sig 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
Xp sig ckb sig vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35
Vck  ck  0 pulse(0 1.8 10n 1n 1n 99n 200n)
Vckb ckb 0 pulse(1.8 0 10n 1n 1n 99n 200n)

.control
op
let leak_na = i(Vdrain) * 1e9
echo "leak_na = $&leak_na"
tran 0.05n 200n
meas tran qck  integ i(Vck)  from=5n to=105n
meas tran qckb integ i(Vckb) from=5n to=105n
let charge_fc = (abs(qck) + abs(qckb)) * 1e15
let current_ua = charge_fc * 1e-15 * 5e6 * 1e6
echo "charge_fc = $&charge_fc"
echo "current_ua = $&current_ua"
.endc
.end
