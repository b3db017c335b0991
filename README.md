# guelder-tone

guelder-tone is the wake-up receiver channel of an IHP SG13G2 sensor chip. A
10 MHz carrier, keyed on and off by a tone, becomes a `wake` flag only when
the keying sits at the pole of a Q-16 gain-and-offset-compensated (GOC)
switched-capacitor bandpass at fp = 0.20431 fs (204.31 kHz at the 1 MHz
clock). The bandpass is the Sanchez-Sinencio, Silva-Martinez and Geiger type-I
(SSGI) biquad with a Ki-89 first integrator and a Nagaraj-86 second
integrator, built on two-stage Miller amplifiers of 40 dB with a linear
load. This is the second transistor cut of the whole channel, closed on
schematics at the three corners. The biquad core is not drawn yet.

## 1. Block diagram

```
 rf_in (50 ohm) -> gt_envdet -env, env_ref-> gt_biquad -bp-> gt_comp -cmp-> gt_wake_counter -> wake
                      ^                      ^  ^ trim      ^ vth            ^ rst_n
                   gt_bias (PTAT, start-up, vref_in, vref_out)
 clk (1 MHz) -> gt_clkgen (p1, p2, delayed phases, strobe) -> biquad, comparator, counter
```

The blocks are listed below with their source.

| block | source | function |
|---|---|---|
| gt_bias | xschem/gt_bias.sch | PTAT beta multiplier on rppd with start-up, bias currents, replica references `vref_in` and `vref_out` |
| gt_envdet | xschem/gt_envdet.sch | subthreshold self-mixing NMOS detector, three RC poles near 0.8 MHz, carrier-free replica `env_ref` |
| gt_amp | xschem/gt_amp.sch | two-stage Miller amplifier, 40 dB set by current ratios and a linear rppd load |
| gt_tgate | xschem/gt_tgate.sch | transmission gate, 15 kohm at most at slow_cold |
| gt_comp | xschem/gt_comp.sch | StrongARM comparator on held inputs, with set-reset latch and enable |
| gt_clkgen | xschem/gt_clkgen.sch | non-overlapping and delayed phases with RC delays |
| gt_biquad | spice/gt_biquad.spice | GOC SSGI bandpass, 5-bit trim on C2, C3 and C4, damping reset |
| gt_channel | spice/gt_channel.spice | the whole channel, counter through d_cosim |
| gt_wake_counter | rtl/gt_wake_counter.sv | wake after eight comparator periods of 4 or 5 cycles |

All leaf schematics are drawn in xschem, and `gt_biquad` and `gt_channel`
are hand-written SPICE.

## 2. Results

All figures below are schematic figures from one run, the CI run
(`bash .ci/run`, which calls `signoff run signoff/channel.toml`) on a clean
clone of commit 592e51b. Nothing is extracted or modelled yet. The trim
codes in force are C2 11, C3 16 and C4 16, chosen at tt as the page "Trim
codes of the biquad" in doc/ records. The table gives each row of the
limits and of the project's re-arm run with its figure at each corner that
the run gives it.

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| fp error after trim | within 1.0 % | -0.48 % | +0.67 % | -1.80 %, missed |
| Q error after trim | within 5 % | -1.78 % | -1.20 % | -4.98 % |
| Hp error after trim | within 6 % | +0.66 % | +3.00 % | -12.55 %, missed |
| Q error at mid code (stretch) | within 3 % | -1.83 % | | |
| amplifier A0, first and second | 38.5 to 41.5 dB | 39.95 dB | 40.42 dB | 38.72 dB |
| phase margin, first and second | at least 60 deg | 89.0 and 66.2 deg | 89.5 and 68.3 deg | 90.0 and 64.3 deg |
| output offset, 30 samples, mean and 3 sigma | within 5 mV | -1.31 to +0.98 mV | | |
| bias settling | at most 20 us | 0.52 us | 0.74 us | 0.92 us |
| supply current | at most 250 uA | 50.5 uA | | |
| wake at fp | within 150 cycles | 58 cycles | 58 cycles | 63 cycles |
| wake at 0.7 fp | never | 0 wakes | 0 wakes | 0 wakes |
| wake at 1.4 fp | never | 0 wakes | 0 wakes | 0 wakes |
| re-arm run, first wake at fp | within 150 cycles | 58 cycles | | |
| re-arm run, wake at the end of the pulse | low | 0 V | | |
| re-arm run, 0.7 fp after the pulse | never | 0 wakes | | |
| re-arm run, fp again | within 150 cycles | 63 cycles | | |

The two missed rows are open in signoff/pending with their cause, and so
are the rows of the model, the counter's bench and the flow, which are not
built yet. The run notes that the operating point of the offset deck
converged only through ngspice's transient fallback; its 30 samples lie
within 1.9 mV of one another.

At tt the channel woke after 58 cycles at each of four carrier phases in
`make carrier-phase`, run before the latch nets of the comparator had wire
loads and recorded in doc/carrier_phase.txt, so the benches keep the phase
of 0 deg. The noise at `bp` is an estimate from .noise of 4.4 mV rms at tt
(`signoff sim signoff/channel.toml noise --corner tt`, run outside CI on the
same circuit before those wire loads). doc/channel_tt.png shows `bp`, `cmp`
and `wake` of the tt run of `wake_fp` in the CI run.

The CPU time of each bench in the same CI run is given below, one ngspice
thread a run. CI runs the benches side by side on the machine's 8 cores,
and the whole CI run took 64 minutes.

| bench | runs | CPU minutes a run |
|---|---|---|
| amp_loop | 3 | under 0.1 |
| bias_start | 3 | 0.1 |
| offset | 30 | 0.7 to 1.1 |
| ringdown | 3 | 12 |
| ringdown_mid | 1 | 12 |
| tone | 3 | 17 |
| wake_fp, wake_low, wake_high | 3 each | 12 |
| rearm | 1 | 36 |

## 3. Use

The sign-off command `signoff` is a tool that the project needs; it is
installed on the machine and is not part of the project. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. A last line of
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which the tests print.

Two commands do all the set-up on a fresh machine. The main job runs the whole
channel at tt, prints the wake time and the supply current, and writes
doc/channel_tt.png:

    make channel

The tests build the netlists and the counter, run the Python tests, then
`signoff run signoff/biquad.toml` (the biquad core alone) and
`signoff run signoff/channel.toml`, and print the open items:

    bash .ci/run

`.ci/run` installs what it uses (Debian's make, and NumPy and pytest from
PyPI) and calls `make test`. Other targets are `make carrier-phase` (the wake
bench at four carrier phases) and `make netlists`. One
bench runs alone at one corner with, for example, `signoff sim
signoff/channel.toml rearm --corner tt`.

## 4. Files

| folder | holds |
|---|---|
| xschem/ | leaf schematics |
| spice/ | the hand-written biquad and channel |
| rtl/ | the wake counter |
| benches/ | ngspice decks, their fit scripts, the trim search and the committed trim codes |
| python/ | fits, error budget, solver and charge model |
| tests/ | Python tests; tests/cases/ holds the synthetic records that tests/cases/make_post_cases.py writes |
| signoff/ | channel.toml, the locked limits, and pending |
| doc/ | design review, failures, trim codes, the carrier-phase record, plots |
