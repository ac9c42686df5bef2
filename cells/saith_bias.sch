v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {saith_bias: weak-inversion beta multiplier, I = V_T ln(K)/R (bulks at VSS), R res_high_po: the diode current follows 1/R} -1300 -640 0 0 0.2 0.2 {}
T {Start-up: MXN (Vgs = VBP-VBN) holds X low while the reference is off, MS kicks VBN; MXP pulls X high once running; EN low clamps every branch off} -1300 -610 0 0 0.2 0.2 {}
T {MIP 0.84/0.15,
MIN 0.42/0.15:
EN inverter} -1290 0 0 0 0.2 0.2 {}
T {MXP 1/4: start-up sense: a unit copy
pulls X high only once the PMOS conduct} -805 -430 0 0 0.2 0.2 {}
T {MXN 3 x 0.42/10 in series:
hold X low while the
reference is off (Vgs =
VBP-VBN = VDD); near Vth
once running (ff 140 C):
the long stack keeps its
leak to a few nA} -715 -225 0 0 0.2 0.2 {}
T {ME 2/0.15: start-up path
open only while EN high} -395 -325 0 0 0.2 0.2 {}
T {MS 2/1: kick into VBN
while X is low} -395 -185 0 0 0.2 0.2 {}
T {MCP 0.42/0.15: EN low:
PMOS gates to VDD} 5 -330 0 0 0.2 0.2 {}
T {M3 8 x 1/4: diode of the reference;
L=4 for the I_D mirror (1.6% sigma,
budget 3%); small gates: 29 units
on VBP still start in 1 us} 310 -440 0 0 0.2 0.2 {}
T {M4 8 x 1/4: units as M3:
1:1 loop mirror} 615 -330 0 0 0.2 0.2 {}
T {M2 8 x 10/2: K = 8 units of M1:
dVgs = V_T ln K across R} -60 -125 0 0 0.2 0.2 {}
T {M1 10/2: wide:
weak inversion at 1 uA} 615 -125 0 0 0.2 0.2 {}
T {R1-R4 L=37: 4 x 37 um of 0p69
in series, about 72 kohm:
I = 1.0 uA at tt 27 C} 60 80 0 0 0.2 0.2 {}
T {MCN 0.42/0.15: EN low:
NMOS gates to VSS} 995 -125 0 0 0.2 0.2 {}
T {MBN 4 x 1/4: I_BN =
4/8 of the reference} 1275 -330 0 0 0.2 0.2 {}
T {MD 9 x 1/4: I_D = 9/8 of the
reference; the ninth unit
centres the rising trip at
tt (115 C)} 1615 -360 0 0 0.2 0.2 {}
T {MBP 10/2: copy of M1
(same Vgs): I_BP sunk, 1 uA} 1815 -65 0 0 0.2 0.2 {}
T {MHP 0.84/0.15, MHN 0.42/0.15:
WHYST inverter, as MIP/MIN} 1990 -660 0 0 0.2 0.2 {}
T {MWH 1/4: the fourth I_W unit, steered
to VSS while WHYST is high (N_W 9/4 to 3):
WARN falls about 4.5 C under its rise} 2190 -600 0 0 0.2 0.2 {}
T {MSWV, MSWI 0.42/0.5: steer MWH to
VSS or to I_W; MWH conducts in both
states, so the step is clean} 2250 -110 0 0 0.2 0.2 {}
T {MW[2:0] 3 x 1/4: units as MD, in its
array; with MWH, I_W = 4/8 of the
reference: V_W about 13 C under V_D} 2590 -540 0 0 0.2 0.2 {}
T {MBP2 10/2: copy of MBP:
I_BP2 sunk, 1 uA, for the
WARN comparator} 2800 290 0 0 0.2 0.2 {}
N -1300 -460 1870 -460 {}
N -1300 380 1870 380 {}
N -1140 -230 -1140 -460 {}
N -1140 -200 -1120 -200 {}
N -1120 -200 -1120 -460 {}
N -1140 -30 -1140 380 {}
N -1140 -60 -1120 -60 {}
N -1120 -60 -1120 380 {}
N -1140 -170 -1140 -130 {}
N -1140 -130 -1140 -90 {}
N -1180 -200 -1200 -200 {}
N -1200 -200 -1200 -130 {}
N -1200 -130 -1200 -60 {}
N -1200 -60 -1180 -60 {}
N -1300 -130 -1200 -130 {}
N -1140 -130 -1080 -130 {}
N -840 -330 -840 -460 {}
N -840 -300 -820 -300 {}
N -820 -300 -820 -460 {}
N -840 -270 -840 -250 {}
N -840 -250 -840 -230 {}
N -840 -170 -840 -150 {}
N -840 -90 -840 -70 {}
N -840 -10 -840 20 {}
N -880 -300 -900 -300 {}
N -900 -300 -900 -200 {}
N -900 -200 -900 -120 {}
N -900 -120 -900 -40 {}
N -900 -40 -880 -40 {}
N -880 -200 -900 -200 {}
N -880 -120 -900 -120 {}
N -840 -200 -820 -200 {}
N -820 -200 -820 -120 {}
N -820 -120 -820 -40 {}
N -820 -40 -820 380 {}
N -840 -120 -820 -120 {}
N -840 -40 -820 -40 {}
N -480 -330 -480 -460 {}
N -480 -300 -460 -300 {}
N -460 -300 -460 -460 {}
N -480 -160 -460 -160 {}
N -460 -160 -460 -300 {}
N -480 -270 -480 -190 {}
N -840 -250 -540 -250 {}
N -540 -250 -540 -160 {}
N -540 -160 -520 -160 {}
N -480 -130 -480 -100 {}
N -80 -330 -80 -460 {}
N -80 -300 -60 -300 {}
N -60 -300 -60 -460 {}
N 280 -330 280 -460 {}
N 280 -300 260 -300 {}
N 260 -300 260 -460 {}
N 520 -330 520 -460 {}
N 520 -300 540 -300 {}
N 540 -300 540 -460 {}
N -80 -270 -80 -240 {}
N -80 -240 180 -240 {}
N 180 -240 280 -240 {}
N 180 -240 180 -200 {}
N 280 -270 280 -240 {}
N 280 -240 280 -130 {}
N 280 -240 360 -240 {}
N 360 -240 360 -300 {}
N 320 -300 360 -300 {}
N 360 -300 480 -300 {}
N 520 -270 520 -160 {}
N 520 -160 520 -130 {}
N 320 -100 440 -100 {}
N 440 -100 480 -100 {}
N 440 -100 440 -160 {}
N 440 -160 520 -160 {}
N 520 -70 520 380 {}
N 520 -100 540 -100 {}
N 540 -100 540 380 {}
N 280 -70 280 -30 {}
N 280 30 280 50 {}
N 280 110 280 130 {}
N 280 190 280 210 {}
N 280 270 280 380 {}
N 280 -100 260 -100 {}
N 260 -100 260 0 {}
N 260 0 260 80 {}
N 260 80 260 160 {}
N 260 160 260 240 {}
N 260 240 260 380 {}
N 900 -70 900 380 {}
N 900 -100 920 -100 {}
N 920 -100 920 380 {}
N 520 -160 620 -160 {}
N 620 -160 900 -160 {}
N 900 -160 900 -130 {}
N 620 -160 620 -200 {}
N 1180 -330 1180 -460 {}
N 1180 -300 1200 -300 {}
N 1200 -300 1200 -460 {}
N 1520 -330 1520 -460 {}
N 1520 -300 1540 -300 {}
N 1540 -300 1540 -460 {}
N 1720 -10 1720 380 {}
N 1720 -40 1740 -40 {}
N 1740 -40 1740 380 {}
N 1180 -270 1180 -160 {}
N 1180 -160 1950 -160 {}
N 1520 -270 1520 -200 {}
N 1520 -200 1950 -200 {}
N 1720 -70 1720 -120 {}
N 1720 -120 1950 -120 {}
N 1870 -460 3000 -460 {}
N 1870 380 3000 380 {}
N 2060 -330 2060 -460 {}
N 2060 -300 2080 -300 {}
N 2080 -300 2080 -460 {}
N 2060 -270 2060 -100 {}
N 2060 -100 2060 70 {}
N 2060 -100 2100 -100 {}
N 2060 130 2060 380 {}
N 2060 100 2080 100 {}
N 2080 100 2080 380 {}
N 2020 -300 2000 -300 {}
N 2000 -300 2000 100 {}
N 2000 100 2020 100 {}
N 2000 100 2000 200 {}
N 2260 -330 2260 -460 {}
N 2260 -300 2280 -300 {}
N 2280 -300 2280 -460 {}
N 2260 -270 2260 -250 {}
N 2260 -250 2260 -230 {}
N 2260 -250 2460 -250 {}
N 2460 -250 2460 -230 {}
N 2260 -170 2260 380 {}
N 2260 -200 2290 -200 {}
N 2460 -200 2490 -200 {}
N 2460 -170 2460 -150 {}
N 2460 -150 2660 -150 {}
N 2660 -150 3000 -150 {}
N 2660 -330 2660 -460 {}
N 2660 -300 2680 -300 {}
N 2680 -300 2680 -460 {}
N 2660 -270 2660 -150 {}
N 2860 210 2860 180 {}
N 2860 180 3000 180 {}
N 2860 270 2860 380 {}
N 2860 240 2880 240 {}
N 2880 240 2880 380 {}
C {devices/iopin.sym} -1300 -460 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -1300 380 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -1300 -130 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} 1950 -200 0 0 {name=p4 lab=I_D}
C {devices/iopin.sym} 1950 -160 0 0 {name=p5 lab=I_BN}
C {devices/iopin.sym} 1950 -120 0 0 {name=p6 lab=I_BP}
C {sky130_fd_pr/pfet_01v8.sym} -1160 -200 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1160 -60 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1080 -130 0 1 {name=l1 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} -860 -300 0 0 {name=MXP L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -860 -200 0 0 {name=MXN_0 L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -860 -120 0 0 {name=MXN_1 L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -860 -40 0 0 {name=MXN_2 L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -840 20 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -900 -300 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} -500 -300 0 0 {name=ME L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -500 -160 0 0 {name=MS L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -520 -300 0 0 {name=l4 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -480 -100 0 1 {name=l5 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet_01v8.sym} -100 -300 0 0 {name=MCP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l6 sig_type=std_logic lab=EN}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 1 {name=M3[7:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=M4[7:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l7 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 1 {name=M2[7:0] L=2 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M1 L=2 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_0p69.sym} 280 0 0 0 {name=R1 L=37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 280 80 0 0 {name=R2 L=37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 280 160 0 0 {name=R3 L=37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 280 240 0 0 {name=R4 L=37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 880 -100 0 0 {name=MCN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l8 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 860 -100 0 0 {name=l9 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -300 0 0 {name=MBN[3:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MD[8:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -40 0 0 {name=MBP L=2 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -300 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1680 -40 0 0 {name=l12 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -300 0 0 {name=MHP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2040 100 0 0 {name=MHN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -100 0 1 {name=l13 sig_type=std_logic lab=WHYSTB}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -300 0 0 {name=MWH L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -300 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -200 0 0 {name=MSWV L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -200 0 0 {name=l15 sig_type=std_logic lab=WHYSTB}
C {devices/lab_pin.sym} 2290 -200 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -200 0 0 {name=MSWI L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l17 sig_type=std_logic lab=WHYST}
C {devices/lab_pin.sym} 2490 -200 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -300 0 0 {name=MW[2:0] L=4 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -300 0 0 {name=l19 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 2840 240 0 0 {name=MBP2 L=2 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 240 0 0 {name=l20 sig_type=std_logic lab=VBN}
C {devices/iopin.sym} 3000 -150 0 0 {name=p7 lab=I_W}
C {devices/iopin.sym} 3000 180 0 0 {name=p8 lab=I_BP2}
C {devices/ipin.sym} 2000 200 0 0 {name=p9 lab=WHYST}
