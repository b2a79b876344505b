Reference pair offset at 5 uA a side, both halves diode connected
* ---------------------------------------------------------------------------
* pair_mc.sp: reference pair input offset
* ---------------------------------------------------------------------------

.param bias = 5u

* supply
Vdd  vdd 0 {vdd}

* pair, each half diode connected
Xdut da db da db vdd vdd pair_ref
Ia   da  0 {bias}
Ib   db  0 {bias}

* offset_mv is |VGS| of half A minus |VGS| of half B, V(GB) - V(GA) with S at vdd
.control
op
let offset_mv = 1000 * (v(db) - v(da))
print offset_mv
.endc

.end
