v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=I_D}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=I_BN}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=I_BP}
T {saith_bias: weak-inversion beta multiplier, I = V_T ln(K)/R (bulks at VSS), R res_high_po: the diode current follows 1/R} -400 -300 0 0 0.2 0.2 {}
T {Start-up: MXN (Vgs = VBP-VBN) holds X low while the reference is off, MS kicks VBN; MXP pulls X high once running; EN low clamps every branch off} -400 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M3_0 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 220 30 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=VBP}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
T {M3_0 1/4: PMOS unit: L=4 for the I_D mirror (1.6% sigma, budget 3%); small gates: 29 units on VBP still start in 1 us; diode of the reference} 140 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=M3_1 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 480 30 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 440 0 0 0 {name=l7 lab=VBP}
C {devices/lab_pin.sym} 480 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M3_2 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 740 30 0 0 {name=l10 lab=VBP}
C {devices/lab_pin.sym} 700 0 0 0 {name=l11 lab=VBP}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=M3_3 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l14 lab=VBP}
C {devices/lab_pin.sym} 960 0 0 0 {name=l15 lab=VBP}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=M3_4 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l18 lab=VBP}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l19 lab=VBP}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M3_5 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l22 lab=VBP}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l23 lab=VBP}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M3_6 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 220 230 0 0 {name=l26 lab=VBP}
C {devices/lab_pin.sym} 180 200 0 0 {name=l27 lab=VBP}
C {devices/lab_pin.sym} 220 200 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 200 0 0 {name=M3_7 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 480 230 0 0 {name=l30 lab=VBP}
C {devices/lab_pin.sym} 440 200 0 0 {name=l31 lab=VBP}
C {devices/lab_pin.sym} 480 200 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=M4_0 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 740 230 0 0 {name=l34 lab=VBN}
C {devices/lab_pin.sym} 700 200 0 0 {name=l35 lab=VBP}
C {devices/lab_pin.sym} 740 200 0 0 {name=l36 lab=VDD}
T {M4_0 1/4: units as M3: 1:1 loop mirror} 660 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 200 0 0 {name=M4_1 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l38 lab=VBN}
C {devices/lab_pin.sym} 960 200 0 0 {name=l39 lab=VBP}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 200 0 0 {name=M4_2 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 170 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1260 230 0 0 {name=l42 lab=VBN}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l43 lab=VBP}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=M4_3 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l46 lab=VBN}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l47 lab=VBP}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M4_4 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 220 430 0 0 {name=l50 lab=VBN}
C {devices/lab_pin.sym} 180 400 0 0 {name=l51 lab=VBP}
C {devices/lab_pin.sym} 220 400 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 400 0 0 {name=M4_5 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 370 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 480 430 0 0 {name=l54 lab=VBN}
C {devices/lab_pin.sym} 440 400 0 0 {name=l55 lab=VBP}
C {devices/lab_pin.sym} 480 400 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=M4_6 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 740 430 0 0 {name=l58 lab=VBN}
C {devices/lab_pin.sym} 700 400 0 0 {name=l59 lab=VBP}
C {devices/lab_pin.sym} 740 400 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 400 0 0 {name=M4_7 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l62 lab=VBN}
C {devices/lab_pin.sym} 960 400 0 0 {name=l63 lab=VBP}
C {devices/lab_pin.sym} 1000 400 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 400 0 0 {name=M1 L=2 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 370 0 0 {name=l65 lab=VBN}
C {devices/lab_pin.sym} 1260 430 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l67 lab=VBN}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l68 lab=VSS}
T {M1 10/2: wide: weak inversion at 1 uA} 1180 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M2_0 L=2 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l69 lab=VBP}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l70 lab=NR}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l71 lab=VBN}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l72 lab=VSS}
T {M2_0 10/2: K=8 units of M1: dVgs = V_T ln K across R} 1440 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M2_1 L=2 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l73 lab=VBP}
C {devices/lab_pin.sym} 220 630 0 0 {name=l74 lab=NR}
C {devices/lab_pin.sym} 180 600 0 0 {name=l75 lab=VBN}
C {devices/lab_pin.sym} 220 600 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 600 0 0 {name=M2_2 L=2 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 570 0 0 {name=l77 lab=VBP}
C {devices/lab_pin.sym} 480 630 0 0 {name=l78 lab=NR}
C {devices/lab_pin.sym} 440 600 0 0 {name=l79 lab=VBN}
C {devices/lab_pin.sym} 480 600 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=M2_3 L=2 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 0 {name=l81 lab=VBP}
C {devices/lab_pin.sym} 740 630 0 0 {name=l82 lab=NR}
C {devices/lab_pin.sym} 700 600 0 0 {name=l83 lab=VBN}
C {devices/lab_pin.sym} 740 600 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 600 0 0 {name=M2_4 L=2 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l85 lab=VBP}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l86 lab=NR}
C {devices/lab_pin.sym} 960 600 0 0 {name=l87 lab=VBN}
C {devices/lab_pin.sym} 1000 600 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 600 0 0 {name=M2_5 L=2 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 570 0 0 {name=l89 lab=VBP}
C {devices/lab_pin.sym} 1260 630 0 0 {name=l90 lab=NR}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l91 lab=VBN}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M2_6 L=2 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l93 lab=VBP}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l94 lab=NR}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l95 lab=VBN}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M2_7 L=2 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l97 lab=VBP}
C {devices/lab_pin.sym} 220 830 0 0 {name=l98 lab=NR}
C {devices/lab_pin.sym} 180 800 0 0 {name=l99 lab=VBN}
C {devices/lab_pin.sym} 220 800 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 460 800 0 0 {name=R1 L=37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 770 0 0 {name=l101 lab=NR}
C {devices/lab_pin.sym} 460 830 0 0 {name=l102 lab=NR1}
C {devices/lab_pin.sym} 440 800 0 0 {name=l103 lab=VSS}
T {R1 L=37: 4 x 37 um of 0p69 in series, about 72 kohm: I = 1.0 uA at tt 27 C} 400 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 800 0 0 {name=R2 L=37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 770 0 0 {name=l104 lab=NR1}
C {devices/lab_pin.sym} 720 830 0 0 {name=l105 lab=NR2}
C {devices/lab_pin.sym} 700 800 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 980 800 0 0 {name=R3 L=37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 770 0 0 {name=l107 lab=NR2}
C {devices/lab_pin.sym} 980 830 0 0 {name=l108 lab=NR3}
C {devices/lab_pin.sym} 960 800 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1240 800 0 0 {name=R4 L=37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 770 0 0 {name=l110 lab=NR3}
C {devices/lab_pin.sym} 1240 830 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MD_0 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l114 lab=I_D}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l115 lab=VBP}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l116 lab=VDD}
T {MD_0 1/4: I_D = 9/8 of the reference (MD_0..MD_8); ratio in 1/8 steps} 1440 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=MD_1 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l118 lab=I_D}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l119 lab=VBP}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 460 1000 0 0 {name=MD_2 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 970 0 0 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 480 1030 0 0 {name=l122 lab=I_D}
C {devices/lab_pin.sym} 440 1000 0 0 {name=l123 lab=VBP}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 1000 0 0 {name=MD_3 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 970 0 0 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 740 1030 0 0 {name=l126 lab=I_D}
C {devices/lab_pin.sym} 700 1000 0 0 {name=l127 lab=VBP}
C {devices/lab_pin.sym} 740 1000 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 1000 0 0 {name=MD_4 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 970 0 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 1000 1030 0 0 {name=l130 lab=I_D}
C {devices/lab_pin.sym} 960 1000 0 0 {name=l131 lab=VBP}
C {devices/lab_pin.sym} 1000 1000 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1000 0 0 {name=MD_5 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 970 0 0 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 1260 1030 0 0 {name=l134 lab=I_D}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l135 lab=VBP}
C {devices/lab_pin.sym} 1260 1000 0 0 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=MD_6 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 970 0 0 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 1520 1030 0 0 {name=l138 lab=I_D}
C {devices/lab_pin.sym} 1480 1000 0 0 {name=l139 lab=VBP}
C {devices/lab_pin.sym} 1520 1000 0 0 {name=l140 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MD_7 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l142 lab=I_D}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l143 lab=VBP}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2020 800 0 0 {name=MD_8 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 770 0 0 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 2040 830 0 0 {name=l206 lab=I_D}
C {devices/lab_pin.sym} 2000 800 0 0 {name=l207 lab=VBP}
C {devices/lab_pin.sym} 2040 800 0 0 {name=l208 lab=VDD}
T {MD_8 1/4: ninth unit: I_D = 9/8 of the reference centres the rising trip at tt (115 C)} 1960 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1200 0 0 {name=MBN_0 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1170 0 0 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 480 1230 0 0 {name=l146 lab=I_BN}
C {devices/lab_pin.sym} 440 1200 0 0 {name=l147 lab=VBP}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l148 lab=VDD}
T {MBN_0 1/4: I_BN = 4/8 of the reference} 400 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1200 0 0 {name=MBN_1 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1170 0 0 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 740 1230 0 0 {name=l150 lab=I_BN}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l151 lab=VBP}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 1200 0 0 {name=MBN_2 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l154 lab=I_BN}
C {devices/lab_pin.sym} 960 1200 0 0 {name=l155 lab=VBP}
C {devices/lab_pin.sym} 1000 1200 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1200 0 0 {name=MBN_3 L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1170 0 0 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 1260 1230 0 0 {name=l158 lab=I_BN}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l159 lab=VBP}
C {devices/lab_pin.sym} 1260 1200 0 0 {name=l160 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MBP L=2 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l161 lab=I_BP}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l163 lab=VBN}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l164 lab=VSS}
T {MBP 10/2: copy of M1 (same Vgs): I_BP sunk, 1 uA} 1440 1245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MXP L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l166 lab=X}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l167 lab=VBP}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l168 lab=VDD}
T {MXP 1/4: start-up sense: a unit copy pulls X high only once the PMOS conduct} 140 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1400 0 0 {name=MXN_0 L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1370 0 0 {name=l169 lab=X}
C {devices/lab_pin.sym} 480 1430 0 0 {name=l170 lab=XN1}
C {devices/lab_pin.sym} 440 1400 0 0 {name=l171 lab=VBP}
C {devices/lab_pin.sym} 480 1400 0 0 {name=l172 lab=VSS}
T {MXN_0 0.42/10: 3 in series hold X low while off (Vgs = VBP-VBN = VDD); near Vth once running (ff 140 C): long stack keeps its leak to a few nA} 400 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1400 0 0 {name=MXN_1 L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1370 0 0 {name=l173 lab=XN1}
C {devices/lab_pin.sym} 740 1430 0 0 {name=l174 lab=XN2}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l175 lab=VBP}
C {devices/lab_pin.sym} 740 1400 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1400 0 0 {name=MXN_2 L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1370 0 0 {name=l177 lab=XN2}
C {devices/lab_pin.sym} 1000 1430 0 0 {name=l178 lab=VBN}
C {devices/lab_pin.sym} 960 1400 0 0 {name=l179 lab=VBP}
C {devices/lab_pin.sym} 1000 1400 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1400 0 0 {name=ME L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1370 0 0 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 1260 1430 0 0 {name=l182 lab=NS}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l183 lab=ENB}
C {devices/lab_pin.sym} 1260 1400 0 0 {name=l184 lab=VDD}
T {ME 2/0.15: start-up path open only while EN high} 1180 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1400 0 0 {name=MS L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1370 0 0 {name=l185 lab=NS}
C {devices/lab_pin.sym} 1520 1430 0 0 {name=l186 lab=VBN}
C {devices/lab_pin.sym} 1480 1400 0 0 {name=l187 lab=X}
C {devices/lab_pin.sym} 1520 1400 0 0 {name=l188 lab=VDD}
T {MS 2/1: kick into VBN while X is low} 1440 1445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=MCP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l190 lab=VBP}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l191 lab=EN}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l192 lab=VDD}
T {MCP 0.42/0.15: EN low: PMOS gates to VDD} 140 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1600 0 0 {name=MCN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1570 0 0 {name=l193 lab=VBN}
C {devices/lab_pin.sym} 480 1630 0 0 {name=l194 lab=VSS}
C {devices/lab_pin.sym} 440 1600 0 0 {name=l195 lab=ENB}
C {devices/lab_pin.sym} 480 1600 0 0 {name=l196 lab=VSS}
T {MCN 0.42/0.15: EN low: NMOS gates to VSS} 400 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1600 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1570 0 0 {name=l197 lab=VDD}
C {devices/lab_pin.sym} 740 1630 0 0 {name=l198 lab=ENB}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l199 lab=EN}
C {devices/lab_pin.sym} 740 1600 0 0 {name=l200 lab=VDD}
T {MIP 0.84/0.15: EN inverter} 660 1645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1600 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1570 0 0 {name=l201 lab=ENB}
C {devices/lab_pin.sym} 1000 1630 0 0 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 960 1600 0 0 {name=l203 lab=EN}
C {devices/lab_pin.sym} 1000 1600 0 0 {name=l204 lab=VSS}
T {MIN 0.42/0.15: EN inverter} 920 1645 0 0 0.2 0.2 {}
