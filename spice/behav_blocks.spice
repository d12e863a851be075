* ----------------------------------------------------------------------
* behav_blocks.spice    Behavioural models of the analog core blocks
* ----------------------------------------------------------------------
* Each subcircuit has the port list of its transistor cell, so a model
* and a cell swap on one instance line. Logic levels are read against
* vdd. XSPICE delays are set explicitly because the code models default
* to 1 ns.

* ----------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------
.param vco_f0     = 800e6
.param vco_kvco   = 360e6
.param vco_step   = 1.07
.param det_icp    = 20e-6
.param det_ifd    = 80e-6

* Logic level from 0 to 1 of a node taken against half the supply
.func high(difference) = 0.5*(1 + tanh(difference/0.045))

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
.subckt bias_behav vdd vss en ib_ring ib_pump ib_ota vmid vmid_en

* Mirror outputs
* The current folds back over the last 0.2 V below vdd, so an open output
* stays inside the supply.
Bring   vdd  ib_ring  I = 20e-6*u(v(en,vss)-v(vdd,vss)/2)*min(max(v(vdd,ib_ring)/0.2, 0), 1)
Bpump   vdd  ib_pump  I = 10e-6*u(v(en,vss)-v(vdd,vss)/2)*min(max(v(vdd,ib_pump)/0.2, 0), 1)
Bota    vdd  ib_ota   I = 10e-6*u(v(en,vss)-v(vdd,vss)/2)*min(max(v(vdd,ib_ota)/0.2, 0), 1)
Rring   ib_ring  vss  1e9
Rpump   ib_pump  vss  1e9
Rota    ib_ota   vss  1e9

* Mid-supply reference
* 2 kohm settles 62 pF to 10 mV in 0.6 us.
Bvmid   vss  vmid     I = u(v(vmid_en,vss)-v(vdd,vss)/2)*(v(vdd,vss)/2 - v(vmid,vss))/2e3
Rvmid   vmid vss      1e9

.ends bias_behav

* ----------------------------------------------------------------------
* Ring oscillator
* ----------------------------------------------------------------------
.subckt vco_behav vdd vss vctrl ib_ring en band0 band1 band2 ck ckb
+ r1 r2 r3 r1b r2b r3b

* Bias input
Rib     ib_ring  vss  35e3

* Band code and frequency in GHz
Bcode   code  vss  V = u(v(band0,vss)-v(vdd,vss)/2) + 2*u(v(band1,vss)-v(vdd,vss)/2)
+                    + 4*u(v(band2,vss)-v(vdd,vss)/2)
Bfreq   freq  vss  V = 1e-9*max(vco_f0*pow(vco_step, 4-v(code,vss)) + vco_kvco*(v(vctrl,vss)-0.9), 0)

* Phase in cycles
* The phase rests at -0.25 cycle while en is low and at the operating
* point, so every start gives its first ck rise a quarter period later.
Cphase  phase  vss  1e-12
Bphase  vss    phase  I = u(v(en,vss)-v(vdd,vss)/2)*(time > 0)*1e-3*v(freq,vss)
+                       + (1 - u(v(en,vss)-v(vdd,vss)/2)*(time > 0))*1e-2*(-0.25 - v(phase,vss))

* Square wave and output edges
* Steep edges (about 25 ps) and the 10 ps RC ahead of the outputs make
* the time step shrink on every edge, which holds the sampling error of
* the divider's adc_bridge to about 4 ps. The RC uses 1 pF so that its
* charge stays well above chgtol.
Bwave   wave  vss  V = v(vdd,vss)*u(v(en,vss)-v(vdd,vss)/2)
+                    *0.5*(1 + tanh(20*sin(6.283185307*v(phase,vss))))
Rwave   wave  edge  10
Cwave   edge  vss   1e-12
Eck     ck    vss   edge  vss   1
Eckb    ckb   vss   vdd   edge  1

* Ring nodes, left unmodelled
Rr1     r1    vss  1e9
Rr2     r2    vss  1e9
Rr3     r3    vss  1e9
Rr1b    r1b   vss  1e9
Rr2b    r2b   vss  1e9
Rr3b    r3b   vss  1e9

