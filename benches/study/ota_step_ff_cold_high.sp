ota step at ff_cold_high: the rendered ota in the charge-transfer network
* ---------------------------------------------------------------------------
* ota_step_ff_cold_high.sp: 0.5 V differential step of both signs, ff -40 C 1.98 V
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp -40
.options num_threads=1 reltol=1e-5 vntol=1e-7 abstol=1e-13
.param supply = 1.98
.include ota_step.inc
.end
