* ---------------------------------------------------------------------------
* channel_stimulus.spice  reset and keying of the wake decks
* ---------------------------------------------------------------------------
* Shared by the wake decks, which set fkey first. rst_n holds the channel in
* reset without carrier for 30 us after vdd reaches 90 %, and then the
* carrier is keyed for 150 clock cycles, starting on.

.include $ROOT/benches/channel_fixture.spice

* ---------------------------------------------------------------- timing
* vdd reaches 90 % at 0.9 us. The chip's reset synchroniser releases rst_n on
* a falling clk edge, so release is the first one at least 30 us later, and
* the first keyed cycle starts on the next rising edge.
.param release           = 31.5u
.param key_start         = 32u
.param key_cycles        = 150
.param key_stop          = {key_start + key_cycles/fclock}
.param stop              = {key_stop + 50n}
.csparam key_start = {key_start}
.csparam key_stop  = {key_stop}

* ---------------------------------------------------------------- reset and keying
vreset   reset_source  0  pwl(0 0 {release} 0 {release+2n} {vdd})
rreset   reset_source  rst_n  1k
vkey     key           0  pulse(0 1 {key_start} 20n 20n {0.5/fkey-20n} {1/fkey})

* ---------------------------------------------------------------- analysis
* The step is left to the error control under the ceiling step_limit of
* channel_fixture.spice. The 50 ns output step only sets the grid that
* channel.txt is interpolated to.
.tran 50n {stop} 0 {step_limit}
