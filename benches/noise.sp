* SAITH noise bench: an estimate of the rising trip's rms noise in C, from .noise (not a transient)
* The comparator is held at its threshold by a DC servo at the rising trip; .noise at TRIP over
* 1 Hz to 1 GHz, referred to the input by the comparator's gain and weighted by its response, is
* divided by the slope of V_D - TAP: trip_noise_c_rms. The method and its checks: SAITH design
* notes, "Datasheet plots and the noise estimate".
.param gs=0

Vdd vdd 0 {vdd}
* EN high through a logic output's resistance
Ven en_s 0 {vdd}
Ren en_s en 1k
* the bandgap through 20 kohm (an ideal source: the datasheet's noise excludes the bandgap's own)
Vbg vbg_s 0 1.2
Rbg vbg_s vbg 20k
* HYST low through 1 kohm: the cold state, switch open
Vh hyst_s 0 0
Rh hyst_s hyst 1k
* WHYST low through 1 kohm
Vwh whyst_s 0 0
Rwh whyst_s whyst 1k
* saith_afe (spice/saith_afe.spice) and the kit-gate loads of TRIP and WTRIP (benches/afe.cir);
* written out so that the servo and the test current reach V_D
xbias vdd 0 en i_d i_bn i_bp i_w i_bp2 whyst saith_bias
xbuf vdd 0 en i_bn vbg va va saith_buf
xcore vdd 0 en i_d i_bp va hyst trip i_w i_bp2 wtrip saith_core
Xload trip 0 0 vdd vdd trip_b sky130_fd_sc_hd__inv_1
Xwload wtrip 0 0 vdd vdd wtrip_b sky130_fd_sc_hd__inv_1

* Test current into V_D: 0 DC; the input of .ac and .noise (AC 1 A).
Iac 0 i_d DC 0 AC 1
* DC servo, on only in step 2 (gs = 1 uA/V: a loop gain of gs x r_d (about 33 kohm) x A0 (about
* 1.6e7), near 5e5, for a shift of the trip of under 0.01 C): TRIP above VDD/2 pushes current into V_D, which
* raises V_D above TAP and pulls TRIP back. Its filter, 1 Gohm into 1 F (noiseless), closes it below
* 1e-10 Hz only, so at 1 Hz and above the comparator runs open loop. Controlled sources make no noise.
Ebuf tb 0 trip 0 1
Rf tb filt 1g noisy=0
Cf filt 0 1
Ehalf hv 0 vdd 0 0.5
Gs 0 i_d filt hv {gs}

.control
set num_threads=1
* KLU breaks .noise (SAITH tool notes)
option sparse
* Vectors belong to the plot of the analysis that made them: figures that later steps need are
* carried in variables (set NAME = "$&VECTOR").
* 1. the rising trip, servo off: 0.5 C steps over 100 to 130 C, then 0.02 C around the crossing
dc temp 100 130 0.5
let half = v(vdd)[0]/2
set half = "$&half"
meas dc t_coarse when v(trip)=$&half rise=1
let lo = t_coarse - 0.6
let hi = t_coarse + 0.6
dc temp $&lo $&hi 0.02
meas dc t_rise when v(trip)=$half rise=1
set t_rise = "$&t_rise"
* the slope of V_D - TAP at t_rise (V_D and TAP draw no current from the comparator)
let lo = t_rise - 1
let hi = t_rise + 1
dc temp $&lo $&hi 1
let vd_tap = v(i_d) - v(xcore.tap)
let slope_mv_c = (vd_tap[2] - vd_tap[0]) / 2 * 1e3
let vd_slope_mv_c = (v(i_d)[2] - v(i_d)[0]) / 2 * 1e3
let tap_slope_mv_c = (v(xcore.tap)[2] - v(xcore.tap)[0]) / 2 * 1e3
set slope = "$&slope_mv_c"
let t_rise_c = $t_rise
print t_rise_c slope_mv_c vd_slope_mv_c tap_slope_mv_c

* 2. servo on, at the rising trip's temperature
alterparam gs=1u
reset
option temp=$t_rise
op
let trip_op_v = v(trip)
let servo_na = 1u * (v(filt) - v(hv)) * 1e9
set trip_op = "$&trip_op_v"
set servo = "$&servo_na"
print trip_op_v servo_na
ac dec 20 1 1g
set acplot = $curplot
let a = v(trip) / (v(i_d) - v(xcore.tap))
let a0 = mag(a)[0]
set a0 = "$&a0"
let a0_db = db(a0)
let w = mag(a / a0)^2
let adb = db(a)
let lvl = a0_db - 3
meas ac f3db when adb=$&lvl fall=1
let comp_f3db_khz = f3db / 1e3
let nbw = integ(w)
let comp_nbw_khz = nbw[length(nbw)-1] / 1e3
* the servo's shift of the operating point, in C: its current times V_D's impedance at 1 Hz
let servo_shift_c = abs($servo * 1e-9 * mag(v(i_d))[0] / ($slope * 1e-3))
set servo_shift = "$&servo_shift_c"
print a0_db comp_f3db_khz comp_nbw_khz servo_shift_c

* each node's own noise, weighted by the comparator's response
noise v(i_d) Iac dec 20 1 1g
setplot previous
let s = integ(onoise_spectrum^2 * {$acplot}.w)
let vd_uv = sqrt(s[length(s)-1]) * 1e6
set vd = "$&vd_uv"
noise v(xcore.tap) Iac dec 20 1 1g
setplot previous
let s = integ(onoise_spectrum^2 * {$acplot}.w)
let tap_uv = sqrt(s[length(s)-1]) * 1e6
set tap = "$&tap_uv"
noise v(va) Iac dec 20 1 1g
setplot previous
let s = integ(onoise_spectrum^2 * {$acplot}.w)
let va_uv = sqrt(s[length(s)-1]) * 1e6
set va = "$&va_uv"
noise v(i_d, xcore.tap) Iac dec 20 1 1g
setplot previous
let s = integ(onoise_spectrum^2 * {$acplot}.w)
let vd_tap_uv = sqrt(s[length(s)-1]) * 1e6
set vd_tap = "$&vd_tap_uv"
* the noise at TRIP, referred to the comparator's input; Rbg's share apart (per-device totals)
noise v(trip) Iac dec 20 1 1g 1
let vn_in_uv = onoise_total / $a0 * 1e6
let vbg_source_uv = onoise_total_rbg / $a0 * 1e6
let vd_uv = $vd
let tap_uv = $tap
let va_uv = $va
let vd_tap_uv = $vd_tap
* the comparator's own (and TRIP's load's): the input noise less V_D - TAP's, in quadrature
let comp_uv = sqrt(abs(vn_in_uv^2 - vd_tap_uv^2))
let trip_noise_c_rms = vn_in_uv * 1e-3 / abs($slope)
print vd_uv tap_uv va_uv vd_tap_uv vbg_source_uv comp_uv vn_in_uv
* the figure only where the servo held the comparator at its threshold, near the trip
let held = (abs($trip_op - $half) lt 0.05) * ($servo_shift lt 0.05)
if held gt 0
  print trip_noise_c_rms
else
  echo "noise: the servo did not hold TRIP at VDD/2 within 0.05 C of the trip: no figure"
end
.endc
.end
