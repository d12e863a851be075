v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {filter.sch    Loop filter with hold and precharge switches} 0 -400 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=cp}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=fd}
C {devices/opin.sym} -400 -140 0 0 {name=p5 lab=vctrl}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=hold}
C {devices/ipin.sym} -400 -60 0 0 {name=p7 lab=pre}
C {devices/iopin.sym} -400 -20 0 0 {name=p8 lab=vmid}
T {Loop filter} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=33 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=c1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {33 units of 30 x 30 um, 60 pF} -30 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=C2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l3 lab=p}
C {devices/lab_pin.sym} 420 30 0 0 {name=l4 lab=vss}
T {22.2 x 22.2 um, 1 pF} 390 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=C3 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l5 lab=vctrl}
C {devices/lab_pin.sym} 840 30 0 0 {name=l6 lab=vss}
T {22.2 x 22.2 um, 1 pF} 810 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 0 0 0 {name=R1A W=1.41 L=33.48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l7 lab=p}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l8 lab=r1m}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l9 lab=vss}
T {8 kohm unit, same unit as the pump reference Rp} 1230 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=R1B W=1.41 L=33.48 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l10 lab=r1m}
C {devices/lab_pin.sym} 0 290 0 0 {name=l11 lab=c1}
C {devices/lab_pin.sym} -20 260 0 0 {name=l12 lab=vss}
T {8 kohm unit, same unit as the pump reference Rp} -30 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 260 0 0 {name=R2 W=1.41 L=42.15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 230 0 0 {name=l13 lab=p}
C {devices/lab_pin.sym} 420 290 0 0 {name=l14 lab=vctrl}
C {devices/lab_pin.sym} 400 260 0 0 {name=l15 lab=vss}
T {L = 42.15 um, 10 kohm} 390 310 0 0 0.2 0.2 {}
T {Hold and precharge switches} 0 600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 720 0 0 {name=M1 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=l16 lab=cp}
C {devices/lab_pin.sym} -20 720 0 0 {name=l17 lab=holdb}
C {devices/lab_pin.sym} 20 750 0 1 {name=l18 lab=p}
C {devices/lab_pin.sym} 20 720 0 1 {name=l19 lab=vss}
T {W = 8 um, 1.6 kohm worst from 0.5 to 1.3 V} -30 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 720 0 0 {name=M2 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 690 0 1 {name=l20 lab=p}
C {devices/lab_pin.sym} 400 720 0 0 {name=l21 lab=hold}
C {devices/lab_pin.sym} 440 750 0 1 {name=l22 lab=cp}
C {devices/lab_pin.sym} 440 720 0 1 {name=l23 lab=vdd}
T {LVT, since standard VT leaves a gap near 1.1 V when slow and cold} 390 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 720 0 0 {name=M3 W=16 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 690 0 1 {name=l24 lab=fd}
C {devices/lab_pin.sym} 820 720 0 0 {name=l25 lab=holdb}
C {devices/lab_pin.sym} 860 750 0 1 {name=l26 lab=c1}
C {devices/lab_pin.sym} 860 720 0 1 {name=l27 lab=vss}
T {W = 16 um, carries the 80 uA FD pump} 810 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 720 0 0 {name=M4 W=16 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l28 lab=c1}
C {devices/lab_pin.sym} 1240 720 0 0 {name=l29 lab=hold}
C {devices/lab_pin.sym} 1280 750 0 1 {name=l30 lab=fd}
C {devices/lab_pin.sym} 1280 720 0 1 {name=l31 lab=vdd}
T {W = 16 um, carries the 80 uA FD pump} 1230 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 980 0 0 {name=M5 W=10 L=0.5 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 950 0 1 {name=l32 lab=vmid}
C {devices/lab_pin.sym} -20 980 0 0 {name=l33 lab=pre}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l34 lab=c1}
C {devices/lab_pin.sym} 20 980 0 1 {name=l35 lab=vss}
T {W = 40 um, 0.4 kohm at vdd/2} -30 1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 980 0 0 {name=M6 W=8 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 950 0 1 {name=l36 lab=c1}
C {devices/lab_pin.sym} 400 980 0 0 {name=l37 lab=preb}
C {devices/lab_pin.sym} 440 1010 0 1 {name=l38 lab=vmid}
C {devices/lab_pin.sym} 440 980 0 1 {name=l39 lab=vdd}
T {standard VT, since vmid floats to vdd when idle} 390 1030 0 0 0.2 0.2 {}
T {Gate drive} 0 1320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l41 lab=hold}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l42 lab=holdb}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l43 lab=vdd}
T {hold inverter} -30 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1440 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1410 0 1 {name=l44 lab=holdb}
C {devices/lab_pin.sym} 400 1440 0 0 {name=l45 lab=hold}
C {devices/lab_pin.sym} 440 1470 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 440 1440 0 1 {name=l47 lab=vss}
T {hold inverter} 390 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1440 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1410 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 820 1440 0 0 {name=l49 lab=pre}
C {devices/lab_pin.sym} 860 1470 0 1 {name=l50 lab=preb}
C {devices/lab_pin.sym} 860 1440 0 1 {name=l51 lab=vdd}
T {pre inverter} 810 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1440 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1410 0 1 {name=l52 lab=preb}
C {devices/lab_pin.sym} 1240 1440 0 0 {name=l53 lab=pre}
C {devices/lab_pin.sym} 1280 1470 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1280 1440 0 1 {name=l55 lab=vss}
T {pre inverter} 1230 1490 0 0 0.2 0.2 {}
