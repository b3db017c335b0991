# guelder-tone

guelder-tone is the wake-up receiver channel of an IHP SG13G2 sensor chip. A
10 MHz carrier, keyed on and off by a tone, becomes a `wake` flag only when
the keying sits at the pole of a Q-16 gain-and-offset-compensated (GOC)
switched-capacitor bandpass at fp = 0.20431 fs (204.31 kHz at the 1 MHz
clock). The bandpass is the Sanchez-Sinencio, Silva-Martinez and Geiger type-I
(SSGI) biquad with a Ki-89 first integrator and a Nagaraj-86 second
integrator, built on two-stage Miller amplifiers of 40 dB with a linear
load. This is the second transistor cut of the whole channel, closed at the
three corners. The biquad core is drawn in Magic, and every bench that holds
it in the channel and biquad configurations simulates its extraction, while
the other blocks are simulated as schematics. The output offset is judged
on the schematic core as well, in its own configuration.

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
| gt_biquad | spice/gt_biquad.spice, layout/gt_biquad.tcl | GOC SSGI bandpass, 5-bit trim on C2, C3 and C4, damping reset, drawn with both amplifiers |
| gt_channel | spice/gt_channel.spice | the whole channel, counter through d_cosim |
| gt_wake_counter | rtl/gt_wake_counter.sv | wake after eight comparator periods of 4 or 5 cycles |

All leaf schematics are drawn in xschem, and `gt_biquad` and `gt_channel`
are hand-written SPICE. The page "Layout of the biquad core" in doc/
describes the drawn core and its checks.

## 2. Results

All figures below come from one run, the CI run (`bash .ci/run`, which
calls `signoff run` on `signoff/biquad.toml`, `signoff/channel.toml` and
`signoff/schematic.toml`) on a clean clone of commit 8f9dad2. The biquad
core is simulated as its extraction, with the fingers of each device merged
(`make extraction`), and the other blocks as schematics. The offset row
also gives the figure of the schematic core with its estimated wire loads,
from `signoff/schematic.toml`. Nothing is modelled yet. The trim codes in
force are C2 15, C3 9 and C4 16, chosen from the typical extraction as the
page "Trim codes of the biquad" in doc/ records. The table gives each row
of the limits and of the project's own with its figure at each corner that
the run gives it.

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| fp error after trim | within 1.0 % | -0.098 % | -0.006 % | -0.329 % |
| fp error after trim, biquad configuration | within 1.0 % | -0.104 % | -0.004 % | -0.192 % |
| Q error after trim | within 5 % | +0.16 % | +2.17 % | -3.58 % |
| Hp error after trim | within 6 % | -0.68 % | +1.07 % | -4.14 % |
| Q error at mid code (stretch) | within 3 % | -0.05 % | | |
| amplifier A0, both amplifiers | 38.5 to 41.5 dB | 40.68 dB | 40.30 dB | 40.96 dB |
| phase margin, first and second | at least 60 deg | 82.9 and 69.0 deg | 82.5 and 69.1 deg | 83.6 and 68.8 deg |
| A0 over the output range (own) | within 4 % | 1.13 % | 2.79 % | 1.57 % |
| fp of the two step polarities (own) | within 0.2 % | +0.001 % | -0.007 % | +0.000 % |
| charge left on the references (own) | within 0.1 % | -0.014 % | +0.014 % | -0.014 % |
| output offset, 30 samples, mean and 3 sigma | within 5 mV | -1.08 to +1.10 mV extracted; on the schematic -0.13 to +1.47 mV | | |
| comparator offset, 30 samples (own) | within 2 mV | -1.78 to +1.59 mV | | |
| noise margin, 6 sigma plus 5 mV (own) | at most 15 mV | 19.0 mV, missed | 16.7 mV, missed | 21.7 mV, missed |
| envelope step (own) | at least 15 mV | 22.2 mV | 23.3 mV | 20.9 mV |
| envelope ripple (own) | at most 3 % | 0.53 % | 0.31 % | 1.12 % |
| clock non-overlap (own) | at least 5 ns | 9.99 ns | 13.97 ns | 7.88 ns |
| delayed-phase lead (own) | at least 3 ns | 9.14 ns | 12.78 ns | 7.19 ns |
| bias settling | at most 20 us | 1.61 us | 1.88 us | 1.10 us |
| supply current | at most 250 uA | 79.2 uA | | |
| wake at fp | within 150 cycles | 53 cycles | 58 cycles | 58 cycles |
| wake at 0.7 fp | never | 0 wakes | 0 wakes | 0 wakes |
| wake at 1.4 fp | never | 0 wakes | 0 wakes | 0 wakes |
| re-arm run, first wake at fp | within 150 cycles | 53 cycles | | |
| re-arm run, wake at the end of the pulse | low | 0 V | | |
| re-arm run, 0.7 fp after the pulse | never | 0 wakes | | |
| re-arm run, fp again | within 150 cycles | 63 cycles | | |

