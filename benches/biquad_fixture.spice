* ---------------------------------------------------------------------------
* biquad_fixture.spice  biquad with bias, clocks and comparator load
* ---------------------------------------------------------------------------
* Shared by the biquad decks (ringdown_fixture.spice, tone, offset, noise),
* which include the biquad itself, from its netlist or its extraction.
* The deck sets the supply, drives vin, vin_ref and rst_n, adds its trim
* subcircuit on the pins t2_4 to t4_0, and sets phases first. With phases at
* 0 the clock generator runs from a 1 MHz clk. With phases at 1 or 2 DC
* sources hold the phase lines in p1 or p2, so that .noise sees no clock.
* ngspice substitutes parameters on both branches of .if, so neither branch
* may use a parameter that only some decks define.

.include $ROOT/benches/trim_codes.spice

* ---------------------------------------------------------------- decoupling
* The chip's supply decoupling. Without it the ring-down at slow_cold and
* the tone at fast_hot stopped with a timestep too small at node vdd.
cdecouple vdd 0 100p

* ---------------------------------------------------------------- bias
xbias   vdd 0 ibias1 ibias2 ibias_env vref_in vref_out gt_bias
xenv    ibias_env ibias_env 0 0 sg13_lv_nmos w=32u l=2u ng=4

* ---------------------------------------------------------------- clocks
.if (phases == 0)
vclock  clock_source 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclock  clock_source clk 1k
xclock  vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db strobe gt_clkgen
.else
vp1     p1     0 {vdd*(phases == 1)}
vp1b    p1b    0 {vdd*(phases == 2)}
vp1d    p1d    0 {vdd*(phases == 1)}
vp1db   p1db   0 {vdd*(phases == 2)}
vp2     p2     0 {vdd*(phases == 2)}
vp2b    p2b    0 {vdd*(phases == 1)}
vp2d    p2d    0 {vdd*(phases == 2)}
vp2db   p2db   0 {vdd*(phases == 1)}
vstrobe strobe 0 0
.endif

* ---------------------------------------------------------------- filter
xdut    vdd 0 vin vin_ref bp vref_in vref_out ibias1 ibias2 rst_n
+ p1 p1b p1d p1db p2 p2b p2d p2db
+ t2_4 t2_3 t2_2 t2_1 t2_0 t3_4 t3_3 t3_2 t3_1 t3_0 t4_4 t4_3 t4_2 t4_1 t4_0
+ gt_biquad

* ---------------------------------------------------------------- comparator as load
xslicer vdd 0 bp vth strobe p1 p1b rst_n cmp gt_comp
vth     vth vref_out dc 15m
