rearm  wake, re-arm through rst_n, rejection at 0.7 fp, wake again
* ---------------------------------------------------------------------------
* rearm.sp  whole channel woken, re-armed and woken again
* ---------------------------------------------------------------------------
* The chip re-arms the channel with a pulse on rst_n of at least 30 us, with
* the supply up. This run keys the channel at fp until it wakes, re-arms it
* for 30 us, keys it at 0.7 fp for 150 cycles, which must not wake it, and
* after 10 cycles without carrier keys it at fp again until it wakes. Every
* release falls on a falling clk edge and every keyed stretch starts on a
* rising one.
*
* The sources hold the schedule of a first stretch that never wakes, 150
* cycles long. Once wake rises, the analysis moves the re-arm and every
* later edge to the rising clk edge after the wake, because the cycles keyed
* after a wake are judged by no row and cost a third of the run.

.include $ROOT/benches/channel_fixture.spice

* ---------------------------------------------------------------- timing
.param fpole       = 0.20431e6
.param key_cycles  = 150
.param release     = 31.5u
.param first       = 32u
.param rearm       = {first + key_cycles/fclock + 0.5u}
.param release_two = {rearm + 30u}
.param second      = {release_two + 0.5u}
.param third       = {second + key_cycles/fclock + 10/fclock}
.param stop        = {third + key_cycles/fclock + 50n}
.csparam first       = {first}
.csparam rearm       = {rearm}
.csparam release_two = {release_two}
.csparam second      = {second}
.csparam third       = {third}
.csparam release     = {release}
.csparam fpole       = {fpole}
.csparam key_cycles  = {key_cycles}
.csparam fclock      = {fclock}
.csparam supply_v    = {vdd}

* ---------------------------------------------------------------- reset
vreset   reset_source  0  pwl(0 0 {release} 0 {release+2n} {vdd}
+                             {rearm} {vdd} {rearm+2n} 0 {release_two} 0 {release_two+2n} {vdd})
rreset   reset_source  rst_n  1k

* ---------------------------------------------------------------- keying
* Each stretch is a keying square wave gated by its own window.
vkey_one    key_one    0  pulse(0 1 {first}  20n 20n {0.5/fpole-20n}       {1/fpole})
vkey_two    key_two    0  pulse(0 1 {second} 20n 20n {0.5/(0.7*fpole)-20n} {1/(0.7*fpole)})
vkey_three  key_three  0  pulse(0 1 {third}  20n 20n {0.5/fpole-20n}       {1/fpole})
vgate_one   gate_one   0  pwl(0 0 {first} 0 {first+1n} 1 {first+key_cycles/fclock} 1
+                             {first+key_cycles/fclock+1n} 0)
vgate_two   gate_two   0  pwl(0 0 {second} 0 {second+1n} 1 {second+key_cycles/fclock} 1
+                             {second+key_cycles/fclock+1n} 0)
vgate_three gate_three 0  pwl(0 0 {third} 0 {third+1n} 1)
bkey        key        0  v = v(gate_one)*v(key_one) + v(gate_two)*v(key_two)
+                           + v(gate_three)*v(key_three)

.tran 50n {stop} 0 {step_limit}

.control
set num_threads=1
* the fixture's speed setting, as in the wake decks
set xtrtol = $&xspice_trtol
* The schedule is written into the sources as text, so times keep 12 digits.
set numdgt=12
save bp vref_out xchannel.cmp wake_level

* ---------------------------------------------------------------- first stretch
let rearm_at       = rearm
let release_two_at = release_two
let third_at       = third
stop when v(wake_level) > 0.5
run

* ---------------------------------------------------------------- later stretches
* The re-arm starts half a cycle after the rising edge that follows the wake,
* and every later edge keeps its distance from it.
let now = time[length(time)-1]
if v(wake_level)[length(time)-1] gt 0.5
  let first_end      = first + (floor((now - first)*fclock) + 1)/fclock
  let rearm_at       = first_end + 0.5/fclock
  let release_two_at = rearm_at + 30e-6
  let second_at      = release_two_at + 0.5/fclock
  let second_end     = second_at + key_cycles/fclock
  let third_at       = second_end + 10/fclock
  let end_at         = third_at + key_cycles/fclock + 50e-9
  let release_edge   = release + 2e-9
  let rearm_edge     = rearm_at + 2e-9
  let release_two_edge = release_two_at + 2e-9
  let first_close    = first_end + 1e-9
  let second_open    = second_at + 1e-9
  let second_close   = second_end + 1e-9
  let third_open     = third_at + 1e-9
  let first_open     = first + 1e-9
  let width_fp       = 0.5/fpole - 20e-9
  let width_low      = 0.5/(0.7*fpole) - 20e-9
  let period_fp      = 1/fpole
  let period_low     = 1/(0.7*fpole)
  alter @vreset[pwl] = [ 0 0 $&release 0 $&release_edge $&supply_v $&rearm_at $&supply_v $&rearm_edge 0 $&release_two_at 0 $&release_two_edge $&supply_v ]
  alter @vgate_one[pwl] = [ 0 0 $&first 0 $&first_open 1 $&first_end 1 $&first_close 0 ]
  alter @vgate_two[pwl] = [ 0 0 $&second_at 0 $&second_open 1 $&second_end 1 $&second_close 0 ]
  alter @vgate_three[pwl] = [ 0 0 $&third_at 0 $&third_open 1 ]
  alter @vkey_two[pulse] = [ 0 1 $&second_at 20e-9 20e-9 $&width_low $&period_low ]
  alter @vkey_three[pulse] = [ 0 1 $&third_at 20e-9 20e-9 $&width_fp $&period_fp ]
  delete all
  stop when time > $&release_two_at
  resume
  delete all
  stop when time > $&end_at
  if v(wake_level)[length(time)-1] lt 0.5
    stop when v(wake_level) > 0.5
  end
  resume
  let now = time[length(time)-1]
  if now lt third_at
    delete all
    stop when time > $&end_at
    resume
  end
end
rusage all

* ---------------------------------------------------------------- measures
* Rises of wake are counted in each stretch, and a stretch that wakes gives
* the clock cycles from its first keyed cycle to the first rise.
let high    = v(wake_level) gt 0.5
let samples = length(high)
let later   = high[1,samples-1]
let earlier = high[0,samples-2]
let at      = time[1,samples-1]
let rises   = later gt earlier
let count   = length(rises)
let wakes_first  = floor(mean(rises*(at lt rearm_at))*count + 0.5)
let wakes_second = floor(mean(rises*(at ge rearm_at)*(at lt third_at))*count + 0.5)
let wakes_third  = floor(mean(rises*(at ge third_at))*count + 0.5)
echo "wakes_first = $&wakes_first"
echo "wakes_second = $&wakes_second"
echo "wakes_third = $&wakes_third"
meas tran wake_at_release_two find v(wake_level) at=$&release_two_at
if wakes_first gt 0
  let rise_first = vecmin(at + 1 - rises*(at lt rearm_at))
  let wake_cycles_first = floor((rise_first - first)*1e6 + 0.5)
  echo "wake_cycles_first = $&wake_cycles_first"
end
if wakes_third gt 0
  let rise_third = vecmin(at + 1 - rises*(at ge third_at))
  let wake_cycles_third = floor((rise_third - third_at)*1e6 + 0.5)
  echo "wake_cycles_third = $&wake_cycles_third"
end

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
wrdata rearm.txt bp vref_out cmp wake_level
.endc
.end
