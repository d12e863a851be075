v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vco.sch    Pseudo-differential current-starved ring with band bank} 0 -1000 0 0 0.6 0.6 {}
C {devices/iopin.sym} 20 -880 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 20 -840 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 20 -800 0 0 {name=p3 lab=vctrl}
C {devices/ipin.sym} 20 -760 0 0 {name=p4 lab=ib_ring}
C {devices/ipin.sym} 20 -720 0 0 {name=p5 lab=en}
C {devices/ipin.sym} 20 -680 0 0 {name=p6 lab=band0}
C {devices/ipin.sym} 20 -640 0 0 {name=p7 lab=band1}
C {devices/ipin.sym} 20 -600 0 0 {name=p8 lab=band2}
C {devices/opin.sym} 20 -560 0 0 {name=p9 lab=ck}
C {devices/opin.sym} 20 -520 0 0 {name=p10 lab=ckb}
C {devices/iopin.sym} 20 -480 0 0 {name=p11 lab=r1}
C {devices/iopin.sym} 20 -440 0 0 {name=p12 lab=r2}
C {devices/iopin.sym} 20 -400 0 0 {name=p13 lab=r3}
C {devices/iopin.sym} 20 -360 0 0 {name=p14 lab=r1b}
C {devices/iopin.sym} 20 -320 0 0 {name=p15 lab=r2b}
C {devices/iopin.sym} 20 -280 0 0 {name=p16 lab=r3b}
T {Bias and control} 400 -960 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -840 0 0 {name=MNREF W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 480 -870 0 1 {name=l1 lab=ib_ring}
C {devices/lab_pin.sym} 440 -840 0 0 {name=l2 lab=ib_ring}
C {devices/lab_pin.sym} 480 -810 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 480 -840 0 1 {name=l4 lab=vss}
T {L = 1 um for flicker; holds ib_ring near 0.77 V at 20 uA} 400 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 -840 0 0 {name=MNMIR W=3 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 -870 0 1 {name=l5 lab=vsum}
C {devices/lab_pin.sym} 1200 -840 0 0 {name=l6 lab=ib_ring}
C {devices/lab_pin.sym} 1240 -810 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 1240 -840 0 1 {name=l8 lab=vss}
T {x1.5 of ib_ring, the fixed 30 uA of the ring current} 1160 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -840 0 0 {name=MNCTL W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -870 0 1 {name=l9 lab=vsum}
C {devices/lab_pin.sym} 1960 -840 0 0 {name=l10 lab=vctrl}
C {devices/lab_pin.sym} 2000 -810 0 1 {name=l11 lab=csrc}
C {devices/lab_pin.sym} 2000 -840 0 1 {name=l12 lab=vss}
T {control device, 5 uA at vctrl = 0.9 V, 15% of the ring current} 1920 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2740 -840 0 0 {name=RCTL W=0.69 L=3.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2740 -870 0 1 {name=l13 lab=csrc}
C {devices/lab_pin.sym} 2740 -810 0 1 {name=l14 lab=clim}
C {devices/lab_pin.sym} 2720 -840 0 0 {name=l15 lab=vss}
T {10 kohm degeneration, sets Kvco near 360 MHz/V at 0.9 V} 2680 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 -840 0 0 {name=MNLIM W=2.3 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3520 -870 0 1 {name=l16 lab=clim}
C {devices/lab_pin.sym} 3480 -840 0 0 {name=l17 lab=ib_ring}
C {devices/lab_pin.sym} 3520 -810 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 3520 -840 0 1 {name=l19 lab=vss}
T {x1.15 of ib_ring in series, clamps the control current and bounds fmax} 3440 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4260 -840 0 0 {name=MPQ W=40 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4280 -870 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 4240 -840 0 0 {name=l21 lab=vsum}
C {devices/lab_pin.sym} 4280 -810 0 1 {name=l22 lab=vsum}
C {devices/lab_pin.sym} 4280 -840 0 1 {name=l23 lab=vdd}
T {summing diode; W = 40 um keeps vsum near 0.74 V for the control device} 4200 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 5020 -840 0 0 {name=DCLAMP model=diode_pd2nw_05v5 area=0.25 perim=2 spiceprefix=X}
C {devices/lab_pin.sym} 5020 -870 0 1 {name=l755 lab=vdd}
C {devices/lab_pin.sym} 5020 -810 0 1 {name=l756 lab=csrc}
T {0.5 x 0.5 um clamp, holds csrc within a diode drop above VDD. The kit's xhigh_po model turns into a negative resistance above about 32 V, and without the clamp the operating point at ss, 1.89 V, -40 C put csrc at 221 V and starved the ring to 10 MHz} 4960 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -640 0 0 {name=MPQM W=120 L=0.5 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -670 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 440 -640 0 0 {name=l25 lab=vsum}
C {devices/lab_pin.sym} 480 -610 0 1 {name=l26 lab=vn}
C {devices/lab_pin.sym} 480 -640 0 1 {name=l27 lab=vdd}
T {x3 copy of the sum into vn} 400 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 -640 0 0 {name=MNDIO W=3 L=0.3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 -670 0 1 {name=l28 lab=vn}
C {devices/lab_pin.sym} 1200 -640 0 0 {name=l29 lab=vn}
C {devices/lab_pin.sym} 1240 -610 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1240 -640 0 1 {name=l31 lab=vss}
T {vn diode at the density of MNS, 1:6.7; 105 uA keeps vn stiff} 1160 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 -640 0 0 {name=MNPM W=5 L=0.3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2000 -670 0 1 {name=l32 lab=vp}
C {devices/lab_pin.sym} 1960 -640 0 0 {name=l33 lab=vn}
C {devices/lab_pin.sym} 2000 -610 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 2000 -640 0 1 {name=l35 lab=vss}
T {x5 of the sum into vp, so vp settles within two cycles of en} 1920 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2740 -640 0 0 {name=MPDIO W=25 L=0.3 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2760 -670 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 2720 -640 0 0 {name=l37 lab=vp}
C {devices/lab_pin.sym} 2760 -610 0 1 {name=l38 lab=vp}
C {devices/lab_pin.sym} 2760 -640 0 1 {name=l39 lab=vdd}
T {vp diode at the density of MPS, 1:4} 2680 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -640 0 0 {name=MPENB W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -670 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 3480 -640 0 0 {name=l41 lab=en}
C {devices/lab_pin.sym} 3520 -610 0 1 {name=l42 lab=enb}
C {devices/lab_pin.sym} 3520 -640 0 1 {name=l43 lab=vdd}
T {W = 5 um for the 64 um gate of MPGB, so both halves start together} 3440 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4260 -640 0 0 {name=MNENB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4280 -670 0 1 {name=l44 lab=enb}
C {devices/lab_pin.sym} 4240 -640 0 0 {name=l45 lab=en}
C {devices/lab_pin.sym} 4280 -610 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 4280 -640 0 1 {name=l47 lab=vss}
T {W = 2 um for the 64 um gate of MPGB, so both halves start together} 4200 -590 0 0 0.2 0.2 {}
T {Stage 1} 400 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -300 0 0 {name=MPS1 W=100 L=0.3 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -330 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 440 -300 0 0 {name=l49 lab=vp}
C {devices/lab_pin.sym} 480 -270 0 1 {name=l50 lab=vt1}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l51 lab=vdd}
T {starving source; L = 0.3 um, twice minimum for flicker; 0.7 mA at 1:4} 400 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 -300 0 0 {name=MNS1 W=20 L=0.3 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 -330 0 1 {name=l52 lab=vb1}
C {devices/lab_pin.sym} 1200 -300 0 0 {name=l53 lab=vn}
C {devices/lab_pin.sym} 1240 -270 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1240 -300 0 1 {name=l55 lab=vss}
T {starving sink; L = 0.3 um, twice minimum for flicker; 0.7 mA at 1:6.7} 1160 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -300 0 0 {name=MPA1 W=32 L=0.15 nf=7 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -330 0 1 {name=l56 lab=s1pa}
C {devices/lab_pin.sym} 1960 -300 0 0 {name=l57 lab=r3}
C {devices/lab_pin.sym} 2000 -270 0 1 {name=l58 lab=r1}
C {devices/lab_pin.sym} 2000 -300 0 1 {name=l59 lab=vdd}
T {W = 32 um; the inverter gates set most of C0, about 110 fF} 1920 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2740 -300 0 0 {name=MPGA W=64 L=0.15 nf=13 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2760 -330 0 1 {name=l60 lab=vt1}
C {devices/lab_pin.sym} 2720 -300 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 2760 -270 0 1 {name=l62 lab=s1pa}
C {devices/lab_pin.sym} 2760 -300 0 1 {name=l63 lab=vdd}
T {always on, matches MPGB so that stage 1 stays symmetric} 2680 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 -300 0 0 {name=MNA1 W=9.6 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3520 -330 0 1 {name=l64 lab=r1}
C {devices/lab_pin.sym} 3480 -300 0 0 {name=l65 lab=r3}
C {devices/lab_pin.sym} 3520 -270 0 1 {name=l66 lab=s1na}
C {devices/lab_pin.sym} 3520 -300 0 1 {name=l67 lab=vss}
T {W = 9.6 um LVT, leaves headroom over the starving sink} 3440 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4260 -300 0 0 {name=MNGA W=19.2 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4280 -330 0 1 {name=l68 lab=s1na}
C {devices/lab_pin.sym} 4240 -300 0 0 {name=l69 lab=en}
C {devices/lab_pin.sym} 4280 -270 0 1 {name=l70 lab=vb1}
C {devices/lab_pin.sym} 4280 -300 0 1 {name=l71 lab=vss}
T {en in series with both r1 pull-downs, twice the inverter width} 4200 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -100 0 0 {name=MPB1 W=32 L=0.15 nf=7 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -130 0 1 {name=l72 lab=s1pb}
C {devices/lab_pin.sym} 440 -100 0 0 {name=l73 lab=r3b}
C {devices/lab_pin.sym} 480 -70 0 1 {name=l74 lab=r1b}
C {devices/lab_pin.sym} 480 -100 0 1 {name=l75 lab=vdd}
T {W = 32 um; the inverter gates set most of C0, about 110 fF} 400 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -100 0 0 {name=MPGB W=64 L=0.15 nf=13 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -130 0 1 {name=l76 lab=vt1}
C {devices/lab_pin.sym} 1200 -100 0 0 {name=l77 lab=enb}
C {devices/lab_pin.sym} 1240 -70 0 1 {name=l78 lab=s1pb}
C {devices/lab_pin.sym} 1240 -100 0 1 {name=l79 lab=vdd}
T {en in series with both r1b pull-ups, twice the inverter width} 1160 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1980 -100 0 0 {name=MNB1 W=9.6 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2000 -130 0 1 {name=l80 lab=r1b}
C {devices/lab_pin.sym} 1960 -100 0 0 {name=l81 lab=r3b}
C {devices/lab_pin.sym} 2000 -70 0 1 {name=l82 lab=s1nb}
C {devices/lab_pin.sym} 2000 -100 0 1 {name=l83 lab=vss}
T {W = 9.6 um LVT, leaves headroom over the starving sink} 1920 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2740 -100 0 0 {name=MNGB W=19.2 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2760 -130 0 1 {name=l84 lab=s1nb}
C {devices/lab_pin.sym} 2720 -100 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 2760 -70 0 1 {name=l86 lab=vb1}
C {devices/lab_pin.sym} 2760 -100 0 1 {name=l87 lab=vss}
T {always on, matches MNGA so that stage 1 stays symmetric} 2680 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -100 0 0 {name=MPX1 W=16 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -130 0 1 {name=l88 lab=s1pa}
C {devices/lab_pin.sym} 3480 -100 0 0 {name=l89 lab=r1b}
C {devices/lab_pin.sym} 3520 -70 0 1 {name=l90 lab=r1}
C {devices/lab_pin.sym} 3520 -100 0 1 {name=l91 lab=vdd}
T {cross-coupler at half the inverter, holds r and rb opposite} 3440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4260 -100 0 0 {name=MNX1 W=4.8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4280 -130 0 1 {name=l92 lab=r1}
C {devices/lab_pin.sym} 4240 -100 0 0 {name=l93 lab=r1b}
C {devices/lab_pin.sym} 4280 -70 0 1 {name=l94 lab=s1na}
C {devices/lab_pin.sym} 4280 -100 0 1 {name=l95 lab=vss}
T {cross-coupler at half the inverter, holds r and rb opposite} 4200 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 100 0 0 {name=MPY1 W=16 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 70 0 1 {name=l96 lab=s1pb}
C {devices/lab_pin.sym} 440 100 0 0 {name=l97 lab=r1}
C {devices/lab_pin.sym} 480 130 0 1 {name=l98 lab=r1b}
C {devices/lab_pin.sym} 480 100 0 1 {name=l99 lab=vdd}
T {cross-coupler at half the inverter, holds r and rb opposite} 400 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 100 0 0 {name=MNY1 W=4.8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 70 0 1 {name=l100 lab=r1b}
C {devices/lab_pin.sym} 1200 100 0 0 {name=l101 lab=r1}
C {devices/lab_pin.sym} 1240 130 0 1 {name=l102 lab=s1nb}
C {devices/lab_pin.sym} 1240 100 0 1 {name=l103 lab=vss}
T {cross-coupler at half the inverter, holds r and rb opposite} 1160 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 100 0 0 {name=MFR1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 70 0 1 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 1960 100 0 0 {name=l105 lab=en}
C {devices/lab_pin.sym} 2000 130 0 1 {name=l106 lab=r1}
C {devices/lab_pin.sym} 2000 100 0 1 {name=l107 lab=vdd}
T {pulls r1 high while en is low; r1 has no pull-down then} 1920 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2740 100 0 0 {name=MFR1B W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2760 70 0 1 {name=l108 lab=r1b}
C {devices/lab_pin.sym} 2720 100 0 0 {name=l109 lab=enb}
C {devices/lab_pin.sym} 2760 130 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 2760 100 0 1 {name=l111 lab=vss}
T {pulls r1b low while en is low; r1b has no pull-up then} 2680 150 0 0 0.2 0.2 {}
T {Stage 2} 400 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 300 0 0 {name=MPS2 W=100 L=0.3 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 270 0 1 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 440 300 0 0 {name=l113 lab=vp}
C {devices/lab_pin.sym} 480 330 0 1 {name=l114 lab=vt2}
C {devices/lab_pin.sym} 480 300 0 1 {name=l115 lab=vdd}
T {starving source; L = 0.3 um, twice minimum for flicker; 0.7 mA at 1:4} 400 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 300 0 0 {name=MNS2 W=20 L=0.3 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 270 0 1 {name=l116 lab=vb2}
C {devices/lab_pin.sym} 1200 300 0 0 {name=l117 lab=vn}
C {devices/lab_pin.sym} 1240 330 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1240 300 0 1 {name=l119 lab=vss}
T {starving sink; L = 0.3 um, twice minimum for flicker; 0.7 mA at 1:6.7} 1160 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 300 0 0 {name=MPA2 W=32 L=0.15 nf=7 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 270 0 1 {name=l120 lab=vt2}
C {devices/lab_pin.sym} 1960 300 0 0 {name=l121 lab=r1}
C {devices/lab_pin.sym} 2000 330 0 1 {name=l122 lab=r2}
C {devices/lab_pin.sym} 2000 300 0 1 {name=l123 lab=vdd}
T {W = 32 um; the inverter gates set most of C0, about 110 fF} 1920 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2740 300 0 0 {name=MNA2 W=9.6 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2760 270 0 1 {name=l124 lab=r2}
C {devices/lab_pin.sym} 2720 300 0 0 {name=l125 lab=r1}
C {devices/lab_pin.sym} 2760 330 0 1 {name=l126 lab=vb2}
C {devices/lab_pin.sym} 2760 300 0 1 {name=l127 lab=vss}
T {W = 9.6 um LVT, leaves headroom over the starving sink} 2680 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 300 0 0 {name=MPB2 W=32 L=0.15 nf=7 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 270 0 1 {name=l128 lab=vt2}
C {devices/lab_pin.sym} 3480 300 0 0 {name=l129 lab=r1b}
C {devices/lab_pin.sym} 3520 330 0 1 {name=l130 lab=r2b}
C {devices/lab_pin.sym} 3520 300 0 1 {name=l131 lab=vdd}
T {W = 32 um; the inverter gates set most of C0, about 110 fF} 3440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4260 300 0 0 {name=MNB2 W=9.6 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4280 270 0 1 {name=l132 lab=r2b}
C {devices/lab_pin.sym} 4240 300 0 0 {name=l133 lab=r1b}
C {devices/lab_pin.sym} 4280 330 0 1 {name=l134 lab=vb2}
C {devices/lab_pin.sym} 4280 300 0 1 {name=l135 lab=vss}
T {W = 9.6 um LVT, leaves headroom over the starving sink} 4200 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 500 0 0 {name=MPX2 W=16 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 470 0 1 {name=l136 lab=vt2}
C {devices/lab_pin.sym} 440 500 0 0 {name=l137 lab=r2b}
C {devices/lab_pin.sym} 480 530 0 1 {name=l138 lab=r2}
C {devices/lab_pin.sym} 480 500 0 1 {name=l139 lab=vdd}
T {cross-coupler at half the inverter, holds r and rb opposite} 400 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 500 0 0 {name=MNX2 W=4.8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 470 0 1 {name=l140 lab=r2}
C {devices/lab_pin.sym} 1200 500 0 0 {name=l141 lab=r2b}
C {devices/lab_pin.sym} 1240 530 0 1 {name=l142 lab=vb2}
C {devices/lab_pin.sym} 1240 500 0 1 {name=l143 lab=vss}
T {cross-coupler at half the inverter, holds r and rb opposite} 1160 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 500 0 0 {name=MPY2 W=16 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 470 0 1 {name=l144 lab=vt2}
C {devices/lab_pin.sym} 1960 500 0 0 {name=l145 lab=r2}
C {devices/lab_pin.sym} 2000 530 0 1 {name=l146 lab=r2b}
C {devices/lab_pin.sym} 2000 500 0 1 {name=l147 lab=vdd}
T {cross-coupler at half the inverter, holds r and rb opposite} 1920 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2740 500 0 0 {name=MNY2 W=4.8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2760 470 0 1 {name=l148 lab=r2b}
C {devices/lab_pin.sym} 2720 500 0 0 {name=l149 lab=r2}
C {devices/lab_pin.sym} 2760 530 0 1 {name=l150 lab=vb2}
C {devices/lab_pin.sym} 2760 500 0 1 {name=l151 lab=vss}
T {cross-coupler at half the inverter, holds r and rb opposite} 2680 550 0 0 0.2 0.2 {}
T {Stage 3} 400 800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 900 0 0 {name=MPS3 W=100 L=0.3 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 870 0 1 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 440 900 0 0 {name=l153 lab=vp}
C {devices/lab_pin.sym} 480 930 0 1 {name=l154 lab=vt3}
C {devices/lab_pin.sym} 480 900 0 1 {name=l155 lab=vdd}
T {starving source; L = 0.3 um, twice minimum for flicker; 0.7 mA at 1:4} 400 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 900 0 0 {name=MNS3 W=20 L=0.3 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 870 0 1 {name=l156 lab=vb3}
C {devices/lab_pin.sym} 1200 900 0 0 {name=l157 lab=vn}
C {devices/lab_pin.sym} 1240 930 0 1 {name=l158 lab=vss}
C {devices/lab_pin.sym} 1240 900 0 1 {name=l159 lab=vss}
T {starving sink; L = 0.3 um, twice minimum for flicker; 0.7 mA at 1:6.7} 1160 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 900 0 0 {name=MPA3 W=32 L=0.15 nf=7 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 870 0 1 {name=l160 lab=vt3}
C {devices/lab_pin.sym} 1960 900 0 0 {name=l161 lab=r2}
C {devices/lab_pin.sym} 2000 930 0 1 {name=l162 lab=r3}
C {devices/lab_pin.sym} 2000 900 0 1 {name=l163 lab=vdd}
T {W = 32 um; the inverter gates set most of C0, about 110 fF} 1920 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2740 900 0 0 {name=MNA3 W=9.6 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2760 870 0 1 {name=l164 lab=r3}
C {devices/lab_pin.sym} 2720 900 0 0 {name=l165 lab=r2}
C {devices/lab_pin.sym} 2760 930 0 1 {name=l166 lab=vb3}
C {devices/lab_pin.sym} 2760 900 0 1 {name=l167 lab=vss}
T {W = 9.6 um LVT, leaves headroom over the starving sink} 2680 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 900 0 0 {name=MPB3 W=32 L=0.15 nf=7 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 870 0 1 {name=l168 lab=vt3}
C {devices/lab_pin.sym} 3480 900 0 0 {name=l169 lab=r2b}
C {devices/lab_pin.sym} 3520 930 0 1 {name=l170 lab=r3b}
C {devices/lab_pin.sym} 3520 900 0 1 {name=l171 lab=vdd}
T {W = 32 um; the inverter gates set most of C0, about 110 fF} 3440 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4260 900 0 0 {name=MNB3 W=9.6 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4280 870 0 1 {name=l172 lab=r3b}
C {devices/lab_pin.sym} 4240 900 0 0 {name=l173 lab=r2b}
C {devices/lab_pin.sym} 4280 930 0 1 {name=l174 lab=vb3}
C {devices/lab_pin.sym} 4280 900 0 1 {name=l175 lab=vss}
T {W = 9.6 um LVT, leaves headroom over the starving sink} 4200 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1100 0 0 {name=MPX3 W=16 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1070 0 1 {name=l176 lab=vt3}
C {devices/lab_pin.sym} 440 1100 0 0 {name=l177 lab=r3b}
C {devices/lab_pin.sym} 480 1130 0 1 {name=l178 lab=r3}
C {devices/lab_pin.sym} 480 1100 0 1 {name=l179 lab=vdd}
T {cross-coupler at half the inverter, holds r and rb opposite} 400 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 1100 0 0 {name=MNX3 W=4.8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 1070 0 1 {name=l180 lab=r3}
C {devices/lab_pin.sym} 1200 1100 0 0 {name=l181 lab=r3b}
C {devices/lab_pin.sym} 1240 1130 0 1 {name=l182 lab=vb3}
C {devices/lab_pin.sym} 1240 1100 0 1 {name=l183 lab=vss}
T {cross-coupler at half the inverter, holds r and rb opposite} 1160 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 1100 0 0 {name=MPY3 W=16 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1070 0 1 {name=l184 lab=vt3}
C {devices/lab_pin.sym} 1960 1100 0 0 {name=l185 lab=r3}
C {devices/lab_pin.sym} 2000 1130 0 1 {name=l186 lab=r3b}
C {devices/lab_pin.sym} 2000 1100 0 1 {name=l187 lab=vdd}
T {cross-coupler at half the inverter, holds r and rb opposite} 1920 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2740 1100 0 0 {name=MNY3 W=4.8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2760 1070 0 1 {name=l188 lab=r3b}
C {devices/lab_pin.sym} 2720 1100 0 0 {name=l189 lab=r3}
C {devices/lab_pin.sym} 2760 1130 0 1 {name=l190 lab=vb3}
C {devices/lab_pin.sym} 2760 1100 0 1 {name=l191 lab=vss}
T {cross-coupler at half the inverter, holds r and rb opposite} 2680 1150 0 0 0.2 0.2 {}
T {Band bank} 400 1500 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1600 0 0 {name=CR10 model=cap_mim_m3_1 W=2.65 L=2.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1570 0 0 {name=l192 lab=r1}
C {devices/lab_pin.sym} 460 1630 0 0 {name=l193 lab=bank_r1_0}
T {1 x 16 fF band unit, 0.15 of C0} 400 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1600 0 0 {name=MWR10 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1570 0 1 {name=l194 lab=bank_r1_0}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l195 lab=band0}
C {devices/lab_pin.sym} 740 1630 0 1 {name=l196 lab=vss}
C {devices/lab_pin.sym} 740 1600 0 1 {name=l197 lab=vss}
T {W = 1.5 um, 640 ohm a unit; RC of 10 ps against a 600 ps half period} 660 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1120 1600 0 0 {name=RB10 W=0.35 L=27 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 1570 0 0 {name=l701 lab=bank_r1_0}
C {devices/lab_pin.sym} 1120 1630 0 0 {name=l702 lab=vss}
C {devices/lab_pin.sym} 1100 1600 0 0 {name=l703 lab=vss}
T {W = 0.35 um, L = 27 um, about 200 kohm at tt. Rests the bank node at a level of its own when the switch is off; without it the drain junction rectified the ring's swing and the node took microseconds to settle, which moved the frequency by 0.1%} 1180 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 1600 0 0 {name=CR11 model=cap_mim_m3_1 W=2.65 L=2.65 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1570 0 0 {name=l198 lab=r1}
C {devices/lab_pin.sym} 1980 1630 0 0 {name=l199 lab=bank_r1_1}
T {2 x 16 fF band unit, 0.15 of C0} 1920 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1600 0 0 {name=MWR11 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1570 0 1 {name=l200 lab=bank_r1_1}
C {devices/lab_pin.sym} 2220 1600 0 0 {name=l201 lab=band1}
C {devices/lab_pin.sym} 2260 1630 0 1 {name=l202 lab=vss}
C {devices/lab_pin.sym} 2260 1600 0 1 {name=l203 lab=vss}
T {W = 3 um, 640 ohm a unit; RC of 10 ps against a 600 ps half period} 2180 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2640 1600 0 0 {name=RB11 W=0.35 L=27 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 1570 0 0 {name=l704 lab=bank_r1_1}
C {devices/lab_pin.sym} 2640 1630 0 0 {name=l705 lab=vss}
C {devices/lab_pin.sym} 2620 1600 0 0 {name=l706 lab=vss}
T {W = 0.35 um, L = 27 um, as RB10} 2700 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 1600 0 0 {name=CR12 model=cap_mim_m3_1 W=2.65 L=2.65 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 3500 1570 0 0 {name=l204 lab=r1}
C {devices/lab_pin.sym} 3500 1630 0 0 {name=l205 lab=bank_r1_2}
T {4 x 16 fF band unit, 0.15 of C0} 3440 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3760 1600 0 0 {name=MWR12 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 1570 0 1 {name=l206 lab=bank_r1_2}
C {devices/lab_pin.sym} 3740 1600 0 0 {name=l207 lab=band2}
C {devices/lab_pin.sym} 3780 1630 0 1 {name=l208 lab=vss}
C {devices/lab_pin.sym} 3780 1600 0 1 {name=l209 lab=vss}
T {W = 6 um, 640 ohm a unit; RC of 10 ps against a 600 ps half period} 3700 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 4160 1600 0 0 {name=RB12 W=0.35 L=27 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4160 1570 0 0 {name=l707 lab=bank_r1_2}
C {devices/lab_pin.sym} 4160 1630 0 0 {name=l708 lab=vss}
C {devices/lab_pin.sym} 4140 1600 0 0 {name=l709 lab=vss}
T {W = 0.35 um, L = 27 um, as RB10} 4220 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 1800 0 0 {name=CR20 model=cap_mim_m3_1 W=2.65 L=2.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1770 0 0 {name=l210 lab=r2}
C {devices/lab_pin.sym} 460 1830 0 0 {name=l211 lab=bank_r2_0}
T {1 x 16 fF band unit, 0.15 of C0} 400 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1800 0 0 {name=MWR20 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1770 0 1 {name=l212 lab=bank_r2_0}
C {devices/lab_pin.sym} 700 1800 0 0 {name=l213 lab=band0}
C {devices/lab_pin.sym} 740 1830 0 1 {name=l214 lab=vss}
C {devices/lab_pin.sym} 740 1800 0 1 {name=l215 lab=vss}
T {W = 1.5 um, 640 ohm a unit; RC of 10 ps against a 600 ps half period} 660 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1120 1800 0 0 {name=RB20 W=0.35 L=27 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 1770 0 0 {name=l710 lab=bank_r2_0}
C {devices/lab_pin.sym} 1120 1830 0 0 {name=l711 lab=vss}
C {devices/lab_pin.sym} 1100 1800 0 0 {name=l712 lab=vss}
T {W = 0.35 um, L = 27 um, as RB10} 1180 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 1800 0 0 {name=CR21 model=cap_mim_m3_1 W=2.65 L=2.65 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1770 0 0 {name=l216 lab=r2}
C {devices/lab_pin.sym} 1980 1830 0 0 {name=l217 lab=bank_r2_1}
T {2 x 16 fF band unit, 0.15 of C0} 1920 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1800 0 0 {name=MWR21 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1770 0 1 {name=l218 lab=bank_r2_1}
C {devices/lab_pin.sym} 2220 1800 0 0 {name=l219 lab=band1}
C {devices/lab_pin.sym} 2260 1830 0 1 {name=l220 lab=vss}
C {devices/lab_pin.sym} 2260 1800 0 1 {name=l221 lab=vss}
T {W = 3 um, 640 ohm a unit; RC of 10 ps against a 600 ps half period} 2180 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2640 1800 0 0 {name=RB21 W=0.35 L=27 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 1770 0 0 {name=l713 lab=bank_r2_1}
C {devices/lab_pin.sym} 2640 1830 0 0 {name=l714 lab=vss}
C {devices/lab_pin.sym} 2620 1800 0 0 {name=l715 lab=vss}
T {W = 0.35 um, L = 27 um, as RB10} 2700 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 1800 0 0 {name=CR22 model=cap_mim_m3_1 W=2.65 L=2.65 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 3500 1770 0 0 {name=l222 lab=r2}
C {devices/lab_pin.sym} 3500 1830 0 0 {name=l223 lab=bank_r2_2}
T {4 x 16 fF band unit, 0.15 of C0} 3440 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3760 1800 0 0 {name=MWR22 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 1770 0 1 {name=l224 lab=bank_r2_2}
C {devices/lab_pin.sym} 3740 1800 0 0 {name=l225 lab=band2}
C {devices/lab_pin.sym} 3780 1830 0 1 {name=l226 lab=vss}
C {devices/lab_pin.sym} 3780 1800 0 1 {name=l227 lab=vss}
T {W = 6 um, 640 ohm a unit; RC of 10 ps against a 600 ps half period} 3700 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 4160 1800 0 0 {name=RB22 W=0.35 L=27 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4160 1770 0 0 {name=l716 lab=bank_r2_2}
C {devices/lab_pin.sym} 4160 1830 0 0 {name=l717 lab=vss}
C {devices/lab_pin.sym} 4140 1800 0 0 {name=l718 lab=vss}
T {W = 0.35 um, L = 27 um, as RB10} 4220 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 2000 0 0 {name=CR30 model=cap_mim_m3_1 W=2.65 L=2.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 1970 0 0 {name=l228 lab=r3}
C {devices/lab_pin.sym} 460 2030 0 0 {name=l229 lab=bank_r3_0}
T {1 x 16 fF band unit, 0.15 of C0} 400 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2000 0 0 {name=MWR30 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1970 0 1 {name=l230 lab=bank_r3_0}
C {devices/lab_pin.sym} 700 2000 0 0 {name=l231 lab=band0}
C {devices/lab_pin.sym} 740 2030 0 1 {name=l232 lab=vss}
C {devices/lab_pin.sym} 740 2000 0 1 {name=l233 lab=vss}
T {W = 1.5 um, 640 ohm a unit; RC of 10 ps against a 600 ps half period} 660 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1120 2000 0 0 {name=RB30 W=0.35 L=27 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 1970 0 0 {name=l719 lab=bank_r3_0}
C {devices/lab_pin.sym} 1120 2030 0 0 {name=l720 lab=vss}
C {devices/lab_pin.sym} 1100 2000 0 0 {name=l721 lab=vss}
T {W = 0.35 um, L = 27 um, as RB10} 1180 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 2000 0 0 {name=CR31 model=cap_mim_m3_1 W=2.65 L=2.65 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1970 0 0 {name=l234 lab=r3}
C {devices/lab_pin.sym} 1980 2030 0 0 {name=l235 lab=bank_r3_1}
T {2 x 16 fF band unit, 0.15 of C0} 1920 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2000 0 0 {name=MWR31 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1970 0 1 {name=l236 lab=bank_r3_1}
C {devices/lab_pin.sym} 2220 2000 0 0 {name=l237 lab=band1}
C {devices/lab_pin.sym} 2260 2030 0 1 {name=l238 lab=vss}
C {devices/lab_pin.sym} 2260 2000 0 1 {name=l239 lab=vss}
T {W = 3 um, 640 ohm a unit; RC of 10 ps against a 600 ps half period} 2180 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2640 2000 0 0 {name=RB31 W=0.35 L=27 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 1970 0 0 {name=l722 lab=bank_r3_1}
C {devices/lab_pin.sym} 2640 2030 0 0 {name=l723 lab=vss}
C {devices/lab_pin.sym} 2620 2000 0 0 {name=l724 lab=vss}
T {W = 0.35 um, L = 27 um, as RB10} 2700 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 2000 0 0 {name=CR32 model=cap_mim_m3_1 W=2.65 L=2.65 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 3500 1970 0 0 {name=l240 lab=r3}
C {devices/lab_pin.sym} 3500 2030 0 0 {name=l241 lab=bank_r3_2}
T {4 x 16 fF band unit, 0.15 of C0} 3440 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3760 2000 0 0 {name=MWR32 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 1970 0 1 {name=l242 lab=bank_r3_2}
C {devices/lab_pin.sym} 3740 2000 0 0 {name=l243 lab=band2}
C {devices/lab_pin.sym} 3780 2030 0 1 {name=l244 lab=vss}
C {devices/lab_pin.sym} 3780 2000 0 1 {name=l245 lab=vss}
T {W = 6 um, 640 ohm a unit; RC of 10 ps against a 600 ps half period} 3700 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 4160 2000 0 0 {name=RB32 W=0.35 L=27 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4160 1970 0 0 {name=l725 lab=bank_r3_2}
C {devices/lab_pin.sym} 4160 2030 0 0 {name=l726 lab=vss}
C {devices/lab_pin.sym} 4140 2000 0 0 {name=l727 lab=vss}
T {W = 0.35 um, L = 27 um, as RB10} 4220 2050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 2200 0 0 {name=CR1B0 model=cap_mim_m3_1 W=2.65 L=2.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 2170 0 0 {name=l246 lab=r1b}
C {devices/lab_pin.sym} 460 2230 0 0 {name=l247 lab=bank_r1b_0}
T {1 x 16 fF band unit, 0.15 of C0} 400 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2200 0 0 {name=MWR1B0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2170 0 1 {name=l248 lab=bank_r1b_0}
C {devices/lab_pin.sym} 700 2200 0 0 {name=l249 lab=band0}
C {devices/lab_pin.sym} 740 2230 0 1 {name=l250 lab=vss}
C {devices/lab_pin.sym} 740 2200 0 1 {name=l251 lab=vss}
T {W = 1.5 um, 640 ohm a unit; RC of 10 ps against a 600 ps half period} 660 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1120 2200 0 0 {name=RB1B0 W=0.35 L=27 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 2170 0 0 {name=l728 lab=bank_r1b_0}
C {devices/lab_pin.sym} 1120 2230 0 0 {name=l729 lab=vss}
C {devices/lab_pin.sym} 1100 2200 0 0 {name=l730 lab=vss}
T {W = 0.35 um, L = 27 um, as RB10} 1180 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 2200 0 0 {name=CR1B1 model=cap_mim_m3_1 W=2.65 L=2.65 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1980 2170 0 0 {name=l252 lab=r1b}
C {devices/lab_pin.sym} 1980 2230 0 0 {name=l253 lab=bank_r1b_1}
T {2 x 16 fF band unit, 0.15 of C0} 1920 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2200 0 0 {name=MWR1B1 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 2170 0 1 {name=l254 lab=bank_r1b_1}
C {devices/lab_pin.sym} 2220 2200 0 0 {name=l255 lab=band1}
C {devices/lab_pin.sym} 2260 2230 0 1 {name=l256 lab=vss}
C {devices/lab_pin.sym} 2260 2200 0 1 {name=l257 lab=vss}
T {W = 3 um, 640 ohm a unit; RC of 10 ps against a 600 ps half period} 2180 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2640 2200 0 0 {name=RB1B1 W=0.35 L=27 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 2170 0 0 {name=l731 lab=bank_r1b_1}
C {devices/lab_pin.sym} 2640 2230 0 0 {name=l732 lab=vss}
C {devices/lab_pin.sym} 2620 2200 0 0 {name=l733 lab=vss}
T {W = 0.35 um, L = 27 um, as RB10} 2700 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 2200 0 0 {name=CR1B2 model=cap_mim_m3_1 W=2.65 L=2.65 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 3500 2170 0 0 {name=l258 lab=r1b}
C {devices/lab_pin.sym} 3500 2230 0 0 {name=l259 lab=bank_r1b_2}
T {4 x 16 fF band unit, 0.15 of C0} 3440 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3760 2200 0 0 {name=MWR1B2 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 2170 0 1 {name=l260 lab=bank_r1b_2}
C {devices/lab_pin.sym} 3740 2200 0 0 {name=l261 lab=band2}
C {devices/lab_pin.sym} 3780 2230 0 1 {name=l262 lab=vss}
C {devices/lab_pin.sym} 3780 2200 0 1 {name=l263 lab=vss}
T {W = 6 um, 640 ohm a unit; RC of 10 ps against a 600 ps half period} 3700 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 4160 2200 0 0 {name=RB1B2 W=0.35 L=27 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4160 2170 0 0 {name=l734 lab=bank_r1b_2}
C {devices/lab_pin.sym} 4160 2230 0 0 {name=l735 lab=vss}
C {devices/lab_pin.sym} 4140 2200 0 0 {name=l736 lab=vss}
T {W = 0.35 um, L = 27 um, as RB10} 4220 2250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 2400 0 0 {name=CR2B0 model=cap_mim_m3_1 W=2.65 L=2.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 2370 0 0 {name=l264 lab=r2b}
C {devices/lab_pin.sym} 460 2430 0 0 {name=l265 lab=bank_r2b_0}
T {1 x 16 fF band unit, 0.15 of C0} 400 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2400 0 0 {name=MWR2B0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2370 0 1 {name=l266 lab=bank_r2b_0}
C {devices/lab_pin.sym} 700 2400 0 0 {name=l267 lab=band0}
C {devices/lab_pin.sym} 740 2430 0 1 {name=l268 lab=vss}
C {devices/lab_pin.sym} 740 2400 0 1 {name=l269 lab=vss}
T {W = 1.5 um, 640 ohm a unit; RC of 10 ps against a 600 ps half period} 660 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1120 2400 0 0 {name=RB2B0 W=0.35 L=27 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 2370 0 0 {name=l737 lab=bank_r2b_0}
C {devices/lab_pin.sym} 1120 2430 0 0 {name=l738 lab=vss}
C {devices/lab_pin.sym} 1100 2400 0 0 {name=l739 lab=vss}
T {W = 0.35 um, L = 27 um, as RB10} 1180 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 2400 0 0 {name=CR2B1 model=cap_mim_m3_1 W=2.65 L=2.65 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1980 2370 0 0 {name=l270 lab=r2b}
C {devices/lab_pin.sym} 1980 2430 0 0 {name=l271 lab=bank_r2b_1}
T {2 x 16 fF band unit, 0.15 of C0} 1920 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2400 0 0 {name=MWR2B1 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 2370 0 1 {name=l272 lab=bank_r2b_1}
C {devices/lab_pin.sym} 2220 2400 0 0 {name=l273 lab=band1}
C {devices/lab_pin.sym} 2260 2430 0 1 {name=l274 lab=vss}
C {devices/lab_pin.sym} 2260 2400 0 1 {name=l275 lab=vss}
T {W = 3 um, 640 ohm a unit; RC of 10 ps against a 600 ps half period} 2180 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2640 2400 0 0 {name=RB2B1 W=0.35 L=27 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 2370 0 0 {name=l740 lab=bank_r2b_1}
C {devices/lab_pin.sym} 2640 2430 0 0 {name=l741 lab=vss}
C {devices/lab_pin.sym} 2620 2400 0 0 {name=l742 lab=vss}
T {W = 0.35 um, L = 27 um, as RB10} 2700 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 2400 0 0 {name=CR2B2 model=cap_mim_m3_1 W=2.65 L=2.65 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 3500 2370 0 0 {name=l276 lab=r2b}
C {devices/lab_pin.sym} 3500 2430 0 0 {name=l277 lab=bank_r2b_2}
T {4 x 16 fF band unit, 0.15 of C0} 3440 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3760 2400 0 0 {name=MWR2B2 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 2370 0 1 {name=l278 lab=bank_r2b_2}
C {devices/lab_pin.sym} 3740 2400 0 0 {name=l279 lab=band2}
C {devices/lab_pin.sym} 3780 2430 0 1 {name=l280 lab=vss}
C {devices/lab_pin.sym} 3780 2400 0 1 {name=l281 lab=vss}
T {W = 6 um, 640 ohm a unit; RC of 10 ps against a 600 ps half period} 3700 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 4160 2400 0 0 {name=RB2B2 W=0.35 L=27 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4160 2370 0 0 {name=l743 lab=bank_r2b_2}
C {devices/lab_pin.sym} 4160 2430 0 0 {name=l744 lab=vss}
C {devices/lab_pin.sym} 4140 2400 0 0 {name=l745 lab=vss}
T {W = 0.35 um, L = 27 um, as RB10} 4220 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 2600 0 0 {name=CR3B0 model=cap_mim_m3_1 W=2.65 L=2.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 2570 0 0 {name=l282 lab=r3b}
C {devices/lab_pin.sym} 460 2630 0 0 {name=l283 lab=bank_r3b_0}
T {1 x 16 fF band unit, 0.15 of C0} 400 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2600 0 0 {name=MWR3B0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2570 0 1 {name=l284 lab=bank_r3b_0}
C {devices/lab_pin.sym} 700 2600 0 0 {name=l285 lab=band0}
C {devices/lab_pin.sym} 740 2630 0 1 {name=l286 lab=vss}
C {devices/lab_pin.sym} 740 2600 0 1 {name=l287 lab=vss}
T {W = 1.5 um, 640 ohm a unit; RC of 10 ps against a 600 ps half period} 660 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1120 2600 0 0 {name=RB3B0 W=0.35 L=27 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 2570 0 0 {name=l746 lab=bank_r3b_0}
C {devices/lab_pin.sym} 1120 2630 0 0 {name=l747 lab=vss}
C {devices/lab_pin.sym} 1100 2600 0 0 {name=l748 lab=vss}
T {W = 0.35 um, L = 27 um, as RB10} 1180 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 2600 0 0 {name=CR3B1 model=cap_mim_m3_1 W=2.65 L=2.65 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1980 2570 0 0 {name=l288 lab=r3b}
C {devices/lab_pin.sym} 1980 2630 0 0 {name=l289 lab=bank_r3b_1}
T {2 x 16 fF band unit, 0.15 of C0} 1920 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2600 0 0 {name=MWR3B1 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 2570 0 1 {name=l290 lab=bank_r3b_1}
C {devices/lab_pin.sym} 2220 2600 0 0 {name=l291 lab=band1}
C {devices/lab_pin.sym} 2260 2630 0 1 {name=l292 lab=vss}
C {devices/lab_pin.sym} 2260 2600 0 1 {name=l293 lab=vss}
T {W = 3 um, 640 ohm a unit; RC of 10 ps against a 600 ps half period} 2180 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 2640 2600 0 0 {name=RB3B1 W=0.35 L=27 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 2570 0 0 {name=l749 lab=bank_r3b_1}
C {devices/lab_pin.sym} 2640 2630 0 0 {name=l750 lab=vss}
C {devices/lab_pin.sym} 2620 2600 0 0 {name=l751 lab=vss}
T {W = 0.35 um, L = 27 um, as RB10} 2700 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 2600 0 0 {name=CR3B2 model=cap_mim_m3_1 W=2.65 L=2.65 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 3500 2570 0 0 {name=l294 lab=r3b}
C {devices/lab_pin.sym} 3500 2630 0 0 {name=l295 lab=bank_r3b_2}
T {4 x 16 fF band unit, 0.15 of C0} 3440 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3760 2600 0 0 {name=MWR3B2 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 2570 0 1 {name=l296 lab=bank_r3b_2}
C {devices/lab_pin.sym} 3740 2600 0 0 {name=l297 lab=band2}
C {devices/lab_pin.sym} 3780 2630 0 1 {name=l298 lab=vss}
C {devices/lab_pin.sym} 3780 2600 0 1 {name=l299 lab=vss}
T {W = 6 um, 640 ohm a unit; RC of 10 ps against a 600 ps half period} 3700 2650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 4160 2600 0 0 {name=RB3B2 W=0.35 L=27 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4160 2570 0 0 {name=l752 lab=bank_r3b_2}
C {devices/lab_pin.sym} 4160 2630 0 0 {name=l753 lab=vss}
C {devices/lab_pin.sym} 4140 2600 0 0 {name=l754 lab=vss}
T {W = 0.35 um, L = 27 um, as RB10} 4220 2650 0 0 0.2 0.2 {}
T {Output buffers} 400 2900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 3000 0 0 {name=MPICK W=2.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 2970 0 1 {name=l300 lab=vdd}
C {devices/lab_pin.sym} 440 3000 0 0 {name=l301 lab=r1}
C {devices/lab_pin.sym} 480 3030 0 1 {name=l302 lab=ckm}
C {devices/lab_pin.sym} 480 3000 0 1 {name=l303 lab=vdd}
T {first buffer, small load on the ring node; P/N 2.7 for 50% duty} 400 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 3000 0 0 {name=MNICK W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 2970 0 1 {name=l304 lab=ckm}
C {devices/lab_pin.sym} 1200 3000 0 0 {name=l305 lab=r1}
C {devices/lab_pin.sym} 1240 3030 0 1 {name=l306 lab=vss}
C {devices/lab_pin.sym} 1240 3000 0 1 {name=l307 lab=vss}
T {first buffer, small load on the ring node; P/N 2.7 for 50% duty} 1160 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 3000 0 0 {name=MPOCK W=8.1 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2970 0 1 {name=l308 lab=vdd}
C {devices/lab_pin.sym} 1960 3000 0 0 {name=l309 lab=ckm}
C {devices/lab_pin.sym} 2000 3030 0 1 {name=l310 lab=ck}
C {devices/lab_pin.sym} 2000 3000 0 1 {name=l311 lab=vdd}
T {output inverter at three times the first, drives the divider or the output buffer} 1920 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2740 3000 0 0 {name=MNOCK W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2760 2970 0 1 {name=l312 lab=ck}
C {devices/lab_pin.sym} 2720 3000 0 0 {name=l313 lab=ckm}
C {devices/lab_pin.sym} 2760 3030 0 1 {name=l314 lab=vss}
C {devices/lab_pin.sym} 2760 3000 0 1 {name=l315 lab=vss}
T {output inverter at three times the first, drives the divider or the output buffer} 2680 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 3000 0 0 {name=MPXA W=1.89 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 2970 0 1 {name=l316 lab=vdd}
C {devices/lab_pin.sym} 3480 3000 0 0 {name=l317 lab=ckm}
C {devices/lab_pin.sym} 3520 3030 0 1 {name=l318 lab=ckbm}
C {devices/lab_pin.sym} 3520 3000 0 1 {name=l319 lab=vdd}
T {weak latch at 0.7 of the buffer, aligns ck and ckb; weaker than its drivers} 3440 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4260 3000 0 0 {name=MNXA W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4280 2970 0 1 {name=l320 lab=ckbm}
C {devices/lab_pin.sym} 4240 3000 0 0 {name=l321 lab=ckm}
C {devices/lab_pin.sym} 4280 3030 0 1 {name=l322 lab=vss}
C {devices/lab_pin.sym} 4280 3000 0 1 {name=l323 lab=vss}
T {weak latch at 0.7 of the buffer, aligns ck and ckb; weaker than its drivers} 4200 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 3200 0 0 {name=MPICKB W=2.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 3170 0 1 {name=l324 lab=vdd}
C {devices/lab_pin.sym} 440 3200 0 0 {name=l325 lab=r1b}
C {devices/lab_pin.sym} 480 3230 0 1 {name=l326 lab=ckbm}
C {devices/lab_pin.sym} 480 3200 0 1 {name=l327 lab=vdd}
T {first buffer, small load on the ring node; P/N 2.7 for 50% duty} 400 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 3200 0 0 {name=MNICKB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 3170 0 1 {name=l328 lab=ckbm}
C {devices/lab_pin.sym} 1200 3200 0 0 {name=l329 lab=r1b}
C {devices/lab_pin.sym} 1240 3230 0 1 {name=l330 lab=vss}
C {devices/lab_pin.sym} 1240 3200 0 1 {name=l331 lab=vss}
T {first buffer, small load on the ring node; P/N 2.7 for 50% duty} 1160 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 3200 0 0 {name=MPOCKB W=8.1 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 3170 0 1 {name=l332 lab=vdd}
C {devices/lab_pin.sym} 1960 3200 0 0 {name=l333 lab=ckbm}
C {devices/lab_pin.sym} 2000 3230 0 1 {name=l334 lab=ckb}
C {devices/lab_pin.sym} 2000 3200 0 1 {name=l335 lab=vdd}
T {output inverter at three times the first, drives the divider or the output buffer} 1920 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2740 3200 0 0 {name=MNOCKB W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2760 3170 0 1 {name=l336 lab=ckb}
C {devices/lab_pin.sym} 2720 3200 0 0 {name=l337 lab=ckbm}
C {devices/lab_pin.sym} 2760 3230 0 1 {name=l338 lab=vss}
C {devices/lab_pin.sym} 2760 3200 0 1 {name=l339 lab=vss}
T {output inverter at three times the first, drives the divider or the output buffer} 2680 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 3200 0 0 {name=MPXB W=1.89 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 3170 0 1 {name=l340 lab=vdd}
C {devices/lab_pin.sym} 3480 3200 0 0 {name=l341 lab=ckbm}
C {devices/lab_pin.sym} 3520 3230 0 1 {name=l342 lab=ckm}
C {devices/lab_pin.sym} 3520 3200 0 1 {name=l343 lab=vdd}
T {weak latch at 0.7 of the buffer, aligns ck and ckb; weaker than its drivers} 3440 3250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4260 3200 0 0 {name=MNXB W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4280 3170 0 1 {name=l344 lab=ckm}
C {devices/lab_pin.sym} 4240 3200 0 0 {name=l345 lab=ckbm}
C {devices/lab_pin.sym} 4280 3230 0 1 {name=l346 lab=vss}
C {devices/lab_pin.sym} 4280 3200 0 1 {name=l347 lab=vss}
T {weak latch at 0.7 of the buffer, aligns ck and ckb; weaker than its drivers} 4200 3250 0 0 0.2 0.2 {}
