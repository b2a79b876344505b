CMOS transmission gate on-resistance and chopper overlap loss, tt 27 C 1.8 V
* ---------------------------------------------------------------------------
* tgate_ron_tt.sp: sampling switch resistance at the typical corner
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options num_threads=1

.param supply = 1.8

* supplies and gate drive
Vdd vdd 0 {supply}

* signal side and 1 mV across the switch
Vsig a 0 0.9
Vprobe b a 1m

* switch, single instances
Xn a vdd b 0   sky130_fd_pr__nfet_01v8 w=4  l=0.15
Xp a 0   b vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15

.control
dc Vsig 0.1 1.7 0.01
let r = 1m / abs(i(vprobe))
set width = 120
print v(a) r

* worst point
let r_max = vecmax(r)
let k = 0
let v_at_r_max = 0
while k < length(r)
  if r[k] >= r_max
    let v_at_r_max = v(a)[k]
  end
  let k = k + 1
end

* 550 fF sampled for 90 ns after a 1.2 V step
let tau_max = r_max * 550f
let settle_error = 1.2 * exp(-90n / tau_max)
print r_max v_at_r_max tau_max settle_error

* chopper overlap of 0.1 ns through two switches at mid-supply
* The 1.83 pF a side pair is 0.915 pF in series.
meas dc r_mid find r at=0.9
let tau_overlap = 2 * r_mid * 0.915p
let overlap_loss = 1 - exp(-0.1n / tau_overlap)
let overlap_gain = 1 / overlap_loss
print tau_overlap overlap_loss overlap_gain

* the input chopper sits at the summing node, near 0.3 V
meas dc r_sum find r at=0.3
let tau_overlap_sum = 2 * r_sum * 0.915p
let overlap_loss_sum = 1 - exp(-0.1n / tau_overlap_sum)
print tau_overlap_sum overlap_loss_sum
.endc

.end
