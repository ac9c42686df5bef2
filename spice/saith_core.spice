* saith_core: the drawn core of SAITH (SAITH architecture, section 3; layout/saith_core.tcl):
* the pnp sensor, the res_high_po divider with its hysteresis switch, and the comparator.
* make writes build/cells/saith_core.spice from the three leaf netlists and this level.
* TRIP = 1 when V_D < TAP. The sensor's emitter is the port I_D: the reference's current
* flows into it. No estimated wire loads: the benches simulate the extracted layout.
.subckt saith_core VDD VSS EN I_D I_BP VA HYST TRIP
xsense I_D VSS saith_sense
xdiv VA TAP HYST VSS saith_div
xcomp VDD VSS EN I_BP I_D TAP TRIP saith_comp
.ends saith_core
