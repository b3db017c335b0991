Envelope detector bench
* ---------------------------------------------------------------------------
* envdet.sp  envelope detector step, ripple and replica offset
* ---------------------------------------------------------------------------
* The carrier is off for 12 us and then on to the end. Both outputs carry a
* 256 fF sampling capacitor that is filled from the output in phase 1 and
* emptied to a low reference in phase 2, standing in for the biquad's input
* branch.

* ---------------------------------------------------------------- supplies
vdd      vdd      0        {vdd}
vground  vss      0        0

* ---------------------------------------------------------------- carrier
* 10 MHz, 50 mV peak behind 50 ohm, starting at zero phase at 12 us
vcarrier carrier  0        sin(0 50m 10meg 12u)
rsource  carrier  rf_in    50

* ---------------------------------------------------------------- bias
* amplifier currents into NMOS diodes
xbias    vdd vss ibias_amp1 ibias_amp2 ibias_out vref_in vref_out  gt_bias
vmeter   ibias_out ibias  0
xdiode1  ibias_amp1 ibias_amp1 vss vss  sg13_lv_nmos w=4u l=1u ng=1 m=1
xdiode2  ibias_amp2 ibias_amp2 vss vss  sg13_lv_nmos w=4u l=1u ng=1 m=1

* ---------------------------------------------------------------- detector
* The detector has its own ground meter, so idd_ua holds its current alone.
xdut        vdd vss_det rf_in env env_ref ibias  gt_envdet
vground_det vss_det 0  0

* ---------------------------------------------------------------- sampling load
vphase1  phase1_s 0        pulse(0 {vdd} 10n 2n 2n 476n 1u)
vphase1b phase1b_s 0       pulse({vdd} 0 10n 2n 2n 476n 1u)
vphase2  phase2_s 0        pulse(0 {vdd} 510n 2n 2n 476n 1u)
rphase1  phase1_s phase1   1k
rphase1b phase1b_s phase1b 1k
rphase2  phase2_s phase2   1k
vlow     low_s    0        0.35
rlow     low_s    low      1k

xsample     env     top     phase1 phase1b vdd vss  gt_tgate
xempty      top     phase2  low     vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xload       top     vss     cap_cmim w=12.9u l=12.9u m=1
xsample_ref env_ref top_ref phase1 phase1b vdd vss  gt_tgate
xempty_ref  top_ref phase2  low     vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xload_ref   top_ref vss     cap_cmim w=12.9u l=12.9u m=1

* ---------------------------------------------------------------- measures
.control
set num_threads=1
save v(env) v(env_ref) i(vground_det) i(vmeter)
tran 1n 31u

let difference = v(env) - v(env_ref)
meas tran carrier_off avg difference from=10u to=11u
meas tran carrier_on  avg difference from=30u to=31u
meas tran supply      avg i(vground_det) from=10u to=11u
meas tran bias        avg i(vmeter) from=10u to=11u
* env falls while the carrier is on, so step_mv is taken positive for a fall
let step_mv   = (carrier_off - carrier_on)*1000
let step_abs  = abs(carrier_on - carrier_off)
let offset_mv = carrier_off*1000
let idd_ua    = supply*1e6
let ibias_ua  = bias*1e6

* Ripple is taken in phase 2 of the last period, while the sampling
* capacitor is off env, over two carrier periods less a fitted line,
* because env is still recovering from the previous sample there.
linearize v(env) v(env_ref)
let difference = v(env) - v(env_ref)
let inside  = (time ge 30.6u) and (time le 30.8u)
let count   = mean(inside)
let t_mean  = mean(inside*time)/count
let d_mean  = mean(inside*difference)/count
let slope   = mean(inside*(time-t_mean)*(difference-d_mean))/mean(inside*(time-t_mean)^2)
let residue = difference - d_mean - slope*(time-t_mean)
let highest = vecmax(inside*residue - (1-inside))
let lowest  = vecmin(inside*residue + (1-inside))
let ripple_pct = (highest - lowest)/tran1.step_abs*100

echo "step_mv = $&tran1.step_mv"
echo "ripple_pct = $&ripple_pct"
echo "offset_mv = $&tran1.offset_mv"
echo "idd_ua = $&tran1.idd_ua"
echo "ibias_ua = $&tran1.ibias_ua"
rusage all
.endc

.end
