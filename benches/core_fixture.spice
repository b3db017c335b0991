* ---------------------------------------------------------------------------
* core_fixture.spice  biquad core with bias, phase sources and load
* ---------------------------------------------------------------------------
* The fixture of the biquad configuration, which judges the core alone. The
* eight phases and the strobe come from sources with 1 ns edges at the
* instants that gt_clkgen gives at tt (50 % points in ns into each 1 us
* cycle below), so the core sees the same sampling at every corner. Bias and
* references are gt_bias and the load is gt_comp, as in the channel. The
* deck sets the supply, drives vin, vin_ref and rst_n and adds its trim
* subcircuit on the pins t2_4 to t4_0.

.include $ROOT/benches/trim_codes.spice

* ---------------------------------------------------------------- phase timing
*              rise     fall
* p1           12       502
* p1d          21       512
* p2           513     1002
* p2d          521     1011
.param edge      = 1n
.param period    = 1u
.param p1_rise   = 12n
.param p1_fall   = 502n
.param p1d_rise  = 21n
.param p1d_fall  = 512n
.param p2_rise   = 513n
.param p2_fall   = 1002n
.param p2d_rise  = 521n
.param p2d_fall  = 1011n

* ---------------------------------------------------------------- decoupling
cdecouple vdd 0 100p

* ---------------------------------------------------------------- bias
xbias   vdd 0 ibias1 ibias2 ibias_env vref_in vref_out gt_bias
xenv    ibias_env ibias_env 0 0 sg13_lv_nmos w=32u l=2u ng=4

* ---------------------------------------------------------------- phases
vp1     p1_source   0 pulse(0 {vdd} {p1_rise-edge/2}  {edge} {edge} {p1_fall-p1_rise-edge}   {period})
vp1b    p1b_source  0 pulse({vdd} 0 {p1_rise-edge/2}  {edge} {edge} {p1_fall-p1_rise-edge}   {period})
vp1d    p1d_source  0 pulse(0 {vdd} {p1d_rise-edge/2} {edge} {edge} {p1d_fall-p1d_rise-edge} {period})
vp1db   p1db_source 0 pulse({vdd} 0 {p1d_rise-edge/2} {edge} {edge} {p1d_fall-p1d_rise-edge} {period})
vp2     p2_source   0 pulse(0 {vdd} {p2_rise-edge/2}  {edge} {edge} {p2_fall-p2_rise-edge}   {period})
vp2b    p2b_source  0 pulse({vdd} 0 {p2_rise-edge/2}  {edge} {edge} {p2_fall-p2_rise-edge}   {period})
vp2d    p2d_source  0 pulse(0 {vdd} {p2d_rise-edge/2} {edge} {edge} {p2d_fall-p2d_rise-edge} {period})
vp2db   p2db_source 0 pulse({vdd} 0 {p2d_rise-edge/2} {edge} {edge} {p2d_fall-p2d_rise-edge} {period})
* each phase line behind 200 ohm, a driver with real edges
rp1     p1_source   p1   200
rp1b    p1b_source  p1b  200
rp1d    p1d_source  p1d  200
rp1db   p1db_source p1db 200
rp2     p2_source   p2   200
rp2b    p2b_source  p2b  200
rp2d    p2d_source  p2d  200
rp2db   p2db_source p2db 200
* strobe is p1db, as in gt_clkgen
rstrobe p1db_source strobe 200

* ---------------------------------------------------------------- filter
xdut    vdd 0 vin vin_ref bp vref_in vref_out ibias1 ibias2 rst_n
+ p1 p1b p1d p1db p2 p2b p2d p2db
+ t2_4 t2_3 t2_2 t2_1 t2_0 t3_4 t3_3 t3_2 t3_1 t3_0 t4_4 t4_3 t4_2 t4_1 t4_0
+ gt_biquad

* ---------------------------------------------------------------- comparator as load
xslicer vdd 0 bp vth strobe p1 p1b rst_n cmp gt_comp
vth     vth vref_out dc 15m
