* The SAITH analog front end with its bench drive, shared by the trip and line benches:
* EN held high through a logic output's resistance, the bandgap voltage (1.2 V, constant
* over temperature) through 20 kohm, HYST forced from hyst_s through a logic output's
* resistance, and TRIP loaded by a kit gate of the sequencer's drive.
.include ../spice/saith_core.spice
.include ../spice/saith_afe.spice

.subckt afe_leg vsup hyst_s trip
Ren vsup en 1k
Vbg vbg_s 0 1.2
Rbg vbg_s vbg 20k
Rhy hyst_s hyst 1k
Xdut vsup 0 en vbg hyst trip saith_afe
Xload trip 0 0 vsup vsup trip_b sky130_fd_sc_hd__inv_1
.ends afe_leg