.ends vco_behav

* ----------------------------------------------------------------------
* Feedback divider
* ----------------------------------------------------------------------
.subckt divider_behav vdd vss ck rst div_i div_q

* Inputs against half the supply
Ehalf   half        0     vss  vdd  0.5
Eclock  clock_diff  half  ck   vss  1
Ereset  reset_diff  half  rst  vss  1
Ain     [clock_diff reset_diff]  [clock reset]  div_adc

* Reset release retimed on ck
Aretime reset  clock  reset  NULL  held  NULL  div_flop

* Divide by 8
* Reset sets the stages, so the divide-by-8 output falls at the fourth
* ck rise after the release and div_i rises at the sixteenth.
Astage1 c2b  clock  held  NULL  c2  c2b  div_flop
Astage2 c4b  c2     held  NULL  c4  c4b  div_flop
Astage3 c8b  c4     held  NULL  c8  c8b  div_flop

* Quadrature divide by 2
* div_q is the master, taken on the falling edge of the divide-by-8
* output, and div_i the slave, taken on its rising edge. From the
* all-low initial state div_q rises at the fifth ck rise and div_i at
* the ninth.
Amaster slaveb  c8b  held  NULL  master  NULL    div_flop
Aslave  master  c8   held  NULL  slave   slaveb  div_flop

* Outputs
Aout    [slave master]  [slave_level master_level]  div_dac
Bdivi   div_i  vss  V = v(vdd,vss)*v(slave_level)
Bdivq   div_q  vss  V = v(vdd,vss)*v(master_level)

.model div_adc  adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
.model div_flop d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12
+                     rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model div_dac  dac_bridge(out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12)

.ends divider_behav

* ----------------------------------------------------------------------
* Phase and frequency detectors
* ----------------------------------------------------------------------
.subckt detector_behav vdd vss ref div_i div_q pump_en fd_en ib_pump ib_ota
+ vsense cp fd q1 q2 q3

* Bias inputs
Ribp    ib_pump  vss  70e3
Ribo    ib_ota   vss  70e3

* Inputs against half the supply
Ehalf   half        0     vss      vdd  0.5
Eref    ref_diff    half  ref      vss  1
Edivi   div_i_diff  half  div_i    vss  1
Edivq   div_q_diff  half  div_q    vss  1
Epump   pump_diff   half  pump_en  vss  1
Efden   fd_en_diff  half  fd_en    vss  1
Rfden   fd_en       vss   1e9

* Phase detector and pump
* UP = ref.div_q and DN = div_i.div_q act on the analog edges, so the
* pump charge does not depend on the time step. Each pump current folds
* back over the last 50 mV to its rail. With the pumps disabled a 20 uS
* hold pulls cp and fd to vsense.
Bcp     vss  cp  I = high(v(pump_diff))*det_icp*high(v(div_q_diff))
+                    *(high(v(ref_diff))*min(max(v(vdd,cp)/0.05, 0), 1)
+                      - high(v(div_i_diff))*min(max(v(cp,vss)/0.05, 0), 1))
+                  + (1 - high(v(pump_diff)))*2e-5*v(vsense,cp)

* Frequency detector flip-flops
* Q1 switches 10 ps ahead of Q2. Q2 starts high, so the FD is idle until
* the first reference edge. Every other flop takes the values from before
* the edge, as the detector's flops do.
Ain     [ref_diff div_i_diff div_q_diff fd_en_diff]  [refd divid divqd fdend]  det_adc
Aq1     divid  refd  NULL  NULL  q1d  q1n  det_first
Aq2     divqd  refd  NULL  NULL  q2d  q2n  det_second

* Exit sign
* Q3 takes the inverse of Q1 at every edge while Q2 is high, so it keeps
* the side by which the phase left the window.
Aq3new  [q2d q1n]  q3load  det_and
Aq3old  [q2n q3d]  q3keep  det_and
Aq3d    [q3load q3keep]  q3next  det_or
Aq3     q3next  refd  NULL  NULL  q3d  NULL  det_state

