ringdown  pole frequency and Q of the bandpass from its ring-down
* ---------------------------------------------------------------------------
* ringdown.sp  biquad ring-down after input steps of both polarities
* ---------------------------------------------------------------------------

.param phases     = 0
.param references = 1

.include $ROOT/benches/biquad_fixture.spice
.include $ROOT/benches/ringdown_fixture.spice

xtrim   vdd 0 t2_4 t2_3 t2_2 t2_1 t2_0 t3_4 t3_3 t3_2 t3_1 t3_0 t4_4 t4_3 t4_2 t4_1 t4_0
+ gt_trim_chosen

.end
