amp_loop  loop gain, DC gain and output level of both amplifiers
* ---------------------------------------------------------------------------
* amp_loop.sp  amplifier loops in both integrator phases
* ---------------------------------------------------------------------------
* Four copies of gt_amp sit in the capacitor networks of gt_biquad, one for
* each amplifier and phase, with the trim codes chosen at typical (C2 15,
* C3 9, C4 16). The networks must follow gt_biquad and trim_codes.spice by
* hand. Each loop is broken at the output for .ac, and a copy of the network
* loads the output in its place. The copy ends in 55 fF for the amplifier's
* input, as input_*_ff prints it at tt, and 5 fF more or less moves no
* margin by 0.1 degree. A 1 GH inductor closes each loop at DC only, so the
* output settles at its operating point, and a second one holds the summing
* node at out less vref_out plus vref_in, the charge that the capacitors
* carry.
* Plates that the switches join to a reference, to the envelope or to the
* other amplifier's output are AC ground and go to 0. For C4 in p1 that is
* the heaviest load that x1 can put on bp. The switches are left out with
* their on-resistance.

* The operating point starts with source stepping, which takes a third of
* the iterations of gmin stepping here.
.option gminsteps=0

* ---------------------------------------------------------------------------
* output range
* ---------------------------------------------------------------------------
* Excursions of v1 and bp against vref_out over the keyed wake_fp run at each
* corner, told apart by the supply (1.08 V slow_cold, 1.2 V tt, 1.32 V
* fast_hot). The DC gain is read with each output held at both ends.
*                            slow_cold             fast_hot     tt
.param first_low   = {vdd < 1.1 ?  -49.6m : vdd > 1.3 ?  -47.8m :  -46.8m}
.param first_high  = {vdd < 1.1 ?   79.8m : vdd > 1.3 ?  100.5m :   92.4m}
.param second_low  = {vdd < 1.1 ? -158.4m : vdd > 1.3 ? -289.8m : -243.6m}
.param second_high = {vdd < 1.1 ?   68.0m : vdd > 1.3 ?   53.9m :   52.1m}
.csparam low_first_holding   = {first_low}
.csparam high_first_holding  = {first_high}
.csparam low_second_holding  = {second_low}
.csparam high_second_holding = {second_high}

* ---------------------------------------------------------------------------
* supply and bias
* ---------------------------------------------------------------------------
vsupply    supply 0 {vdd}
rsupply    supply vdd 1

xbias_integrating vdd 0 bias_first_integrating bias_second_integrating
+                 bias_env_integrating vref_in_integrating vref_out_integrating gt_bias
xbias_holding     vdd 0 bias_first_holding bias_second_holding
+                 bias_env_holding vref_in_holding vref_out_holding gt_bias
xenv_integrating  bias_env_integrating bias_env_integrating 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xenv_holding      bias_env_holding     bias_env_holding     0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* ---------------------------------------------------------------------------
* first amplifier, integrating in p1
* ---------------------------------------------------------------------------
* C1 and Ch1 in series from v1 to n1, C4 with its set bits on x1, C5 on v1
vsupply_first_integrating  supply_first_integrating 0 {vdd}
vinp_first_integrating     inp_first_integrating vref_in_integrating 0
xamp_first_integrating     supply_first_integrating 0 inp_first_integrating
+                          gate_first_integrating out_first_integrating
+                          bias_first_integrating gt_amp
vprobe_first_integrating   n_first_integrating gate_first_integrating 0

* network, driven from the break
xc1_first_integrating      x_first_integrating break_first_integrating cap_cmim w=8.11u  l=8.11u
xch1_first_integrating     x_first_integrating n_first_integrating     cap_cmim w=8.11u  l=8.11u
xc4_first_integrating      x_first_integrating 0                       cap_cmim w=7.621u l=7.621u
xc4b4_first_integrating    x_first_integrating 0                       cap_cmim w=5.11u  l=5.11u
xwx_first_integrating      x_first_integrating 0 cparasitic c=10f
xwn_first_integrating      n_first_integrating 0 cparasitic c=10f
rx_first_integrating       x_first_integrating 0 1e12

