v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf.sch    Tapered clock output buffer} 0 -400 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -250 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -190 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -130 0 0 {name=p3 lab=in}
C {devices/opin.sym} -400 -70 0 0 {name=p4 lab=out}
T {Tapered inverters} -400 60 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 230 0 1 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 200 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l4 lab=in}
T {W = 0.84 um, about 1.6 fF on the ckb driver} -60 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 520 230 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 520 200 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 480 200 0 0 {name=l8 lab=in}
T {W = 0.42 um, minimum, about 1.6 fF on the ckb driver} 440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M3 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l10 lab=b}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 980 200 0 0 {name=l12 lab=a}
T {W = 2.4 um, taper 2.7} 940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l13 lab=b}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l16 lab=a}
T {W = 1 um, taper 2.7} 1440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=M5 W=6.8 L=0.15 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l18 lab=c}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l20 lab=b}
T {W = 6.8 um, taper 2.8} 1940 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=M6 W=2.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l21 lab=c}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l24 lab=b}
T {W = 2.8 um, taper 2.8} 2440 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 460 0 0 {name=M7 W=18 L=0.15 nf=9 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 490 0 1 {name=l26 lab=out}
C {devices/lab_pin.sym} 20 460 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} -20 460 0 0 {name=l28 lab=c}
T {W = 18 um, P/N 2.25 centres the duty at 800 MHz} -60 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 460 0 0 {name=M8 W=8 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 430 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} 520 490 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 520 460 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 480 460 0 0 {name=l32 lab=c}
T {W = 8 um, fanout 7 into 230 fF, edges near 120 ps} 440 505 0 0 0.2 0.2 {}
