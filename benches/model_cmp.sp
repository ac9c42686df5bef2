* SAITH model bench, block record (b): the comparator's decision against the divider's tap.
* saith_bias and saith_core with VA forced by a source, HYST forced, and the core's I_D port
* (the pnp's emitter, V_D) forced by a source and swept upward: TRIP falls through VDD/2 at
* V_D = k VA - V_os. Two VA values give k and V_os; saith.model runs the deck in the cold
* state at 115 C and in the hot state at 75 C, near the trips, since the comparator's offset
* and the switch move with temperature. The caller sets .param hot (0 cold, 1 hot).
* Each VA: a coarse sweep (10 mV) over the comparator's range, a medium one (0.25 mV) within
* 6 mV of the coarse crossing and a fine one (10 uV, which also gives TRIP's slope) within
* 0.3 mV of the medium one. A sweep with no crossing fails the measure that places the next.

* VA either side of the bandgap's 1.2 V: 1.15 V here, 1.25 V by alterparam below; both keep the
* tap within the comparator's accurate range (0.35-0.65 V)
.param va=1.15

Vdd vdd 0 {vdd}
Ren vdd en 1k
Xbias vdd 0 en i_d i_bn i_bp saith_bias
* I_BN, the buffer's branch, is left open: it feeds the buffer alone. With the buffer in place
* at unity gain on a node of its own, the crossings came out the same to the microvolt and each
* sweep took four times as long.
Vva va 0 {va}
Vhy hyst_s 0 {hot*vdd}
Rhy hyst_s hyst 1k
Vd i_d 0 0.5
Xcore vdd 0 en i_d i_bp va hyst trip saith_core
Xload trip 0 0 vdd vdd trip_b sky130_fd_sc_hd__inv_1

.control
set wr_singlescale
set wr_vecnames
* VA low
dc vd 0.35 0.75 0.01
wrdata cmp_lo_coarse.txt v(trip) v(vdd) v(va)
let half = v(vdd)[0]/2
meas dc vd_lo_coarse when v(trip)=$&half fall=1
let lo = vd_lo_coarse - 0.006
let hi = vd_lo_coarse + 0.006
dc vd $&lo $&hi 0.00025
wrdata cmp_lo_medium.txt v(trip) v(vdd) v(va)
let half = v(vdd)[0]/2
meas dc vd_lo_medium when v(trip)=$&half fall=1
let lo = vd_lo_medium - 0.0003
let hi = vd_lo_medium + 0.0003
dc vd $&lo $&hi 0.00001
wrdata cmp_lo_fine.txt v(trip) v(vdd) v(va)
* VA high
alterparam va=1.25
reset
dc vd 0.35 0.75 0.01
wrdata cmp_hi_coarse.txt v(trip) v(vdd) v(va)
let half = v(vdd)[0]/2
meas dc vd_hi_coarse when v(trip)=$&half fall=1
let lo = vd_hi_coarse - 0.006
let hi = vd_hi_coarse + 0.006
dc vd $&lo $&hi 0.00025
wrdata cmp_hi_medium.txt v(trip) v(vdd) v(va)
let half = v(vdd)[0]/2
meas dc vd_hi_medium when v(trip)=$&half fall=1
let lo = vd_hi_medium - 0.0003
let hi = vd_hi_medium + 0.0003
dc vd $&lo $&hi 0.00001
wrdata cmp_hi_fine.txt v(trip) v(vdd) v(va)
.endc
.end
