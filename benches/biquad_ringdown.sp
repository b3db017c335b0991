ringdown  pole frequency and Q of the biquad core alone
* ---------------------------------------------------------------------------
* biquad_ringdown.sp  ring-down of the core in its own configuration
* ---------------------------------------------------------------------------
* The core, with its amplifiers and switches, is the configuration's netlist.
* Bias, clocks and the comparator load are the channel's schematics, so the
* figure differs from the channel's ring-down by the core alone.

.include $ROOT/build/netlist/gt_bias.spice
.include $ROOT/build/netlist/gt_clkgen.spice
.include $ROOT/build/netlist/gt_comp.spice
.include $ROOT/benches/ringdown_fixture.spice

xtrim   vdd 0 t2_4 t2_3 t2_2 t2_1 t2_0 t3_4 t3_3 t3_2 t3_1 t3_0 t4_4 t4_3 t4_2 t4_1 t4_0
+ gt_trim_chosen

.end