* load, C5 and a copy of the network
xc5_first_integrating      0 out_first_integrating cap_cmim w=31.52u l=31.52u
xw5_first_integrating      out_first_integrating 0 cparasitic c=10f
xwv_first_integrating      out_first_integrating 0 cparasitic c=15f
xcc1_first_integrating     cx_first_integrating out_first_integrating  cap_cmim w=8.11u  l=8.11u
xcch1_first_integrating    cx_first_integrating cn_first_integrating   cap_cmim w=8.11u  l=8.11u
xcc4_first_integrating     cx_first_integrating 0                      cap_cmim w=7.621u l=7.621u
xcc4b4_first_integrating   cx_first_integrating 0                      cap_cmim w=5.11u  l=5.11u
xcwx_first_integrating     cx_first_integrating 0 cparasitic c=10f
xcwn_first_integrating     cn_first_integrating 0 cparasitic c=10f
cgate_first_integrating    cn_first_integrating 0 55f
rcx_first_integrating      cx_first_integrating 0 1e12
rcn_first_integrating      cn_first_integrating 0 1e12

* loop break and DC paths
lbreak_first_integrating   out_first_integrating break_first_integrating 1e9
cinject_first_integrating  break_first_integrating inject_first_integrating 1
vinject_first_integrating  inject_first_integrating 0 dc 0 ac 0
ldc_first_integrating      out_first_integrating dc_first_integrating 1e9
vshift_first_integrating   dc_first_integrating level_first_integrating 0
edc_first_integrating      level_first_integrating n_first_integrating
+                          vref_out_integrating vref_in_integrating 1

* ---------------------------------------------------------------------------
* first amplifier, holding in p2
* ---------------------------------------------------------------------------
* C1 from v1 to n1, Ch1 from n1 to x1 on vref_in, v1 otherwise bare
vsupply_first_holding      supply_first_holding 0 {vdd}
vinp_first_holding         inp_first_holding vref_in_holding 0
xamp_first_holding         supply_first_holding 0 inp_first_holding
+                          gate_first_holding out_first_holding
+                          bias_first_holding gt_amp
vprobe_first_holding       n_first_holding gate_first_holding 0

* network, driven from the break
xc1_first_holding          n_first_holding break_first_holding cap_cmim w=8.11u l=8.11u
xch1_first_holding         0 n_first_holding                   cap_cmim w=8.11u l=8.11u
xwn_first_holding          n_first_holding 0 cparasitic c=10f

* load, a copy of the network
xwv_first_holding          out_first_holding 0 cparasitic c=15f
xcc1_first_holding         cn_first_holding out_first_holding  cap_cmim w=8.11u l=8.11u
xcch1_first_holding        0 cn_first_holding                  cap_cmim w=8.11u l=8.11u
xcwn_first_holding         cn_first_holding 0 cparasitic c=10f
cgate_first_holding        cn_first_holding 0 55f
rcn_first_holding          cn_first_holding 0 1e12

* loop break and DC paths
lbreak_first_holding       out_first_holding break_first_holding 1e9
cinject_first_holding      break_first_holding inject_first_holding 1
vinject_first_holding      inject_first_holding 0 dc 0 ac 0
ldc_first_holding          out_first_holding dc_first_holding 1e9
vshift_first_holding       dc_first_holding level_first_holding 0
edc_first_holding          level_first_holding n_first_holding
+                          vref_out_holding vref_in_holding 1

* ---------------------------------------------------------------------------
* second amplifier, integrating in p2
* ---------------------------------------------------------------------------
* C2 with its set bits and C6 from bp to x2, C5, C3 and its set bit on x2,
* Ch2 from x2 to n2; the reset capacitor is shorted onto x2
vsupply_second_integrating supply_second_integrating 0 {vdd}
vinp_second_integrating    inp_second_integrating vref_in_integrating 0
xamp_second_integrating    supply_second_integrating 0 inp_second_integrating
+                          gate_second_integrating out_second_integrating
+                          bias_second_integrating gt_amp
vprobe_second_integrating  n_second_integrating gate_second_integrating 0

* network, driven from the break
xc2_second_integrating     x_second_integrating break_second_integrating cap_cmim w=27.45u l=27.45u
xc2b3_second_integrating   x_second_integrating break_second_integrating cap_cmim w=3.945u l=3.945u
xc2b2_second_integrating   x_second_integrating break_second_integrating cap_cmim w=2.775u l=2.775u
xc2b1_second_integrating   x_second_integrating break_second_integrating cap_cmim w=1.945u l=1.945u
xc2b0_second_integrating   x_second_integrating break_second_integrating cap_cmim w=1.36u  l=1.36u
xc6_second_integrating     x_second_integrating break_second_integrating cap_cmim w=7.47u l=7.47u
xc5_second_integrating     x_second_integrating 0                        cap_cmim w=31.52u l=31.52u
xc3_second_integrating     x_second_integrating 0                        cap_cmim w=12.27u l=12.27u
xc3b3_second_integrating   x_second_integrating 0                        cap_cmim w=3.6u   l=3.6u
xc3b0_second_integrating   x_second_integrating 0                        cap_cmim w=1.24u  l=1.24u
xch2_second_integrating    x_second_integrating n_second_integrating     cap_cmim w=8.11u  l=8.11u
xwx_second_integrating     x_second_integrating 0 cparasitic c=15f
xwn_second_integrating     n_second_integrating 0 cparasitic c=10f
rx_second_integrating      x_second_integrating 0 1e12

