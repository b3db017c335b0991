noise  estimate of the noise at bp from .noise with frozen clocks
* ---------------------------------------------------------------------------
* noise.sp  estimated sampled noise of the biquad at bp
* ---------------------------------------------------------------------------
* This is an estimate, since ngspice has no periodic noise analysis. The
* clocks are held in one phase at a time, and .noise gives the noise across
* each switched capacitor, switches and amplifiers included. Its integral is
* what the capacitor samples when its switches open, and the sampled charge
* enters one integrator once a cycle as a white sequence. The ideal transfer
* function of the biquad paper, equation 16, refers the charges of each
* integrator to bp.

.param phases = 1

* ---------------------------------------------------------------- supply
vsupply supply 0 {vdd}
rsupply supply vdd 1

* ---------------------------------------------------------------- reset
vrun    rst_n  0 {vdd}

* ---------------------------------------------------------------- input
* Both input lines sit at the envelope detector's level, behind 10 kohm.
vref    ref_source 0 dc {vdd-0.2} ac 1
rref    ref_source vin_ref 10k
rin     ref_source vin     10k

* ---------------------------------------------------------------- biquad
* The fixture holds the phase lines by DC sources, so that they add no noise.
.include $ROOT/benches/biquad_fixture.spice
xtrim   vdd 0 t2_4 t2_3 t2_2 t2_1 t2_0 t3_4 t3_3 t3_2 t3_1 t3_0 t4_4 t4_3 t4_2 t4_1 t4_0
+ gt_trim_chosen

* ---------------------------------------------------------------- DC paths
* With the clocks frozen the summing nodes touch only capacitors and gates,
* so the operating point is set by DC-only paths. A 1 GH inductor holds each
* amplifier's output at its inverting input plus vref_out minus vref_in, and
* one holds each summing node at vref_in. They are open above a few hertz,
* and neither an inductor nor a controlled source makes noise.
lout1   xdut.v1  hold1   1g
eout1   hold1    xdut.n1 vref_out vref_in 1
lout2   bp       hold2   1g
eout2   hold2    xdut.n2 vref_out vref_in 1
lx1     xdut.x1  vref_in 1g
lx2     xdut.x2  vref_in 1g
* The comparator's holding capacitors are held at what they track in p1.
* In p2 nothing but leakage touched them, and the operating point failed at
* slow_cold.
lholdp  xslicer.hold_p bp  1g
lholdn  xslicer.hold_n vth 1g

* ---------------------------------------------------------------- checks
* An rppd resistor fed by a noiseless current must show 4kTR.
icheck  0 check dc 1u ac 1
xcheck  check 0 0 rppd w=0.5u l=20u b=0
* temperature probe for kT
bkelvin kelvin 0 v = temper + 273.15
rkelvin kelvin 0 1meg

* The names of the core's devices, set in a control block of their own that
* ngspice runs before the one below.
.include $ROOT/build/extracted/gt_biquad_devices.control

.control
set num_threads=1
* KLU must stay off, since it breaks .noise.

* ---------------------------------------------------------------- constants
* Ideal capacitor values of the biquad paper in units of C1 = 100 fF. They
* are within 4% of the built ones and put the ideal pole at fp with Q 16.
set c1   = 1
set c2   = 11.97
set c3   = 2.533
set c4   = 1.195
set c5   = 14.953
set c6   = 1
set ch   = 1
set unit = 100e-15
* Below fs/10 the holding capacitors' double sampling removes most of the
* amplifiers' flicker noise, so the integral starts there. It ends far above
* every switch and amplifier pole. A summary point after the band makes
* .noise keep each device's integrated noise.
set band = "dec 20 100k 100g"
* comparator threshold above vref_out, and offsets of biquad and comparator
set threshold_mv = 15
set offset_mv    = 5

* ---------------------------------------------------------------- sampling runs
* One .noise run for each capacitor and phase in which it samples. In p1 C4
* joins bp to the first summing node, C3, C5 and C6 sample vin_ref, v1 and
* vref_out against vref_in, and Ch2 takes the second amplifier's input
* error. In p2 C4 is parked on the references, C3, C5 and C6 work into the
* second summing node, and Ch1 takes the first amplifier's input error.
set run_phase      = ( 1    1    1    1    1    2    2    2    2    2    )
set run_plus       = ( x1   x2   x2   x2   x2   x1   x2   x2   x2   x1   )
set run_minus      = ( s4   s3   s5   s6   n2   s4   s3   s5   s6   n1   )
set run_units      = ( $c4  $c3  $c5  $c6  $ch  $c4  $c3  $c5  $c6  $ch  )
set run_integrator = ( 1    2    2    2    2    1    2    2    2    1    )
set run_label      = ( C4   C3   C5   C6   Ch2  C4   C3   C5   C6   Ch1  )

