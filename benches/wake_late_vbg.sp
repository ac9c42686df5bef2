* SAITH recorded case: VBG arriving after READY on a hot die (review finding DR-8), for the datasheet
* EN rises at 2 us with VBG at 0 V, against the pin rule; VBG arrives at 20 us, after READY.
* ready_us: EN to READY; flag_low_us: FLAG low after EN, in all; flag_back_us: EN to the last
* FLAG-low instant; vbg_at_us: EN to VBG's arrival.
.include macro.cir

.param t_vbg=20u

* EN: low from the clamped state, then a 10 ns edge at 2 us, through a logic output's resistance.
Ven en_s 0 PWL(0 0 2u 0 2.01u {vdd})
Ren en_s en 1k
* The bandgap: 0 V until t_vbg, then 1.2 V with a 1 us ramp, through 20 kohm.
Vbg vbg_s 0 PWL(0 0 {t_vbg} 0 {t_vbg+1u} 1.2)
Rbg vbg_s vbg 20k
* TFORCE held low through a logic output's resistance.
Rtf tforce 0 1k

.control
save v(vdd) v(en) v(flag) v(ready) v(vbg)
tran 5n 40u
let half = v(vdd)[0]/2
meas tran t_en when v(en)=$&half rise=1
meas tran t_vbg_in when v(vbg)=0.6 rise=1
let t_ready = vecmax(time * (v(ready) lt half))
let low = (time gt t_en) * (v(flag) lt half)
meas tran low_s integ low from=0 to=40u
let flag_low_us = low_s * 1e6
let flag_back_us = (vecmax(time * low) - t_en) * 1e6
let ready_us = (t_ready - t_en) * 1e6
let vbg_at_us = (t_vbg_in - t_en) * 1e6
print ready_us flag_low_us flag_back_us vbg_at_us
.endc
.end