* load, C2's clear bits, the idle slicer and a copy of the network
xc2b4_second_integrating   0 out_second_integrating cap_cmim w=5.605u l=5.605u
xwv_second_integrating     out_second_integrating 0 cparasitic c=15f
xw6_second_integrating     out_second_integrating 0 cparasitic c=5f
xslicer_second_integrating vdd 0 out_second_integrating vref_out_integrating 0 0 vdd vdd
+                          slicer_second_integrating gt_comp
* The slicer's held nodes float in p2 and leave no operating point at
* slow_cold, so each gets 1 Gohm to vref_out, open above a hertz.
rheld_p_second_integrating xslicer_second_integrating.hold_p vref_out_integrating 1e9
rheld_n_second_integrating xslicer_second_integrating.hold_n vref_out_integrating 1e9
xcc2_second_integrating    cx_second_integrating out_second_integrating  cap_cmim w=27.45u l=27.45u
xcc2b3_second_integrating  cx_second_integrating out_second_integrating  cap_cmim w=3.945u l=3.945u
xcc2b2_second_integrating  cx_second_integrating out_second_integrating  cap_cmim w=2.775u l=2.775u
xcc2b1_second_integrating  cx_second_integrating out_second_integrating  cap_cmim w=1.945u l=1.945u
xcc2b0_second_integrating  cx_second_integrating out_second_integrating  cap_cmim w=1.36u  l=1.36u
xcc6_second_integrating    cx_second_integrating out_second_integrating  cap_cmim w=7.47u l=7.47u
xcc5_second_integrating    cx_second_integrating 0                       cap_cmim w=31.52u l=31.52u
xcc3_second_integrating    cx_second_integrating 0                       cap_cmim w=12.27u l=12.27u
xcc3b3_second_integrating  cx_second_integrating 0                       cap_cmim w=3.6u   l=3.6u
xcc3b0_second_integrating  cx_second_integrating 0                       cap_cmim w=1.24u  l=1.24u
xcch2_second_integrating   cx_second_integrating cn_second_integrating   cap_cmim w=8.11u  l=8.11u
xcwx_second_integrating    cx_second_integrating 0 cparasitic c=15f
xcwn_second_integrating    cn_second_integrating 0 cparasitic c=10f
cgate_second_integrating   cn_second_integrating 0 55f
rcx_second_integrating     cx_second_integrating 0 1e12
rcn_second_integrating     cn_second_integrating 0 1e12

* loop break and DC paths
lbreak_second_integrating  out_second_integrating break_second_integrating 1e9
cinject_second_integrating break_second_integrating inject_second_integrating 1
vinject_second_integrating inject_second_integrating 0 dc 0 ac 0
ldc_second_integrating     out_second_integrating dc_second_integrating 1e9
vshift_second_integrating  dc_second_integrating level_second_integrating 0
edc_second_integrating     level_second_integrating n_second_integrating
+                          vref_out_integrating vref_in_integrating 1

* ---------------------------------------------------------------------------
* second amplifier, holding in p1
* ---------------------------------------------------------------------------
* C2 with its set bits from bp to n2, Ch2 from n2 to x2 on vref_in; bp
* carries C4 with its whole array and the tracking slicer
vsupply_second_holding     supply_second_holding 0 {vdd}
vinp_second_holding        inp_second_holding vref_in_holding 0
xamp_second_holding        supply_second_holding 0 inp_second_holding
+                          gate_second_holding out_second_holding
+                          bias_second_holding gt_amp
vprobe_second_holding      n_second_holding gate_second_holding 0

* network, driven from the break
xc2_second_holding         n_second_holding break_second_holding cap_cmim w=27.45u l=27.45u
xc2b3_second_holding       n_second_holding break_second_holding cap_cmim w=3.945u l=3.945u
xc2b2_second_holding       n_second_holding break_second_holding cap_cmim w=2.775u l=2.775u
xc2b1_second_holding       n_second_holding break_second_holding cap_cmim w=1.945u l=1.945u
xc2b0_second_holding       n_second_holding break_second_holding cap_cmim w=1.36u  l=1.36u
xch2_second_holding        0 n_second_holding                    cap_cmim w=8.11u  l=8.11u
xwn_second_holding         n_second_holding 0 cparasitic c=10f

