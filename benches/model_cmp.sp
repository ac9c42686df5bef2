* SAITH model bench, block record: one comparator's threshold against a forced tap
* saith.model sets hot, whyst and warn (0 for the main comparator, 1 for WARN's) and the temperature
.param va=1.15

Vdd vdd 0 {vdd}
Ren vdd en 1k
Xbias vdd 0 en i_d i_bn i_bp i_w i_bp2 whyst saith_bias
* I_BN feeds the buffer alone and is left open. With the buffer in place on a node of its own the
* crossings were the same to the microvolt, and each sweep took four times as long.
Vva va 0 {va}
Vhy hyst_s 0 {hot*vdd}
Rhy hyst_s hyst 1k
Vwh whyst_s 0 {whyst*vdd}
Rwh whyst_s whyst 1k
Xcore vdd 0 en i_d i_bp va hyst trip i_w i_bp2 wtrip saith_core
Xload trip 0 0 vdd vdd trip_b sky130_fd_sc_hd__inv_1
Xwload wtrip 0 0 vdd vdd wtrip_b sky130_fd_sc_hd__inv_1

* Bench routing: the swept input goes to the comparator under test, the other input sits at 0.6 V,
* above the tap (cool), and out is the output under test.
Vsw sweep 0 0.5
Bd i_d 0 V = {warn} * 0.6 + (1 - {warn}) * v(sweep)
Bw i_w 0 V = (1 - {warn}) * 0.6 + {warn} * v(sweep)
Bout out 0 V = (1 - {warn}) * v(trip) + {warn} * v(wtrip)

.control
set wr_singlescale
set wr_vecnames
* VA low: coarse, medium and fine
dc vsw 0.35 0.75 0.01
wrdata cmp_lo_coarse.txt v(out) v(vdd) v(va)
let half = v(vdd)[0]/2
meas dc lo_coarse when v(out)=$&half fall=1
let lo = lo_coarse - 0.006
let hi = lo_coarse + 0.006
dc vsw $&lo $&hi 0.00025
wrdata cmp_lo_medium.txt v(out) v(vdd) v(va)
let half = v(vdd)[0]/2
meas dc lo_medium when v(out)=$&half fall=1
let lo = lo_medium - 0.0003
let hi = lo_medium + 0.0003
dc vsw $&lo $&hi 0.00001
wrdata cmp_lo_fine.txt v(out) v(vdd) v(va)
* VA high
alterparam va=1.25
reset
dc vsw 0.35 0.75 0.01
wrdata cmp_hi_coarse.txt v(out) v(vdd) v(va)
let half = v(vdd)[0]/2
meas dc hi_coarse when v(out)=$&half fall=1
let lo = hi_coarse - 0.006
let hi = hi_coarse + 0.006
dc vsw $&lo $&hi 0.00025
wrdata cmp_hi_medium.txt v(out) v(vdd) v(va)
let half = v(vdd)[0]/2
meas dc hi_medium when v(out)=$&half fall=1
let lo = hi_medium - 0.0003
let hi = hi_medium + 0.0003
dc vsw $&lo $&hi 0.00001
wrdata cmp_hi_fine.txt v(out) v(vdd) v(va)
.endc
.end
