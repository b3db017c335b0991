* ---------------------------------------------------------------------------
* gt_biquad.spice  GOC SSGI bandpass, Ki-89 and Nagaraj-86 integrators
* ---------------------------------------------------------------------------
* Unit C1 = 100 fF. Integrator 1 integrates in p1 and holds in p2, integrator
* 2 integrates in p2 and holds in p1, and bp (v2) is read at the end of p1.
* Both integrators share one cell: in the holding phase the integrating
* capacitor sits between n and v and the holding capacitor stores the
* amplifier's input error against vref_in; in the integrating phase the
* holding capacitor is in series with n and the summing node x.
* Summing-side switches are NMOS on the early phases, source-side switches
* are transmission gates on the delayed phases (bottom-plate sampling).
* The summing-side switches are 1 um wide, because the charge that they inject
* every cycle settles as an output offset of about Q/C6 plus Q/C4. Each of
* them has a dummy on either summing-side terminal, shorted and driven by the
* inverted early phase, which takes back the charge that lands there. The
* dummies are 0.4 um wide, under half width, because at half width they take
* back more than the switches leave at fast_hot, and 0.4 um centres the
* offset over the corners.
* Each phase line couples into the summing side through the gate pads of its
* switches and dummies. The wire loads xw1x_p1 to xw2c_p2b carry those
* couplings with the values of the extraction of the drawn core, because the
* offset follows them.
* MIM top plates (PLUS) face the summing nodes.
* C1, C2 and C5 are the solver's values. C3, C4 and C6 were first re-centred
* with benches/centre_capacitors.py on a typical ring-down with wider
* switches. With the 1 um switches and their dummies the typical ring-down
* at mid code then gave fp +1.0 % and Q -17.7 % (the mean of both steps), and
* C4 and C6 took one step of equation 14 on those errors.

.subckt gt_biquad vdd vss vin vin_ref out vref_in vref_out ibias1 ibias2 rst_n
+ p1 p1b p1d p1db p2 p2b p2d p2db
+ trim_c2_4 trim_c2_3 trim_c2_2 trim_c2_1 trim_c2_0
+ trim_c3_4 trim_c3_3 trim_c3_2 trim_c3_1 trim_c3_0
+ trim_c4_4 trim_c4_3 trim_c4_2 trim_c4_1 trim_c4_0

* ---------------------------------------------------------------- amplifiers
xamp1 vdd vss vref_in n1 v1  ibias1 gt_amp
xamp2 vdd vss vref_in n2 out ibias2 gt_amp

* ---------------------------------------------------------------- integrator 1
* C1 and Ch1 are one unit each; Ch1 must equal C1 for the Ki-89 phase error
xc1    ci1 v1    cap_cmim w=8.11u  l=8.11u
xch1   x1  n1    cap_cmim w=8.11u  l=8.11u
xs1a   ci1 p1 x1       vss sg13_lv_nmos w=1u l=0.13u ng=1
xs1b   ci1 p2 n1       vss sg13_lv_nmos w=1u l=0.13u ng=1
xs1c   x1  p2 vref_in  vss sg13_lv_nmos w=1u l=0.13u ng=1
* dummies on the inverted phases
xd1ax  x1  p1b x1  vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xd1ac  ci1 p1b ci1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xd1bc  ci1 p2b ci1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xd1bn  n1  p2b n1  vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xd1cx  x1  p2b x1  vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xw1x   x1  vss cparasitic c=10f
xw1n   n1  vss cparasitic c=10f
xw1v   v1  vss cparasitic c=15f
* phase lines into the summing side, as extracted
xw1x_p1    x1   p1   cparasitic c=0.098f
xw1x_p1b   x1   p1b  cparasitic c=0.114f
xw1x_p2    x1   p2   cparasitic c=0.097f
xw1x_p2b   x1   p2b  cparasitic c=0.165f
xw1n_p1    n1   p1   cparasitic c=0.009f
xw1n_p1b   n1   p1b  cparasitic c=0.016f
xw1n_p2    n1   p2   cparasitic c=0.102f
xw1n_p2b   n1   p2b  cparasitic c=0.182f
xw1c_p1    ci1  p1   cparasitic c=0.100f
xw1c_p1b   ci1  p1b  cparasitic c=0.118f
xw1c_p2    ci1  p2   cparasitic c=0.103f
xw1c_p2b   ci1  p2b  cparasitic c=0.169f

* C4, inverting and delay-free, reads v2 in p1 while integrator 2 holds
xc4    x1  s4    cap_cmim w=7.621u l=7.621u
xs4a   s4  out      p1d p1db vdd vss gt_tgate
xs4b   s4  vref_out p2d p2db vdd vss gt_tgate
xtc4_4 x1  s4 vref_in trim_c4_4 vdd vss gt_biquad_trim_bit w=5.11u
xtc4_3 x1  s4 vref_in trim_c4_3 vdd vss gt_biquad_trim_bit w=3.6u
xtc4_2 x1  s4 vref_in trim_c4_2 vdd vss gt_biquad_trim_bit w=2.53u
xtc4_1 x1  s4 vref_in trim_c4_1 vdd vss gt_biquad_trim_bit w=1.775u
xtc4_0 x1  s4 vref_in trim_c4_0 vdd vss gt_biquad_trim_bit w=1.24u
xw4s   s4  vss cparasitic c=5f

