* SAITH model bench circuit: the compiled model driven as the func bench drives the macro
* saith.model adds the fitted card saith_fit and the times below; the times of events that a run
* does not use lie far beyond its end.

.param t_en1=2u t_en_off=1 t_en2=2 t_force_on=1 t_force_off=2
* Die temperature, 1 V = 1 C: t_lo until t_hold, up to t_hi over t_ramp, back down over t_ramp.
.param t_lo=27 t_hi=27 t_hold=1 t_ramp=1

Vdd vdd 0 {vdd}
* EN: rises at t_en1, may fall at t_en_off and rise again at t_en2; 10 ns edges through 1 kohm.
Ven en_s 0 PWL(0 0 {t_en1} 0 {t_en1+10n} {vdd} {t_en_off} {vdd} {t_en_off+10n} 0 {t_en2} 0 {t_en2+10n} {vdd})
Ren en_s en 1k
* TFORCE: high from t_force_on to t_force_off.
Vtf tf_s 0 PWL(0 0 {t_force_on} 0 {t_force_on+10n} {vdd} {t_force_off} {vdd} {t_force_off+10n} 0)
Rtf tf_s tforce 1k
* The bandgap voltage through 20 kohm, as the trip and func benches drive it.
Vbg vbg_s 0 1.2
Rbg vbg_s vbg 20k
Vt t 0 PWL(0 {t_lo} {t_hold} {t_lo} {t_hold+t_ramp} {t_hi} {t_hold+2*t_ramp} {t_lo})

Ndut vdd 0 en vbg t tforce flag ready warn saith_fit
* a kit gate's input on each output
Cflag flag 0 5f
Cready ready 0 5f
Cwarn warn 0 5f
