* SAITH pm bench: phase margin of the bandgap buffer's loop, divider and comparator on VA
* Loop broken between VA and VFB by Vinj (0 V DC, 1 V AC); T = -v(va)/v(vfb), once a HYST state.
* Prints pm_deg (signoff judges the worse) and ugf_mhz. A loop that never crosses unity fails.
.param hyst=0

Vdd vdd 0 {vdd}
* EN high through a logic output's resistance
Ven en_s 0 {vdd}
Ren en_s en 1k
* bandgap through 20 kohm
Vbg vbg_s 0 1.2
Rbg vbg_s vbg 20k
* HYST forced: 0 cold (switch open), 1 hot (switch closed)
Vh hyst_s 0 {hyst*vdd}
Rh hyst_s hyst 1k
xbias vdd 0 en i_d i_bn i_bp saith_bias
xbuf vdd 0 en i_bn vbg vfb va saith_buf
xcore vdd 0 en i_d i_bp va hyst trip saith_core
* loop broken: VFB = VA + Vinj
Vinj vfb va DC 0 AC 1
* estimated wire loads of saith_afe (not drawn yet)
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
