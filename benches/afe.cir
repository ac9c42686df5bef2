* SAITH front-end leg, shared by the trip and line benches
* EN high, HYST and WHYST from hyst_s and whyst_s through 1 kohm, 1.2 V bandgap through 20 kohm, TRIP
* and WTRIP each loaded by a kit gate.
.include ../spice/saith_afe.spice
* KLU: the temperature sweeps solve about a fifth faster, to the same trips (no .noise here)
.option klu

.subckt afe_leg vsup hyst_s trip whyst_s wtrip
Ren vsup en 1k
Vbg vbg_s 0 1.2
Rbg vbg_s vbg 20k
Rhy hyst_s hyst 1k
Rwh whyst_s whyst 1k
Xdut vsup 0 en vbg hyst trip whyst wtrip saith_afe
Xload trip 0 0 vsup vsup trip_b sky130_fd_sc_hd__inv_1
Xwload wtrip 0 0 vsup vsup wtrip_b sky130_fd_sc_hd__inv_1
.ends afe_leg
