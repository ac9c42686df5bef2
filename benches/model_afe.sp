* SAITH model bench, block record (a): the diode voltage V_D and the buffer's output VA over
* temperature, on saith_afe in the trip bench's leg (EN high, 1.2 V bandgap through 20 kohm,
* HYST forced by a bench source). Both hysteresis states, 55 to 135 C in 20 C steps, around
* both trips; saith.fit solves the diode law from 55, 95 and 135 C and takes the buffer
* offset at the trips (75 C hot, 115 C cold). V_D is the core's I_D port, VA a net of
* saith_afe: both are names that the extracted netlists keep.
.include afe.cir

* hot = 0: switch open (cold state); hot = 1: switch closed
.param hot=0

Vdd vdd 0 {vdd}
Vhy hyst_s 0 {hot*vdd}
Xleg vdd hyst_s trip afe_leg

.control
set wr_singlescale
set wr_vecnames
dc temp 55 135 20
wrdata afe_cold.txt v(xleg.xdut.i_d) v(xleg.xdut.va) v(xleg.vbg) v(vdd)
alterparam hot=1
reset
dc temp 55 135 20
wrdata afe_hot.txt v(xleg.xdut.i_d) v(xleg.xdut.va) v(xleg.vbg) v(vdd)
.endc
.end
