* SAITH func bench circuit: the whole macro closed loop; saith.func sets the case's times
* The tripped state is entered by TFORCE, never by raising VBG (review findings DR-2, DR-9).
.include macro.cir

.param t_en1=2u t_en_off=1 t_en2=2 t_force_on=1 t_force_off=2

* EN: rises at t_en1, may fall at t_en_off and rise again at t_en2; 10 ns edges through a
* logic output's resistance.
Ven en_s 0 PWL(0 0 {t_en1} 0 {t_en1+10n} {vdd} {t_en_off} {vdd} {t_en_off+10n} 0 {t_en2} 0 {t_en2+10n} {vdd})
Ren en_s en 1k
* TFORCE: high from t_force_on to t_force_off.
Vtf tf_s 0 PWL(0 0 {t_force_on} 0 {t_force_on+10n} {vdd} {t_force_off} {vdd} {t_force_off+10n} 0)
Rtf tf_s tforce 1k
* The bandgap voltage, constant over temperature, through 20 kohm.
Vbg vbg_s 0 1.2
Rbg vbg_s vbg 20k
