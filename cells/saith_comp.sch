v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {saith_comp: PMOS-input two-stage open-loop comparator, inverter output, TRIP = 1 when VD < TAP} -680 -900 0 0 0.4 0.4 {}
T {Bias: the reference sinks I_BP (1.0 uA at 27 C tt) from MB0; MB1 (tail) and MB2 (second stage) copy it 1:1: 3 uA in all.} -680 -840 0 0 0.2 0.2 {}
T {EN low: MC0 lifts the PMOS gates to VDD (no bias), MC1-MC4 pull tail, n1, n2, out2 to VSS; TRIP low, no inverter conducts.} -680 -810 0 0 0.2 0.2 {}
T {TRIP = 1 when VD < TAP: M1 takes more of the tail, the M3/M4 mirror pulls n2 low, M5 turns off, out2 rises, two inverters.} -680 -780 0 0 0.2 0.2 {}
N -520 -450 -520 -640 {}
N -520 -190 -520 40 {}
N -520 -390 -520 -250 {}
N -560 -420 -560 -220 {}
N -680 -320 -560 -320 {}
N -520 -320 -460 -320 {}
N -520 -420 -430 -420 {}
N -430 -420 -430 -640 {}
N -520 -220 -430 -220 {}
N -430 -220 -430 40 {}
N 80 -590 80 -640 {}
N 80 -560 170 -560 {}
N 170 -560 170 -640 {}
N 460 -590 460 -640 {}
N 460 -560 550 -560 {}
N 550 -560 550 -640 {}
N 850 -590 850 -640 {}
N 850 -560 940 -560 {}
N 940 -560 940 -640 {}
N 1520 -590 1520 -640 {}
N 1520 -560 1610 -560 {}
N 1610 -560 1610 -640 {}
N 80 -530 80 -480 {}
N 460 -530 460 -480 {}
N 420 -560 420 -480 {}
N 810 -560 810 -480 {}
N 1480 -560 1480 -480 {}
N -200 -480 80 -480 {}
N 80 -480 420 -480 {}
N 420 -480 460 -480 {}
N 460 -480 810 -480 {}
N 810 -480 1480 -480 {}
N 700 -330 700 -400 {}
N 1000 -330 1000 -400 {}
N 850 -530 850 -400 {}
N 700 -300 780 -300 {}
N 1000 -300 920 -300 {}
N -200 -300 660 -300 {}
N -200 -440 1100 -440 {}
N 1100 -440 1100 -300 {}
N 1100 -300 1040 -300 {}
N 560 -400 700 -400 {}
N 700 -400 850 -400 {}
N 850 -400 1000 -400 {}
N 560 -340 560 -320 {}
N 560 -370 640 -370 {}
N 700 -270 700 -130 {}
N 1000 -270 1000 -130 {}
N 740 -100 960 -100 {}
N 740 -100 740 -160 {}
N 740 -160 700 -160 {}
N 700 -70 700 40 {}
N 700 -100 610 -100 {}
N 610 -100 610 40 {}
N 1000 -70 1000 40 {}
N 1000 -100 1090 -100 {}
N 1090 -100 1090 40 {}
N 480 -130 480 -200 {}
N 480 -200 700 -200 {}
N 480 -70 480 40 {}
N 480 -100 570 -100 {}
N 570 -100 570 40 {}
N 1220 -70 1220 40 {}
N 1220 -100 1310 -100 {}
N 1310 -100 1310 40 {}
N 1000 -200 1220 -200 {}
N 1220 -200 1480 -200 {}
N 1220 -130 1220 -200 {}
N 1520 -530 1520 -230 {}
N 1520 -170 1520 40 {}
N 1520 -200 1610 -200 {}
N 1610 -200 1610 40 {}
N 1780 -230 1780 -320 {}
N 1780 -170 1780 40 {}
N 1780 -200 1870 -200 {}
N 1870 -200 1870 40 {}
N 2220 -450 2220 -640 {}
N 2220 -190 2220 40 {}
N 2220 -390 2220 -250 {}
N 2180 -420 2180 -220 {}
N 1520 -320 2180 -320 {}
N 2220 -420 2310 -420 {}
N 2310 -420 2310 -640 {}
N 2220 -220 2310 -220 {}
N 2310 -220 2310 40 {}
N 2560 -450 2560 -640 {}
N 2560 -190 2560 40 {}
N 2560 -390 2560 -250 {}
N 2520 -420 2520 -220 {}
N 2220 -320 2520 -320 {}
N 2560 -420 2650 -420 {}
N 2650 -420 2650 -640 {}
N 2560 -220 2650 -220 {}
N 2650 -220 2650 40 {}
N 2560 -320 2840 -320 {}
N -680 -640 2760 -640 {}
N -680 40 2760 40 {}
C {devices/iopin.sym} -680 -640 0 1 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -680 40 0 1 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -680 -320 0 0 {name=p_EN lab=EN}
C {devices/iopin.sym} -200 -480 0 1 {name=p_I_BP lab=I_BP}
C {devices/ipin.sym} -200 -300 0 0 {name=p_VD lab=VD}
C {devices/ipin.sym} -200 -440 0 0 {name=p_TAP lab=TAP}
C {devices/opin.sym} 2840 -320 0 0 {name=p_TRIP lab=TRIP}
C {sky130_fd_pr/pfet_01v8.sym} -540 -420 0 0 {name=MEP L=0.15 W=0.42 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -540 -220 0 0 {name=MEN L=0.15 W=0.42 nf=1 mult=1}
C {devices/lab_pin.sym} -460 -320 0 1 {name=l9 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} 60 -560 0 0 {name=MC0 L=0.5 W=0.42 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 440 -560 0 0 {name=MB0 L=2 W=2 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 830 -560 0 0 {name=MB1 L=2 W=2 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -560 0 0 {name=MB2 L=2 W=2 nf=1 mult=1}
C {devices/lab_pin.sym} 40 -560 0 0 {name=l14 sig_type=std_logic lab=EN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -300 0 0 {name=M1 L=3 W=24 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -300 0 1 {name=M2 L=3 W=24 nf=1 mult=1}
C {devices/lab_pin.sym} 780 -300 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 540 -370 0 0 {name=MC1 L=0.5 W=0.42 nf=1 mult=1}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l20 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 560 -320 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 -370 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 -100 0 1 {name=M3 L=12 W=4 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 980 -100 0 0 {name=M4 L=12 W=4 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 460 -100 0 0 {name=MC2 L=0.5 W=0.42 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MC3 L=0.5 W=0.42 nf=1 mult=1}
C {devices/lab_pin.sym} 440 -100 0 0 {name=l27 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l28 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=M5 L=1.5 W=1 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -200 0 0 {name=MC4 L=0.5 W=0.42 nf=1 mult=1}
C {devices/lab_pin.sym} 1740 -200 0 0 {name=l31 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -420 0 0 {name=MI1P L=1 W=0.42 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -220 0 0 {name=MI1N L=1 W=0.42 nf=1 mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2540 -420 0 0 {name=MI2P L=0.15 W=1 nf=1 mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -220 0 0 {name=MI2N L=0.15 W=0.5 nf=1 mult=1}
C {devices/lab_wire.sym} 780 -400 0 0 {name=l36 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 620 -200 0 0 {name=l37 sig_type=std_logic lab=n1}
C {devices/lab_wire.sym} 1120 -200 0 0 {name=l38 sig_type=std_logic lab=n2}
C {devices/lab_wire.sym} 1680 -320 0 0 {name=l39 sig_type=std_logic lab=out2}
C {devices/lab_wire.sym} 2440 -320 0 0 {name=l40 sig_type=std_logic lab=o1}
T {0.42/0.15: EN inverter,
ENB = not EN} -420 -440 0 0 0.2 0.2 {}
T {0.42/0.15} -420 -240 0 0 0.2 0.2 {}
T {0.42/0.5: EN low lifts the bias
gates to VDD; L 0.5 for low
leakage into I_BP} 180 -580 0 0 0.2 0.2 {}
T {2/2: diode for the sunk I_BP;
L 2 for mirror match and output resistance} 560 -580 0 0 0.2 0.2 {}
T {2/2: tail 1 uA, 1:1 with MB0} 950 -580 0 0 0.2 0.2 {}
T {2/2: second-stage load 1 uA,
1:1 with MB0} 1620 -580 0 0 0.2 0.2 {}
T {24/3 lvt, 72 um2: lvt mismatch is large (about 3 mV
at 24 um2), 72 um2 gives 1.7 mV sigma with the load;
low Vt for headroom at 0.9 V, 1.7 V, -40 C; body at VDD:
body effect lifts the tail at 140 C, ff, so M1 stays
saturated down to 0.35 V} 300 -285 0 0 0.2 0.2 {}
T {24/3 lvt: matched to M1
(own instance)} 1120 -290 0 0 0.2 0.2 {}
T {4/12: long-L load, diode; W/L 1/3
in strong inversion: its mismatch
reaches the input divided by gm1/gm3;
48 um2} 760 -190 0 0 0.2 0.2 {}
T {4/12: matched to M3} 860 -80 0 0 0.2 0.2 {}
T {1/1.5: W/L 2/3, twice M3, so
1 uA flows at Vgs(M3): systematic
offset under 0.6 mV; small gate
keeps n2 fast} 1290 -290 0 0 0.2 0.2 {}
T {0.42/0.5: clamps the tail to VSS,
so the pair is off} 300 -395 0 0 0.2 0.2 {}
T {0.42/0.5: clamps n1} 300 -60 0 0 0.2 0.2 {}
T {0.42/0.5: clamps n2; L 0.5 keeps
its leakage off this high-impedance
node at 140 C} 1320 -90 0 0 0.2 0.2 {}
T {0.42/0.5: clamps out2 low,
so TRIP is low} 1880 -215 0 0 0.2 0.2 {}
T {0.42/1: first inverter,
long L limits crowbar current
while out2 moves} 2320 -440 0 0 0.2 0.2 {}
T {0.42/1} 2320 -240 0 0 0.2 0.2 {}
T {1/0.15: drives standard-cell
logic rail to rail} 2660 -440 0 0 0.2 0.2 {}
T {0.5/0.15} 2660 -240 0 0 0.2 0.2 {}
