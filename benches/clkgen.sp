clkgen  non-overlap and delayed-phase lead of the clock phases
* ---------------------------------------------------------------------------
* clkgen.sp  non-overlap and delayed-phase lead of the clock phases
* ---------------------------------------------------------------------------
* gt_clkgen runs from the 1 MHz clock through 1 kohm and drives its real
* loads, the switch gates of the biquad and the slicer's track switches and
* strobe. Edges are taken where a line crosses half the supply, over four
* cycles from the fourth microsecond on, once the bias and amplifiers have
* settled. Printed, in ns:
*   nonoverlap_p1_p2_ns  p1 falls to p2 rises
*   nonoverlap_p2_p1_ns  p2 falls to p1 rises
*   nonoverlap_ns        the worse of the two, at least 5 ns by the architecture
*   nonoverlap_delayed_ns  p1d falls to p2d rises or p2d falls to p1d rises,
*                          where a source-side node would join both its inputs
*   lead_p1_ns           p1 falls to p1d falls
*   lead_p2_ns           p2 falls to p2d falls
*   lead_ns              the worse of the two, at least 3 ns by the architecture
* Each edge is looked for from 200 ns before the edge it follows, so that an
* overlap or a late early phase prints a negative time and not the next cycle.

.include $ROOT/benches/trim_codes.spice

.param stop  = 8.2u

* ---------------------------------------------------------------- supply
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 1
* the chip's supply decoupling, as in the fixtures
cdecouple vdd 0 100p

* ---------------------------------------------------------------- clocks
vclock  clock_source 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclock  clock_source clk 1k
xclock  vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db strobe gt_clkgen

* ---------------------------------------------------------------- loads
* The biquad out of reset with its inputs at rest, and the slicer.
xbias   vdd 0 ibias1 ibias2 ibias_env vref_in vref_out gt_bias
xenv    ibias_env ibias_env 0 0 sg13_lv_nmos w=32u l=2u ng=4
vrun    run_source 0 pwl(0 0 1u {vdd})
rrun    run_source rst_n 1k
vrest   rest_source 0 {vdd-0.2}
rrest   rest_source vin_ref 10k
rin     rest_source vin     10k
xdut    vdd 0 vin vin_ref bp vref_in vref_out ibias1 ibias2 rst_n
+ p1 p1b p1d p1db p2 p2b p2d p2db
+ t2_4 t2_3 t2_2 t2_1 t2_0 t3_4 t3_3 t3_2 t3_1 t3_0 t4_4 t4_3 t4_2 t4_1 t4_0
+ gt_biquad
xtrim   vdd 0 t2_4 t2_3 t2_2 t2_1 t2_0 t3_4 t3_3 t3_2 t3_1 t3_0 t4_4 t4_3 t4_2 t4_1 t4_0
+ gt_trim_chosen
xslicer vdd 0 bp vth strobe p1 p1b rst_n cmp gt_comp
vth     vth vref_out dc 15m

.tran 1n {stop} uic

.control
set num_threads=1
save vdd p1 p2 p1d p2d
run
rusage all

let half = 0.5*v(vdd)[length(time) - 1]
let gap_p1_p2 = 1
let gap_p2_p1 = 1
let gap_delayed = 1
let lead_p1 = 1
let lead_p2 = 1

* ---------------------------------------------------------------- edges
* A failed measure keeps its old value, so every edge is cleared first.
foreach cycle 1 2 3 4
  let p1_fall = 0
  let p2_fall = 0
  meas tran p1_fall when v(p1)=$&half fall=$cycle td=4u
  meas tran p2_fall when v(p2)=$&half fall=$cycle td=4u
  let look = p1_fall - 200n
  let p2_rise = 0
  let p1d_fall = 0
  let p2d_rise = 0
  meas tran p2_rise when v(p2)=$&half rise=1 td=$&look
  meas tran p1d_fall when v(p1d)=$&half fall=1 td=$&look
  meas tran p2d_rise when v(p2d)=$&half rise=1 td=$&look
  let look = p2_fall - 200n
  let p1_rise = 0
  let p2d_fall = 0
  let p1d_rise = 0
  meas tran p1_rise when v(p1)=$&half rise=1 td=$&look
  meas tran p2d_fall when v(p2d)=$&half fall=1 td=$&look
  meas tran p1d_rise when v(p1d)=$&half rise=1 td=$&look
  let gap = p2_rise - p1_fall
  if gap < gap_p1_p2
    let gap_p1_p2 = gap
  end
  let gap = p1_rise - p2_fall
  if gap < gap_p2_p1
    let gap_p2_p1 = gap
  end
  let gap = p2d_rise - p1d_fall
  if gap < gap_delayed
    let gap_delayed = gap
  end
  let gap = p1d_rise - p2d_fall
  if gap < gap_delayed
    let gap_delayed = gap
  end
  let gap = p1d_fall - p1_fall
  if gap < lead_p1
    let lead_p1 = gap
  end
  let gap = p2d_fall - p2_fall
  if gap < lead_p2
    let lead_p2 = gap
  end
end

* ---------------------------------------------------------------- figures
let nonoverlap_p1_p2_ns   = 1e9*gap_p1_p2
let nonoverlap_p2_p1_ns   = 1e9*gap_p2_p1
let nonoverlap_ns         = nonoverlap_p1_p2_ns
if nonoverlap_p2_p1_ns < nonoverlap_ns
  let nonoverlap_ns = nonoverlap_p2_p1_ns
end
let nonoverlap_delayed_ns = 1e9*gap_delayed
let lead_p1_ns            = 1e9*lead_p1
let lead_p2_ns            = 1e9*lead_p2
let lead_ns               = lead_p1_ns
if lead_p2_ns < lead_ns
  let lead_ns = lead_p2_ns
end
echo "nonoverlap_p1_p2_ns = $&nonoverlap_p1_p2_ns"
echo "nonoverlap_p2_p1_ns = $&nonoverlap_p2_p1_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "nonoverlap_delayed_ns = $&nonoverlap_delayed_ns"
echo "lead_p1_ns = $&lead_p1_ns"
echo "lead_p2_ns = $&lead_p2_ns"
echo "lead_ns = $&lead_ns"
.endc
.end
