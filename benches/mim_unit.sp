MiM unit capacitance from the PDK model at tt
* ---------------------------------------------------------------------------
* mim_unit.sp: one cap_mim_m3_1 unit of 6.62 um by 6.62 um
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options num_threads=1

XC1 top 0 sky130_fd_pr__cap_mim_m3_1 w=6.62 l=6.62
V1  top 0 dc 0 ac 1

.control
ac lin 1 1k 1k
let c_ff = -imag(i(V1)) / (2 * pi * 1k) * 1e15
echo "c_ff = $&c_ff"
.endc
.end
