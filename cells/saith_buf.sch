v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {saith_buf: NMOS-input 5T OTA, PMOS common-source output loaded by the divider, Miller Cc with nulling Rz} -640 -660 0 0 0.2 0.2 {}
T {VFB: gate on the mirror-diode side (loop closes outside, VFB = VA); VBG: gate on the output side. EN low: all off} -640 -630 0 0 0.2 0.2 {}
T {MIP 0.84/0.15,
MIN 0.42/0.15:
EN inverter} -640 -60 0 0 0.2 0.2 {}
T {MCB 0.42/0.15: EN low:
tail gate to VSS} -180 70 0 0 0.2 0.2 {}
T {MB 2/4: diode for I_BN
(0.5 uA) from saith_bias} 235 70 0 0 0.2 0.2 {}
T {MT 4 x 2/4: tail: 4 units of MB,
2 uA (slew I/Cc)} 515 5 0 0 0.2 0.2 {}
T {MCG 0.42/0.15: EN low:
mirror gates to VDD} 85 -450 0 0 0.2 0.2 {}
T {M3 2/4: mirror diode: lvt keeps
M1 saturated at ss 1.7 V -40 C;
long L, strong inversion for offset} 305 -450 0 0 0.2 0.2 {}
T {M4 2/4: as M3} 605 -345 0 0 0.2 0.2 {}
T {M1 20/2: input pair: near weak
inversion for gm1, area for offset} 0 -215 0 0 0.2 0.2 {}
T {M2 20/2: as M1} 600 -185 0 0 0.2 0.2 {}
T {MCO 0.42/0.15: EN low: output PMOS
gate to VSS, so CC holds 0 V (net3 = VA);
at VDD it held VDD, and VA dipped to
-0.36 V at enable} 600 -110 0 0 0.2 0.2 {}
T {M6 9.4/4: output: 4.7x M4 (4.7 uA at
M4's Vsg, no systematic offset); strong
inversion keeps gm2 (30 uS) near gm1
(24 uS): zero gm2/Cc near unity gain} 1030 -345 0 0 0.2 0.2 {}
T {RZ 0p35 L=54: nulling, 55 kohm tt; 52 k at
ff 140 C res low = 1.25/gm2 there (least gm2):
LHP zero near the output pole. 90 um of 0p69
(40 k < 1/gm2 there) left 58 deg. 0p35: that R
in half the length, a quarter of the area} 940 -255 0 0 0.2 0.2 {}
T {CC 27x27: Miller Cc about 1.5 pF: unity
gain gm1/Cc 2 MHz; slew 2 uA/Cc 1.3 V/us} 940 -135 0 0 0.2 0.2 {}
T {MDS 4/1 lvt: EN low: M6's drain off VA
(M6 is on); lvt to conduct at VA 1.2 V,
L 1 for a leak of tens of pA at 27 C;
W 8 cost 1.5 deg more at ff 140 C} 960 -215 0 0 0.2 0.2 {}
N -640 -480 1140 -480 {}
N -640 140 1140 140 {}
N -480 -330 -480 -480 {}
N -480 -300 -460 -300 {}
N -460 -300 -460 -480 {}
N -480 -130 -480 140 {}
N -480 -160 -460 -160 {}
N -460 -160 -460 140 {}
N -480 -270 -480 -230 {}
N -480 -230 -480 -190 {}
N -520 -300 -540 -300 {}
N -540 -300 -540 -230 {}
N -540 -230 -540 -160 {}
N -540 -160 -520 -160 {}
N -640 -230 -540 -230 {}
N -480 -230 -400 -230 {}
N -20 50 -20 140 {}
N -20 20 0 20 {}
N 0 20 0 140 {}
N 220 50 220 140 {}
N 220 20 200 20 {}
N 200 20 200 140 {}
N 400 50 400 140 {}
N 400 20 420 20 {}
N 420 20 420 140 {}
N -160 -40 -20 -40 {}
N -20 -40 220 -40 {}
N -20 -10 -20 -40 {}
N 220 -10 220 -40 {}
N 220 -40 300 -40 {}
N 300 -40 300 20 {}
N 260 20 300 20 {}
N 300 20 360 20 {}
N 60 -330 60 -480 {}
N 60 -300 80 -300 {}
N 80 -300 80 -480 {}
N 280 -330 280 -480 {}
N 280 -300 260 -300 {}
N 260 -300 260 -480 {}
N 520 -330 520 -480 {}
N 520 -300 540 -300 {}
N 540 -300 540 -480 {}
N 60 -270 60 -240 {}
N 60 -240 280 -240 {}
N 280 -270 280 -240 {}
N 280 -240 280 -170 {}
N 280 -240 360 -240 {}
N 360 -240 360 -300 {}
N 320 -300 360 -300 {}
N 360 -300 480 -300 {}
N -160 -140 240 -140 {}
N 560 -140 600 -140 {}
N 280 -140 300 -140 {}
N 300 -140 300 -100 {}
N 520 -140 500 -140 {}
N 500 -140 500 -100 {}
N 280 -110 280 -80 {}
N 280 -80 400 -80 {}
N 400 -80 520 -80 {}
N 520 -80 520 -110 {}
N 400 -80 400 -10 {}
N 520 -270 520 -220 {}
N 520 -220 520 -170 {}
N 920 -330 920 -480 {}
N 920 -300 940 -300 {}
N 940 -300 940 -480 {}
N 520 -220 720 -220 {}
N 720 -220 800 -220 {}
N 800 -220 840 -220 {}
N 840 -220 840 -300 {}
N 840 -300 880 -300 {}
N 720 -220 720 -200 {}
N 780 -190 760 -190 {}
N 760 -190 760 140 {}
N 800 -160 800 -140 {}
N 800 -80 800 -50 {}
N 800 -50 920 -50 {}
N 920 -270 920 -230 {}
N 920 -170 920 -50 {}
N 920 -200 940 -200 {}
N 920 -50 1220 -50 {}
C {devices/iopin.sym} -640 -480 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -640 140 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -640 -230 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -160 -40 0 1 {name=p4 lab=I_BN}
C {devices/ipin.sym} 600 -140 0 1 {name=p5 lab=VBG}
C {devices/ipin.sym} -160 -140 0 0 {name=p6 lab=VFB}
C {devices/opin.sym} 1220 -50 0 0 {name=p7 lab=VA}
C {sky130_fd_pr/pfet_01v8.sym} -500 -300 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -500 -160 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -400 -230 0 1 {name=l1 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} -40 20 0 0 {name=MCB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 20 0 1 {name=MB L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 20 0 0 {name=MT[3:0] L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 20 0 0 {name=l2 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} 40 -300 0 0 {name=MCG L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l3 sig_type=std_logic lab=EN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 1 {name=M3 L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=M4 L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 -140 0 0 {name=M1 L=2 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 -140 0 1 {name=M2 L=2 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 300 -100 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -170 0 0 {name=MCO L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -170 0 0 {name=l6 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 720 -140 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=M6 L=4 W=9.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -190 0 0 {name=RZ L=54 model=res_high_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -110 0 0 {name=CC model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -200 0 0 {name=MDS L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l22 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 940 -200 0 1 {name=l23 sig_type=std_logic lab=VDD}
