BUNDL ring bench, eight bands over vctrl 0 to 1.8 V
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
* Analysis
* ----------------------------------------------------------------------
* One transient a point, from the stopped ring, with a maximum step of a
* fiftieth of the period. The control voltage steps down from 1.8 V, so
* the period of the point before bounds the step, and 1.1 times it sizes
* the stop time (the fifth rise of ck comes 0.5 ns plus 4.5 periods
* after en). A band starts from the period of the band before at 1.8 V,
* with room for 1.35 times it, and band 0 from a guess of 500 ps with
* room for 1.8 times it.
.control
set num_threads=1
option noinit
echo "# band vctrl_v freq_hz" > ring_table.txt
set period = 5e-10
set first = 5e-10
set span = 1.8
foreach band 0 1 2 3 4 5 6 7
  let bit = $band - 2*floor($band/2)
  alterparam bit0 = $&bit
  let bit = floor($band/2) - 2*floor($band/4)
  alterparam bit1 = $&bit
  let bit = floor($band/4)
  alterparam bit2 = $&bit
  reset
  set top = 1
  foreach control 1.8 1.7 1.6 1.5 1.4 1.3 1.2 1.1 1.0 0.9 0.8 0.7 0.6 0.5 0.4 0.3 0.2 0.1 0.0
    alter vctrl dc = $control
    let step = $period/50
    let stop = 700p + 4.6*$span*$period
    tran $&step $&stop 0 $&step

* ----------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------
* Three periods of ck from its second rise, after the start-up. A failed
* measure keeps its sentinel, so the point is written as -1 and never
* with the value of the run before.
    let half = v(vdd)[0]/2
    let start = -1
    let finish = -1
    meas tran start when v(ck)=$&half rise=2
    meas tran finish when v(ck)=$&half rise=5
    let freq = -1
    if start > 0
      if finish > start
        let freq = 3/(finish - start)
      end
    end
    echo "$band $control $&freq" >> ring_table.txt

    if freq > 0
      let cycle = 1/freq
      set period = "$&cycle"
      if $top = 1
        set first = "$&cycle"
      end
    end
    destroy all
    set span = 1.1
    set top = 0
  end
  set period = $first
  set span = 1.35
end
rusage time
.endc

.end
