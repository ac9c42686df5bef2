* SAITH thermal record: the PA heats the die through a thermal RC, and SAITH's outputs throttle it

* Thermal circuit in electrical units (1 V = 1 C, 1 A = 1 W, 1 F = 1 J/C). The die sees the
* ambient through 50 C/W and holds 4 mJ/C (tau = 0.2 s). Left on at 1.6 W the PA would settle the
* die at 130 C, past the trip.
.param vdd=1.8 t_amb=50 r_th=50 c_th=4m p_pa=1.6 backoff=0

* the tt fit on the extracted leaves (signoff sim signoff/saith.toml model --corner tt, 2026-12-25)
.model saith_tt saith vg0=1.10257325 vd0=0.554904433 eta=6.07760541 t0=368.15 nwc=2.27743525
+ nwh=3.04334744 kc=0.4298 kh=0.493300003 vosr=-0.000490000058 vosf=-0.000944996935
+ voswr=-0.00049949414 voswf=-0.000500000001 vw=5.0004212e-06 vbor=0.0005777116 vbof=0.0001432829

Vdd vdd 0 {vdd}
* EN rises 10 us in, once the bandgap is valid
Ven en 0 PWL(0 0 10u 0 10.01u {vdd})
Vtf tforce 0 0
Vbg vbg_s 0 1.2
Rbg vbg_s vbg 20k
Ndut vdd 0 en vbg die tforce flag ready warn saith_tt

* die and PA
Cth die 0 {c_th}
Rth die amb {r_th}
Vamb amb 0 {t_amb}
Bpa 0 die I = {p_pa} * (1 - v(flag)/{vdd}) * (1 - {backoff} * v(warn)/{vdd})

.ic v(die)={t_amb}

.control
save v(die) v(flag) v(ready) v(warn) v(vdd)

* FLAG alone. Heating from 75 to 115 C takes tau ln(55/15) = 0.26 s and cooling back
* tau ln(65/25) = 0.19 s, so FLAG should be high about 42% of a 0.45 s cycle.
tran 10u 3 0 20u uic
let t_end = time[length(time)-1]
meas tran t_first when v(flag)=0.9 rise=1
meas tran t_second when v(flag)=0.9 rise=2
meas tran t_last when v(flag)=0.9 rise=last
let period = t_second - t_first
if t_end < 2.999
  echo "thermal: the FLAG run stopped at $&t_end s; no figures"
else
  if period > 0 and t_last - t_first >= 2*period
    meas tran flag_mean avg v(flag) from=t_first to=t_last
    meas tran die_min min v(die) from=t_first to=t_last
    meas tran die_max max v(die) from=t_first to=t_last
    let cycles = floor((t_last - t_first)/period + 0.5)
    let flag_duty = flag_mean/v(vdd)[0]
    echo "first_trip_s = $&t_first"
    echo "cycles = $&cycles"
    echo "period_s = $&period"
    echo "flag_duty = $&flag_duty"
    echo "die_min_c = $&die_min"
    echo "die_max_c = $&die_max"
  else
    echo "thermal: fewer than two whole FLAG cycles; no figures"
  end
end

* Half power while WARN is high, which alone would settle the die at 90 C, under WARN's fall.
* The die should cycle across WARN's hysteresis with FLAG low after READY.
alterparam backoff=0.5
reset
tran 10u 3 0 20u uic
let t_end = time[length(time)-1]
meas tran w_first when v(warn)=0.9 rise=1
meas tran w_second when v(warn)=0.9 rise=2
meas tran w_last when v(warn)=0.9 rise=last
meas tran ready_at when v(ready)=0.9 rise=1
let warn_period = w_second - w_first
if t_end < 2.999
  echo "thermal: the back-off run stopped at $&t_end s; no back-off figures"
else
  if warn_period > 0 and w_last - w_first >= 2*warn_period and ready_at > 0
    meas tran warn_mean avg v(warn) from=w_first to=w_last
    meas tran backoff_die_min min v(die) from=w_first to=w_last
    meas tran backoff_die_max max v(die) from=w_first to=w_last
    meas tran flag_after_ready max v(flag) from=ready_at to=3
    let warn_cycles = floor((w_last - w_first)/warn_period + 0.5)
    let warn_duty = warn_mean/v(vdd)[0]
    let backoff_flag_max = flag_after_ready/v(vdd)[0]
    echo "warn_cycles = $&warn_cycles"
    echo "warn_period_s = $&warn_period"
    echo "warn_duty = $&warn_duty"
    echo "backoff_die_min_c = $&backoff_die_min"
    echo "backoff_die_max_c = $&backoff_die_max"
    echo "backoff_flag_max = $&backoff_flag_max"
  else
    echo "thermal: fewer than two whole WARN cycles; no back-off figures"
  end
end
.endc
.end
