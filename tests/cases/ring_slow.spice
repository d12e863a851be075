ring_slow    five-stage ring near 200 MHz for the ring bench's measurement
* ----------------------------------------------------------------------
* ring_slow.spice    Slow ring case of the ring bench
* ----------------------------------------------------------------------

* Stimulus
.param bit0 = 0 bit1 = 0 bit2 = 0
Vdd      vdd        0      {vdd}
Vctrl    vctrl      0      0.9
Ven      en_source  0      PWL(0 0 50p 0 150p {vdd})
Ren      en_source  en     1k

* Ring of five stages gated by en, starved by vctrl, about 35 fF a node
Xp1a  s1  en      vdd  vdd  sky130_fd_pr__pfet_01v8  W=0.84  L=0.15
Xp1b  s1  s5      vdd  vdd  sky130_fd_pr__pfet_01v8  W=0.84  L=0.15
Xn1a  s1  en      m1   0    sky130_fd_pr__nfet_01v8  W=0.84  L=0.15
Xn1b  m1  s5      f1   0    sky130_fd_pr__nfet_01v8  W=0.84  L=0.15
Xf1   f1  vctrl   0    0    sky130_fd_pr__nfet_01v8  W=2     L=0.15
Xc1   s1  0       sky130_fd_pr__cap_mim_m3_1  W=4  L=4  MF=1

Xp2   s2  s1      vdd  vdd  sky130_fd_pr__pfet_01v8  W=0.84  L=0.15
Xn2   s2  s1      f2   0    sky130_fd_pr__nfet_01v8  W=0.42  L=0.15
Xf2   f2  vctrl   0    0    sky130_fd_pr__nfet_01v8  W=2     L=0.15
Xc2   s2  0       sky130_fd_pr__cap_mim_m3_1  W=4  L=4  MF=1

Xp3   s3  s2      vdd  vdd  sky130_fd_pr__pfet_01v8  W=0.84  L=0.15
Xn3   s3  s2      f3   0    sky130_fd_pr__nfet_01v8  W=0.42  L=0.15
Xf3   f3  vctrl   0    0    sky130_fd_pr__nfet_01v8  W=2     L=0.15
Xc3   s3  0       sky130_fd_pr__cap_mim_m3_1  W=4  L=4  MF=1

Xp4   s4  s3      vdd  vdd  sky130_fd_pr__pfet_01v8  W=0.84  L=0.15
Xn4   s4  s3      f4   0    sky130_fd_pr__nfet_01v8  W=0.42  L=0.15
Xf4   f4  vctrl   0    0    sky130_fd_pr__nfet_01v8  W=2     L=0.15
Xc4   s4  0       sky130_fd_pr__cap_mim_m3_1  W=4  L=4  MF=1

Xp5   s5  s4      vdd  vdd  sky130_fd_pr__pfet_01v8  W=0.84  L=0.15
Xn5   s5  s4      f5   0    sky130_fd_pr__nfet_01v8  W=0.42  L=0.15
Xf5   f5  vctrl   0    0    sky130_fd_pr__nfet_01v8  W=2     L=0.15
Xc5   s5  0       sky130_fd_pr__cap_mim_m3_1  W=4  L=4  MF=1

* Output inverter
Xpo   ck  s5      vdd  vdd  sky130_fd_pr__pfet_01v8  W=2     L=0.15
Xno   ck  s5      0    0    sky130_fd_pr__nfet_01v8  W=1     L=0.15
