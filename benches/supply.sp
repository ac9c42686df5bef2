* SAITH supply bench: supply current of the whole macro, disabled then enabled, with the
* 1 MHz clock running throughout (SAITH specification, section 6; SAITH architecture,
* section 5; review finding DR-11). Both figures come from one transient, averaged over
* whole clock cycles, since a failed operating point can leave latches unsettled.
*   idd_off_na: EN low, 4 to 9 us (five cycles).
*   idd_on_ua: EN high from 10 us, after READY (about 24 us), 30 to 40 us (ten cycles).
.include macro.cir

* EN: low, then a 10 ns edge at 10 us, through a logic output's resistance.
Ven en_s 0 PWL(0 0 10u 0 10.01u {vdd})
Ren en_s en 1k
* The bandgap voltage through 20 kohm.
Vbg vbg_s 0 1.2
Rbg vbg_s vbg 20k
* TFORCE held low through a logic output's resistance.
Rtf tforce 0 1k

.control
save v(vdd) i(vdd) v(ready) v(flag)
tran 2n 40u
meas tran i_off avg i(vdd) from=4u to=9u
meas tran i_on avg i(vdd) from=30u to=40u
meas tran ready_at find v(ready) at=30u
let idd_off_na = -i_off * 1e9
let idd_on_ua = -i_on * 1e6
print idd_off_na ready_at
* the enabled current counts only once READY is high
if ready_at gt v(vdd)[0]/2
  print idd_on_ua
end
.endc
.end
