ota step at ss_cold_low: the rendered ota in the charge-transfer network
* ---------------------------------------------------------------------------
* ota_step_ss_cold_low.sp: 0.5 V differential step of both signs, ss -40 C 1.62 V
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.options num_threads=1 reltol=1e-5 vntol=1e-7 abstol=1e-13
.param supply = 1.62
.include ota_step.inc
.end
