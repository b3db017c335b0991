comp_offset  input-referred offset of the comparator by binary search
* ---------------------------------------------------------------------------
* comp_offset.sp  comparator input offset, binary search
* ---------------------------------------------------------------------------
* The comparator sits as in the channel, with inn at vref_out + 15 mV behind
* 1 kohm, phases from gt_clkgen at 1 MHz and en high. inp sits a difference
* above inn, also behind 1 kohm, so that both held inputs see the same source
* when the track switches open. The common mode is vref_out of gt_bias, the
* level of bp and vth in the channel, which follows the corner and the bias's
* own mismatch.
*
* Each trial holds one difference, starts from the operating point in p1 and
* strobes twice, at 0.1 us and 1.1 us, and cmp is read at 1.25 us, 140 ns
* after the second strobe. Only the second decision counts. The first leaves
* the tail and the latch as a decision does in the channel, and a full p1 of
* 0.5 us follows it. Seven trials bisect the range from -4.096 mV to
* +4.096 mV down to a bracket of 64 uV, and offset_mv is its middle, positive
* when inp must sit above inn to decide high. The transient has no noise, so
* the decision turns at one difference. A trial costs about 2 CPU seconds,
* and seven keep 30 samples under 10 CPU minutes while the middle stays
* within 32 uV of the switching point.

.param fclock = 1e6

* ---------------------------------------------------------------- supply
* The supply is driven directly, because behind 1 ohm, as in the channel, a
* decision of one mismatch sample stopped with a timestep too small at node
* vdd as the output latch flipped.
vsupply  vdd              0                 {vdd}

* ---------------------------------------------------------------- bias
* The current outputs feed diodes, as in the other block benches.
xbias    vdd 0 ibias1 ibias2 ibias_env vref_in vref_out  gt_bias
xload1   ibias1    ibias1    0 0  sg13_lv_nmos w=4u  l=1u ng=1
xload2   ibias2    ibias2    0 0  sg13_lv_nmos w=4u  l=1u ng=1
xloadenv ibias_env ibias_env 0 0  sg13_lv_nmos w=32u l=2u ng=4

* ---------------------------------------------------------------- clocks
* clk starts high, so that the operating point is found in p1 with the
* comparator in reset. It falls at 0.1 us and 1.1 us.
vclock   clock_source     0  pulse({vdd} 0 100n 2n 2n {0.5/fclock-2n} {1/fclock})
rclock   clock_source     clk               1k
xclock   vdd 0 clk p1 p1b p1d p1db p2 p2b p2d p2db strobe  gt_clkgen

* ---------------------------------------------------------------- inputs
venable  enable_source    0                 {vdd}
renable  enable_source    en                1k
vth      threshold_source vref_out          dc 15m
rth      threshold_source inn               1k
vdiff    input_source     threshold_source  dc 0
rinp     input_source     inp               1k

* ---------------------------------------------------------------- comparator
xdut     vdd 0 inp inn strobe p1 p1b en cmp  gt_comp
* The output latch holds while the comparator resets, so it is given a state.
.ic v(cmp)=0 v(xdut.cmpb)={vdd}

.control
set num_threads=1
save cmp vdd
* A first decision near the balance point of one mismatch sample stopped with
* a timestep too small at xbias.ga, so abstol is raised from 1 pA to 10 pA.
* With it that sample runs, and two others gave the same figure as before.
option abstol=1e-11

* ---------------------------------------------------------------- search
* The bracket is kept in strings, because each transient opens a new plot
* and a vector set in an earlier plot would shadow the new value.
set edge      = 4.096e-3
set below     = -$edge
set above     = $edge
set bracketed = 1
set finished  = 1
set trial     = 0
while $trial lt 9
  set needed = 1
  if $trial lt 7
    let difference = ($below + $above)/2
  else
    if $trial eq 7
      let difference = -$edge
      if $below gt -$edge
        set needed = 0
      end
    else
      let difference = $edge
      if $above lt $edge
        set needed = 0
      end
    end
  end
  if $needed eq 1
    set difference = "$&difference"
    alter vdiff dc = $difference
    tran 1n 1.25u 0 5n
    let last     = length(time) - 1
    let decision = v(cmp)[last] gt v(vdd)[last]/2
    if time[last] lt 1.249e-6
      set finished = 0
    end
    if $trial lt 7
      if decision
        set above = "$difference"
      else
        set below = "$difference"
      end
    else
      if $trial eq 7
        if decision
          set bracketed = 0
        end
      else
        if not decision
          set bracketed = 0
        end
      end
    end
    destroy $curplot
  end
  let trial = $trial + 1
  set trial = "$&trial"
end

* ---------------------------------------------------------------- result
* A bracket that reached an end of the range is checked there, and -4.1 mV
* deciding high or +4.1 mV deciding low leaves no switching point inside
* it. A trial that stopped early leaves no decision. Either prints no figure.
if $finished eq 0
  echo "comp_offset: a trial stopped before 1.25 us, no figure"
else
  if $bracketed eq 0
    echo "comp_offset: no switching point within 4.1 mV, no figure"
  else
    let offset_mv = 1000*($below + $above)/2
    echo "offset_mv = $&offset_mv"
  end
end
rusage all
.endc
.end
