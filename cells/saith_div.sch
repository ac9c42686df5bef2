v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {saith_div: VA -R_top(44)- H -R_hyst(13)- TAP -R_bot(43)- VSS, identical res_high_po_1p41 units L=12, 2 dummies at each end} -200 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -200 0 0 {name=p_VA lab=VA}
C {devices/iopin.sym} -200 -160 0 0 {name=p_TAP lab=TAP}
C {devices/ipin.sym} -200 -120 0 0 {name=p_HYST lab=HYST}
C {devices/iopin.sym} -200 -80 0 0 {name=p_VSS lab=VSS}
T {Unit: res_high_po_1p41, W 1.41 um (the narrowest the matching plan allows), L 12 um: about 3.04 kohm at 27 C tt (325 ohm/sq + heads).} -200 -330 0 0 0.2 0.2 {}
T {100 units, about 304 kohm, 3.9 uA from 1.2 V. Ratios from unit counts only: k_c = 43/100, k_h = 43/87.} -200 -300 0 0 0.2 0.2 {}
T {Counts from V_D(115 C)/1.2 and V_D(75 C)/1.2: one unit moves the trip about 6 C, so the diode current centres it (I_D 9/8 uA at 27 C gives 114.9 / 75.1 C with ideal I_D and VA).} -200 -240 0 0 0.2 0.2 {}
T {Each unit is its own instance (own mismatch draw). Dummies: both ends and body to VSS.} -200 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 0 0 0 {name=RD1 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 0 0 0 {name=RD2 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 440 0 0 0 {name=RT1 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l7 sig_type=std_logic lab=VA}
C {devices/lab_pin.sym} 440 30 0 0 {name=l8 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 0 0 0 {name=RT2 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l10 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 560 30 0 0 {name=l11 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 680 0 0 0 {name=RT3 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 -30 0 0 {name=l13 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 680 30 0 0 {name=l14 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 660 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 0 0 0 {name=RT4 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l16 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 800 30 0 0 {name=l17 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 920 0 0 0 {name=RT5 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l19 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 920 30 0 0 {name=l20 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 900 0 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1040 0 0 0 {name=RT6 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l22 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l23 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1160 0 0 0 {name=RT7 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l25 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l26 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1280 0 0 0 {name=RT8 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l28 sig_type=std_logic lab=t7}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l29 sig_type=std_logic lab=t8}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 0 0 0 {name=RT9 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l31 sig_type=std_logic lab=t8}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l32 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 0 0 0 {name=RT10 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l34 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l35 sig_type=std_logic lab=t10}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1640 0 0 0 {name=RT11 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1640 -30 0 0 {name=l37 sig_type=std_logic lab=t10}
C {devices/lab_pin.sym} 1640 30 0 0 {name=l38 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1760 0 0 0 {name=RT12 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 -30 0 0 {name=l40 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 1760 30 0 0 {name=l41 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1880 0 0 0 {name=RT13 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 -30 0 0 {name=l43 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 1880 30 0 0 {name=l44 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 0 0 0 {name=RT14 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l46 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l47 sig_type=std_logic lab=t14}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2120 0 0 0 {name=RT15 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l49 sig_type=std_logic lab=t14}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l50 sig_type=std_logic lab=t15}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2240 0 0 0 {name=RT16 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 -30 0 0 {name=l52 sig_type=std_logic lab=t15}
C {devices/lab_pin.sym} 2240 30 0 0 {name=l53 sig_type=std_logic lab=t16}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2360 0 0 0 {name=RT17 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2360 -30 0 0 {name=l55 sig_type=std_logic lab=t16}
C {devices/lab_pin.sym} 2360 30 0 0 {name=l56 sig_type=std_logic lab=t17}
C {devices/lab_pin.sym} 2340 0 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2480 0 0 0 {name=RT18 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2480 -30 0 0 {name=l58 sig_type=std_logic lab=t17}
C {devices/lab_pin.sym} 2480 30 0 0 {name=l59 sig_type=std_logic lab=t18}
C {devices/lab_pin.sym} 2460 0 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 200 0 0 {name=RT19 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l61 sig_type=std_logic lab=t18}
C {devices/lab_pin.sym} 200 230 0 0 {name=l62 sig_type=std_logic lab=t19}
C {devices/lab_pin.sym} 180 200 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 200 0 0 {name=RT20 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 170 0 0 {name=l64 sig_type=std_logic lab=t19}
C {devices/lab_pin.sym} 320 230 0 0 {name=l65 sig_type=std_logic lab=t20}
C {devices/lab_pin.sym} 300 200 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 440 200 0 0 {name=RT21 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 170 0 0 {name=l67 sig_type=std_logic lab=t20}
C {devices/lab_pin.sym} 440 230 0 0 {name=l68 sig_type=std_logic lab=t21}
C {devices/lab_pin.sym} 420 200 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 200 0 0 {name=RT22 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 170 0 0 {name=l70 sig_type=std_logic lab=t21}
C {devices/lab_pin.sym} 560 230 0 0 {name=l71 sig_type=std_logic lab=t22}
C {devices/lab_pin.sym} 540 200 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 680 200 0 0 {name=RT23 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 170 0 0 {name=l73 sig_type=std_logic lab=t22}
C {devices/lab_pin.sym} 680 230 0 0 {name=l74 sig_type=std_logic lab=t23}
C {devices/lab_pin.sym} 660 200 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 200 0 0 {name=RT24 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 170 0 0 {name=l76 sig_type=std_logic lab=t23}
C {devices/lab_pin.sym} 800 230 0 0 {name=l77 sig_type=std_logic lab=t24}
C {devices/lab_pin.sym} 780 200 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 920 200 0 0 {name=RT25 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 170 0 0 {name=l79 sig_type=std_logic lab=t24}
C {devices/lab_pin.sym} 920 230 0 0 {name=l80 sig_type=std_logic lab=t25}
C {devices/lab_pin.sym} 900 200 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1040 200 0 0 {name=RT26 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 170 0 0 {name=l82 sig_type=std_logic lab=t25}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l83 sig_type=std_logic lab=t26}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1160 200 0 0 {name=RT27 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 170 0 0 {name=l85 sig_type=std_logic lab=t26}
C {devices/lab_pin.sym} 1160 230 0 0 {name=l86 sig_type=std_logic lab=t27}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1280 200 0 0 {name=RT28 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 170 0 0 {name=l88 sig_type=std_logic lab=t27}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l89 sig_type=std_logic lab=t28}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 200 0 0 {name=RT29 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l91 sig_type=std_logic lab=t28}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l92 sig_type=std_logic lab=t29}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 200 0 0 {name=RT30 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l94 sig_type=std_logic lab=t29}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l95 sig_type=std_logic lab=t30}
C {devices/lab_pin.sym} 1500 200 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1640 200 0 0 {name=RT31 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1640 170 0 0 {name=l97 sig_type=std_logic lab=t30}
C {devices/lab_pin.sym} 1640 230 0 0 {name=l98 sig_type=std_logic lab=t31}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1760 200 0 0 {name=RT32 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 170 0 0 {name=l100 sig_type=std_logic lab=t31}
C {devices/lab_pin.sym} 1760 230 0 0 {name=l101 sig_type=std_logic lab=t32}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1880 200 0 0 {name=RT33 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 170 0 0 {name=l103 sig_type=std_logic lab=t32}
C {devices/lab_pin.sym} 1880 230 0 0 {name=l104 sig_type=std_logic lab=t33}
C {devices/lab_pin.sym} 1860 200 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 200 0 0 {name=RT34 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 170 0 0 {name=l106 sig_type=std_logic lab=t33}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l107 sig_type=std_logic lab=t34}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2120 200 0 0 {name=RT35 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l109 sig_type=std_logic lab=t34}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l110 sig_type=std_logic lab=t35}
C {devices/lab_pin.sym} 2100 200 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2240 200 0 0 {name=RT36 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 170 0 0 {name=l112 sig_type=std_logic lab=t35}
C {devices/lab_pin.sym} 2240 230 0 0 {name=l113 sig_type=std_logic lab=t36}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2360 200 0 0 {name=RT37 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2360 170 0 0 {name=l115 sig_type=std_logic lab=t36}
C {devices/lab_pin.sym} 2360 230 0 0 {name=l116 sig_type=std_logic lab=t37}
C {devices/lab_pin.sym} 2340 200 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2480 200 0 0 {name=RT38 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2480 170 0 0 {name=l118 sig_type=std_logic lab=t37}
C {devices/lab_pin.sym} 2480 230 0 0 {name=l119 sig_type=std_logic lab=t38}
C {devices/lab_pin.sym} 2460 200 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 400 0 0 {name=RT39 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l121 sig_type=std_logic lab=t38}
C {devices/lab_pin.sym} 200 430 0 0 {name=l122 sig_type=std_logic lab=t39}
C {devices/lab_pin.sym} 180 400 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 400 0 0 {name=RT40 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 370 0 0 {name=l124 sig_type=std_logic lab=t39}
C {devices/lab_pin.sym} 320 430 0 0 {name=l125 sig_type=std_logic lab=t40}
C {devices/lab_pin.sym} 300 400 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 440 400 0 0 {name=RT41 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 370 0 0 {name=l127 sig_type=std_logic lab=t40}
C {devices/lab_pin.sym} 440 430 0 0 {name=l128 sig_type=std_logic lab=t41}
C {devices/lab_pin.sym} 420 400 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 400 0 0 {name=RT42 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 370 0 0 {name=l130 sig_type=std_logic lab=t41}
C {devices/lab_pin.sym} 560 430 0 0 {name=l131 sig_type=std_logic lab=t42}
C {devices/lab_pin.sym} 540 400 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 680 400 0 0 {name=RT43 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 370 0 0 {name=l133 sig_type=std_logic lab=t42}
C {devices/lab_pin.sym} 680 430 0 0 {name=l134 sig_type=std_logic lab=t43}
C {devices/lab_pin.sym} 660 400 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 400 0 0 {name=RT44 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 370 0 0 {name=l136 sig_type=std_logic lab=t43}
C {devices/lab_pin.sym} 800 430 0 0 {name=l137 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 780 400 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 920 400 0 0 {name=RH1 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 370 0 0 {name=l139 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 920 430 0 0 {name=l140 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 900 400 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1040 400 0 0 {name=RH2 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 370 0 0 {name=l142 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 1040 430 0 0 {name=l143 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1160 400 0 0 {name=RH3 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 370 0 0 {name=l145 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 1160 430 0 0 {name=l146 sig_type=std_logic lab=h3}
C {devices/lab_pin.sym} 1140 400 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1280 400 0 0 {name=RH4 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 370 0 0 {name=l148 sig_type=std_logic lab=h3}
C {devices/lab_pin.sym} 1280 430 0 0 {name=l149 sig_type=std_logic lab=h4}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 400 0 0 {name=RH5 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 370 0 0 {name=l151 sig_type=std_logic lab=h4}
C {devices/lab_pin.sym} 1400 430 0 0 {name=l152 sig_type=std_logic lab=h5}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 400 0 0 {name=RH6 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l154 sig_type=std_logic lab=h5}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l155 sig_type=std_logic lab=h6}
C {devices/lab_pin.sym} 1500 400 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1640 400 0 0 {name=RH7 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1640 370 0 0 {name=l157 sig_type=std_logic lab=h6}
C {devices/lab_pin.sym} 1640 430 0 0 {name=l158 sig_type=std_logic lab=h7}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1760 400 0 0 {name=RH8 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 370 0 0 {name=l160 sig_type=std_logic lab=h7}
C {devices/lab_pin.sym} 1760 430 0 0 {name=l161 sig_type=std_logic lab=h8}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1880 400 0 0 {name=RH9 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 370 0 0 {name=l163 sig_type=std_logic lab=h8}
C {devices/lab_pin.sym} 1880 430 0 0 {name=l164 sig_type=std_logic lab=h9}
C {devices/lab_pin.sym} 1860 400 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 400 0 0 {name=RH10 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 370 0 0 {name=l166 sig_type=std_logic lab=h9}
C {devices/lab_pin.sym} 2000 430 0 0 {name=l167 sig_type=std_logic lab=h10}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2120 400 0 0 {name=RH11 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 370 0 0 {name=l169 sig_type=std_logic lab=h10}
C {devices/lab_pin.sym} 2120 430 0 0 {name=l170 sig_type=std_logic lab=h11}
C {devices/lab_pin.sym} 2100 400 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2240 400 0 0 {name=RH12 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 370 0 0 {name=l172 sig_type=std_logic lab=h11}
C {devices/lab_pin.sym} 2240 430 0 0 {name=l173 sig_type=std_logic lab=h12}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2360 400 0 0 {name=RH13 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2360 370 0 0 {name=l175 sig_type=std_logic lab=h12}
C {devices/lab_pin.sym} 2360 430 0 0 {name=l176 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 2340 400 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2480 400 0 0 {name=RB1 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2480 370 0 0 {name=l178 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 2480 430 0 0 {name=l179 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 2460 400 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 600 0 0 {name=RB2 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 570 0 0 {name=l181 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 200 630 0 0 {name=l182 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 180 600 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 600 0 0 {name=RB3 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 570 0 0 {name=l184 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 320 630 0 0 {name=l185 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 300 600 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 440 600 0 0 {name=RB4 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 570 0 0 {name=l187 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 440 630 0 0 {name=l188 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 420 600 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 600 0 0 {name=RB5 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 570 0 0 {name=l190 sig_type=std_logic lab=b4}
C {devices/lab_pin.sym} 560 630 0 0 {name=l191 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 540 600 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 680 600 0 0 {name=RB6 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 570 0 0 {name=l193 sig_type=std_logic lab=b5}
C {devices/lab_pin.sym} 680 630 0 0 {name=l194 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 660 600 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 600 0 0 {name=RB7 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 570 0 0 {name=l196 sig_type=std_logic lab=b6}
C {devices/lab_pin.sym} 800 630 0 0 {name=l197 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 780 600 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 920 600 0 0 {name=RB8 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 570 0 0 {name=l199 sig_type=std_logic lab=b7}
C {devices/lab_pin.sym} 920 630 0 0 {name=l200 sig_type=std_logic lab=b8}
C {devices/lab_pin.sym} 900 600 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1040 600 0 0 {name=RB9 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 570 0 0 {name=l202 sig_type=std_logic lab=b8}
C {devices/lab_pin.sym} 1040 630 0 0 {name=l203 sig_type=std_logic lab=b9}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1160 600 0 0 {name=RB10 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 570 0 0 {name=l205 sig_type=std_logic lab=b9}
C {devices/lab_pin.sym} 1160 630 0 0 {name=l206 sig_type=std_logic lab=b10}
C {devices/lab_pin.sym} 1140 600 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1280 600 0 0 {name=RB11 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 570 0 0 {name=l208 sig_type=std_logic lab=b10}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l209 sig_type=std_logic lab=b11}
C {devices/lab_pin.sym} 1260 600 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 600 0 0 {name=RB12 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l211 sig_type=std_logic lab=b11}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l212 sig_type=std_logic lab=b12}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 600 0 0 {name=RB13 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l214 sig_type=std_logic lab=b12}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l215 sig_type=std_logic lab=b13}
C {devices/lab_pin.sym} 1500 600 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1640 600 0 0 {name=RB14 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1640 570 0 0 {name=l217 sig_type=std_logic lab=b13}
C {devices/lab_pin.sym} 1640 630 0 0 {name=l218 sig_type=std_logic lab=b14}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1760 600 0 0 {name=RB15 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 570 0 0 {name=l220 sig_type=std_logic lab=b14}
C {devices/lab_pin.sym} 1760 630 0 0 {name=l221 sig_type=std_logic lab=b15}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1880 600 0 0 {name=RB16 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 570 0 0 {name=l223 sig_type=std_logic lab=b15}
C {devices/lab_pin.sym} 1880 630 0 0 {name=l224 sig_type=std_logic lab=b16}
C {devices/lab_pin.sym} 1860 600 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 600 0 0 {name=RB17 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l226 sig_type=std_logic lab=b16}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l227 sig_type=std_logic lab=b17}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2120 600 0 0 {name=RB18 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l229 sig_type=std_logic lab=b17}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l230 sig_type=std_logic lab=b18}
C {devices/lab_pin.sym} 2100 600 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2240 600 0 0 {name=RB19 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 570 0 0 {name=l232 sig_type=std_logic lab=b18}
C {devices/lab_pin.sym} 2240 630 0 0 {name=l233 sig_type=std_logic lab=b19}
C {devices/lab_pin.sym} 2220 600 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2360 600 0 0 {name=RB20 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2360 570 0 0 {name=l235 sig_type=std_logic lab=b19}
C {devices/lab_pin.sym} 2360 630 0 0 {name=l236 sig_type=std_logic lab=b20}
C {devices/lab_pin.sym} 2340 600 0 0 {name=l237 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2480 600 0 0 {name=RB21 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2480 570 0 0 {name=l238 sig_type=std_logic lab=b20}
C {devices/lab_pin.sym} 2480 630 0 0 {name=l239 sig_type=std_logic lab=b21}
C {devices/lab_pin.sym} 2460 600 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 800 0 0 {name=RB22 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 770 0 0 {name=l241 sig_type=std_logic lab=b21}
C {devices/lab_pin.sym} 200 830 0 0 {name=l242 sig_type=std_logic lab=b22}
C {devices/lab_pin.sym} 180 800 0 0 {name=l243 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 800 0 0 {name=RB23 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 770 0 0 {name=l244 sig_type=std_logic lab=b22}
C {devices/lab_pin.sym} 320 830 0 0 {name=l245 sig_type=std_logic lab=b23}
C {devices/lab_pin.sym} 300 800 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 440 800 0 0 {name=RB24 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 770 0 0 {name=l247 sig_type=std_logic lab=b23}
C {devices/lab_pin.sym} 440 830 0 0 {name=l248 sig_type=std_logic lab=b24}
C {devices/lab_pin.sym} 420 800 0 0 {name=l249 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 800 0 0 {name=RB25 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 770 0 0 {name=l250 sig_type=std_logic lab=b24}
C {devices/lab_pin.sym} 560 830 0 0 {name=l251 sig_type=std_logic lab=b25}
C {devices/lab_pin.sym} 540 800 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 680 800 0 0 {name=RB26 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 770 0 0 {name=l253 sig_type=std_logic lab=b25}
C {devices/lab_pin.sym} 680 830 0 0 {name=l254 sig_type=std_logic lab=b26}
C {devices/lab_pin.sym} 660 800 0 0 {name=l255 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 800 0 0 {name=RB27 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 770 0 0 {name=l256 sig_type=std_logic lab=b26}
C {devices/lab_pin.sym} 800 830 0 0 {name=l257 sig_type=std_logic lab=b27}
C {devices/lab_pin.sym} 780 800 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 920 800 0 0 {name=RB28 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 770 0 0 {name=l259 sig_type=std_logic lab=b27}
C {devices/lab_pin.sym} 920 830 0 0 {name=l260 sig_type=std_logic lab=b28}
C {devices/lab_pin.sym} 900 800 0 0 {name=l261 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1040 800 0 0 {name=RB29 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 770 0 0 {name=l262 sig_type=std_logic lab=b28}
C {devices/lab_pin.sym} 1040 830 0 0 {name=l263 sig_type=std_logic lab=b29}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1160 800 0 0 {name=RB30 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1160 770 0 0 {name=l265 sig_type=std_logic lab=b29}
C {devices/lab_pin.sym} 1160 830 0 0 {name=l266 sig_type=std_logic lab=b30}
C {devices/lab_pin.sym} 1140 800 0 0 {name=l267 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1280 800 0 0 {name=RB31 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 770 0 0 {name=l268 sig_type=std_logic lab=b30}
C {devices/lab_pin.sym} 1280 830 0 0 {name=l269 sig_type=std_logic lab=b31}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l270 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 800 0 0 {name=RB32 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 770 0 0 {name=l271 sig_type=std_logic lab=b31}
C {devices/lab_pin.sym} 1400 830 0 0 {name=l272 sig_type=std_logic lab=b32}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l273 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 800 0 0 {name=RB33 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l274 sig_type=std_logic lab=b32}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l275 sig_type=std_logic lab=b33}
C {devices/lab_pin.sym} 1500 800 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1640 800 0 0 {name=RB34 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1640 770 0 0 {name=l277 sig_type=std_logic lab=b33}
C {devices/lab_pin.sym} 1640 830 0 0 {name=l278 sig_type=std_logic lab=b34}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l279 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1760 800 0 0 {name=RB35 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1760 770 0 0 {name=l280 sig_type=std_logic lab=b34}
C {devices/lab_pin.sym} 1760 830 0 0 {name=l281 sig_type=std_logic lab=b35}
C {devices/lab_pin.sym} 1740 800 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1880 800 0 0 {name=RB36 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1880 770 0 0 {name=l283 sig_type=std_logic lab=b35}
C {devices/lab_pin.sym} 1880 830 0 0 {name=l284 sig_type=std_logic lab=b36}
C {devices/lab_pin.sym} 1860 800 0 0 {name=l285 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 800 0 0 {name=RB37 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 770 0 0 {name=l286 sig_type=std_logic lab=b36}
C {devices/lab_pin.sym} 2000 830 0 0 {name=l287 sig_type=std_logic lab=b37}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l288 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2120 800 0 0 {name=RB38 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 770 0 0 {name=l289 sig_type=std_logic lab=b37}
C {devices/lab_pin.sym} 2120 830 0 0 {name=l290 sig_type=std_logic lab=b38}
C {devices/lab_pin.sym} 2100 800 0 0 {name=l291 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2240 800 0 0 {name=RB39 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 770 0 0 {name=l292 sig_type=std_logic lab=b38}
C {devices/lab_pin.sym} 2240 830 0 0 {name=l293 sig_type=std_logic lab=b39}
C {devices/lab_pin.sym} 2220 800 0 0 {name=l294 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2360 800 0 0 {name=RB40 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2360 770 0 0 {name=l295 sig_type=std_logic lab=b39}
C {devices/lab_pin.sym} 2360 830 0 0 {name=l296 sig_type=std_logic lab=b40}
C {devices/lab_pin.sym} 2340 800 0 0 {name=l297 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2480 800 0 0 {name=RB41 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2480 770 0 0 {name=l298 sig_type=std_logic lab=b40}
C {devices/lab_pin.sym} 2480 830 0 0 {name=l299 sig_type=std_logic lab=b41}
C {devices/lab_pin.sym} 2460 800 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 1000 0 0 {name=RB42 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 970 0 0 {name=l301 sig_type=std_logic lab=b41}
C {devices/lab_pin.sym} 200 1030 0 0 {name=l302 sig_type=std_logic lab=b42}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l303 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 1000 0 0 {name=RB43 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 970 0 0 {name=l304 sig_type=std_logic lab=b42}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l305 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 440 1000 0 0 {name=RD3 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 970 0 0 {name=l307 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 1030 0 0 {name=l308 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l309 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 1000 0 0 {name=RD4 L=12 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 970 0 0 {name=l310 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 1030 0 0 {name=l311 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 1000 0 0 {name=l312 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1300 0 0 {name=MSW L=0.15 W=8 nf=1 mult=1}
C {devices/lab_pin.sym} 220 1270 0 0 {name=l313 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l314 sig_type=std_logic lab=HYST}
C {devices/lab_pin.sym} 220 1330 0 0 {name=l315 sig_type=std_logic lab=TAP}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l316 sig_type=std_logic lab=VSS}
T {Hysteresis switch, W/L 8/0.15: closed (HYST = VDD) shorts R_hyst. R_on about 250 ohm at tt and 330 ohm at ss 140 C, VDD 1.7 V, source at the tap (0.59 V): 0.12% of R_top + R_bot (limit 0.25%, 660 ohm); min L for the lowest R_on per area} 240 1280 0 0 0.2 0.2 {}