* FD pump enable
* fd_en from the logic, retimed on the rising edge
Afden   fdend  refd  NULL  NULL  fdenr  NULL  det_state
Afdon   [q2n fdenr]  fdon  det_and

* Frequency detector pump and outputs
Aout    [q1d q2d q3d fdon]  [q1_level q2_level q3_level fd_level]  det_dac
Bfd     vss  fd  I = high(v(pump_diff))*det_ifd*v(fd_level)
+                    *(v(q3_level)*min(max(v(vdd,fd)/0.05, 0), 1)
+                      - (1 - v(q3_level))*min(max(v(fd,vss)/0.05, 0), 1))
+                  + (1 - high(v(pump_diff)))*2e-5*v(vsense,fd)
Bq1     q1  vss  V = v(vdd,vss)*v(q1_level)
Bq2     q2  vss  V = v(vdd,vss)*v(q2_level)
Bq3     q3  vss  V = v(vdd,vss)*v(q3_level)

.model det_adc    adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
.model det_first  d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12
+                       rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model det_second d_dff(clk_delay=20e-12 set_delay=10e-12 reset_delay=10e-12
+                       rise_delay=1e-12 fall_delay=1e-12 ic=1)
.model det_state  d_dff(clk_delay=20e-12 set_delay=10e-12 reset_delay=10e-12
+                       rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model det_and    d_and(rise_delay=1e-12 fall_delay=1e-12)
.model det_or     d_or(rise_delay=1e-12 fall_delay=1e-12)
.model det_dac    dac_bridge(out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12)

.ends detector_behav

* ----------------------------------------------------------------------
* FD gate of the logic
* ----------------------------------------------------------------------
* The logic's bundl_fd_gate, co-simulated in Icarus through d_cosim. The
* calling deck defines the model fd_gate_cosim with the path of the
* compiled wrapper (rtl/cosim), because d_cosim takes a file name only.
.subckt fd_gate_behav vdd vss ref rst_n pump_en q1 q2 q3 fd_en

* Inputs against half the supply
Ehalf   half       0     vss      vdd  0.5
Eref    ref_diff   half  ref      vss  1
Erst    rst_diff   half  rst_n    vss  1
Epump   pump_diff  half  pump_en  vss  1
Eq1     q1_diff    half  q1       vss  1
Eq2     q2_diff    half  q2       vss  1
Eq3     q3_diff    half  q3       vss  1
Ain     [ref_diff rst_diff pump_diff q1_diff q2_diff q3_diff]
+       [refd rstd pumpd q1d q2d q3d]  gate_adc

* Gate, one input vector and one output
Agate   [refd rstd pumpd q1d q2d q3d]  [fdd]  fd_gate_cosim

* Output
Aout    [fdd]  [fd_level]  gate_dac
Bfden   fd_en  vss  V = v(vdd,vss)*v(fd_level)

.model gate_adc  adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
.model gate_dac  dac_bridge(out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12)

.ends fd_gate_behav

* ----------------------------------------------------------------------
* Loop filter
* ----------------------------------------------------------------------
.subckt filter_behav vdd vss cp fd vctrl hold pre vmid

* Hold and precharge switches, 200 ohm on
Ehalf   half       0     vss   vdd  0.5
Ehold   hold_diff  half  hold  vss  1
Epre    pre_diff   half  pre   vss  1
Sholdcp cp  p     0         hold_diff  filter_switch
Sholdfd fd  c1    0         hold_diff  filter_switch
Spre    c1  vmid  pre_diff  0          filter_switch

.model filter_switch sw(vt=0 vh=0.05 ron=200 roff=1e12)

* Third-order filter
C2      p      vss  1e-12
R1      p      c1   16e3
C1      c1     vss  60e-12
R2      p      vctrl  10e3
C3      vctrl  vss  1e-12

.ends filter_behav

* ----------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------
.subckt outbuf_behav vdd vss in out

* A unity-gain inverter with the input's own edges. Any sharper or later
* edge costs the loop deck its own time steps on every ring cycle.
Eout    out  vss  vdd  in  1

.ends outbuf_behav
