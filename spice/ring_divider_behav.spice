* ----------------------------------------------------------------------
* ring_divider_behav.spice    Ring and divide-by-16 fitted as one phase
* ----------------------------------------------------------------------
* The ring's frequency is a quadratic in vctrl fitted at one corner, and
* the divided clocks are taken from its phase, so the simulator needs no
* time step on the ring's own edges.

.subckt ring_divider_behav vdd vss vctrl div_rst div_i div_q
+ f_fit=800e6 k1_fit=360e6 k2_fit=0 v_fit=0.9 t_start=15e-9

* ----------------------------------------------------------------------
* Phase in divided cycles
* ----------------------------------------------------------------------
* The phase rests at 1/8 cycle, where div_i and div_q are both high as in
* the divider's reset state, and runs from t_start, the release plus the
* divider's retiming, which puts the first div_i rise at the measured time.
Cphase  phase  vss  1e-12
Bphase  vss    phase  I = (time > t_start)*1e-12*max(f_fit + k1_fit*(v(vctrl,vss) - v_fit)
+                         + k2_fit*pow(v(vctrl,vss) - v_fit, 2), 0)/16
+                       + (time <= t_start)*1e-3*(0.125 - v(phase,vss))

* ----------------------------------------------------------------------
* Divided clocks
* ----------------------------------------------------------------------
* div_i is high over the first half of each cycle and div_q leads it by a
* quarter. Edges of about 80 ps come through 300 ohm, as from the
* divider's output inverters.
Bi      div_i_drive  vss  V = v(vdd,vss)*0.5*(1 + tanh(30*sin(6.283185307*v(phase,vss))))
Bq      div_q_drive  vss  V = v(vdd,vss)*0.5*(1 + tanh(30*sin(6.283185307*(v(phase,vss) + 0.25))))
Ri      div_i_drive  div_i  300
Rq      div_q_drive  div_q  300

* div_rst is read by the parameter t_start alone
Rrst    div_rst  vss  1e9

.ends ring_divider_behav
