ring_fast    three-stage ring near 3 GHz for the ring bench's measurement
* ----------------------------------------------------------------------
* ring_fast.spice    Fast ring case of the ring bench
* ----------------------------------------------------------------------

* Stimulus
.param bit0 = 0 bit1 = 0 bit2 = 0
Vdd      vdd        0      {vdd}
Vctrl    vctrl      0      0.9
Ven      en_source  0      PWL(0 0 50p 0 150p {vdd})
Ren      en_source  en     1k

* Ring of three stages gated by en, starved by vctrl, about 1.5 fF a node
Xp1a  s1  en      vdd  vdd  sky130_fd_pr__pfet_01v8  W=0.84  L=0.15
Xp1b  s1  s3      vdd  vdd  sky130_fd_pr__pfet_01v8  W=0.84  L=0.15
Xn1a  s1  en      m1   0    sky130_fd_pr__nfet_01v8  W=0.84  L=0.15
Xn1b  m1  s3      f1   0    sky130_fd_pr__nfet_01v8  W=0.84  L=0.15
Xf1   f1  vctrl   0    0    sky130_fd_pr__nfet_01v8  W=2     L=0.15
Xc1   s1  0       sky130_fd_pr__cap_mim_m3_1  W=0.7  L=0.7  MF=1

Xp2   s2  s1      vdd  vdd  sky130_fd_pr__pfet_01v8  W=0.84  L=0.15
Xn2   s2  s1      f2   0    sky130_fd_pr__nfet_01v8  W=0.42  L=0.15
Xf2   f2  vctrl   0    0    sky130_fd_pr__nfet_01v8  W=2     L=0.15
Xc2   s2  0       sky130_fd_pr__cap_mim_m3_1  W=0.7  L=0.7  MF=1

Xp3   s3  s2      vdd  vdd  sky130_fd_pr__pfet_01v8  W=0.84  L=0.15
Xn3   s3  s2      f3   0    sky130_fd_pr__nfet_01v8  W=0.42  L=0.15
Xf3   f3  vctrl   0    0    sky130_fd_pr__nfet_01v8  W=2     L=0.15
Xc3   s3  0       sky130_fd_pr__cap_mim_m3_1  W=0.7  L=0.7  MF=1

* Output inverter
Xpo   ck  s3      vdd  vdd  sky130_fd_pr__pfet_01v8  W=2     L=0.15
Xno   ck  s3      0    0    sky130_fd_pr__nfet_01v8  W=1     L=0.15
