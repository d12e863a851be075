v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch    Beta multiplier, pump reference and vmid divider} 0 -400 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=en}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=ib_ring}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=ib_pump}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=ib_ota}
C {devices/opin.sym} -400 -60 0 0 {name=p7 lab=vmid}
C {devices/ipin.sym} -400 -20 0 0 {name=p8 lab=vmid_en}
T {Beta multiplier} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=nb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=nb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {diode, L = 2 um for mirror matching} -30 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M2 W=2 L=2 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=pb}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=nb}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=sr}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {K = 4, eight units against two} 390 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 0 0 0 {name=M3 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=pb}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=nb}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {LVT, keeps headroom at 1.71 V} 810 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=M4 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=pb}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=pb}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
T {diode, LVT, 10 uA unit} 1230 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=R1 W=1.41 L=38 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l17 lab=sr}
C {devices/lab_pin.sym} 0 290 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} -20 260 0 0 {name=l19 lab=vss}
T {L = 38 um, sets 10 uA in the core} -30 310 0 0 0.2 0.2 {}
T {Start-up and enable} 0 600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=M5 W=0.56 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} -20 720 0 0 {name=l21 lab=enb}
C {devices/lab_pin.sym} 20 750 0 1 {name=l22 lab=st}
C {devices/lab_pin.sym} 20 720 0 1 {name=l23 lab=vdd}
T {W = 0.56 um, L = 20 um, weak pull-up below 1 uA
W above 0.55 um, the bin with Pclm positive at ss} -30 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 720 0 0 {name=M6 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 690 0 1 {name=l24 lab=pb}
C {devices/lab_pin.sym} 400 720 0 0 {name=l25 lab=st}
C {devices/lab_pin.sym} 440 750 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 440 720 0 1 {name=l27 lab=vss}
T {L = 4 um, limits the start-up overshoot} 390 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 720 0 0 {name=M7 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 690 0 1 {name=l28 lab=st}
C {devices/lab_pin.sym} 820 720 0 0 {name=l29 lab=nb}
C {devices/lab_pin.sym} 860 750 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 860 720 0 1 {name=l31 lab=vss}
T {W = 2 um, overrides M5 once nb is up} 810 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 720 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l32 lab=st}
C {devices/lab_pin.sym} 1240 720 0 0 {name=l33 lab=enb}
C {devices/lab_pin.sym} 1280 750 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1280 720 0 1 {name=l35 lab=vss}
T {clears st while disabled} 1230 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 980 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 950 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} -20 980 0 0 {name=l37 lab=en}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l38 lab=pb}
C {devices/lab_pin.sym} 20 980 0 1 {name=l39 lab=vdd}
T {turns the mirrors off} -30 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 980 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 950 0 1 {name=l40 lab=nb}
C {devices/lab_pin.sym} 400 980 0 0 {name=l41 lab=enb}
C {devices/lab_pin.sym} 440 1010 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 440 980 0 1 {name=l43 lab=vss}
T {turns the core off} 390 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 980 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 950 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 820 980 0 0 {name=l45 lab=en}
C {devices/lab_pin.sym} 860 1010 0 1 {name=l46 lab=enb}
C {devices/lab_pin.sym} 860 980 0 1 {name=l47 lab=vdd}
T {enable inverter} 810 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 980 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 950 0 1 {name=l48 lab=enb}
C {devices/lab_pin.sym} 1240 980 0 0 {name=l49 lab=en}
C {devices/lab_pin.sym} 1280 1010 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1280 980 0 1 {name=l51 lab=vss}
T {enable inverter} 1230 1030 0 0 0.2 0.2 {}
T {Outputs} 0 1320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1440 0 0 {name=M13 W=4 L=2 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l53 lab=pp}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l54 lab=ib_ring}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l55 lab=vdd}
T {two pump-reference units, 20 uA, flat over temperature} -30 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1440 0 0 {name=M14 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 1410 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 400 1440 0 0 {name=l57 lab=pb}
C {devices/lab_pin.sym} 440 1470 0 1 {name=l58 lab=ib_ota}
C {devices/lab_pin.sym} 440 1440 0 1 {name=l59 lab=vdd}
T {one unit, 10 uA} 390 1490 0 0 0.2 0.2 {}
T {Pump reference} 0 1780 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 1900 0 0 {name=R2 W=0.69 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1870 0 0 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 0 1930 0 0 {name=l61 lab=d1}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l62 lab=vss}
T {divider leg, 36 kohm, Vref = 0.4 vdd} -30 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 1900 0 0 {name=R3 W=0.69 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1870 0 0 {name=l63 lab=d1}
C {devices/lab_pin.sym} 420 1930 0 0 {name=l64 lab=d2}
C {devices/lab_pin.sym} 400 1900 0 0 {name=l65 lab=vss}
T {divider leg, 36 kohm, Vref = 0.4 vdd} 390 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1900 0 0 {name=R4 W=0.69 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1870 0 0 {name=l66 lab=d2}
C {devices/lab_pin.sym} 840 1930 0 0 {name=l67 lab=vr}
C {devices/lab_pin.sym} 820 1900 0 0 {name=l68 lab=vss}
T {divider leg, 36 kohm, Vref = 0.4 vdd} 810 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1900 0 0 {name=R5 W=0.69 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 1870 0 0 {name=l69 lab=vr}
C {devices/lab_pin.sym} 1260 1930 0 0 {name=l70 lab=d3}
C {devices/lab_pin.sym} 1240 1900 0 0 {name=l71 lab=vss}
T {divider leg, 36 kohm, Vref = 0.4 vdd} 1230 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2160 0 0 {name=R6 W=0.69 L=75 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2130 0 0 {name=l72 lab=d3}
C {devices/lab_pin.sym} 0 2190 0 0 {name=l73 lab=d4}
C {devices/lab_pin.sym} -20 2160 0 0 {name=l74 lab=vss}
T {divider leg, 36 kohm, Vref = 0.4 vdd} -30 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2160 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2130 0 1 {name=l75 lab=d4}
C {devices/lab_pin.sym} 400 2160 0 0 {name=l76 lab=en}
C {devices/lab_pin.sym} 440 2190 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 440 2160 0 1 {name=l78 lab=vss}
T {W = 2 um, 0.1% of the divider} 390 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 2160 0 0 {name=M16 W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 2130 0 1 {name=l79 lab=oa}
C {devices/lab_pin.sym} 820 2160 0 0 {name=l80 lab=vr}
C {devices/lab_pin.sym} 860 2190 0 1 {name=l81 lab=tail}
C {devices/lab_pin.sym} 860 2160 0 1 {name=l82 lab=vss}
T {LVT pair, common mode 0.4 vdd} 810 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 2160 0 0 {name=M17 W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 2130 0 1 {name=l83 lab=vg}
C {devices/lab_pin.sym} 1240 2160 0 0 {name=l84 lab=vx}
C {devices/lab_pin.sym} 1280 2190 0 1 {name=l85 lab=tail}
C {devices/lab_pin.sym} 1280 2160 0 1 {name=l86 lab=vss}
T {LVT pair, common mode 0.4 vdd} 1230 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2420 0 0 {name=M18 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2390 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} -20 2420 0 0 {name=l88 lab=oa}
C {devices/lab_pin.sym} 20 2450 0 1 {name=l89 lab=oa}
C {devices/lab_pin.sym} 20 2420 0 1 {name=l90 lab=vdd}
T {load mirror} -30 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 2420 0 0 {name=M19 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 2390 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 400 2420 0 0 {name=l92 lab=oa}
C {devices/lab_pin.sym} 440 2450 0 1 {name=l93 lab=vg}
C {devices/lab_pin.sym} 440 2420 0 1 {name=l94 lab=vdd}
T {load mirror} 390 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2420 0 0 {name=M20 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2390 0 1 {name=l95 lab=tail}
C {devices/lab_pin.sym} 820 2420 0 0 {name=l96 lab=nb}
C {devices/lab_pin.sym} 860 2450 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 860 2420 0 1 {name=l98 lab=vss}
T {one NMOS unit, 5 uA tail} 810 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 2420 0 0 {name=M21 W=10 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 2390 0 1 {name=l99 lab=pp}
C {devices/lab_pin.sym} 1240 2420 0 0 {name=l100 lab=vg}
C {devices/lab_pin.sym} 1280 2450 0 1 {name=l101 lab=vx}
C {devices/lab_pin.sym} 1280 2420 0 1 {name=l102 lab=vss}
T {LVT follower, keeps vg below vdd - 0.3 V} 1230 2470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2680 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2650 0 0 {name=l103 lab=vg}
C {devices/lab_pin.sym} 0 2710 0 0 {name=l104 lab=vss}
T {0.5 pF, dominant pole of the loop} -30 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 2680 0 0 {name=M22 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 2650 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 400 2680 0 0 {name=l106 lab=pp}
C {devices/lab_pin.sym} 440 2710 0 1 {name=l107 lab=pp}
C {devices/lab_pin.sym} 440 2680 0 1 {name=l108 lab=vdd}
T {diode, 10 uA} 390 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 2680 0 0 {name=M23 W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 2650 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 820 2680 0 0 {name=l110 lab=pp}
C {devices/lab_pin.sym} 860 2710 0 1 {name=l111 lab=ib_pump}
C {devices/lab_pin.sym} 860 2680 0 1 {name=l112 lab=vdd}
T {output, 10 uA} 810 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2680 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2650 0 1 {name=l113 lab=vg}
C {devices/lab_pin.sym} 1240 2680 0 0 {name=l114 lab=enb}
C {devices/lab_pin.sym} 1280 2710 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1280 2680 0 1 {name=l116 lab=vss}
T {holds the follower off} 1230 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2940 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2910 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} -20 2940 0 0 {name=l118 lab=en}
C {devices/lab_pin.sym} 20 2970 0 1 {name=l119 lab=pp}
C {devices/lab_pin.sym} 20 2940 0 1 {name=l120 lab=vdd}
T {holds the pump mirror off} -30 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 2940 0 0 {name=R7 W=1.41 L=33.48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 2910 0 0 {name=l121 lab=vx}
C {devices/lab_pin.sym} 420 2970 0 0 {name=l122 lab=rp1}
C {devices/lab_pin.sym} 400 2940 0 0 {name=l123 lab=vss}
T {Rp unit, 8 kohm, same unit as the filter R1} 390 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 2940 0 0 {name=R8 W=1.41 L=33.48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 2910 0 0 {name=l124 lab=rp1}
C {devices/lab_pin.sym} 840 2970 0 0 {name=l125 lab=rp2}
C {devices/lab_pin.sym} 820 2940 0 0 {name=l126 lab=vss}
T {Rp unit, 8 kohm, same unit as the filter R1} 810 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 2940 0 0 {name=R9 W=1.41 L=33.48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 2910 0 0 {name=l127 lab=rp2}
C {devices/lab_pin.sym} 1260 2970 0 0 {name=l128 lab=rp3}
C {devices/lab_pin.sym} 1240 2940 0 0 {name=l129 lab=vss}
T {Rp unit, 8 kohm, same unit as the filter R1} 1230 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3200 0 0 {name=R10 W=1.41 L=33.48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3170 0 0 {name=l130 lab=rp3}
C {devices/lab_pin.sym} 0 3230 0 0 {name=l131 lab=rp4}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l132 lab=vss}
T {Rp unit, 8 kohm, same unit as the filter R1} -30 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 3200 0 0 {name=R11 W=1.41 L=33.48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 3170 0 0 {name=l133 lab=rp4}
C {devices/lab_pin.sym} 420 3230 0 0 {name=l134 lab=rp5}
C {devices/lab_pin.sym} 400 3200 0 0 {name=l135 lab=vss}
T {Rp unit, 8 kohm, same unit as the filter R1} 390 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 3200 0 0 {name=R12 W=1.41 L=33.48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 3170 0 0 {name=l136 lab=rp5}
C {devices/lab_pin.sym} 840 3230 0 0 {name=l137 lab=rp6}
C {devices/lab_pin.sym} 820 3200 0 0 {name=l138 lab=vss}
T {Rp unit, 8 kohm, same unit as the filter R1} 810 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 3200 0 0 {name=R13 W=1.41 L=33.48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 3170 0 0 {name=l139 lab=rp6}
C {devices/lab_pin.sym} 1260 3230 0 0 {name=l140 lab=rp7}
C {devices/lab_pin.sym} 1240 3200 0 0 {name=l141 lab=vss}
T {Rp unit, 8 kohm, same unit as the filter R1} 1230 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3460 0 0 {name=R14 W=1.41 L=33.48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 3430 0 0 {name=l142 lab=rp7}
C {devices/lab_pin.sym} 0 3490 0 0 {name=l143 lab=rp8}
C {devices/lab_pin.sym} -20 3460 0 0 {name=l144 lab=vss}
T {Rp unit, 8 kohm, same unit as the filter R1} -30 3510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 3460 0 0 {name=R15 W=1.41 L=33.48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 3430 0 0 {name=l145 lab=rp8}
C {devices/lab_pin.sym} 420 3490 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 400 3460 0 0 {name=l147 lab=vss}
T {Rp unit, 8 kohm, same unit as the filter R1} 390 3510 0 0 0.2 0.2 {}
T {vmid divider} 0 3800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3920 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3890 0 1 {name=l148 lab=vdd}
C {devices/lab_pin.sym} -20 3920 0 0 {name=l149 lab=vmid_en}
C {devices/lab_pin.sym} 20 3950 0 1 {name=l150 lab=vmb}
C {devices/lab_pin.sym} 20 3920 0 1 {name=l151 lab=vdd}
T {vmid_en inverter} -30 3970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3920 0 0 {name=M27 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 3890 0 1 {name=l152 lab=vmb}
C {devices/lab_pin.sym} 400 3920 0 0 {name=l153 lab=vmid_en}
C {devices/lab_pin.sym} 440 3950 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 440 3920 0 1 {name=l155 lab=vss}
T {vmid_en inverter} 390 3970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3920 0 0 {name=M28 W=10 L=0.15 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3890 0 1 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 820 3920 0 0 {name=l157 lab=vmb}
C {devices/lab_pin.sym} 860 3950 0 1 {name=l158 lab=vt}
C {devices/lab_pin.sym} 860 3920 0 1 {name=l159 lab=vdd}
T {W = 60 um, 80 ohm, matches M29} 810 3970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3920 0 0 {name=M29 W=7 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 3890 0 1 {name=l160 lab=vbt}
C {devices/lab_pin.sym} 1240 3920 0 0 {name=l161 lab=vmid_en}
C {devices/lab_pin.sym} 1280 3950 0 1 {name=l162 lab=vss}
C {devices/lab_pin.sym} 1280 3920 0 1 {name=l163 lab=vss}
T {W = 14 um, 80 ohm, matches M28} 1230 3970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 4180 0 0 {name=R16 W=1.41 L=24.81 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 4150 0 0 {name=l164 lab=vt}
C {devices/lab_pin.sym} 0 4210 0 0 {name=l165 lab=vmid}
C {devices/lab_pin.sym} -20 4180 0 0 {name=l166 lab=vss}
T {6 kohm, settles 62 pF in 1.2 us} -30 4230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 4180 0 0 {name=R17 W=1.41 L=24.81 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 4150 0 0 {name=l167 lab=vmid}
C {devices/lab_pin.sym} 420 4210 0 0 {name=l168 lab=vbt}
C {devices/lab_pin.sym} 400 4180 0 0 {name=l169 lab=vss}
T {6 kohm, settles 62 pF in 1.2 us} 390 4230 0 0 0.2 0.2 {}
