BUNDL detector-pump bench, static phase offset over the filter's range
* ----------------------------------------------------------------------
* pdcp.spice    Detector static phase offset with the filter held
* ----------------------------------------------------------------------

.options reltol=1e-4 itl1=400 noinit

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
.param vfilt = 0.9

Vdd      vdd        0          {vdd}
Vss      vss        0          0

* Reference and divided clocks
* The control section moves the divided clocks for each phase and puts
* div_q's fall where the divider puts it after div_i's rise at this
* corner. div_q starts high, so the first reference edge leaves Q2 high
* as in lock.
Vref     ref_src    vss        PULSE(0 {vdd} 2n 200p 200p 9.8n 20n)
Rref     ref_src    ref        500
Vdivi    divi_src   vss        PULSE(0 {vdd} 2.06n 80p 80p 9.92n 20n)
Rdivi    divi_src   div_i      300
Vdivq    divq_src   vss        PULSE({vdd} 0 7.06n 80p 80p 9.92n 20n)
Rdivq    divq_src   div_q      300

* Divider for the quadrature
* The feedback divider on its own 800 MHz clock, read once before the
* phase search and then stopped; its outputs carry the detector's input
* load.
Vck      ck         vss        PULSE(0 {vdd} 1n 40p 40p 585p 1.25n)
Vdrst    drst       vss        PULSE({vdd} 0 0.5n 50p 50p 1 2)
xdivb    vdd vss ck drst divb_i divb_q                               divider
Cdivb_i  divb_i     vss        {10f*wire + 10f}
Cdivb_q  divb_q     vss        {10f*wire + 10f}

* Pump enable
* Low up to the first reference edge, so the FD pump never starts from
* the flip-flops' power-up state.
Vpump    pump_src   vss        PULSE(0 {vdd} 4n 200p 200p 1 2)
Rpump    pump_src   pump_en    1k

* FD gate at its lock level
Rfden    fd_en      vss        1k

* Held filter voltage
* One source holds cp, fd and vctrl, so its current is the net charge.
Vctrl    vctrl      vss        {vfilt}
Rcp      vctrl      cp         1m
Rfd      vctrl      fd         1m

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

* ----------------------------------------------------------------------
* Starting solution
* ----------------------------------------------------------------------
* From ngspice's default start Newton's method failed at most operating
* points of this deck, and gmin stepping once overflowed an xhigh_po
* resistor's body expression, which voids the run. The analog nets start
* from the slow_cold solution without mismatch, fitted through 0.5, 0.9
* and 1.3 V, and rn is left free because mismatch moves it by 0.15 V.
* KLU failed from the same start at slow_cold, so the deck keeps SPARSE.
.nodeset v(xdet.hold)={vfilt}
.nodeset v(xdet.tp)={vfilt}
.nodeset v(xdet.tn)={vfilt}
.nodeset v(xdet.x)={-0.031 + 1.028*vfilt - 0.025*vfilt*vfilt}
.nodeset v(xdet.uh)={-1.464 + 5.065*vfilt - 2.190*vfilt*vfilt}
.nodeset v(xdet.sp)={-1.567 + 5.443*vfilt - 2.379*vfilt*vfilt}
.nodeset v(xdet.rp)={-1.665 + 5.629*vfilt - 2.475*vfilt*vfilt}
.nodeset v(xdet.rp1)={-1.541 + 5.208*vfilt - 2.267*vfilt*vfilt}
.nodeset v(xdet.dh)={0.313 + 0.129*vfilt + 0.412*vfilt*vfilt}
.nodeset v(xdet.sn)={0.164 + 0.662*vfilt - 0.170*vfilt*vfilt}
.nodeset v(xdet.rn1)={0.158 + 0.517*vfilt + 0.166*vfilt*vfilt}
.nodeset v(xdet.at)={-0.050 + 0.882*vfilt - 0.035*vfilt*vfilt}
.nodeset v(xdet.bt)={-0.077 + 0.833*vfilt + 0.004*vfilt*vfilt}
.nodeset v(xdet.sfn)={-0.134 + 1.571*vfilt - 0.703*vfilt*vfilt}
.nodeset v(xdet.sfp)={1.328 - 0.236*vfilt + 0.204*vfilt*vfilt}
.nodeset v(xdet.ad)=1.077   v(xdet.vc)=1.129   v(xdet.bd)=0.711
.nodeset v(xdet.bo)=0.744   v(xdet.f1)=1.424   v(xdet.f2)=1.425
.nodeset v(xdet.vbp)=0.446  v(xdet.vbpf)=0.446 v(xdet.vbnf)=0.784
.nodeset v(xdet.vbf)=0.441  v(xdet.vbh)=0.402  v(xdet.vcas)=0.193
.nodeset v(xdet.rc)=1.422   v(xdet.qx)=0.469

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
* Phase search
* The net charge a cycle rises with the phase at about the pump current,
* but its slope moves by up to half near the phase where the UP and DN
* edges meet, so a line through two distant points misses the zero by
* tens of ps. Each voltage starts at the zero of the voltage before and
* steps by the last slope found (the nominal 20 uA at the first), then by
* secant through the nearest points on either side of zero. The zero
* stands once it lies within 10 ps of a measured point and within 2 ns,
* after at most six transients.
.control
set num_threads=1

let supply = @vdd[dc]
set vsup = "$&supply"
set guess = 0
set offset_worst = 0
set searched = 1
set slope_start = 20e-6

