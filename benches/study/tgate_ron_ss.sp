CMOS transmission gate on-resistance, ss -40 C 1.62 V
* ---------------------------------------------------------------------------
* tgate_ron_ss.sp: sampling switch resistance at the slow cold corner
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.options num_threads=1

.param supply = 1.62

* supplies and gate drive
Vdd vdd 0 {supply}

* signal side and 1 mV across the switch
Vsig a 0 0.9
Vprobe b a 1m

* switch, single instances
Xn a vdd b 0   sky130_fd_pr__nfet_01v8 w=4  l=0.15
Xp a 0   b vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15

.control
dc Vsig 0.1 1.52 0.01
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
.endc

.end