* load, C2's clear bits, C4 and its array, the tracking slicer and a copy
xc2b4_second_holding       0 out_second_holding cap_cmim w=5.605u l=5.605u
xc4_second_holding         0 out_second_holding cap_cmim w=7.621u l=7.621u
xc4b4_second_holding       0 out_second_holding cap_cmim w=5.11u  l=5.11u
xc4b3_second_holding       0 out_second_holding cap_cmim w=3.6u   l=3.6u
xc4b2_second_holding       0 out_second_holding cap_cmim w=2.53u  l=2.53u
xc4b1_second_holding       0 out_second_holding cap_cmim w=1.775u l=1.775u
xc4b0_second_holding       0 out_second_holding cap_cmim w=1.24u  l=1.24u
xwv_second_holding         out_second_holding 0 cparasitic c=15f
xw4_second_holding         out_second_holding 0 cparasitic c=5f
xslicer_second_holding     vdd 0 out_second_holding vref_out_holding 0 vdd 0 vdd
+                          slicer_second_holding gt_comp
xcc2_second_holding        cn_second_holding out_second_holding  cap_cmim w=27.45u l=27.45u
xcc2b3_second_holding      cn_second_holding out_second_holding  cap_cmim w=3.945u l=3.945u
xcc2b2_second_holding      cn_second_holding out_second_holding  cap_cmim w=2.775u l=2.775u
xcc2b1_second_holding      cn_second_holding out_second_holding  cap_cmim w=1.945u l=1.945u
xcc2b0_second_holding      cn_second_holding out_second_holding  cap_cmim w=1.36u  l=1.36u
xcch2_second_holding       0 cn_second_holding                   cap_cmim w=8.11u  l=8.11u
xcwn_second_holding        cn_second_holding 0 cparasitic c=10f
cgate_second_holding       cn_second_holding 0 55f
rcn_second_holding         cn_second_holding 0 1e12

* loop break and DC paths
lbreak_second_holding      out_second_holding break_second_holding 1e9
cinject_second_holding     break_second_holding inject_second_holding 1
vinject_second_holding     inject_second_holding 0 dc 0 ac 0
ldc_second_holding         out_second_holding dc_second_holding 1e9
vshift_second_holding      dc_second_holding level_second_holding 0
edc_second_holding         level_second_holding n_second_holding
+                          vref_out_holding vref_in_holding 1

* ---------------------------------------------------------------------------
* analysis
* ---------------------------------------------------------------------------
.control
set num_threads=1
set copies = ( first_integrating first_holding second_integrating second_holding )
foreach copy $copies
  save out_$copy n_$copy inp_$copy break_$copy vprobe_{$copy}#branch
end
save vsupply_first_integrating#branch vsupply_second_integrating#branch
save vref_in_integrating vref_out_integrating vref_in_holding vref_out_holding

* ---------------------------------------------------------------- operating point
op
let idd_first    = -1e6*i(vsupply_first_integrating)
let idd_second   = -1e6*i(vsupply_second_integrating)
let level        = 1000*(v(out_first_integrating)  - v(vref_out_integrating))
let level_other  = 1000*(v(out_first_holding)      - v(vref_out_holding))
let vout_first   = level
if abs(level_other) > abs(level)
  let vout_first = level_other
end
let level        = 1000*(v(out_second_integrating) - v(vref_out_integrating))
let level_other  = 1000*(v(out_second_holding)     - v(vref_out_holding))
let vout_second  = level
if abs(level_other) > abs(level)
  let vout_second = level_other
end
echo "idd_first_ua = $&idd_first"
echo "idd_second_ua = $&idd_second"
echo "vref_in_v = $&v(vref_in_integrating)"
echo "vref_out_v = $&v(vref_out_integrating)"
echo "vout_first_mv = $&vout_first"
echo "vout_second_mv = $&vout_second"
destroy all

