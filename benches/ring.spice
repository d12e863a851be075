BUNDL ring bench, eight bands over vctrl 0 V to VDD
* ----------------------------------------------------------------------
* ring.spice    Ring frequency over band and control voltage
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
.param bit0 = 0 bit1 = 0 bit2 = 0

Vdd      vdd        0      {vdd}
Vss      vss        0      0
Vctrl    vctrl      vss    0.9
Vband0   band0      vss    {bit0*vdd}
Vband1   band1      vss    {bit1*vdd}
Vband2   band2      vss    {bit2*vdd}

* Ring enable
* en rises after the operating point, so every run starts from the
* stopped state of the ring.
Ven      en_source  vss    PWL(0 0 50p 0 150p {vdd})
Ren      en_source  en     1k

* Divider reset
* rst is high at the operating point, which then converges in fewer
* steps, and falls with en.
Vrst     rst_source vss    PWL(0 {vdd} 50p {vdd} 150p 0)
Rrst     rst_source rst    1k

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------
xbias    vdd vss vdd ib_ring ib_pump ib_ota vmid vss            bias
xvco     vdd vss vctrl ib_ring en band0 band1 band2 ck ckb
+        r1 r2 r3 r1b r2b r3b                                   vco
xdiv     vdd vss ck rst div_i div_q                             divider
xbuf     vdd vss ckb clk_out                                    outbuf

* ----------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------
* Estimated wire
Cw_r1    r1         vss    {10f*wire}
Cw_r2    r2         vss    {10f*wire}
Cw_r3    r3         vss    {10f*wire}
Cw_r1b   r1b        vss    {10f*wire}
Cw_r2b   r2b        vss    {10f*wire}
Cw_r3b   r3b        vss    {10f*wire}
Cw_ck    ck         vss    {5f*wire}
Cw_ckb   ckb        vss    {5f*wire}
Cw_ibr   ib_ring    vss    {10f*wire}
Cw_divi  div_i      vss    {10f*wire}
Cw_divq  div_q      vss    {10f*wire}

* Stated clock load
xload1   clk_out vss vss vdd vdd clk_load1                      sky130_fd_sc_hd__clkbuf_16
xload2   clk_out vss vss vdd vdd clk_load2                      sky130_fd_sc_hd__clkbuf_16
xload3   clk_out vss vss vdd vdd clk_load3                      sky130_fd_sc_hd__clkbuf_16
xload4   clk_out vss vss vdd vdd clk_load4                      sky130_fd_sc_hd__clkbuf_16
Cw_out   clk_out    vss    200f

* Pump and OTA bias inputs of the detector
xpump    ib_pump ib_pump vss vss  sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1
xota     ib_ota  ib_ota  vss vss  sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 mult=1 m=1

* ----------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------
* Every band runs over the control window, the fastest band also at VDD
* (written as -1) and the slowest also at 0 V. One transient a point,
* from the stopped ring, with a maximum step of a fiftieth of the
* expected period. The control voltage steps down, so each point expects
* the period of the point before, each band the period of the band
* before at its first point, and the first point 700 ps.
* A point below 100 MHz, an eighth of the target, is written with the
* mark "below" and ends the sweep at once, so a ring started into a
* slow mode fails in a minute instead of running out the time-out.
.control
set num_threads=1
option noinit
set bands   = ( 0 1 2 3 4 5 6 7 )
set window  = ( 1.3 1.1 1.0 0.9 0.8 0.7 0.5 )
set fastest = 0
set slowest = 7
set period  = 700p
set first   = 700p
set floor   = 100e6
set stopped = 0
echo "# band vctrl_v freq_hz" > ring_table.txt

foreach band $bands
  let bit = $band - 2*floor($band/2)
  alterparam bit0 = $&bit
  let bit = floor($band/2) - 2*floor($band/4)
  alterparam bit1 = $&bit
  let bit = floor($band/4)
  alterparam bit2 = $&bit
  reset
  set period = $first
  set opening = 1

  set controls = ( $window )
  if $band = $fastest
    set controls = ( -1 $window )
  end
  if $band = $slowest
    set controls = ( $controls 0 )
  end

  foreach control $controls
    if $control < 0
      let level = @vdd[dc]
    else
      let level = $control
    end
    alter vctrl dc = $&level
    set volts = "$&level"
    set freq = -1

* ----------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------
* The rises of ck are counted in the waveform before any measure, so a
* measure never runs short of edges. A window with fewer than four rises
* is run again, with the period that its rises show or three times as
* long, and so is a run whose step was coarser than a fortieth of the
* period found. The period is taken over two cycles from the second
* rise, after the start-up. A window grows to 4.5 periods at the floor
* at most. If it still holds fewer than three rises, the point is given
* an upper bound instead, one rise more than it holds over its length.
    set tries = 0
    set span = 4.5
    set below = 0
    while $tries < 8
      let step = $period/50
      let stop = 500p + $span*$period
      tran $&step $&stop 0 $&step
      let half = v(vdd)[0]/2
      let above = v(ck) gt half
      let last = length(above) - 1
      let before = last - 1
      let rising = above[1,$&last] gt above[0,$&before]
      let rises = mean(rising)*length(rising)
      let count = $tries + 1
      set tries = "$&count"

      if rises >= 4
        meas tran start when v(ck)=$&half rise=2
        meas tran finish when v(ck)=$&half rise=4
        let cycle = (finish - start)/2
        let fine = cycle >= 0.8*$period
        set period = "$&cycle"
        if fine
          let hertz = 1/cycle
          set freq = "$&hertz"
          destroy all
          break
        end
      else
        if rises >= 3
          meas tran early when v(ck)=$&half rise=2
          meas tran late when v(ck)=$&half rise=3
          let cycle = late - early
          set period = "$&cycle"
        else
          let reach = $span*$period
          if reach*$floor > 4.499
            let bound = (rises + 1)/reach
            set freq = "$&bound"
            set below = 1
            destroy all
            break
          end
          let longer = 3*$span
          let widest = 4.5/($floor*$period)
          if longer > widest
            let longer = widest
          end
          set span = "$&longer"
        end
      end
      destroy all
    end

    if $freq > 0
      if $freq < $floor
        set below = 1
      end
    end
    if $below = 1
      echo "$band $volts $freq below" >> ring_table.txt
      set stopped = 1
      break
    end
    echo "$band $volts $freq" >> ring_table.txt
    if $opening = 1
      set first = $period
      set opening = 0
    end
  end
  if $stopped = 1
    break
  end
end

let supply = @vdd[dc]
echo "# vdd $&supply" >> ring_table.txt
rusage time
.endc

.end