* Quadrature
* Time from div_i's rise to div_q's fall at the divider's outputs, from
* the first rise after reset, with the detector's clocks and pumps held
* still; the second rise read the same to 1 ps at tt. For the search the
* divider's clock is then held low and its reset high, after each reset,
* with no period left in the clock, whose edges would still set the time
* steps. Each reset brings the detector's sources back.
alter @vref[pulse] = [ 0 0 2n 200p 200p 1 2 ]
alter @vdivi[pulse] = [ 0 0 2n 80p 80p 1 2 ]
alter @vdivq[pulse] = [ $vsup $vsup 2n 80p 80p 1 2 ]
alter @vpump[pulse] = [ 0 0 4n 200p 200p 1 2 ]
tran 10p 30n 0 50p
let half = $vsup/2
meas tran quad_i when v(divb_i)=half rise=1
set quad_start = "$&quad_i"
meas tran quad_q when v(divb_q)=half fall=1 td=$quad_start
let quad = quad_q - quad_i
set quad = "$&quad"
let quad_ns = quad*1e9
echo "divider quadrature: div_q falls $&quad_ns ns after div_i rises"
destroy all

foreach vfilt 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3

* Filter voltage, which also moves the starting solution
  alterparam vfilt = $vfilt
  reset
  alter @vck[pulse] = [ 0 0 1n 40p 40p 1 2 ]
  alter @vdrst[pulse] = [ $vsup $vsup 0.5n 50p 50p 1 2 ]

  set have_neg = 0
  set have_pos = 0
  set phase = $guess
  set found = 0

  foreach point 1 2 3 4 5 6
    let delay_i = 2.06e-9 + $phase
    let delay_q = delay_i + $quad
    set delay_i = "$&delay_i"
    set delay_q = "$&delay_q"
    alter @vdivi[pulse] = [ 0 $vsup $delay_i 80p 80p 9.92n 20n ]
    alter @vdivq[pulse] = [ $vsup 0 $delay_q 80p 80p 9.92n 20n ]
    tran 20p 75n 0 1n

* ----------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------
* Net charge over two whole cycles from 12 ns after a reference edge,
* read from integ() at the ends because meas integ misreads it.
    let held = integ(i(vctrl))
    meas tran held_start find held at=34n
    meas tran held_end find held at=74n
    let half = $vsup/2
    meas tran ref_rise when v(ref)=half rise=4
    meas tran div_rise when v(div_i)=half rise=4
    let per_cycle = (held_end - held_start)/2
    let skew = div_rise - ref_rise - $phase
    set charge = "$&per_cycle"
    set skew = "$&skew"
    destroy all
    echo "phase search at $vfilt V: $charge C at $phase s"

* Nearest points on either side of zero
    if $charge < 0
      if $have_neg = 0
        set have_neg = 1
        set phase_neg = $phase
        set charge_neg = $charge
        set skew_neg = $skew
      else
        if $charge > $charge_neg
          set phase_neg = $phase
          set charge_neg = $charge
          set skew_neg = $skew
        end
      end
    else
      if $have_pos = 0
        set have_pos = 1
        set phase_pos = $phase
        set charge_pos = $charge
        set skew_pos = $skew
      else
        if $charge < $charge_pos
          set phase_pos = $phase
          set charge_pos = $charge
          set skew_pos = $skew
        end
      end
    end

* Next zero
* The charge is good to about 0.1 fC, so points a few ps apart can give
* a flat secant. The nominal slope stands in below a quarter of it.
    let slope = $slope_start
    let base_phase = $phase
    let base_charge = $charge
    if $point > 1
      let slope = ($charge - $charge_last)/($phase - $phase_last)
      if $have_neg = 1
        if $have_pos = 1
          let slope = ($charge_pos - $charge_neg)/($phase_pos - $phase_neg)
          let base_phase = $phase_neg
          let base_charge = $charge_neg
        end
      end
      if slope < 5e-6
        let slope = 20e-6
      end
    end
    let zero = base_phase - base_charge/slope
    set phase_last = $phase
    set charge_last = $charge

* Distance to the nearest measured point, whose skew is used
    let gap = abs(zero - $phase)
    set skew_near = $skew
    if $have_neg = 1
      let gap_neg = abs(zero - $phase_neg)
      if gap_neg < gap
        let gap = gap_neg
        set skew_near = $skew_neg
      end
    end
    if $have_pos = 1
      let gap_pos = abs(zero - $phase_pos)
      if gap_pos < gap
        let gap = gap_pos
        set skew_near = $skew_pos
      end
    end
    let outside = abs(zero)
    set phase = "$&zero"
    if outside > 2e-9
      break
    end
    if $point > 1
      if gap <= 10e-12
        set found = 1
        break
      end
    end
  end

* Figures
  if $found = 1
    let offset = ($phase + $skew_near)*1e12
    let size = abs(offset)
    if size > $offset_worst
      set offset_worst = "$&size"
    end
    echo "static phase at $vfilt V: $&offset ps"
    set guess = $phase
    if slope >= 5e-6
      set slope_start = "$&slope"
    end
  else
    echo "phase search at $vfilt V ended at $phase s without a zero"
    set searched = 0
  end
  rusage time
  destroy all
end

if $searched = 1
  echo "phase_offset_ps = $offset_worst"
end
.endc

.end
