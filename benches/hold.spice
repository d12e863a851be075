BUNDL hold bench, replica loop margin and hold buffer response
* ----------------------------------------------------------------------
* hold.spice    Detector replica loop and hold buffer in .ac
* ----------------------------------------------------------------------

.options reltol=1e-4 itl1=400 noinit

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
.param vfilt = 0.9

Vdd      vdd        0          {vdd}
Vss      vss        0          0

* Reference and divided clocks
* Static at their levels just before a reference edge in lock.
Vref     ref_src    vss        0
Rref     ref_src    ref        500
Vdivi    divi_src   vss        0
Rdivi    divi_src   div_i      300
Vdivq    divq_src   vss        {vdd}
Rdivq    divq_src   div_q      300

* Pump enable
Vpump    pump_src   vss        {vdd}
Rpump    pump_src   pump_en    1k

* FD gate at its lock level
Rfden    fd_en      vss        1k

* Held filter voltage
* Rcp and Rfd go to 1 Tohm in standby.
Vcp      cp_src     vss        {vfilt}
Rcp      cp_src     cp         1m
Vfd      fd_src     vss        {vfilt}
Rfd      fd_src     fd         1m
Vctrl    vctrl      vss        {vfilt} AC 0

* Filter hold control
Vfhold   fhold      vss        0

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------
xbias    vdd vss vdd ib_ring ib_pump ib_ota vmid vss                 bias
xdet     vdd vss ref div_i div_q pump_en fd_en ib_pump ib_ota vctrl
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
* Starting solution
* ----------------------------------------------------------------------
* From ngspice's default start these operating points needed gmin
* stepping, which once overflowed an xhigh_po resistor's body expression
* in the standby point of a mismatch sample. The analog nets start from
* the slow_cold solution, fitted through 0.5, 0.9 and 1.3 V. Pumping
* (mode 1) and standby (mode 2) rest the PD stacks on different nodes.
.param mode    = 1
.param standby = {mode - 1}
.param up_rest = {-1.426 + 4.958*vfilt - 2.138*vfilt*vfilt}
.param dn_rest = {0.316 + 0.118*vfilt + 0.431*vfilt*vfilt}

.nodeset v(cp)={vfilt}          v(fd)={vfilt}         v(xdet.hold)={vfilt}
.nodeset v(xdet.tp)={up_rest + standby*(vfilt - up_rest)}
.nodeset v(xdet.tn)={dn_rest + standby*(vfilt - dn_rest)}
.nodeset v(xdet.uh)={0.855 + standby*(up_rest - 0.855)}
.nodeset v(xdet.dh)={0.855 + standby*(dn_rest - 0.855)}
.nodeset v(xdet.sfp)={1.235 + standby*(0.088 - 0.250*vfilt + 0.213*vfilt*vfilt)}
.nodeset v(xdet.qx)={1.710 - standby*1.241}
.nodeset v(xdet.x)={-0.021 + 1.016*vfilt - 0.016*vfilt*vfilt}
.nodeset v(xdet.sp)={-1.532 + 5.325*vfilt - 2.321*vfilt*vfilt}
.nodeset v(xdet.rp)={-1.604 + 5.463*vfilt - 2.394*vfilt*vfilt}
.nodeset v(xdet.rp1)={-1.485 + 5.069*vfilt - 2.199*vfilt*vfilt}
.nodeset v(xdet.sn)={0.411 - 0.090*vfilt + 0.375*vfilt*vfilt}
.nodeset v(xdet.rn1)={0.211 + 0.376*vfilt + 0.269*vfilt*vfilt}
.nodeset v(xdet.at)={-0.035 + 0.876*vfilt - 0.029*vfilt*vfilt}
.nodeset v(xdet.bt)={-0.063 + 0.836*vfilt + 0.004*vfilt*vfilt}
.nodeset v(xdet.sfn)={-0.148 + 1.617*vfilt - 0.724*vfilt*vfilt}
.nodeset v(xdet.ad)=1.097   v(xdet.vc)=1.137   v(xdet.bd)=0.691
.nodeset v(xdet.bo)=0.736   v(xdet.f1)=1.505   v(xdet.f2)=1.506
.nodeset v(xdet.vbp)=0.456  v(xdet.vbpf)=0.456 v(xdet.vbnf)=0.770
.nodeset v(xdet.vbf)=0.466  v(xdet.vbh)=0.416  v(xdet.vcas)=0.314
.nodeset v(xdet.rc)=1.506

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
* The loop gain is the closed-loop response of x over its response with
* vbp at ac ground, less one.
.control
set num_threads=1

let supply = @vdd[dc]
set vsup = "$&supply"
set pm_worst = 1000
set fu_worst = 0
set hold_bw_worst = 1e6
set hold_peak_worst = -100

foreach vfilt 0.5 0.9 1.3
  foreach mode 1 2

* Filter voltage and mode, pumping (1) or in standby (2)
    alterparam vfilt = $vfilt
    alterparam mode = $mode
    reset
    if $mode = 2
      alter vpump dc = 0
      alter vfhold dc = $vsup
      alter rcp = 1e12
      alter rfd = 1e12
    end

* Replica loop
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

* Hold buffer as a follower of vsense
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
  end
end

echo "replica_pm_deg = $pm_worst"
echo "replica_unity_mhz = $fu_worst"
echo "hold_bw_mhz = $hold_bw_worst"
echo "hold_peak_db = $hold_peak_worst"
rusage time
.endc

.end
