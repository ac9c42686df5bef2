* SAITH supply bench: the whole macro's supply current, EN low then high, clock running
* One transient (a failed operating point can leave latches unsettled), averaged over whole cycles:
* idd_off_na with EN low (4 to 9 us), idd_on_ua after READY (30 to 40 us).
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