* ---------------------------------------------------------------- devices
* ngspice's total line of each OSDI device is wrong, so a device's noise is
* the sum of its parts. A device missing here stops the run, and the share
* of the estimate that the list covers is printed. Each lookup scans the
* whole plot, so the MOS parts that the kit's cards leave at zero (edge,
* well, junction and access resistances) are skipped, which halves the run.
set mos_parts = ( flicker idid igd igs igig ibd ibs rgate )
set nmos = ( xenv )
set pmos = ( )
set poly_resistors = ( xbias.xr1 xbias.xro )
set resistors = ( rin rref rsupply )

* bias
foreach device xmca xmna xmcb xmnb xmnc xmss xmsk xmrs xmri xmnf xmni xmnr xmcs xmns
  set nmos = ( $nmos xbias.$device )
end
foreach device xmpa xmpb xmpc xmsp xmo1 xmo2 xmo3 xmo4 xmo5 xmo6 xmrd xmpf
  set pmos = ( $pmos xbias.$device )
end
set resistors = ( $resistors r.xbias.xci.r1 r.xbias.xco.r1 r.xbias.xcfi.r1 r.xbias.xcfo.r1 )

* trim registers
foreach array c2 c3 c4
  foreach bit 0 1 2 3 4
    set resistors = ( $resistors r.xtrim.r{$array}_{$bit} )
  end
end

* core, by the names that layout/merge_fingers.py gives the extraction's
* devices after their nets
foreach device $core_nmos
  set nmos = ( $nmos xdut.$device )
end
foreach device $core_pmos
  set pmos = ( $pmos xdut.$device )
end
foreach device $core_poly_resistors
  set poly_resistors = ( $poly_resistors xdut.$device )
end
foreach device $core_capacitors
  set resistors = ( $resistors r.xdut.{$device}.r1 )
end
foreach device $core_resistors
  set resistors = ( $resistors r.xdut.$device )
end

* comparator
foreach device xm1 xm2 xm3 xm4 xm5 xm13 xm15 xm18 xm19 xm22 xm23 xm24 xm25 xm27
  set nmos = ( $nmos xslicer.$device )
end
foreach device xm6 xm7 xm8 xm9 xm10 xm11 xm12 xm14 xm16 xm17 xm20 xm21 xm26 xm28
  set pmos = ( $pmos xslicer.$device )
end
set resistors = ( $resistors r.xslicer.xc9.r1 r.xslicer.xc10.r1 )

set devices = ( $nmos $pmos $poly_resistors $resistors )

op
let kt = boltz*v(kelvin)
let resistance = v(check)/1e-6
set kt = "$&kt"
set resistance = "$&resistance"

