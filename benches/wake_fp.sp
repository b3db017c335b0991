wake_fp  wake time and supply current, keying at fp
* ---------------------------------------------------------------------------
* wake_fp.sp  whole channel keyed at fp, wake time and current
* ---------------------------------------------------------------------------
* The run ends once wake rises, since no row judges what follows, and a run
* that never wakes goes on to the end of its 150 keyed cycles.

.param fkey = 0.20431e6
.include $ROOT/benches/channel_stimulus.spice

.control
set num_threads=1
* Any XSPICE device makes ngspice cut trtol from 7 to 1, which costs a third
* of the run, so it is set back to 7. The fixture's speed setting of 14
* stopped this run at fast_hot with a timestep too small at 83.5 us.
set xtrtol = 7
save bp vref_out xchannel.xfilter.v1 xchannel.cmp wake_level vsupply#branch
stop when v(wake_level) > 0.5
run
rusage all

* ---------------------------------------------------------------- measures
* The supply current is the mean over the keyed cycles before the wake,
* printed by the measure.
let high = v(wake_level) gt 0.5
if vecmax(high) gt 0
  let first       = vecmin(time + 1 - high)
  let wake_cycles = floor((first - key_start)*1e6 + 0.5)
  let keyed_end   = key_start + wake_cycles*1e-6
  echo "wake_cycles = $&wake_cycles"
else
  let keyed_end   = key_stop
  echo "wake never rose"
end
let idd  = -i(vsupply)*1e6
meas tran idd_ua avg idd from=$&key_start to=$&keyed_end

* excursions against vref_out
let v1_rel = 1000*(v(xchannel.xfilter.v1) - v(vref_out))
let bp_rel = 1000*(v(bp) - v(vref_out))
meas tran v1_low_mv  min v1_rel from=$&key_start
meas tran v1_high_mv max v1_rel from=$&key_start
meas tran bp_low_mv  min bp_rel from=$&key_start
meas tran bp_high_mv max bp_rel from=$&key_start

* ---------------------------------------------------------------- plot data
* linearize would fill the grid to the stop time of .tran, so the records
* are interpolated onto a 50 ns grid that ends with the run.
let cmp       = v(xchannel.cmp)
let last      = time[length(time)-1]
let points    = floor(last/50e-9) + 1
set grid_size = "$&points"
set run_plot  = $curplot
setplot new
let time = vector($grid_size)*50e-9
setscale time
let bp         = interpolate({$run_plot}.bp)
let vref_out   = interpolate({$run_plot}.vref_out)
let cmp        = interpolate({$run_plot}.cmp)
let wake_level = interpolate({$run_plot}.wake_level)
set wr_singlescale
set wr_vecnames
wrdata channel.txt bp vref_out cmp wake_level
.endc
.end
