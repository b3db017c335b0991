tone  peak gain of the bandpass from a steady tone at fp
* ---------------------------------------------------------------------------
* tone.sp  biquad peak gain from a steady sine at fp
* ---------------------------------------------------------------------------
* The sine starts at the reset release, and bp is fitted from the third
* cycle on with the ring at the pole that the start leaves, so the run lasts
* 100 cycles after the release. At tt that fit moved Hp by under 0.01 % from
* the plain sine fit of cycles 125 to 224 of a longer run. Five cycles of
* reset let the start-up ring decay, since after one cycle it still left
* 0.7 mV rms in the fit. At 9 mV the output stays under 30 mV peak, inside
* the amplifier's linear range.

.param phases    = 0
.param release   = 5u
.param tone_hz   = 204.31k
.param amplitude = 9m
.param cycles    = 100
.param stop      = {release + cycles*1u}

* ---------------------------------------------------------------- supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* ---------------------------------------------------------------- reset
vreset  reset_source 0 pwl(0 0 {release-1n} 0 {release} {vdd})
rreset  reset_source rst_n 1k

* ---------------------------------------------------------------- input
* Both input lines sit at the envelope detector's level, behind 10 kohm.
vref    ref_source 0 {vdd-0.2}
rref    ref_source vin_ref 10k
vtone   tone_source 0 sin({vdd-0.2} {amplitude} {tone_hz} {release})
rtone   tone_source vin 10k

* ---------------------------------------------------------------- biquad
.include $ROOT/benches/biquad_fixture.spice
xtrim   vdd 0 t2_4 t2_3 t2_2 t2_1 t2_0 t3_4 t3_3 t3_2 t3_1 t3_0 t4_4 t4_3 t4_2 t4_1 t4_0
+ gt_trim_chosen

* ---------------------------------------------------------------- operating point
* The summing nodes touch only capacitors and gates, so the operating point
* is set by currents that act at time zero only. Each holds an amplifier's
* output at vref_out or a summing node at vref_in. Their gain is kept at
* 1 uS, because at 1 mS the operating point failed at slow_cold.
bhold1  vref_in xdut.n1 i = (time <= 0) * 1u * (v(xdut.v1) - v(vref_out))
bhold2  vref_in xdut.n2 i = (time <= 0) * 1u * (v(bp) - v(vref_out))
bholdx1 vref_in xdut.x1 i = (time <= 0) * 1u * (v(vref_in) - v(xdut.x1))
bholdx2 vref_in xdut.x2 i = (time <= 0) * 1u * (v(vref_in) - v(xdut.x2))
* The comparator's output latch holds in reset, so it is given a state.
.nodeset v(cmp)=0 v(xslicer.cmpb)={vdd}

* A 20 ns step limit between clock edges stopped this run at 73 us with a
* timestep too small, so the step is left at its default.
.tran 5n {stop}

* ---------------------------------------------------------------- fit inputs
* The fit takes a keyed step and the peak of its fundamental. For a sine
* input the fundamental is the sine itself, and a step of pi/2 times its
* amplitude keeps the script's bound of 2/pi satisfied.
.meas tran release_us    param='release*1e6'
.meas tran tone_input_mv param='amplitude*1e3'
.meas tran tone_step_mv  param='amplitude*1e3*1.5707963'

.control
set num_threads=1
save bp
echo "fs_hz = 1e6"
echo "sample_offset_ns = 470"
run
rusage all
wrdata tone.txt v(bp)
.endc
.end
