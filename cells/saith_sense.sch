v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {saith_sense: pnp_05v5 sensing diode,
emitter VD fed by the reference current I_D} -540 -140 0 0 0.3 0.3 {}
T {Emitter VD takes I_D (about 1 uA at 27 C, tt).
Base and collector at VSS (substrate pnp).} -540 -70 0 0 0.2 0.2 {}
T {At 1 uA (27 C, rising as T/R): V_D 0.51 V at 115 C,
0.59 V at 75 C, 0.80 V at -40 C; -1.9 mV/C.
I_D x 1.01 moves the trip 0.17 C.} -540 -20 0 0 0.2 0.2 {}
T {Q1 W3p40L3p40, one emitter: the largest
cell of the kit, least head/edge spread} -240 60 0 0 0.2 0.2 {}
N 120 -30 120 -160 {}
N 120 -160 -560 -160 {}
N 120 30 120 160 {}
N 80 0 40 0 {}
N 40 0 40 160 {}
N -560 160 40 160 {}
N 40 160 120 160 {}
C {devices/iopin.sym} -560 -160 0 1 {name=p_VD lab=VD}
C {devices/iopin.sym} -560 160 0 1 {name=p_VSS lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 100 0 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
