wake_low  wake count, keying at 0.7 fp
* ---------------------------------------------------------------------------
* wake_low.sp  whole channel keyed below fp, count of wakes
* ---------------------------------------------------------------------------
* Wakes are counted from the start of the run, so a wake left by the reset
* release counts as well.

.param fkey = {0.7*0.20431e6}
.include $ROOT/benches/channel_stimulus.spice

.control
set num_threads=1
* Any XSPICE device makes ngspice cut trtol from 7 to 1, which costs a third
* of the run, so it is set to the fixture's speed setting.
set xtrtol = $&xspice_trtol
save bp vref_out xchannel.cmp wake_level
run
rusage all

* ---------------------------------------------------------------- measures
let high       = v(wake_level) gt 0.5
let samples    = length(high)
let later      = high[1,samples-1]
let earlier    = high[0,samples-2]
let wake_count = floor(mean(later gt earlier)*(samples-1) + 0.5)
echo "wake_count = $&wake_count"

* ---------------------------------------------------------------- plot data
linearize v(bp) v(vref_out) v(xchannel.cmp) v(wake_level)
set wr_singlescale
set wr_vecnames
wrdata channel.txt v(bp) v(vref_out) v(xchannel.cmp) v(wake_level)
.endc
.end