* ---------------------------------------------------------------- integrator 2
xc2    ci2 out   cap_cmim w=27.45u l=27.45u
xtc2_4 ci2 out vref_in trim_c2_4 vdd vss gt_biquad_trim_bit w=5.605u
xtc2_3 ci2 out vref_in trim_c2_3 vdd vss gt_biquad_trim_bit w=3.945u
xtc2_2 ci2 out vref_in trim_c2_2 vdd vss gt_biquad_trim_bit w=2.775u
xtc2_1 ci2 out vref_in trim_c2_1 vdd vss gt_biquad_trim_bit w=1.945u
xtc2_0 ci2 out vref_in trim_c2_0 vdd vss gt_biquad_trim_bit w=1.36u
xch2   x2  n2    cap_cmim w=8.11u  l=8.11u
xs2a   ci2 p2 x2       vss sg13_lv_nmos w=1u l=0.13u ng=1
xs2b   ci2 p1 n2       vss sg13_lv_nmos w=1u l=0.13u ng=1
xs2c   x2  p1 vref_in  vss sg13_lv_nmos w=1u l=0.13u ng=1
* dummies on the inverted phases
xd2ax  x2  p2b x2  vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xd2ac  ci2 p2b ci2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xd2bc  ci2 p1b ci2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xd2bn  n2  p1b n2  vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xd2cx  x2  p1b x2  vss sg13_lv_nmos w=0.4u l=0.13u ng=1
xw2x   x2  vss cparasitic c=10f
xw2n   n2  vss cparasitic c=10f
xw2v   out vss cparasitic c=15f
* phase lines into the summing side, as extracted
xw2x_p1    x2   p1   cparasitic c=0.104f
xw2x_p1b   x2   p1b  cparasitic c=0.127f
xw2x_p2    x2   p2   cparasitic c=0.098f
xw2x_p2b   x2   p2b  cparasitic c=0.153f
xw2n_p1    n2   p1   cparasitic c=0.180f
xw2n_p1b   n2   p1b  cparasitic c=0.206f
xw2n_p2    n2   p2   cparasitic c=0.129f
xw2n_p2b   n2   p2b  cparasitic c=0.106f
xw2c_p1    ci2  p1   cparasitic c=0.105f
xw2c_p1b   ci2  p1b  cparasitic c=0.131f
xw2c_p2    ci2  p2   cparasitic c=0.103f
xw2c_p2b   ci2  p2b  cparasitic c=0.156f

* C5, non-inverting and delayed, samples v1 at the end of p1
xc5    x2  s5    cap_cmim w=31.52u l=31.52u
xs5a   s5  v1       p1d p1db vdd vss gt_tgate
xs5b   s5  vref_out p2d p2db vdd vss gt_tgate
xw5s   s5  vss cparasitic c=10f

* C3, input, inverting and delay-free
xc3    x2  s3    cap_cmim w=12.27u l=12.27u
xs3a   s3  vin_ref  p1d p1db vdd vss gt_tgate
xs3b   s3  vin      p2d p2db vdd vss gt_tgate
xtc3_4 x2  s3 vref_in trim_c3_4 vdd vss gt_biquad_trim_bit w=5.11u
xtc3_3 x2  s3 vref_in trim_c3_3 vdd vss gt_biquad_trim_bit w=3.6u
xtc3_2 x2  s3 vref_in trim_c3_2 vdd vss gt_biquad_trim_bit w=2.53u
xtc3_1 x2  s3 vref_in trim_c3_1 vdd vss gt_biquad_trim_bit w=1.775u
xtc3_0 x2  s3 vref_in trim_c3_0 vdd vss gt_biquad_trim_bit w=1.24u
xw3s   s3  vss cparasitic c=5f

* C6, damping, inverting and delay-free. It is drawn 11 % smaller than
* centred on the schematic, because the drawn core adds about 9 fF in
* parallel with it: the bottom plate of Cd, joined to x2 out of reset, lies
* 6.4 fF from s6 through the reset gate, and x2 and s3 add the rest.
xc6    x2  s6    cap_cmim w=7.47u l=7.47u
xs6a   s6  vref_out p1d p1db vdd vss gt_tgate
xs6b   s6  out      p2d p2db vdd vss gt_tgate
xw6s   s6  vss cparasitic c=5f

* ---------------------------------------------------------------- reset
* Reset joins a damping capacitor of ten units to C6, which drops the pole Q
* to about 2, so the filter settles within a few cycles to its own
* equilibrium, offsets included. Nothing is forced, so neither reference is
* pulled. Release still leaves a ring, about 4 mV peak at tt, because the
* offset from injected charge settles to another level once the damping
* capacitor is shorted. Out of reset the capacitor is shorted.
xrinv  rst rst_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrinp  rst rst_n vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1
xcd    x2  sd    cap_cmim w=25.77u l=25.77u
xsd6   sd  s6    rst   rst_n vdd vss gt_tgate
xsdx   sd  x2    rst_n rst   vdd vss gt_tgate
xwd    sd  vss cparasitic c=5f

.ends gt_biquad

* ---------------------------------------------------------------------------
* gt_biquad_trim_bit  one binary trim capacitor with its static switches
* ---------------------------------------------------------------------------
* The capacitor hangs from the source plate; a set bit joins its top plate to
* the summing plate, a clear bit parks it on vref_in so it adds no charge.

.subckt gt_biquad_trim_bit summing source vref_in bit vdd vss w=1.24u
xcap   top  source  cap_cmim w={w} l={w}
xon    top  bit  summing  vss sg13_lv_nmos w=1u   l=0.13u ng=1
xoff   top  bitb vref_in  vss sg13_lv_nmos w=1u   l=0.13u ng=1
xinvn  bitb bit  vss      vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp  bitb bit  vdd      vdd sg13_lv_pmos w=1u   l=0.13u ng=1
.ends gt_biquad_trim_bit
