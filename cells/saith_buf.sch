v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=I_BN}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=VBG}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=VFB}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=VA}
T {saith_buf: NMOS-input 5T OTA, PMOS common-source output loaded by the divider, Miller Cc with nulling Rz} -400 -300 0 0 0.2 0.2 {}
T {VFB: gate on the mirror-diode side (loop closes outside, VFB = VA); VBG: gate on the output side. EN low: all off} -400 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MB L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=I_BN}
C {devices/lab_pin.sym} 220 30 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=I_BN}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {MB 2/4: diode for I_BN (0.5 uA) from saith_bias} 140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=MT_0 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l5 lab=TL}
C {devices/lab_pin.sym} 480 30 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 440 0 0 0 {name=l7 lab=I_BN}
C {devices/lab_pin.sym} 480 0 0 0 {name=l8 lab=VSS}
T {MT_0 2/4: tail: 4 units of MB, 2 uA (slew I/Cc)} 400 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MT_1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 lab=TL}
C {devices/lab_pin.sym} 740 30 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 700 0 0 0 {name=l11 lab=I_BN}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=MT_2 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l13 lab=TL}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 960 0 0 0 {name=l15 lab=I_BN}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=MT_3 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l17 lab=TL}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l19 lab=I_BN}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M1 L=2 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=G3}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l22 lab=TL}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l23 lab=VFB}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
T {M1 20/2: input pair: near weak inversion for gm1, area for offset} 1440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M2 L=2 W=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l25 lab=O1}
C {devices/lab_pin.sym} 220 230 0 0 {name=l26 lab=TL}
C {devices/lab_pin.sym} 180 200 0 0 {name=l27 lab=VBG}
C {devices/lab_pin.sym} 220 200 0 0 {name=l28 lab=VSS}
T {M2 20/2: as M1} 140 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 200 0 0 {name=M3 L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 480 230 0 0 {name=l30 lab=G3}
C {devices/lab_pin.sym} 440 200 0 0 {name=l31 lab=G3}
C {devices/lab_pin.sym} 480 200 0 0 {name=l32 lab=VDD}
T {M3 2/4: mirror diode: lvt keeps M1 saturated at ss 1.7 V -40 C; long L, strong inversion for offset} 400 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 200 0 0 {name=M4 L=4 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 740 230 0 0 {name=l34 lab=O1}
C {devices/lab_pin.sym} 700 200 0 0 {name=l35 lab=G3}
C {devices/lab_pin.sym} 740 200 0 0 {name=l36 lab=VDD}
T {M4 2/4: as M3} 660 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 200 0 0 {name=M6 L=4 W=9.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l38 lab=VA}
C {devices/lab_pin.sym} 960 200 0 0 {name=l39 lab=O1}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l40 lab=VDD}
T {M6 9.4/4: output: 4.7x M4 (4.7 uA at M4's Vsg, no systematic offset); strong inversion keeps gm2 (30 uS) near gm1 (24 uS): zero gm2/Cc near unity gain} 920 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1240 200 0 0 {name=RZ L=90 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 170 0 0 {name=l41 lab=O1}
C {devices/lab_pin.sym} 1240 230 0 0 {name=l42 lab=NZ}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l43 lab=VSS}
T {RZ L=90: nulling: 90 um of 0p69, about 44 kohm >= 1/gm2 (33 k tt, 40 k ff 140 C res low): zero to the left half plane} 1180 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 200 0 0 {name=CC model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l44 lab=NZ}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l45 lab=VA}
T {CC 27x27: Miller Cc about 1.5 pF: unity gain gm1/Cc 2 MHz; slew 2 uA/Cc 1.3 V/us} 1440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=MCO L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 220 430 0 0 {name=l47 lab=O1}
C {devices/lab_pin.sym} 180 400 0 0 {name=l48 lab=EN}
C {devices/lab_pin.sym} 220 400 0 0 {name=l49 lab=VDD}
T {MCO 0.42/0.15: EN low: output PMOS gate to VDD} 140 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 400 0 0 {name=MCG L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 370 0 0 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 480 430 0 0 {name=l51 lab=G3}
C {devices/lab_pin.sym} 440 400 0 0 {name=l52 lab=EN}
C {devices/lab_pin.sym} 480 400 0 0 {name=l53 lab=VDD}
T {MCG 0.42/0.15: EN low: mirror gates to VDD} 400 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=MCB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 0 {name=l54 lab=I_BN}
C {devices/lab_pin.sym} 740 430 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 700 400 0 0 {name=l56 lab=ENB}
C {devices/lab_pin.sym} 740 400 0 0 {name=l57 lab=VSS}
T {MCB 0.42/0.15: EN low: tail gate to VSS} 660 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 400 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l59 lab=ENB}
C {devices/lab_pin.sym} 960 400 0 0 {name=l60 lab=EN}
C {devices/lab_pin.sym} 1000 400 0 0 {name=l61 lab=VDD}
T {MIP 0.84/0.15: EN inverter} 920 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 370 0 0 {name=l62 lab=ENB}
C {devices/lab_pin.sym} 1260 430 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l64 lab=EN}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l65 lab=VSS}
T {MIN 0.42/0.15: EN inverter} 1180 445 0 0 0.2 0.2 {}
