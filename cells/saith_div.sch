v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {saith_div: divider with hysteresis switch} 150 -260 0 0 0.3 0.3 {}
T {Unit: res_high_po_1p41, W 1.41 (narrowest the matching
plan allows), L 12: about 3.04 kohm at 27 C tt.
100 units, about 304 kohm, 3.9 uA from 1.2 V.
Ratios from unit counts only: k_c = 43/100, k_h = 43/87.
Vector instances: each unit its own device, no m.} 150 -225 0 0 0.2 0.2 {}
N 0 -230 0 -250 {lab=VA,t[1:43]}
N 0 -170 0 -150 {lab=t[1:43],H}
N 0 -30 0 -50 {lab=H,h[1:12]}
N 0 30 0 50 {lab=h[1:12],TAP}
N 0 170 0 150 {lab=TAP,b[1:42]}
N 0 230 0 250 {lab=b[1:42],VSS}
N -20 -200 -60 -200 {lab=VSS}
N -20 0 -60 0 {lab=VSS}
N -20 200 -60 200 {lab=VSS}
N -60 -200 -60 320 {lab=VSS}
N -280 320 -60 320 {lab=VSS}
N -180 170 -180 150 {lab=VSS}
N -180 150 -240 150 {lab=VSS}
N -240 150 -240 320 {lab=VSS}
N -200 200 -240 200 {lab=VSS}
N -180 230 -180 320 {lab=VSS}
N 420 -30 420 -80 {lab=H}
N 420 30 420 80 {lab=TAP}
N 420 80 520 80 {lab=TAP}
N 340 0 380 0 {lab=HYST}
N 340 0 340 100 {lab=HYST}
N 300 100 340 100 {lab=HYST}
N 420 0 460 0 {lab=VSS}
C {devices/iopin.sym} -140 -250 0 1 {name=p_VA lab=VA}
C {devices/iopin.sym} 520 80 0 0 {name=p_TAP lab=TAP}
C {devices/ipin.sym} 300 100 0 0 {name=p_HYST lab=HYST}
C {devices/iopin.sym} -280 320 0 1 {name=p_VSS lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -200 0 0 {name=RT[1:44] L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -250 0 1 {name=l1 sig_type=std_logic lab=VA,t[1:43]}
C {devices/lab_pin.sym} 0 -150 0 1 {name=l2 sig_type=std_logic lab=t[1:43],H}
T {R_top: 44 units, VA to H} -75 -215 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=RH[1:13] L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -50 0 1 {name=l3 sig_type=std_logic lab=H,h[1:12]}
C {devices/lab_pin.sym} 0 50 0 1 {name=l4 sig_type=std_logic lab=h[1:12],TAP}
T {R_hyst: 13 units, H to TAP} -75 -15 0 1 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 200 0 0 {name=RB[1:43] L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 150 0 1 {name=l5 sig_type=std_logic lab=TAP,b[1:42]}
C {devices/lab_pin.sym} 0 250 0 1 {name=l6 sig_type=std_logic lab=b[1:42],VSS}
T {R_bot: 43 units, TAP to VSS.
Counts from V_D(115 C)/1.2 and V_D(75 C)/1.2;
one unit moves the trip about 6 C,
so the diode current centres it.} 120 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -180 200 0 0 {name=RD[1:4] L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
T {Dummies: ends
and body on VSS} -170 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MSW L=0.15 W=8 nf=1 mult=1}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l7 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 460 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {Switch W/L 8/0.15 across R_hyst:
R_on about 250 ohm tt,
330 ohm ss 140 C (VDD 1.7 V,
source at 0.59 V) = 0.12% of
R_top + R_bot (limit 0.25%);
min L for lowest R_on per area.} 380 110 0 0 0.2 0.2 {}
