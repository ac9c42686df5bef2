* SAITH thermal record: the PA heats the die through a thermal RC, and SAITH's outputs throttle it
*
* Thermal circuit in electrical units: 1 V = 1 C, 1 A = 1 W, 1 F = 1 J/C. Ambient 50 C, die to
* ambient 50 C/W, die and package 4 mJ/C (tau = 0.2 s). The PA dissipates 1.6 W while on, so
* left on the die would settle at 130 C, past the trip.
* First run: the PA ignores WARN and FLAG turns it off. Heating from 75 to 115 C takes
* tau ln(55/15) = 0.26 s and cooling back tau ln(65/25) = 0.19 s, so FLAG should be high about
* 42% of a 0.45 s cycle.
* Second run: the PA backs off to half power while WARN is high, which alone would settle the
* die at 90 C, under WARN's fall. The die then cycles across WARN's hysteresis and FLAG stays low
* after READY.
* The card is the tt fit on the schematics (signoff sim signoff/saith.toml model --corner tt
* --schematic, 2026-12-25).

.param vdd=1.8 t_amb=50 r_th=50 c_th=4m p_pa=1.6 backoff=0

.model saith_tt saith vg0=1.10257232 vd0=0.554906833 eta=6.07766295 t0=368.15 nwc=2.27743529
+ nwh=3.04334863 kc=0.429700046 kh=0.493299999 vosr=-0.000694947914 vosf=-0.000985000915
+ voswr=-0.000699981514 voswf=-0.0006999818 vw=5.00494942e-06 vbo=0.000358807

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

* FLAG alone
tran 10u 3 0 20u uic
meas tran t_first when v(flag)=0.9 rise=1
meas tran t_second when v(flag)=0.9 rise=2
meas tran t_last when v(flag)=0.9 rise=last
let period = t_second - t_first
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

* back-off on WARN
alterparam backoff=0.5
reset
tran 10u 3 0 20u uic
meas tran w_first when v(warn)=0.9 rise=1
meas tran w_second when v(warn)=0.9 rise=2
meas tran w_last when v(warn)=0.9 rise=last
meas tran ready_at when v(ready)=0.9 rise=1
let warn_period = w_second - w_first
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
.endc
.end
