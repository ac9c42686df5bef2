* SAITH line bench: the rising trip of saith_afe at the corner's supply, 1.7 V and 1.95 V
* Three front ends, the cold state forced; a coarse sweep (2 C), then one fine sweep (0.02 C) over
* the three crossings. saith.trip prints rise_c, rise_lo_c, rise_hi_c and shift_c (1.7 to 1.95 V).
.include afe.cir

Vdd vdd 0 {vdd}
Vlo vdd_lo 0 1.7
Vhi vdd_hi 0 1.95
* the cold state: HYST and WHYST held low
Xnom vdd 0 trip 0 wtrip afe_leg
Xlo vdd_lo 0 trip_lo 0 wtrip_lo afe_leg
Xhi vdd_hi 0 trip_hi 0 wtrip_hi afe_leg

.control
set wr_singlescale
set wr_vecnames
dc temp -40 140 2
wrdata line_coarse.txt v(trip) v(vdd) v(trip_lo) v(vdd_lo) v(trip_hi) v(vdd_hi)
let half = v(vdd)[0]/2
meas dc t_nom when v(trip)=$&half rise=1
meas dc t_lo when v(trip_lo)=0.85 rise=1
meas dc t_hi when v(trip_hi)=0.975 rise=1
* one fine sweep that covers the three coarse crossings
let lo = t_nom
let hi = t_nom
if t_lo lt lo
  let lo = t_lo
end
if t_hi lt lo
  let lo = t_hi
end
if t_lo gt hi
  let hi = t_lo
end
if t_hi gt hi
  let hi = t_hi
end
let lo = lo - 1.2
let hi = hi + 1.2
dc temp $&lo $&hi 0.02
wrdata line_fine.txt v(trip) v(vdd) v(trip_lo) v(vdd_lo) v(trip_hi) v(vdd_hi)
.endc
.end
