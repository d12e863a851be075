BUNDL start-up bench, ring started from the stopped state
* ----------------------------------------------------------------------
* startup.spice    Ring frequency just after each start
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
* en rises after the operating point, so every start begins from the
* stopped ring with the bias settled, as after a cold start or standby.
Ven      en_source  vss    PWL(0 0 50p 0 150p {vdd})
Ren      en_source  en     1k

* Divider reset, released with en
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
* Each band starts at each control voltage, every start from its own
* operating point. Bands 0 and 1 at 1.1 V once started near 10 MHz at
* ss, 1.89 V and -40 C, from a false operating point of the ring's
* control branch. A fixed step of 25 ps, 23 steps a cycle at the fastest
* start, is ample to tell a mode.
.control
set num_threads=1
option noinit
set bands    = ( 0 1 7 )
set controls = ( 1.1 0.5 1.3 )
set step     = 25p
set stop     = 20n
set opening  = 5n
set slowest  = 1e12
echo "# band vctrl_v freq_hz" > startup_table.txt

foreach band $bands
  let bit = $band - 2*floor($band/2)
  alterparam bit0 = $&bit
  let bit = floor($band/2) - 2*floor($band/4)
  alterparam bit1 = $&bit
  let bit = floor($band/4)
  alterparam bit2 = $&bit
  reset

  foreach control $controls
    alter vctrl dc = $control
    tran $step $stop 0 $step

* ----------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------
* The rises of ck after the opening are counted in the waveform first, so
* a measure never runs short of edges. A start with fewer than three
* rises in the window scores 0 Hz.
    let half = v(vdd)[0]/2
    let above = v(ck) gt half
    let last = length(above) - 1
    let before = last - 1
    let rising = above[1,$&last] gt above[0,$&before]
    let late = time[1,$&last] gt $opening
    let rises = floor(mean(rising*late)*length(rising) + 0.5)
    let hertz = 0
    if rises >= 3
      let final = rises - 1
      meas tran first when v(ck)=$&half rise=1 from=$opening
      meas tran other when v(ck)=$&half rise=$&final from=$opening
      let hertz = (final - 1)/(other - first)
    end
    echo "$band $control $&hertz" >> startup_table.txt
    if hertz < $slowest
      set slowest = "$&hertz"
    end
    destroy all
  end
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------
let mhz = $slowest/1e6
echo "slowest_start_mhz = $&mhz"
rusage time
.endc

.end
