BUNDL behavioural loop, 1 ns phase step at 800 MHz
* ----------------------------------------------------------------------
* loop_behav.spice    Behavioural loop settling from a phase step
* ----------------------------------------------------------------------

.include ../spice/behav_blocks.spice

* The logic's FD gate, compiled by make behav
* The delay stands for the gate's clock-to-output time.
.model fd_gate_cosim d_cosim(simulation="ivlng" sim_args=["../build/behav/bundl_fd_gate.vvp"]
+                            delay=100e-12)

* ----------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------
.param supply     = 1.8
.param preset     = 0.9
.param first_div  = 10.38n

Vdd     vdd  0  {supply}
Vss     vss  0  0

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
* The ring starts a quarter cycle before its first rise, and its ninth
* rise gives the first div_i edge at first_div. The reference edge is
* placed 1 ns earlier, so the loop starts with div_i 1 ns late.
Vref    ref_source  0       PULSE(0 {supply} {first_div - 1.1n} 200p 200p 9.8n 20n)
Rref    ref_source  ref_in  500

* The logic's reset, held over the first falling reference edge, because
* the co-simulated gate's flops start unknown and reset only on an edge
Vrstn   rst_n       0       PWL(0 0 {first_div + 10n} 0 {first_div + 10.1n} {supply})

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------
* Band 4, every block enabled, pumps on, hold and pre low
xbias   vdd vss vdd ib_ring ib_pump ib_ota vmid vdd               bias_behav
xvco    vdd vss vctrl ib_ring vdd vss vss vdd ck ckb
+       r1 r2 r3 r1b r2b r3b                                       vco_behav
xdiv    vdd vss ck vss div_i div_q                                 divider_behav
xdet    vdd vss ref_in div_i div_q vdd fd_en ib_pump ib_ota vctrl
+       cp fd q1 q2 q3                                             detector_behav
xgate   vdd vss ref_in rst_n vdd q1 q2 q3 fd_en                    fd_gate_behav
xfilt   vdd vss cp fd vctrl vss vss vmid                           filter_behav
xbuf    vdd vss ckb clk_out                                        outbuf_behav

* ----------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------
* Four clkbuf_16 inputs of 7.4 fF and 200 fF of wire
Cload   clk_out  vss  230f

* ----------------------------------------------------------------------
* Initial conditions
* ----------------------------------------------------------------------
.ic v(xfilt.c1)={preset} v(xfilt.p)={preset} v(vctrl)={preset}
+   v(cp)={preset} v(fd)={preset}

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
.control
set num_threads=1
save v(ref_in) v(div_i) v(q2) v(fd_en) v(vctrl)
tran 25p 4u 0 25p

* ----------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------
* Edge pairs
* Each error is taken as one trig-targ delay, because meas returns
* absolute edge times rounded to 1 ps. The div_i edge is searched from
* half a period before its reference edge. A failed meas keeps its old
* value, so each result is preset and checked.
let cycles   = 199
let period   = 20n
let error    = vector(cycles)
let q2_level = vector(30)
let misses   = 0
meas tran first_ref when v(ref_in)=0.9 rise=1

let k = 0
while k < cycles
  let rise  = k + 1
  let start = first_ref + (k - 0.5)*period
  let delay = 1
  meas tran delay trig v(ref_in) val=0.9 rise=$&rise targ v(div_i) val=0.9 td=$&start rise=1
  if abs(delay) > period/2
    let misses = misses + 1
  end
  let error[k] = delay
  let k = k + 1
end

* FD activity, sampled on the falling reference edge as the logic does
let k = 0
while k < 30
  let sample = first_ref + (cycles - 30 + k + 0.5)*period
  meas tran q2_sample find v(q2) at=$&sample
  let q2_level[k] = q2_sample
  let k = k + 1
end

let fd_count = 0
let k = 0
while k < 30
  if q2_level[k] < 0.9
    let fd_count = fd_count + 1
  end
  let k = k + 1
end

* Lock over the last 10 cycles
let final   = 0
let highest = error[cycles - 10]
let lowest  = error[cycles - 10]
let k = cycles - 10
while k < cycles
  let final = final + error[k]/10
  if error[k] > highest
    let highest = error[k]
  end
  if error[k] < lowest
    let lowest = error[k]
  end
  let k = k + 1
end

* Phase-step response
* The feedback phase is the step less the remaining error, both taken
* against the mean error of the last 10 cycles.
let step    = error[0] - final
let window  = 0.05*abs(step)
let outside = 0
let highest_response = 0
let k = 0
while k < cycles
  if abs(error[k] - final) > window
    let outside = k
  end
  let response = step - (error[k] - final)
  if response > highest_response
    let highest_response = response
  end
  let k = k + 1
end

let phase_error_ps = error[cycles - 1]*1e12
let lock_wander_ps = (highest - lowest)*1e12
let fd_pulses      = fd_count
let step_ps        = step*1e12
let settle_ns      = (outside + 1)*period*1e9
let peak_ps        = highest_response*1e12
let peak_ratio     = highest_response/step
let edge_misses    = misses

print phase_error_ps
print lock_wander_ps
print fd_pulses
print step_ps
print settle_ns
print peak_ps
print peak_ratio
print edge_misses
.endc

.end
