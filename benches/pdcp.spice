BUNDL detector-pump bench, static phase offset, replica loop margin and hold buffer
* ----------------------------------------------------------------------
* pdcp.spice    Detector phase offset, replica loop margin and hold buffer
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
Vdd      vdd        0          {vdd}
Vss      vss        0          0

* Reference and divided clocks
* The control section moves the divided clocks for each phase. div_q
* starts high, so the first reference edge leaves Q2 high as in lock.
Vref     ref_src    vss        PULSE(0 {vdd} 2n 200p 200p 9.8n 20n)
Rref     ref_src    ref        500
Vdivi    divi_src   vss        PULSE(0 {vdd} 2.06n 80p 80p 9.92n 20n)
Rdivi    divi_src   div_i      300
Vdivq    divq_src   vss        PULSE({vdd} 0 7.06n 80p 80p 9.92n 20n)
Rdivq    divq_src   div_q      300

* Pump enable
* Low up to the first reference edge, so the FD pump never starts from
* the flip-flops' power-up state.
Vpump    pump_src   vss        PULSE(0 {vdd} 4n 200p 200p 1 2)
Rpump    pump_src   pump_en    1k

* Held filter voltage
* Rcp and Rfd go to 1 Tohm in the standby .ac runs.
Vcp      cp_src     vss        0.9
Rcp      cp_src     cp         1m
Vfd      fd_src     vss        0.9
Rfd      fd_src     fd         1m
Vctrl    vctrl      vss        0.9 AC 0

* Filter hold control
Vfhold   fhold      vss        0

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------
xbias    vdd vss vdd ib_ring ib_pump ib_ota vmid vss                 bias
xdet     vdd vss ref div_i div_q pump_en vss ib_pump ib_ota vctrl
+        cp fd q1 q2 q3                                              detector

* ----------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------
* Filter, precharge off
xfilt    vdd vss cp fd vctrl fhold vss vmid                          filter

* Ring bias input
xring    ib_ring ib_ring vss vss  sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1

* Estimated wire
Cw_ref   ref        vss        {10f*wire}
Cw_divi  div_i      vss        {10f*wire}
Cw_divq  div_q      vss        {10f*wire}
Cw_ibr   ib_ring    vss        {10f*wire}
Cw_ibp   ib_pump    vss        {10f*wire}
Cw_ibo   ib_ota     vss        {10f*wire}

* Replica loop probes
* Cbrk is 1 F in the open-loop .ac run only, which cuts the loop at the
* replica source's gate.
Iinj     vss        xdet.x     DC 0 AC 1
Cbrk     xdet.vbp   vss        1e-18

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
* Tolerance and operating points
* reltol is 1e-4, since at 1e-3 a cycle's charge was off by up to 0.5 fC
* (25 ps). itl1=400 lets Newton converge without gmin stepping, which
* overflowed an xhigh_po resistor's body expression in one sample.
.control
set num_threads=1
option noinit reltol=1e-4 itl1=400

op
let supply = v(vdd)
set vsup = "$&supply"
destroy all

set pm_worst = 1000
set fu_worst = 0
set offset_worst = 0
set hold_bw_worst = 1e6
set hold_peak_worst = -100

foreach vfilt 0.5 0.9 1.3
  alter vcp dc = $vfilt
  alter vfd dc = $vfilt
  alter vctrl dc = $vfilt

* ----------------------------------------------------------------------
* Replica loop and hold buffer, .ac, pumping (1) and in standby (2)
* ----------------------------------------------------------------------
* The loop gain is the closed-loop response of x over its response with
* vbp at ac ground, less one.
  foreach mode 1 2
    if $mode = 1
      alter @vpump[pulse] = [ $vsup $vsup 4n 200p 200p 1 2 ]
    else
      alter @vpump[pulse] = [ 0 0 4n 200p 200p 1 2 ]
      alter vfhold dc = $vsup
      alter rcp = 1e12
      alter rfd = 1e12
    end
    alter cbrk = 1e-18
    ac dec 40 1k 100meg
    let closed = v(xdet.x)
    set closed_plot = $curplot
    alter cbrk = 1
    ac dec 40 1k 100meg
    let loop = v(xdet.x)/{$closed_plot}.closed - 1
    let loop_mag = mag(loop)
    let loop_deg = cph(loop)*180/pi
    meas ac unity_hz when loop_mag=1 fall=1
    meas ac unity_deg find loop_deg at=unity_hz
    let margin = 180 + unity_deg
    if margin > 180
      let margin = margin - 360
    end
    if margin < $pm_worst
      set pm_worst = "$&margin"
    end
    let unity_mhz = unity_hz/1e6
    if unity_mhz > $fu_worst
      set fu_worst = "$&unity_mhz"
    end
    echo "replica loop at $vfilt V, mode $mode: unity gain $&unity_hz Hz, margin $&margin deg"
    destroy all
    alter cbrk = 1e-18

    alter @iinj[acmag] = 0
    alter @vctrl[acmag] = 1
    ac dec 40 1k 1g
    let follow_db = db(mag(v(xdet.hold)))
    meas ac follow_peak_db max follow_db
    meas ac follow_hz when follow_db=-3 fall=1
    let follow_mhz = follow_hz/1e6
    if follow_mhz < $hold_bw_worst
      set hold_bw_worst = "$&follow_mhz"
    end
    if follow_peak_db > $hold_peak_worst
      set hold_peak_worst = "$&follow_peak_db"
    end
    echo "hold buffer at $vfilt V, mode $mode: -3 dB at $&follow_hz Hz, peaking $&follow_peak_db dB"
    destroy all
    alter @vctrl[acmag] = 0
    alter @iinj[acmag] = 1
  end
  alter rcp = 1e-3
  alter rfd = 1e-3
  alter vfhold dc = 0
  alter @vpump[pulse] = [ 0 $vsup 4n 200p 200p 1 2 ]

