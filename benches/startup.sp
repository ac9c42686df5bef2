* SAITH startup bench: reference start-up from enable and from a slow supply ramp, every branch loaded
* (a) full supply, EN low 2 us (clamped), then an EN edge; (b) supply ramped from 0 V over 10 us, EN following.
* settle_us: the later of the two records' last instant outside 2% of the final I_D (the mean over the
* last 1 us); the run's length (20 us) where the final I_D is under half its design value (1 uA).
.param tstep=2u tramp=10u tend=20u
* (a) full supply, EN low 2 us (clamped), then a 10 ns EN edge through 1 kohm
Vdda vdd_a 0 {vdd}
Vena en_as 0 PWL(0 0 {tstep} 0 {tstep+10n} {vdd})
Rena en_as en_a 1k
Vbga vbg_as 0 1.2
Rbga vbg_as vbg_a 20k
Rha hyst_a 0 1k
Rwa whyst_a 0 1k
xbias_a vdd_a 0 en_a i_d_a i_bn_a i_bp_a i_w_a i_bp2_a whyst_a saith_bias
Vam_a i_d_a i_d_ca 0
xbuf_a vdd_a 0 en_a i_bn_a vbg_a va_a va_a saith_buf
xcore_a vdd_a 0 en_a i_d_ca i_bp_a va_a hyst_a trip_a i_w_a i_bp2_a wtrip_a saith_core
* (b) slow supply ramp from 0 V, EN following the supply through 1 kohm
Vddb vdd_b 0 PWL(0 0 {tramp} {vdd})
Renb vdd_b en_b 1k
Vbgb vbg_bs 0 1.2
Rbgb vbg_bs vbg_b 20k
Rhb hyst_b 0 1k
Rwb whyst_b 0 1k
xbias_b vdd_b 0 en_b i_d_b i_bn_b i_bp_b i_w_b i_bp2_b whyst_b saith_bias
Vam_b i_d_b i_d_cb 0
xbuf_b vdd_b 0 en_b i_bn_b vbg_b va_b va_b saith_buf
xcore_b vdd_b 0 en_b i_d_cb i_bp_b va_b hyst_b trip_b i_w_b i_bp2_b wtrip_b saith_core
.control
set num_threads=1
* Gear integration: trapezoidal rule rings on the emitter node's capacitive current.
option method=gear
save i(vam_a) i(vam_b) v(va_a) v(va_b) v(en_a) v(vdd_b)
tran 5n 20u 0 20n uic
let tend = 20u
let t_en = 2u
let t_ramp = 10u
let run_us = tend*1e6
meas tran ifa avg i(vam_a) from=19u to=20u
meas tran ifb avg i(vam_b) from=19u to=20u
meas tran vfa avg v(va_a) from=19u to=20u
let bada = abs(i(vam_a) - ifa) gt 0.02*abs(ifa)
let badb = abs(i(vam_b) - ifb) gt 0.02*abs(ifb)
let badv = abs(v(va_a) - vfa) gt 1m
let ta = vecmax(time*bada)
let tb = vecmax(time*badb)
let tv = vecmax(time*badv)
let settle_en_us = run_us
let settle_ramp_us = run_us
if ifa ge 0.5u
  let settle_en_us = (ta - t_en)*1e6
end
if ifb ge 0.5u
  let settle_ramp_us = (tb - t_ramp)*1e6
  if settle_ramp_us lt 0
    let settle_ramp_us = 0
  end
end
let settle_us = settle_en_us
if settle_ramp_us gt settle_en_us
  let settle_us = settle_ramp_us
end
let va_settle_us = (tv - t_en)*1e6
let id_final_ua = ifa*1e6
let id_ramp_final_ua = ifb*1e6
print settle_en_us settle_ramp_us id_final_ua id_ramp_final_ua va_settle_us
print settle_us
.endc
.end
