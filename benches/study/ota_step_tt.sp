ota step at tt: the rendered ota in the charge-transfer network
* ---------------------------------------------------------------------------
* ota_step_tt.sp: 0.5 V differential step of both signs, tt 27 C 1.8 V
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options num_threads=1 reltol=1e-5 vntol=1e-7 abstol=1e-13
.param supply = 1.8
.include ota_step.inc
.end
