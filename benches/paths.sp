Path resistance of the bootstrapped switch over the levels of its range
* ---------------------------------------------------------------------------
* paths.sp: sampling and charge-transfer paths from one switch's worst level
* ---------------------------------------------------------------------------
.options num_threads=1 reltol=1e-4

Vdd      vdd      0   {vdd}
Vck      ck       0   pulse(0 {vdd} 10n 0.5n 0.5n 189n 400n)

* one switch at each level, its plate at 0.55 pF and pulled by 10 uA after
* 100 ns
Vl1      l1       0   0.10
Vl2      l2       0   0.40
Vl3      l3       0   0.70
Vl4      l4       0   1.00
Vl5      l5       0   1.30
X1       l1  z1  ck  vdd  0  bootswitch
X2       l2  z2  ck  vdd  0  bootswitch
X3       l3  z3  ck  vdd  0  bootswitch
X4       l4  z4  ck  vdd  0  bootswitch
X5       l5  z5  ck  vdd  0  bootswitch
C1       z1  0   0.55p
C2       z2  0   0.55p
C3       z3  0   0.55p
C4       z4  0   0.55p
C5       z5  0   0.55p
I1       0   z1  pwl(0 0 100n 0 100.5n 10u)
I2       0   z2  pwl(0 0 100n 0 100.5n 10u)
I3       0   z3  pwl(0 0 100n 0 100.5n 10u)
I4       0   z4  pwl(0 0 100n 0 100.5n 10u)
I5       0   z5  pwl(0 0 100n 0 100.5n 10u)

* the sampling path holds two switches, the charge-transfer path three (the
* reference, the top plate and the input chopper)
.control
tran 0.05n 180n
set worst = 0
foreach n 1 2 3 4 5
  meas tran before find v(z$n) at=99n
  meas tran after find v(z$n) at=179n
  let kohm = (after - before) / 10u / 1k
  print kohm
  if kohm > $worst
    set worst = "$&kohm"
  end
end
let switch_kohm = $worst
let sample_path_kohm = 2 * switch_kohm
let transfer_path_kohm = 3 * switch_kohm
print switch_kohm sample_path_kohm transfer_path_kohm
.endc

.end
