* SAITH thermal record: the PA heats the die through a thermal RC, and SAITH's FLAG turns it off
* (SAITH architecture, section 7: long records use the model). `make thermal` runs it in
* build/thermal, whose .spiceinit loads the compiled model (build/model/saith.osdi). Not a
* signoff bench: no row reads it. Prints FLAG's duty cycle, the cycling period and the die's
* lowest and highest temperatures over whole cycles.
*
* The thermal circuit is electrical, 1 V = 1 C, 1 A = 1 W, 1 F = 1 J/C:
*   ambient 50 C; die to ambient R_th = 50 C/W (a small QFN on its board); die and package
*   C_th = 4 mJ/C (tau = 0.2 s); the PA dissipates 1.6 W while on, so the die would settle at
*   130 C with the PA left on, past the 115 C trip, and at the 50 C ambient with it off, under the
*   75 C release. Heating from 75 to 115 C takes tau ln(55/15) = 0.26 s, cooling back
*   tau ln(65/25) = 0.19 s: FLAG should be high about 42% of a 0.45 s cycle.
* The model's parameters are the tt fit of the model bench (python3 -m saith.model at tt on the
* extracted blocks: signoff sim build/scratch/model.toml model --corner tt; trip_c 114.75 C,
* fall 75.15 C, against the transistors' 114.83 and 75.09 C).

.param vdd=1.8 t_amb=50 r_th=50 c_th=4m p_pa=1.6

.model saith_tt saith vg0=1.10257325 vd0=0.554904433 eta=6.07760547 t0=368.15 kc=0.4298
+ kh=0.493300003 vos=-0.000717498497 vw=5.0003695e-06 vbo=0.00036049725

Vdd vdd 0 {vdd}
* EN rises 10 us after the start, once the bandgap is valid; TFORCE stays low.
Ven en 0 PWL(0 0 10u 0 10.01u {vdd})
Vtf tforce 0 0
Vbg vbg_s 0 1.2
Rbg vbg_s vbg 20k
Ndut vdd 0 en vbg die tforce flag ready saith_tt

* The die: its heat capacity, its path to the ambient, and the PA, on while FLAG is low.
Cth die 0 {c_th}
Rth die amb {r_th}
Vamb amb 0 {t_amb}
Bpa 0 die I = {p_pa} * (1 - v(flag)/{vdd})

.ic v(die)={t_amb}

.control
save v(die) v(flag) v(ready) v(vdd)
tran 10u 3 0 20u uic
* Whole cycles, from the first trip to the last: FLAG rises through VDD/2 at each trip.
meas tran t_first when v(flag)=0.9 rise=1
meas tran t_second when v(flag)=0.9 rise=2
meas tran t_last when v(flag)=0.9 rise=last
let period = t_second - t_first
if period > 0 and t_last - t_first >= 2*period
  meas tran flag_mean avg v(flag) from=t_first to=t_last
  meas tran die_min min v(die) from=t_first to=t_last
  meas tran die_max max v(die) from=t_first to=t_last
  meas tran die_first_trip find v(die) at=t_first
  let cycles = floor((t_last - t_first)/period + 0.5)
  let flag_duty = flag_mean/v(vdd)[0]
  echo "first_trip_s = $&t_first"
  echo "cycles = $&cycles"
  echo "period_s = $&period"
  echo "flag_duty = $&flag_duty"
  echo "die_min_c = $&die_min"
  echo "die_max_c = $&die_max"
else
  echo "thermal: fewer than two whole cycles; no figures"
end
.endc
.end
