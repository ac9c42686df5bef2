* SAITH trip bench: rising trip and falling release of saith_afe, hysteresis forced by pin
* Each state: a coarse sweep (2 C) over the whole range, then a fine one (0.02 C) within 1.2 C of
* the coarse crossing; saith.trip reads the four sweeps and prints rise_c, fall_c and hyst_c.
* A state with no crossing fails the measure that places its fine sweep: no figure.
.include afe.cir

* hot = 0: switch open, the rising trip; hot = 1: switch closed, the release
.param hot=0

Vdd vdd 0 {vdd}
* hysteresis state forced by a bench source: 0 cold, vdd hot
Vhy hyst_s 0 {hot*vdd}
Xleg vdd hyst_s trip afe_leg

.control
set wr_singlescale
set wr_vecnames
* cold state: the rising trip
dc temp -40 140 2
wrdata cold_coarse.txt v(trip) v(vdd)
let half = v(vdd)[0]/2
meas dc t_cold_coarse when v(trip)=$&half rise=1
let lo = t_cold_coarse - 1.2
let hi = t_cold_coarse + 1.2
dc temp $&lo $&hi 0.02
wrdata cold_fine.txt v(trip) v(vdd)
* hot state: the falling release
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
