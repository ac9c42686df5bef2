v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {saith_sense: pnp_05v5 sensing diode(s), emitter VD fed by the reference current I_D} -200 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p_VD lab=VD}
C {devices/iopin.sym} -200 -160 0 0 {name=p_VSS lab=VSS}
T {Emitter VD takes I_D (about 1 uA at 27 C, tt). Base and collector at VSS (substrate pnp).} -200 -330 0 0 0.2 0.2 {}
T {At 1 uA (27 C, rising as T/R): V_D 0.51 V at 115 C, 0.59 V at 75 C, 0.80 V at -40 C; -1.9 mV/C. I_D x 1.01 moves the trip 0.17 C.} -200 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 100 0 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l1 sig_type=std_logic lab=VD}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {W3p40L3p40, one emitter: the largest cell of the kit, least head/edge spread} 140 -20 0 0 0.2 0.2 {}
