v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {saith_comp: PMOS-input two-stage open-loop comparator, inverter output, TRIP = 1 when VD < TAP} -200 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -400 -170 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -400 -140 0 0 {name=p_EN lab=EN}
C {devices/iopin.sym} -400 -110 0 0 {name=p_I_BP lab=I_BP}
C {devices/ipin.sym} -400 -80 0 0 {name=p_VD lab=VD}
C {devices/ipin.sym} -400 -50 0 0 {name=p_TAP lab=TAP}
C {devices/opin.sym} -400 -20 0 0 {name=p_TRIP lab=TRIP}
T {Bias: the reference sinks I_BP (1.0 uA at 27 C tt) from MB0; MB1 (tail) and MB2 (second stage) copy it 1:1: 3 uA in all.} -400 -330 0 0 0.2 0.2 {}
T {EN low: MC0 lifts the PMOS gates to VDD (no bias), MC1-MC4 pull tail, n1, n2, out2 to VSS; TRIP low, no inverter conducts.} -400 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB0 L=2 W=2 nf=1 mult=1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=I_BP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=I_BP}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {2/2: diode for the sunk I_BP; L 2 for mirror match and output resistance} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MB1 L=2 W=2 nf=1 mult=1}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=I_BP}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {2/2: tail 1 uA, 1:1 with MB0} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MB2 L=2 W=2 nf=1 mult=1}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=I_BP}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {2/2: second-stage load 1 uA, 1:1 with MB0} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=M1 L=3 W=24 nf=1 mult=1}
C {devices/lab_pin.sym} 320 230 0 0 {name=l13 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 280 200 0 0 {name=l14 sig_type=std_logic lab=VD}
C {devices/lab_pin.sym} 320 170 0 0 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 200 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {24/3 lvt, 72 um2: lvt mismatch is large (about 3 mV at 24 um2), 72 um2 gives 1.7 mV sigma with the load; low Vt for headroom at 0.9 V, 1.7 V, -40 C; body at VDD: body effect lifts the tail at 140 C, ff, so M1 stays saturated down to 0.35 V} 340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=M2 L=3 W=24 nf=1 mult=1}
C {devices/lab_pin.sym} 620 230 0 0 {name=l17 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 580 200 0 0 {name=l18 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 620 170 0 0 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 200 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {24/3 lvt: matched to M1 (own instance)} 640 180 0 0 0.2 0.2 {}
T {TRIP = 1 when VD < TAP: M1 takes more of the tail, the M3/M4 mirror pulls n2 low, M5 turns off, out2 rises, two inverters.} -400 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M3 L=12 W=4 nf=1 mult=1}
C {devices/lab_pin.sym} 320 370 0 0 {name=l21 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 280 400 0 0 {name=l22 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 320 430 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 400 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {4/12: long-L load, diode; W/L 1/3 in strong inversion: its mismatch reaches the input divided by gm1/gm3; 48 um2} 340 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M4 L=12 W=4 nf=1 mult=1}
C {devices/lab_pin.sym} 620 370 0 0 {name=l25 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 580 400 0 0 {name=l26 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 620 430 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 400 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {4/12: matched to M3} 640 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M5 L=1.5 W=1 nf=1 mult=1}
C {devices/lab_pin.sym} 920 170 0 0 {name=l29 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 880 200 0 0 {name=l30 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 920 230 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {1/1.5: W/L 2/3, twice M3, so 1 uA flows at Vgs(M3): systematic offset under 0.6 mV; small gate keeps n2 fast} 940 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=MI1P L=1 W=0.42 nf=1 mult=1}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l33 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l34 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {0.42/1: first inverter, long L limits crowbar current while out2 moves} 1240 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MI1N L=1 W=0.42 nf=1 mult=1}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l37 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {0.42/1} 1240 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MI2P L=0.15 W=1 nf=1 mult=1}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l41 sig_type=std_logic lab=TRIP}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l42 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {1/0.15: drives standard-cell logic rail to rail} 1540 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MI2N L=0.15 W=0.5 nf=1 mult=1}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l45 sig_type=std_logic lab=TRIP}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l46 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {0.5/0.15} 1540 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MEP L=0.15 W=0.42 nf=1 mult=1}
C {devices/lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 570 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {0.42/0.15: EN inverter, ENB = not EN} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MEN L=0.15 W=0.42 nf=1 mult=1}
C {devices/lab_pin.sym} 20 770 0 0 {name=l53 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} -20 800 0 0 {name=l54 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 830 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 800 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {0.42/0.15} 40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MC0 L=0.5 W=0.42 nf=1 mult=1}
C {devices/lab_pin.sym} 320 630 0 0 {name=l57 sig_type=std_logic lab=I_BP}
C {devices/lab_pin.sym} 280 600 0 0 {name=l58 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 320 570 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 600 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {0.42/0.5: EN low lifts the bias gates to VDD; L 0.5 for low leakage into I_BP} 340 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MC1 L=0.5 W=0.42 nf=1 mult=1}
C {devices/lab_pin.sym} 320 770 0 0 {name=l61 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 800 0 0 {name=l62 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 320 830 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 800 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {0.42/0.5: clamps the tail to VSS, so the pair is off} 340 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MC2 L=0.5 W=0.42 nf=1 mult=1}
C {devices/lab_pin.sym} 620 770 0 0 {name=l65 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 580 800 0 0 {name=l66 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 620 830 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 800 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {0.42/0.5: clamps n1} 640 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MC3 L=0.5 W=0.42 nf=1 mult=1}
C {devices/lab_pin.sym} 920 770 0 0 {name=l69 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 880 800 0 0 {name=l70 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 920 830 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 800 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {0.42/0.5: clamps n2; L 0.5 keeps its leakage off this high-impedance node at 140 C} 940 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MC4 L=0.5 W=0.42 nf=1 mult=1}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l73 sig_type=std_logic lab=out2}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l74 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {0.42/0.5: clamps out2 low, so TRIP is low} 1240 780 0 0 0.2 0.2 {}
