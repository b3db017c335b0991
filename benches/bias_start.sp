bias_start  start-up of the PTAT bias after fast and slow supply ramps
* ---------------------------------------------------------------------------
* bias_start.sp  bias start-up after fast and slow supply ramps
* ---------------------------------------------------------------------------
* Three copies of gt_bias with its real loads, two gt_amp and the envelope
* detector's diode: one on a 1 us ramp, one on a 1 ms ramp, and one on a
* steady supply, which gives the target. Its current is checked against the
* PTAT design value before either ramp is judged, so that a bias that never
* starts cannot pass by matching itself.

.param ramp_fast = 1u
.param ramp_slow = 1m
.param start     = 1u

* ---------------------------------------------------------------------------
* supplies
* ---------------------------------------------------------------------------

vfast  supply_fast 0 pwl(0 0 {start} 0 {start + ramp_fast} {vdd})
vslow  supply_slow 0 pwl(0 0 {start} 0 {start + ramp_slow} {vdd})
vlive  supply_live 0 {vdd}
rfast  supply_fast vdd_fast 10
rslow  supply_slow vdd_slow 10
rlive  supply_live vdd_live 10

* ---------------------------------------------------------------------------
* fast ramp
* ---------------------------------------------------------------------------

xbias_fast vdd_fast 0 ib1_fast ib2_fast ibe_fast vref_in_fast vref_out_fast gt_bias
vprobe_fast ib1_fast ib1_fast_amp 0
xamp1_fast vdd_fast 0 vref_in_fast vref_in_fast out1_fast ib1_fast_amp gt_amp
xamp2_fast vdd_fast 0 vref_in_fast vref_in_fast out2_fast ib2_fast gt_amp
xenv_fast  ibe_fast ibe_fast 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* ---------------------------------------------------------------------------
* slow ramp
* ---------------------------------------------------------------------------

xbias_slow vdd_slow 0 ib1_slow ib2_slow ibe_slow vref_in_slow vref_out_slow gt_bias
vprobe_slow ib1_slow ib1_slow_amp 0
xamp1_slow vdd_slow 0 vref_in_slow vref_in_slow out1_slow ib1_slow_amp gt_amp
xamp2_slow vdd_slow 0 vref_in_slow vref_in_slow out2_slow ib2_slow gt_amp
xenv_slow  ibe_slow ibe_slow 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* ---------------------------------------------------------------------------
* steady supply, the target
* ---------------------------------------------------------------------------

vbias_live vdd_live vdd_bias_live 0
xbias_live vdd_bias_live 0 ib1_live ib2_live ibe_live vref_in_live vref_out_live gt_bias
vprobe_live ib1_live ib1_live_amp 0
xamp1_live vdd_live 0 vref_in_live vref_in_live out1_live ib1_live_amp gt_amp
xamp2_live vdd_live 0 vref_in_live vref_in_live out2_live ib2_live gt_amp
xenv_live  ibe_live ibe_live 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* ---------------------------------------------------------------------------
* design value
* ---------------------------------------------------------------------------
* The core puts 62.9 mV across R1 at 27 C, and that voltage scales with
* absolute temperature. A copy of R1 measures the corner's resistance, and
* the design current is 62.9 mV (T / 300.15 K) over it.

vresistor resistor 0 0.0629
xresistor resistor 0 0 rppd w=0.5u l=122u m=1 b=0
bkelvin   kelvin 0 v=temper + 273.15

* ---------------------------------------------------------------------------
* analysis
* ---------------------------------------------------------------------------

.control
set num_threads=1
save vdd_fast vdd_slow vprobe_fast#branch vprobe_slow#branch vprobe_live#branch
save vbias_live#branch vresistor#branch vref_in_live vref_out_live kelvin

tran 20n 1.06m 0 2u
rusage all

let last = length(time) - 1
let resistor = abs(0.0629 / vresistor#branch[last])
let design = 0.0629 * (v(kelvin)[last] / 300.15) / resistor
let target = vprobe_live#branch[last]
let ibias_ua = 1e6 * design
let target_ua = 1e6 * target
echo "ibias_ua = $&ibias_ua"
echo "target_ua = $&target_ua"
let vref_in = v(vref_in_live)[last]
let vref_out = v(vref_out_live)[last]
let ibias_total = 1e6 * vbias_live#branch[last]
echo "vref_in = $&vref_in"
echo "vref_out = $&vref_out"
echo "ibias_total_ua = $&ibias_total"
let resistor_kohm = resistor / 1e3
echo "resistor_kohm = $&resistor_kohm"

* supply at 90 %, then the last time the current leaves the 5 % band
let vdd_final = v(vdd_slow)[last]
meas tran t90_fast when v(vdd_fast)=0.9*vdd_final rise=1
meas tran t90_slow when v(vdd_slow)=0.9*vdd_final rise=1
let band_fast = abs(vprobe_fast#branch / target - 1) - 0.05
let band_slow = abs(vprobe_slow#branch / target - 1) - 0.05
meas tran tin_fast when band_fast=0 cross=last
meas tran tin_slow when band_slow=0 cross=last
let settle_fast = 1e6 * (tin_fast - t90_fast)
let settle_slow = 1e6 * (tin_slow - t90_slow)
if settle_fast < 0
  let settle_fast = 0
end
if settle_slow < 0
  let settle_slow = 0
end
echo "settle_fast_us = $&settle_fast"
echo "settle_slow_us = $&settle_slow"

let check = abs(target / design - 1)
let end_fast = band_fast[last]
let end_slow = band_slow[last]
if check > 0.15
  echo "target current is more than 15 % from the design value, settle_us withheld"
else
  if end_fast > 0 or end_slow > 0
    echo "a ramp ended outside 5 % of the target, settle_us withheld"
  else
    let settle = settle_fast
    if settle_slow > settle_fast
      let settle = settle_slow
    end
    echo "settle_us = $&settle"
  end
end
.endc

.end
