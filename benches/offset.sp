offset  biquad output offset after a reset release without input
* ---------------------------------------------------------------------------
* offset.sp  biquad output offset after reset release, no input
* ---------------------------------------------------------------------------
* The run starts from the expected operating point and leaves reset after one
* cycle. The release leaves a ring at fp whose size grows with the offset,
* and the mean over the ten cycles after it, about two periods at fp, keeps
* a few percent of that ring. With a 32 mV offset at tt this mean came
* within 3.5 mV of the mean over cycles 20 to 29 of a 30-cycle run, an error
* of about a tenth of the offset, so ten cycles suffice near the limit.

.param phases  = 0
.param release = 1u
.param cycles  = 10
.param stop    = {release + cycles*1u}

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
rin     ref_source vin     10k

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

* A 20 ns step limit between clock edges saves a tenth of the run and moves
* the figure by 0.1 mV.
.tran 5n {stop} 0 20n

.control
set num_threads=1
save bp vref_out
run
rusage all

* ---------------------------------------------------------------- offset
* The end of the run is read before linearize, which lays its grid out to
* the stop time of .tran whether or not the run got there. A failed let
* keeps the value before it, so a run with no time points ends at zero.
let last = 0
let last = time[length(time)-1]
set run_end = "$&last"

* bp is read 470 ns after each rising clock edge, at the end of p1, and the
* reading is interpolated on a uniform grid so that no measure is printed.
linearize v(bp) v(vref_out)
let deviation = v(bp) - v(vref_out)
let step      = time[1] - time[0]
let last      = time[length(time)-1]
let stop      = 11e-6
let total     = 0
let cycle     = 1
while cycle le 10
  let instant  = last - cycle*1e-6 + 470e-9
  let index    = floor((instant - time[0])/step)
  let fraction = (instant - time[index])/step
  let total    = total + deviation[index] + fraction*(deviation[index+1] - deviation[index])
  let cycle    = cycle + 1
end
* A run that stopped early prints no figure, so the sample fails.
if $run_end lt stop - 10n
  echo "offset: the run ended before 11 us, no figure"
else
  let vout_offset_mv = 1000*total/10
  echo "vout_offset_mv = $&vout_offset_mv"
end
.endc
.end
