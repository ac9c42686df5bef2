* SAITH trip bench: rising trip and falling release of saith_afe, hysteresis forced by pin
* (SAITH specification, sections 3 and 6; SAITH architecture, section 6).
* Each state is swept over temperature twice: coarse over the whole range, then fine
* (0.01 C) around the coarse crossing; saith.trip reads the four sweeps from the run's
* folder and prints rise_c, fall_c and hyst_c. A state with no crossing fails the measure
* that places its fine sweep, and the run gives no figure.
.include afe.cir

* hot = 0: switch open, the cold (rising) threshold; hot = 1: switch closed, the release.
.param hot=0

Vdd vdd 0 {vdd}
* The hysteresis state forced by a bench source: 0 cold, vdd hot.
Vhy hyst_s 0 {hot*vdd}
Xleg vdd hyst_s trip afe_leg

.control
set wr_singlescale
set wr_vecnames
* cold state: the rising trip
dc temp -40 140 1
wrdata cold_coarse.txt v(trip) v(vdd)
let half = v(vdd)[0]/2
meas dc t_cold_coarse when v(trip)=$&half rise=1
let lo = t_cold_coarse - 1.5
let hi = t_cold_coarse + 1.5
dc temp $&lo $&hi 0.01
wrdata cold_fine.txt v(trip) v(vdd)
* hot state: the falling release
alterparam hot=1
reset
dc temp -40 140 1
wrdata hot_coarse.txt v(trip) v(vdd)
let half = v(vdd)[0]/2
meas dc t_hot_coarse when v(trip)=$&half rise=1
let lo = t_hot_coarse - 1.5
let hi = t_hot_coarse + 1.5
dc temp $&lo $&hi 0.01
wrdata hot_fine.txt v(trip) v(vdd)
.endc
.end
