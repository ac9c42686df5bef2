* SAITH trip bench: rising trip and falling release of saith_afe, hysteresis forced by pin
* (SAITH specification, sections 3 and 6; SAITH architecture, section 6).
* Each state is swept over temperature twice: coarse over the whole range, then fine
* (0.01 C) around the coarse crossing; saith.trip reads the four sweeps from the run's
* folder and prints rise_c, fall_c and hyst_c. A state with no crossing fails the measure
* that places its fine sweep, and the run gives no figure.
.include ../spice/saith_core.spice
.include ../spice/saith_afe.spice

* hot = 0: switch open, the cold (rising) threshold; hot = 1: switch closed, the release.
.param hot=0

Vdd vdd 0 {vdd}
* EN held high through a logic output's resistance.
Ven en_s 0 {vdd}
Ren en_s en 1k
* The bandgap voltage, constant over temperature, through 20 kohm.
Vbg vbg_s 0 1.2
Rbg vbg_s vbg 20k
* The hysteresis state forced by a bench source through a logic output's resistance.
Vhy hyst_s 0 {hot*vdd}
Rhy hyst_s hyst 1k
Xdut vdd 0 en vbg hyst trip saith_afe
* TRIP's next stage: a kit gate of the sequencer's drive.
Xload trip 0 0 vdd vdd trip_b sky130_fd_sc_hd__inv_1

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