The missed rows are open in signoff/pending with their cause, and so are
the rows of the model, the counter's bench and the flow, which are not
built yet. The noise is an estimate from .noise with the clocks held in one
phase at a time. The ring-down fits leave an rms residual of 0.029 %,
0.005 % and 0.051 % of the first peak at tt, slow_cold and fast_hot. The
drawn core's own figures, its area of 40,106 um2 and its 1275 fF of
wiring, come from the same run of `signoff/biquad.toml`. The offset at
slow_cold and fast_hot is recorded on the page "Crossed corners, mismatch
and speed" in doc/.

At tt the channel woke after 58 cycles at each of four carrier phases in
`make carrier-phase`, run on the first cut and recorded in
doc/carrier_phase.txt, so the benches keep the phase of 0 deg.
doc/channel_tt.png shows `bp`, `vref_out` and `cmp` of the tt run of
`wake_fp` in the same CI run, which ends as `wake` rises.

The time of each bench in the same CI run, from ngspice's `rusage`, is
given below, one ngspice thread a run. The runs are bound by the CPU, so
the elapsed time that `rusage` prints is their CPU time. CI runs the
benches side by side on the machine's 8 cores. The whole CI run took
58 minutes, and the three configurations took 307 CPU minutes against the
budget of 200. The re-arm run took 22.4, over the 15 allowed for one run.
Both are open in signoff/pending.

| bench | runs | CPU minutes a run | accepted and rejected points a run |
|---|---|---|---|
| ringdown, biquad configuration | 3 | 8.0 to 8.6 | 82,000 to 84,000 and 17,000 to 18,000 |
| amp_loop | 3 | under 0.1 | |
| bias_start | 3 | under 0.1 | 600 to 800 and 30 to 110 |
| clkgen | 3 | 1.0 to 1.2 | 11,000 and 1,400 to 1,500 |
| envdet | 3 | 0.3 to 0.5 | 33,000 and 500 to 800 |
| noise | 3 | 1.9 to 2.2 | |
| offset | 30 | 1.2 on average | 5,100 and 1,900 to 2,100 |
| offset, schematic configuration | 30 | 0.7 on average | 5,100 to 5,200 and 2,000 to 2,100 |
| comp_offset | 30 | 0.3 on average | 6,000 to 6,100 and 2,000 to 2,100 |
| ringdown | 3 | 12.3 to 13.0 | 68,000 and 27,000 |
| ringdown_mid | 1 | 12.7 | 68,000 and 27,000 |
| tone | 3 | 10.9 to 12.1 | 62,000 to 63,000 and 20,000 |
| wake_fp | 3 | 7.5 to 8.0 | 40,000 to 42,000 and 16,000 to 17,000 |
| wake_low, wake_high | 3 each | 11.4 to 12.9 | 68,000 to 71,000 and 26,000 to 29,000 |
| rearm | 1 | 22.4 | 129,000 and 48,000 |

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
`signoff run signoff/biquad.toml` (the biquad core alone),
`signoff run signoff/channel.toml` and `signoff run signoff/schematic.toml`
(the output offset on the schematic core), and print the open items:

    bash .ci/run

`.ci/run` installs what it uses (Debian's make, and NumPy, pytest and the
KLayout module from PyPI) and calls `make test`, which also draws the core
with `make layout` and runs the project's rule script `layout/rules.py` on
it, and writes the extracted netlist that both configurations simulate
with `make extraction`. Other targets are `make carrier-phase` (the wake
bench at four carrier phases), `make netlists`, `make layout-picture`, and
the runs outside CI
that doc/corners.rst records: `make offset-corners`, `make fp-mismatch`,
`make speed-check` and `make crossings`. One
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
| layout/ | the Magic script of the core, the rule script and the picture script |
| tests/ | Python tests; tests/cases/ holds the synthetic records that tests/cases/make_post_cases.py writes and the rule script's layouts that tests/cases/rules/make_cases.py writes; tests/faults/ holds the planted faults |
| signoff/ | channel.toml, biquad.toml, schematic.toml, crossings.toml, simulator.toml (the solver options of the channel and the schematic core), the locked limits, and pending |
| doc/ | design review, failures, trim codes, the carrier-phase record, plots |