* ---------------------------------------------------------------- loops
* One loop at a time, since the copies share the supply and the bias. A
* measure that fails keeps its old value, so each is preset to a sentinel.
foreach copy $copies
  alter vinject_$copy acmag=1
  ac dec 20 1k 1g
  let gain      = mag(v(out_$copy)/(v(inp_$copy) - v(n_$copy)))
  let beta      = mag(v(n_$copy)/v(break_$copy))
  let input     = imag(i(vprobe_$copy)/v(n_$copy))/(2*pi*frequency)
  let loop      = -v(out_$copy)/v(break_$copy)
  let loop_db   = db(loop)
  let loop_deg  = 180/pi*cph(loop)
  let gain_1k      = -1
  let beta_100k    = -1
  let input_100k   = -1
  let unity_hz     = -1
  let crossing_deg = -1000
  meas ac gain_1k      find gain     at=1k
  meas ac beta_100k    find beta     at=100k
  meas ac input_100k   find input    at=100k
  meas ac unity_hz     when loop_db=0
  meas ac crossing_deg find loop_deg when loop_db=0
  let a0_db     = db(gain_1k)
  let unity_mhz = unity_hz/1e6
  let margin    = 180 + crossing_deg
  let input_ff  = input_100k*1e15
  if gain_1k > 0
    echo "a0_{$copy}_db = $&a0_db"
    set a0_$copy = "$&gain_1k"
  end
  if beta_100k > 0
    echo "beta_{$copy} = $&beta_100k"
  end
  if input_100k > 0
    echo "input_{$copy}_ff = $&input_ff"
  end
  if unity_hz > 0
    echo "unity_{$copy}_mhz = $&unity_mhz"
    echo "pm_{$copy}_deg = $&margin"
    set pm_$copy = "$&margin"
  end
  alter vinject_$copy acmag=0
  destroy all
end

* ---------------------------------------------------------------- ends of the output range
* Both outputs move together through the shift sources of their DC paths.
* The level comes from an operating point and the gain from a one-point .ac.
foreach end low high
  foreach copy first_holding second_holding
    let shift = {$end}_$copy
    alter vshift_$copy dc=$&shift
  end
  op
  foreach copy first_holding second_holding
    let level = 1000*(v(out_$copy) - v(vref_out_holding))
    echo "level_{$end}_{$copy}_mv = $&level"
    alter vinject_$copy acmag=1
  end
  destroy all
  ac lin 1 1k 1k
  foreach copy first_holding second_holding
    let gain = mag(v(out_$copy)/(v(inp_$copy) - v(n_$copy)))
    set a0_{$end}_$copy = "$&gain"
    alter vinject_$copy acmag=0
  end
  destroy all
end

* ---------------------------------------------------------------- results
* A0 is the DC gain read in the holding phase, which has the larger feedback
* factor, and both phases share one operating point. The phase margin is the
* worse of the two phases. A figure whose runs failed is not printed.
if $?a0_first_holding
  let a0_first = db($a0_first_holding)
  echo "a0_first_db = $&a0_first"
end
if $?a0_second_holding
  let a0_second = db($a0_second_holding)
  echo "a0_second_db = $&a0_second"
end

if $?pm_first_integrating & $?pm_first_holding
  let pm_first = $pm_first_integrating
  if $pm_first_holding < $pm_first_integrating
    let pm_first = $pm_first_holding
  end
  echo "pm_first_deg = $&pm_first"
end
if $?pm_second_integrating & $?pm_second_holding
  let pm_second = $pm_second_integrating
  if $pm_second_holding < $pm_second_integrating
    let pm_second = $pm_second_holding
  end
  echo "pm_second_deg = $&pm_second"
end

* ends, and the worst deviation from the centre in V/V
let found = $?a0_first_holding + $?a0_low_first_holding + $?a0_high_first_holding
let found = found + $?a0_second_holding + $?a0_low_second_holding + $?a0_high_second_holding
if found = 6
  let a0_first_low   = db($a0_low_first_holding)
  let a0_first_high  = db($a0_high_first_holding)
  let a0_second_low  = db($a0_low_second_holding)
  let a0_second_high = db($a0_high_second_holding)
  echo "a0_first_low_db = $&a0_first_low"
  echo "a0_first_high_db = $&a0_first_high"
  echo "a0_second_low_db = $&a0_second_low"
  echo "a0_second_high_db = $&a0_second_high"

  let spread    = 100*abs($a0_low_first_holding/$a0_first_holding - 1)
  let deviation = 100*abs($a0_high_first_holding/$a0_first_holding - 1)
  if deviation > spread
    let spread = deviation
  end
  let deviation = 100*abs($a0_low_second_holding/$a0_second_holding - 1)
  if deviation > spread
    let spread = deviation
  end
  let deviation = 100*abs($a0_high_second_holding/$a0_second_holding - 1)
  if deviation > spread
    let spread = deviation
  end
  echo "a0_spread_pct = $&spread"
end
rusage all
.endc

.end
