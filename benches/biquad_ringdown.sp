ringdown  pole frequency and Q of the biquad core alone
* ---------------------------------------------------------------------------
* biquad_ringdown.sp  ring-down of the core in its own configuration
* ---------------------------------------------------------------------------
* The core, with its amplifiers and switches, is the configuration's
* extracted layout. Bias and the comparator load are the channel's
* schematics, and the phases come from sources at the typical timing of
* gt_clkgen, so the figure is the core's alone.

.param references = 0

.include $ROOT/build/netlist/gt_bias.spice
.include $ROOT/build/netlist/gt_comp.spice
.include $ROOT/benches/core_fixture.spice
.include $ROOT/benches/ringdown_fixture.spice

xtrim   vdd 0 t2_4 t2_3 t2_2 t2_1 t2_0 t3_4 t3_3 t3_2 t3_1 t3_0 t4_4 t4_3 t4_2 t4_1 t4_0
+ gt_trim_chosen

.end
