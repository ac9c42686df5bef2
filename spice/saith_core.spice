* saith_core: the drawn core of SAITH (SAITH architecture, section 3; layout/saith_core.tcl):
* the pnp sensor, the res_high_po divider with its hysteresis switch, and the comparator;
* a second pnp and comparator for WARN (SAITH architecture, section 11).
* make writes build/cells/saith_core.spice from the three leaf netlists and this level.
* TRIP = 1 when V_D < TAP, WTRIP = 1 when V_W < TAP. Each sensor's emitter is a port (I_D,
* I_W): the reference's current flows into it. No estimated wire loads: the benches simulate
* the extracted layout.
.subckt saith_core VDD VSS EN I_D I_BP VA HYST TRIP I_W I_BP2 WTRIP
xsense I_D VSS saith_sense
xdiv VA TAP HYST VSS saith_div
xcomp VDD VSS EN I_BP I_D TAP TRIP saith_comp

* warning threshold: V_W = V_D - V_T ln N_W on a matched pnp, against the same TAP
xwsense I_W VSS saith_sense
xwcomp VDD VSS EN I_BP2 I_W TAP WTRIP saith_comp
.ends saith_core