* ---------------------------------------------------------------- noise gain
* A charge q into the first integrator reaches bp as q C5/(C1 C2) z^-1/D(z),
* and one into the second as q (1 - z^-1)/(C2 D(z)). The gain of a white
* sequence is the mean square of that response over the Nyquist band.
let points       = 20000
let omega        = (vector(points) + 0.5)*pi/points
let zinv         = exp(-j(omega))
let damping      = $c6/$c2
let coupling     = $c4*$c5/($c1*$c2)
let denominator  = (1 + damping) - (2 + damping - coupling)*zinv + zinv*zinv
let gain_first   = mean(mag($c5/($c1*$c2*$unit)*zinv/denominator)^2)
let gain_second  = mean(mag((1 - zinv)/($c2*$unit*denominator))^2)
set gain_first   = "$&gain_first"
set gain_second  = "$&gain_second"
let zeros        = vector($#devices)*0
set powers       = ( $&zeros )

* ---------------------------------------------------------------- rppd check
* An rppd resistor fed by a noiseless current must show 4kTR.
noise v(check) icheck lin 11 1meg 2meg
let ratio = onoise_total/sqrt(4*$kt*$resistance*1e6)
echo "rppd noise against 4kTR, an amplitude ratio: $&ratio"
destroy all

* ---------------------------------------------------------------- runs
* Each capacitor samples once in each phase, and both samples reach the
* integrator it feeds. A holding capacitor samples in its holding phase only.
echo "sampled noise of each capacitor, in kT/C and in mV rms at bp, an estimate:"
set power_first  = 0
set power_second = 0
set power_ktc    = 0
set run = 1
while $run le 10
  set phase      = $run_phase[$run]
  set plus       = $run_plus[$run]
  set minus      = $run_minus[$run]
  set units      = $run_units[$run]
  set integrator = $run_integrator[$run]
  set label      = $run_label[$run]
  if $run eq 6
    alterparam phases = 2
    reset
  end
  noise v(xdut.{$plus},xdut.{$minus}) vref $band 1

  let capacitance = $units*$unit
  let gain        = $gain_second
  if $integrator eq 1
    let gain = $gain_first
  end
  let weight  = capacitance^2*gain
  let at_bp   = weight*onoise_total^2
  let in_ktc  = onoise_total^2*capacitance/$kt
  let shown_ktc = floor(10*in_ktc + 0.5)/10
  let shown_mv  = floor(1e5*sqrt(at_bp) + 0.5)/100
  echo "  $label p$phase  $&shown_ktc kT/C  $&shown_mv mV rms"
  let ktc = $power_ktc + $kt*capacitance*gain
  set power_ktc = "$&ktc"
  if $integrator eq 1
    let total = $power_first + at_bp
    set power_first = "$&total"
  else
    let total = $power_second + at_bp
    set power_second = "$&total"
  end

  * per device
  compose power values $powers
  let index = 0
  foreach device $nmos
    let parts = 0
    foreach part $mos_parts
      let parts = parts + "onoise_total_n.{$device}.nsg13_lv_nmos_{$part}"^2
    end
    let power[index] = power[index] + weight*parts
    let index = index + 1
  end
  foreach device $pmos
    let parts = 0
    foreach part $mos_parts
      let parts = parts + "onoise_total_n.{$device}.nsg13_lv_pmos_{$part}"^2
    end
    let power[index] = power[index] + weight*parts
    let index = index + 1
  end
  foreach device $poly_resistors
    let parts =         "onoise_total_n.{$device}.nr1_body 1/f noise"^2
    let parts = parts + "onoise_total_n.{$device}.nr1_body thermal noise"^2
    let parts = parts + "onoise_total_n.{$device}.nr1_end 1 parasitic shot noise"^2
    let parts = parts + "onoise_total_n.{$device}.nr1_end 1 resistance thermal noise"^2
    let parts = parts + "onoise_total_n.{$device}.nr1_end 2 parasitic shot noise"^2
    let parts = parts + "onoise_total_n.{$device}.nr1_end 2 resistance thermal noise"^2
    let power[index] = power[index] + weight*parts
    let index = index + 1
  end
  foreach device $resistors
    let power[index] = power[index] + weight*"onoise_total_{$device}"^2
    let index = index + 1
  end
  set powers = ( $&power )

  let next = $run + 1
  set run = "$&next"
  destroy all
end

* ---------------------------------------------------------------- contributors
* Devices are ranked by their noise power at bp over all runs.
compose power values $powers
let estimate = $power_first + $power_second
let covered  = 100*mean(power)*length(power)/estimate
let shown    = floor(10*covered + 0.5)/10
echo "the listed devices carry $&shown % of the estimated noise power"
echo "largest contributors at bp, in mV rms and share of the noise power:"
let rank = 1
while rank le 5
  let peak  = vecmax(power)
  let index = 0
  let found = 0
  foreach device $devices
    if found eq 0
      if power[index] ge peak
        let shown_mv    = floor(1e5*sqrt(peak) + 0.5)/100
        let shown_share = floor(1000*peak/estimate + 0.5)/10
        set place = "$&rank"
        echo "  $place  $device  $&shown_mv mV  $&shown_share %"
        let power[index] = -1
        let found = 1
      end
    end
    let index = index + 1
  end
  let rank = rank + 1
end

* ---------------------------------------------------------------- figures
let first_mv        = 1000*sqrt($power_first)
let second_mv       = 1000*sqrt($power_second)
let noise_mv_rms    = 1000*sqrt(estimate)
let ktc_mv_rms      = 1000*sqrt($power_ktc)
let noise_margin_mv = 6*noise_mv_rms + $offset_mv
echo "estimate from .noise with frozen clocks, not a periodic noise analysis"
echo "first integrator $&first_mv mV rms, second integrator $&second_mv mV rms"
echo "noise_mv_rms = $&noise_mv_rms"
echo "hand sum of kT/C of every sample, same transfer"
echo "ktc_mv_rms = $&ktc_mv_rms"
echo "six times the noise plus $offset_mv mV of offsets, against the $threshold_mv mV threshold"
echo "noise_margin_mv = $&noise_margin_mv"
rusage all
.endc
.end
