BUNDL FD gate, divided clocks 4% slow
* ----------------------------------------------------------------------
* fd_gate_slow.spice    FD gate and sign on slipping clocks, 4% slow
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
Vdd      vdd        0          {vdd}
Vss      vss        0          0

* Reference, rising through half supply at 2.1 ns + k x 20 ns
Vref     ref_src    vss        PULSE(0 {vdd} 2n 200p 200p 9.8n 20n)
Rref     ref_src    ref        500

* Divided clocks at 48 MHz, div_q a quarter period ahead of div_i.
* The phase moves 0.8333 ns a cycle and the window is 5.2083 ns each side,
* so edge 13 is the last inside it by half a step and edges 14, 39, 64
* are the first outside it in three slips.
Vdivi    divi_src   vss        PULSE(0 {vdd} 16.8517n 80p 80p 10.3367n 20.8333n)
Rdivi    divi_src   div_i      300
Vdivq    divq_src   vss        PULSE(0 {vdd} 11.6433n 80p 80p 10.3367n 20.8333n)
Rdivq    divq_src   div_q      300

* Pump enable, low up to the first reference edge
Vpump    pump_src   vss        PULSE(0 {vdd} 4n 200p 200p 1 2)
Rpump    pump_src   pump_en    1k

* FD gate as the logic drives it: raised at the falling edge after each
* first out-of-window edge for four cycles, and once for two cycles inside
* the window (edges 31 and 32), where Q2 is high.
Vfden    fden_src   vss        PWL(0 0  292.05n 0  292.15n {vdd}  372.05n {vdd}
+                               372.15n 0  612.05n 0  612.15n {vdd}  652.05n {vdd}
+                               652.15n 0  792.05n 0  792.15n {vdd}  872.05n {vdd}
+                               872.15n 0  1292.05n 0  1292.15n {vdd}  1372.05n {vdd}
+                               1372.15n 0)
Rfden    fden_src   fd_en      1k

* Held filter voltage
Vcp      cp_src     vss        0.9
Rcp      cp_src     cp         1m
Vfd      fd_src     vss        0.9
Rfd      fd_src     fd         1m
Vctrl    vctrl      vss        0.9

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------
xbias    vdd vss vdd ib_ring ib_pump ib_ota vmid vss                 bias
xdet     vdd vss ref div_i div_q pump_en fd_en ib_pump ib_ota vctrl
+        cp fd q1 q2 q3                                              detector

* ----------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------
xring    ib_ring ib_ring vss vss  sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1
Cw_ref   ref        vss        {10f*wire}
Cw_divi  div_i      vss        {10f*wire}
Cw_divq  div_q      vss        {10f*wire}
Cw_ibr   ib_ring    vss        {10f*wire}
Cw_ibp   ib_pump    vss        {10f*wire}
Cw_ibo   ib_ota     vss        {10f*wire}

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
* Charge into fd in each reference cycle, from 1.6 ns after its edge to
* 1.6 ns after the next, between the pump current's turn-off (1.15 ns)
* and turn-on (2.0 ns), and Q2, Q3, fd_en_r and the pump's gate at the
* falling edge, where the logic samples.
.control
set num_threads=1
option noinit reltol=1e-4
tran 20p 1424.1n 0 0.1n
let half = v(vdd)[0]/2
let k = 0
let pumped = 0
let stray = 0
while k < 70
  let ta = 3.7e-9 + k*20e-9
  let tb = ta + 20e-9
  let ts = ta + 8.4e-9
  meas tran charge integ i(vfd) from=$&ta to=$&tb
  meas tran at_q2 find v(q2) at=$&ts
  meas tran at_q3 find v(q3) at=$&ts
  meas tran at_en find v(xdet.fd_en_r) at=$&ts
  meas tran at_act find v(xdet.fdact) at=$&ts
  let fc = charge*1e15
  echo "cycle $&k charge_fc $&fc q2 $&at_q2 q3 $&at_q3 fd_en_r $&at_en fdact $&at_act"
  if abs(fc) > 100
    let pumped = pumped + 1
  else
    if abs(fc) > abs(stray)
      let stray = fc
    end
  end
  let k = k + 1
end
* Delay from the reference edge to the pump's gate, first slip
meas tran act_delay trig v(ref) val=$&half td=301.1n rise=1 targ v(xdet.fdact) val=$&half td=301.1n rise=1
meas tran act_end trig v(ref) val=$&half td=381.1n rise=1 targ v(xdet.fdact) val=$&half td=381.1n fall=1
echo "pump_cycles = $&pumped"
echo "largest_other_fc = $&stray"
.endc
.end
