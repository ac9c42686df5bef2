* SAITH pm bench: phase margin of the bandgap buffer's loop (SAITH architecture, sections 5-6;
* review findings DR-1 and DR-6). saith_bias, saith_buf and saith_core are wired as saith_afe
* wires them, but the loop is broken between VA and VFB by a series source Vinj: zero DC, so the
* operating point is the closed loop's, and AC 1 V. VFB is an OTA gate, so the voltage injected
* there sees no loading and T = -v(va)/v(vfb) is the loop gain. The divider and the comparator
* stay on VA. One run per hysteresis state (HYST from a bench source through 1 kohm):
*   pm_deg   180 + phase of T where |T| = 1 (signoff judges the worse of the two printed)
*   ugf_mhz  that unity-gain frequency
* A loop gain that never crosses unity leaves its measure undefined, and the run fails.
.include ../spice/saith_core.spice
.param hyst=0

Vdd vdd 0 {vdd}
* EN held high through a logic output's resistance.
Ven en_s 0 {vdd}
Ren en_s en 1k
* The bandgap voltage through 20 kohm.
Vbg vbg_s 0 1.2
Rbg vbg_s vbg 20k
* HYST forced by the bench: 0 = cold state (switch open), 1 = hot state (switch closed).
Vh hyst_s 0 {hyst*vdd}
Rh hyst_s hyst 1k
xbias vdd 0 en i_d i_bn i_bp saith_bias
xbuf vdd 0 en i_bn vbg vfb va saith_buf
xcore vdd 0 en i_d i_bp va hyst trip saith_core
* the loop broken: VFB = VA + Vinj
Vinj vfb va DC 0 AC 1
* Estimated wire loads, as in saith_afe.
cw_va va 0 15f
cw_id i_d 0 15f
cw_ibn i_bn 0 15f
cw_ibp i_bp 0 15f

.control
set num_threads=1
save va vfb
* cold state
ac dec 50 1k 1g
let t0 = -v(va)/v(vfb)
let ph0 = 180/pi*cph(t0)
meas ac ugf0 when vdb(t0)=0 fall=1
meas ac phu0 find ph0 at=ugf0
let pm_deg = 180 + phu0
let ugf_mhz = ugf0/1e6
print pm_deg ugf_mhz
* hot state
alterparam hyst=1
reset
ac dec 50 1k 1g
let t1 = -v(va)/v(vfb)
let ph1 = 180/pi*cph(t1)
meas ac ugf1 when vdb(t1)=0 fall=1
meas ac phu1 find ph1 at=ugf1
let pm_deg = 180 + phu1
let ugf_mhz = ugf1/1e6
print pm_deg ugf_mhz
.endc
.end
