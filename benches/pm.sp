* SAITH pm bench: phase margin of the bandgap buffer's loop, divider and comparator on VA
* Loop broken between VA and VFB by Middlebrook's voltage and current injections, once a HYST
* state: T = (Tv Ti - 1)/(Tv + Ti + 2). Prints pm_deg and ugf_mhz; writes pm_cold.txt, pm_hot.txt.
.param hyst=0 vac=1 iac=0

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
* WHYST low through 1 kohm
Rwh whyst 0 1k
xbias vdd 0 en i_d i_bn i_bp i_w i_bp2 whyst saith_bias
xbuf vdd 0 en i_bn vbg vfb va saith_buf
xcore vdd 0 en i_d i_bp va hyst trip i_w i_bp2 wtrip saith_core
* loop broken: VFB = VA + Vinj (voltage injection); Iinj into VA (current injection)
Vinj vfb va DC 0 AC {vac}
Iinj 0 va DC 0 AC {iac}

.control
set num_threads=1
save va vfb i(vinj)
set wr_singlescale
set wr_vecnames
* cold state: voltage injection, then current injection
ac dec 50 1k 1g
let tv = -v(va)/v(vfb)
set pv = $curplot
alterparam vac=0
alterparam iac=1
reset
ac dec 50 1k 1g
* i(vinj) flows from VFB through Vinj into VA: the open end draws -i(vinj), the buffer the rest
let ix = -i(vinj)
let ti = (1 - ix)/ix
let tv = {$pv}.tv
let t0 = (tv*ti - 1)/(tv + ti + 2)
let ph0 = 180/pi*cph(t0)
meas ac ugf0 when vdb(t0)=0 fall=1
meas ac phu0 find ph0 at=ugf0
let pm_deg = 180 + phu0
let ugf_mhz = ugf0/1e6
print pm_deg ugf_mhz
let t0_db = db(t0)
wrdata pm_cold.txt t0_db ph0
* hot state
alterparam hyst=1
alterparam vac=1
alterparam iac=0
reset
ac dec 50 1k 1g
let tv = -v(va)/v(vfb)
set pv = $curplot
alterparam vac=0
alterparam iac=1
reset
ac dec 50 1k 1g
let ix = -i(vinj)
let ti = (1 - ix)/ix
let tv = {$pv}.tv
let t1 = (tv*ti - 1)/(tv + ti + 2)
let ph1 = 180/pi*cph(t1)
meas ac ugf1 when vdb(t1)=0 fall=1
meas ac phu1 find ph1 at=ugf1
let pm_deg = 180 + phu1
let ugf_mhz = ugf1/1e6
print pm_deg ugf_mhz
let t1_db = db(t1)
wrdata pm_hot.txt t1_db ph1
.endc
.end
