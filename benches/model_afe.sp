* SAITH model bench, block record: V_D, V_W and VA over temperature on saith_afe
* The trip bench's leg, cold (HYST and WHYST open), hot (HYST closed) and held (WHYST closed). I_D,
* I_W and VA are nets of saith_afe itself, so the extracted leaves keep their names.
.include afe.cir

.param hot=0 whyst=0

Vdd vdd 0 {vdd}
Vhy hyst_s 0 {hot*vdd}
Vwh whyst_s 0 {whyst*vdd}
Xleg vdd hyst_s trip whyst_s wtrip afe_leg

.control
set wr_singlescale
set wr_vecnames
dc temp 55 135 10
wrdata afe_cold.txt v(xleg.xdut.i_d) v(xleg.xdut.i_w) v(xleg.xdut.va) v(xleg.vbg) v(vdd)
alterparam hot=1
reset
dc temp 55 135 10
wrdata afe_hot.txt v(xleg.xdut.i_d) v(xleg.xdut.i_w) v(xleg.xdut.va) v(xleg.vbg) v(vdd)
alterparam hot=0
alterparam whyst=1
reset
dc temp 55 135 10
wrdata afe_held.txt v(xleg.xdut.i_d) v(xleg.xdut.i_w) v(xleg.xdut.va) v(xleg.vbg) v(vdd)
.endc
.end
