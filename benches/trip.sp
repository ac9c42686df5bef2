* SAITH trip bench: rising trip, falling release and the WARN threshold of saith_afe, HYST and WHYST forced
* Each record: a coarse sweep (2 C), then a fine one (0.02 C) within 1.2 C of the coarse crossing;
* saith.trip reads the sweeps and prints rise_c, fall_c, hyst_c and the warn_* figures.
* A record with no crossing fails the measure that places its fine sweep: no figure.
.include afe.cir

* hot = 0: switch open, the rising trip; hot = 1: switch closed, the release
* whyst = 1: the I_W unit switched out, as while WARN is held
.param hot=0 whyst=0

Vdd vdd 0 {vdd}
* hysteresis states forced by bench sources: 0 cold, vdd hot
Vhy hyst_s 0 {hot*vdd}
Vwh whyst_s 0 {whyst*vdd}
Xleg vdd hyst_s trip whyst_s wtrip afe_leg

.control
set wr_singlescale
set wr_vecnames

* cold state: the rising trip and WARN's rise, from one coarse sweep
dc temp -40 140 2
wrdata cold_coarse.txt v(trip) v(vdd) v(wtrip)
let half = v(vdd)[0]/2
meas dc t_cold_coarse when v(trip)=$&half rise=1
meas dc t_warn_coarse when v(wtrip)=$&half rise=1
* WARN's windows kept as variables: a measure's vector is gone once the next sweep runs
let lo = t_warn_coarse - 1.2
let hi = t_warn_coarse + 1.2
set warn_lo = $&lo
set warn_hi = $&hi
let lo = t_warn_coarse - 16
let hi = t_warn_coarse + 8
set fall_lo = $&lo
set fall_hi = $&hi
let lo = t_cold_coarse - 1.2
let hi = t_cold_coarse + 1.2
dc temp $&lo $&hi 0.02
wrdata cold_fine.txt v(trip) v(vdd)
dc temp $warn_lo $warn_hi 0.02
wrdata warn_rise_fine.txt v(wtrip) v(vdd)

* WARN's fall in the cool state: WHYST forced high, HYST low; a coarse window round its rise
alterparam whyst=1
reset
dc temp $fall_lo $fall_hi 2
wrdata warn_fall_coarse.txt v(wtrip) v(vdd)
let half = v(vdd)[0]/2
meas dc t_fall_coarse when v(wtrip)=$&half rise=1
let lo = t_fall_coarse - 1.2
let hi = t_fall_coarse + 1.2
dc temp $&lo $&hi 0.02
wrdata warn_fall_fine.txt v(wtrip) v(vdd)

* hot state: the falling release, WHYST high as the circuit holds it there
alterparam hot=1
reset
dc temp -40 140 2
wrdata hot_coarse.txt v(trip) v(vdd)
let half = v(vdd)[0]/2
meas dc t_hot_coarse when v(trip)=$&half rise=1
let lo = t_hot_coarse - 1.2
let hi = t_hot_coarse + 1.2
dc temp $&lo $&hi 0.02
wrdata hot_fine.txt v(trip) v(vdd)
.endc
.end