* ----------------------------------------------------------------------
* Phase search, transient
* ----------------------------------------------------------------------
* Secant from 0 and 200 ps, then one more through the third point
  set phase_1 = 0
  set phase_2 = 200e-12
  foreach point 1 2 3
    if $point = 3
      let step = $phase_2 - $charge_2*($phase_2 - $phase_1)/($charge_2 - $charge_1)
      set phase_3 = "$&step"
    end
    if $point = 1
      set phase = $phase_1
    end
    if $point = 2
      set phase = $phase_2
    end
    if $point = 3
      set phase = $phase_3
    end
    let delay_i = 2.06e-9 + $phase
    let delay_q = 7.06e-9 + $phase
    set delay_i = "$&delay_i"
    set delay_q = "$&delay_q"
    alter @vdivi[pulse] = [ 0 $vsup $delay_i 80p 80p 9.92n 20n ]
    alter @vdivq[pulse] = [ $vsup 0 $delay_q 80p 80p 9.92n 20n ]
    tran 20p 95n 0 1n

* ----------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------
* Net charge over three whole cycles from 12 ns after a reference edge,
* read from integ() at the ends because meas integ misreads it.
    let held = integ(i(vcp) + i(vfd) + i(vctrl))
    meas tran held_start find held at=34n
    meas tran held_end find held at=94n
    let charge = held_end - held_start
    let half = $vsup/2
    meas tran ref_rise when v(ref)=half rise=4
    meas tran div_rise when v(div_i)=half rise=4
    let per_cycle = charge/3
    let skew = div_rise - ref_rise - $phase
    if $point = 1
      set charge_1 = "$&per_cycle"
    end
    if $point = 2
      set charge_2 = "$&per_cycle"
    end
    if $point = 3
      set charge_3 = "$&per_cycle"
      set skew_3 = "$&skew"
    end
    destroy all
  end

* Last secant through the third point and the first point on the other
* side of zero, or the farther one if none is. The nearer point could lie
* within a few ps of the third, where the charge does not resolve the slope.
  let across_1 = $charge_1*$charge_3
  let across_2 = $charge_2*$charge_3
  let far_1 = abs($phase_3 - $phase_1)
  let far_2 = abs($phase_3 - $phase_2)
  if across_1 < 0
    set phase_n = $phase_1
    set charge_n = $charge_1
  else
    if across_2 < 0
      set phase_n = $phase_2
      set charge_n = $charge_2
    else
      if far_1 > far_2
        set phase_n = $phase_1
        set charge_n = $charge_1
      else
        set phase_n = $phase_2
        set charge_n = $charge_2
      end
    end
  end
  let zero = $phase_3 - $charge_3*($phase_3 - $phase_n)/($charge_3 - $charge_n)
  let offset = (zero + $skew_3)*1e12
  let size = abs(offset)
  if size > $offset_worst
    set offset_worst = "$&size"
  end
  echo "phase search at $vfilt V: $charge_1 C at $phase_1 s, $charge_2 C at $phase_2 s, $charge_3 C at $phase_3 s"
  if $vfilt = 0.5
    set figure = phase_offset_0v5_ps
  end
  if $vfilt = 0.9
    set figure = phase_offset_0v9_ps
  end
  if $vfilt = 1.3
    set figure = phase_offset_1v3_ps
  end
  echo "$figure = $&offset"
  destroy all
end

echo "replica_pm_deg = $pm_worst"
echo "replica_unity_mhz = $fu_worst"
echo "phase_offset_ps = $offset_worst"
echo "hold_bw_mhz = $hold_bw_worst"
echo "hold_peak_db = $hold_peak_worst"
rusage time
.endc

.end
