Reference cascode mirror ratio error, 5 uA in, output at 0.9 V
* ---------------------------------------------------------------------------
* mirror_mc.sp: reference mirror ratio error
* ---------------------------------------------------------------------------

.param iref  = 5u
.param delta = 0.35
.param vout  = 0.9

* supply and input
Vdd    vdd 0     {vdd}
Iin    vdd sense {iref}
Vsense sense in  0

* cascode gates delta above the mirror gates
* delta = 0.35 V keeps V(NIN) at 0.34 V or more, and the mirror devices and the
* input cascode at least 0.13 V over VDSAT, at all 21 corners.
Evc    vc  shift in 0 1
Vdelta shift 0   {delta}

* mirror and output
Xdut   in  out nin nout vc 0 0 mirror_ref
Vout   out 0   {vout}

.control
op
let ratio_err_pct = 100 * (-i(vout) / i(vsense) - 1)
let vds_mirror_v  = v(nin)
let vds_cascode_v = v(in) - v(nin)
print ratio_err_pct vds_mirror_v vds_cascode_v
.endc

.end
