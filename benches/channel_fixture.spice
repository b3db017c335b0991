* ---------------------------------------------------------------------------
* channel_fixture.spice  whole channel with supply, clock, carrier and counter
* ---------------------------------------------------------------------------
* Shared by the whole-channel decks, which set the timing parameters and drive
* rst_n and the keying node key. The supply ramps in 1 us and reaches 90 %
* at 0.9 us.

.include $ROOT/spice/gt_channel.spice
.include $ROOT/benches/trim_codes.spice

.param fclock            = 1e6
.param fcarrier          = {10*fclock}
.param carrier_peak      = 50m
.param carrier_phase_deg = 0
.param carrier_phase     = {carrier_phase_deg*3.14159265358979/180}

* ---------------------------------------------------------------- speed
* The speed settings of the whole-channel runs, which each deck applies: a
* 20 ns step ceiling and a truncation-error factor of 14 in place of 5 ns
* and 7. 'make speed-check' runs the decks with 5 ns and 7 at every corner,
* and the page "Crossed corners, mismatch and speed" in doc/ compares them.
.param step_limit   = 20n
.param xspice_trtol = 14
.csparam xspice_trtol = {xspice_trtol}

* ---------------------------------------------------------------- supply
vsupply  supply        0  pwl(0 0 1u {vdd})
rsupply  supply        vdd  1
cdecouple vdd           0    100p

* ---------------------------------------------------------------- clock
* p1 is clk high
vclock   clock_source  0  pulse(0 {vdd} 0 2n 2n {0.5/fclock-2n} {1/fclock})
rclock   clock_source  clk  1k

* ---------------------------------------------------------------- carrier
* The carrier is exactly 10 fclock, so carrier_phase_deg is its phase at
* every rising clk edge. The deck drives the keying on node key, 0 or 1.
bcarrier carrier       0  v = v(key)*carrier_peak*sin(2*pi*fcarrier*time + carrier_phase)
rcarrier carrier       rf_in  50

* ---------------------------------------------------------------- threshold
* vth sits 15 mV above vref_out behind 1 kohm, and the slicer draws no DC
vth      vth_source    vref_out  dc 15m
rth      vth_source    vth  1k

* ---------------------------------------------------------------- channel
xchannel vdd 0 rf_in clk vth rst_n
+ t2_4 t2_3 t2_2 t2_1 t2_0 t3_4 t3_3 t3_2 t3_1 t3_0 t4_4 t4_3 t4_2 t4_1 t4_0
+ wake bp vref_out
+ gt_channel
xtrim    vdd 0
+ t2_4 t2_3 t2_2 t2_1 t2_0 t3_4 t3_3 t3_2 t3_1 t3_0 t4_4 t4_3 t4_2 t4_1 t4_0
+ gt_trim_chosen

* ---------------------------------------------------------------- counter
* The counter's flops switch 100 ps after the clock, and wake comes back as a
* 0 to 1 V analog node with 1 ns edges for the measures and the plot.
.model gt_wake_counter_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gt_wake_counter.vvp"]
+ delay=100p
awake    [wake] [wake_level] gt_wake_to_analog
.model gt_wake_to_analog dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
