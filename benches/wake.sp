* SAITH wake bench: the whole macro from enable, 1 MHz clock; the row runs it at -40 and 140 C
.include macro.cir

* EN: low from the clamped state, then a 10 ns edge at 2 us, through a logic output's resistance.
Ven en_s 0 PWL(0 0 2u 0 2.01u {vdd})
Ren en_s en 1k
* The bandgap voltage through 20 kohm, valid before EN rises.
Vbg vbg_s 0 1.2
Rbg vbg_s vbg 20k
* TFORCE held low through a logic output's resistance.
Rtf tforce 0 1k
* The expected flag: 1 on a die above the rising trip (the row runs at -40 and 140 C only).
Bhot hot 0 V = temper > 115 ? 1 : 0
Rhot hot 0 1meg
* V_T ln(1.02) at the die's temperature: V_D's step for a 2% change of I_D.
Bvt vd_tol 0 V = 8.617e-5 * (temper + 273.15) * 0.0198
Rvt vd_tol 0 1meg

.control
save v(vdd) v(en) v(flag) v(ready) v(warn) v(hot) v(vd_tol) v(xdut.xafe.va) v(xdut.xafe.i_d)
* TRIP too, for the datasheet's wake plot (wake.txt below); saving it changes no figure
save v(xdut.trip)
tran 20n 30u
let half = v(vdd)[0]/2
let tend = time[length(time)-1]
meas tran t_en when v(en)=$&half rise=1
* the last instant at which READY is low: the run's end if it never rises
let t_ready = vecmax(time * (v(ready) lt half))
let hot = v(hot)[0]
* the last instant at which READY is low or FLAG or WARN is not the expected value
let wrong = (v(ready) lt half) + hot * (v(flag) lt half) + (1 - hot) * (v(flag) gt half)
let wrong = wrong + hot * (v(warn) lt half) + (1 - hot) * (v(warn) gt half)
let t_wrong = vecmax(time * (wrong gt 0))
* at 140 C, a FLAG-low or WARN-low instant anywhere after EN makes the figure the run's length
let dips = vecmax((time gt t_en) * ((v(flag) lt half) + (v(warn) lt half)))
if (hot * dips) gt 0
  let t_wrong = tend
end
* so does a WARN-low instant between EN and READY at any temperature
let warn_low = (time gt t_en) * (time lt t_ready) * (v(warn) lt half)
meas tran warn_low_s integ warn_low from=0 to=$&tend
let warn_low_us = warn_low_s * 1e6
if vecmax(warn_low) gt 0
  let t_wrong = tend
end
* correct_us: EN to the last wrong instant; ready_us: EN to READY
let correct_us = (t_wrong - t_en) * 1e6
let ready_us = (t_ready - t_en) * 1e6
* settled (VA within 1 mV, V_D within V_T ln(1.02), I_D within 2%) against the values just
* before READY: at READY, HYST may close and step VA's load
let t_pre = t_ready - 50n
meas tran va_end find v(xdut.xafe.va) at=$&t_pre
meas tran vd_end find v(xdut.xafe.i_d) at=$&t_pre
let before = time lt t_pre
let t_va = vecmax(time * before * (abs(v(xdut.xafe.va) - va_end) gt 1m))
let t_vd = vecmax(time * before * (abs(v(xdut.xafe.i_d) - vd_end) gt v(vd_tol)))
let t_settled = t_va
if t_vd gt t_va
  let t_settled = t_vd
end
let settle_to_ready_us = (t_ready - t_settled) * 1e6
let va_settle_us = (t_va - t_en) * 1e6
let id_settle_us = (t_vd - t_en) * 1e6
let va_final_v = v(xdut.xafe.va)[length(time)-1]
* VA's lowest value from EN to READY
let waking = (time ge t_en) * (time le t_ready)
let va_min_v = vecmin(v(xdut.xafe.va) * waking + 10 * (1 - waking))
print correct_us ready_us settle_to_ready_us va_settle_us id_settle_us va_final_v va_min_v warn_low_us
* the waveforms of the datasheet's wake plot (doc/plot_datasheet.py), once the figures are printed:
* on the 20 ns grid (linearize) and to 5 digits, about 0.1 MB
linearize v(en) v(xdut.xafe.va) v(ready) v(flag) v(xdut.trip) v(warn)
set wr_singlescale
set wr_vecnames
set numdgt=4
wrdata wake.txt v(en) v(xdut.xafe.va) v(ready) v(flag) v(xdut.trip) v(warn)
.endc
.end
