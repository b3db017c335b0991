* ---------------------------------------------------------------------------
* ringdown_fixture.spice  supply, steps and analysis of the ring-down decks
* ---------------------------------------------------------------------------
* The filter leaves reset at release, and the input steps up at that moment.
* Reset damps the pole to a Q near 2, and 20 us of it takes the power-up
* transient below a millivolt. The input steps back down at negative; what is
* left of the first ring has the same pole, so the second record is still one
* damped sine. A 120 mV step rings at about 25 mV peak, inside the
* amplifier's linear range. Each record lasts 64 cycles, since the fit takes
* 60 samples after its first two; at tt the last 6 of 70 cycles moved fp by
* under 0.01 % and Q by under 0.2 %. The deck includes the biquad and a
* fixture around it, adds the trim subcircuit on the pins t2_4 to t4_0, and
* sets references to 1 to write the reference nodes for
* reference_residual.py.

.param step_v    = 0.12
.param release   = 20u
.param record    = 64u
.param negative  = {release + record}
.param stop      = {negative + record}

* ---------------------------------------------------------------- supply
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1

* ---------------------------------------------------------------- reset
vreset  reset_source 0 pwl(0 0 {release-1n} 0 {release} {vdd})
rreset  reset_source rst_n 1k

* ---------------------------------------------------------------- input
* Both input lines sit at the envelope detector's level, behind 10 kohm.
vref    ref_source 0 {vdd-0.2}
rref    ref_source vin_ref 10k
vstep   step_source 0 pwl(0 {vdd-0.2} {release} {vdd-0.2} {release+10n} {vdd-0.2+step_v}
+                        {negative} {vdd-0.2+step_v} {negative+10n} {vdd-0.2})
rstep   step_source vin 10k

* The run starts from a supply ramp with every node at zero, because the
* operating point of the clocked circuit, whose summing nodes touch only
* capacitors and gates, does not always converge.
.tran 5n {stop} 0 20n uic

* ---------------------------------------------------------------- fit inputs
.meas tran release_us       param='release*1e6'
.meas tran negative_step_us param='negative*1e6'
.csparam references = {references}

* ---------------------------------------------------------------- analysis
.control
set num_threads=1
if references = 1
  save bp vref_out vref_in xdut.v1 vin vin_ref p1 p2
else
  save bp
end
echo "fs_hz = 1e6"
echo "sample_offset_ns = 470"
run
rusage all
let ring = v(bp)
wrdata ringdown.txt ring
wrdata ringdown_neg.txt ring

* references at the sampling instants, for reference_residual.py
if references = 1
  let reference_out  = v(vref_out)
  let reference_in   = v(vref_in)
  let integrator_one = v(xdut.v1)
  let integrator_two = v(bp)
  let input          = v(vin) - v(vin_ref)
  let clock_p1       = v(p1)
  let clock_p2       = v(p2)
  set wr_singlescale
  set wr_vecnames
  wrdata references.txt reference_out reference_in integrator_one integrator_two input clock_p1 clock_p2
end
.endc
