* saith_core: the part of SAITH that is drawn as one layout (SAITH architecture, section 3):
* the pnp sensor, the res_high_po divider with its hysteresis switch, and the comparator.
* Leaf cells come from their xschem schematics (cells/), netlisted into build/cells by make.
* TRIP = 1 when V_D < TAP: the die is hotter than the tap's threshold. The sensor's
* emitter node is the port I_D itself: the reference's current flows into it.
.subckt saith_core VDD VSS EN I_D I_BP VA HYST TRIP
xsense I_D VSS saith_sense
xdiv VA TAP HYST VSS saith_div
xcomp VDD VSS EN I_BP I_D TAP TRIP saith_comp
* Estimated wire loads (metal 1/2 at about 0.1 fF/um), dropped once the core is drawn:
* V_D runs from the sensor to the comparator's gate, about 100 um.
cw_vd I_D VSS 10f
* TAP runs from the divider's centre to the comparator's other gate, about 100 um.
cw_tap TAP VSS 10f
.ends saith_core
