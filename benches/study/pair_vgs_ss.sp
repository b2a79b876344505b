Reference pair half |VGS| and tail headroom, ss -40 C 1.62 V
* ---------------------------------------------------------------------------
* pair_vgs_ss.sp: pair half VGS at the slow cold corner
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.options num_threads=1

.param supply = 1.62
.param bias   = 5u

* supply
Vdd vdd 0 {supply}

* pair half, four parallel devices, diode connected
Xm1 gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
Xm2 gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
Xm3 gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
Xm4 gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
Ibias gate 0 {bias}

.control
op
let vgs = v(vdd) - v(gate)
let headroom_sum030 = v(vdd) - (0.30 + vgs)
let headroom_sum039 = v(vdd) - (0.39 + vgs)
print vgs headroom_sum030 headroom_sum039
.endc

.end
