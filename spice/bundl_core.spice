* ----------------------------------------------------------------------
* bundl_core.spice    Analog core of the BUNDL clock generator
* ----------------------------------------------------------------------
* The leaf cells come from their schematics, and the detector from its
* extracted layout, which holds its own wiring. Capacitors named Cw are
* estimated loads of the wiring between blocks, scaled by the corner
* parameter wire.

.subckt bundl_core vdd vss ref_in bias_en vmid_en ring_en div_rst pump_en fd_en hold pre
+ band0 band1 band2 clk_out div_i q1 q2 q3 vctrl

* ----------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------
xbias   vdd vss bias_en ib_ring ib_pump ib_ota vmid vmid_en  bias

* ----------------------------------------------------------------------
* Ring oscillator
* ----------------------------------------------------------------------
xvco    vdd vss vctrl ib_ring ring_en band0 band1 band2 ck ckb
+       r1 r2 r3 r1b r2b r3b  vco

* Ring nodes
Cw_r1   r1     vss  {10f*wire}
Cw_r2   r2     vss  {10f*wire}
Cw_r3   r3     vss  {10f*wire}
Cw_r1b  r1b    vss  {10f*wire}
Cw_r2b  r2b    vss  {10f*wire}
Cw_r3b  r3b    vss  {10f*wire}

* ----------------------------------------------------------------------
* Feedback divider
* ----------------------------------------------------------------------
xdiv    vdd vss ck div_rst div_i div_q  divider

* ----------------------------------------------------------------------
* Phase and frequency detectors
* ----------------------------------------------------------------------
xdet    vdd vss ref_in div_i div_q pump_en fd_en ib_pump ib_ota vctrl cp fd q1 q2 q3  detector

* ----------------------------------------------------------------------
* Loop filter
* ----------------------------------------------------------------------
xfilt   vdd vss cp fd vctrl hold pre vmid  filter

* ----------------------------------------------------------------------
* Output buffer
* ----------------------------------------------------------------------
xbuf    vdd vss ckb clk_out  outbuf

* ----------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------
Cw_ck     ck       vss  {5f*wire}
Cw_ckb    ckb      vss  {5f*wire}
Cw_divi   div_i    vss  {10f*wire}
Cw_divq   div_q    vss  {10f*wire}
Cw_ref    ref_in   vss  {10f*wire}
Cw_cp     cp       vss  {20f*wire}
Cw_fd     fd       vss  {20f*wire}
Cw_vctrl  vctrl    vss  {20f*wire}
Cw_ibr    ib_ring  vss  {10f*wire}
Cw_ibp    ib_pump  vss  {10f*wire}
Cw_ibo    ib_ota   vss  {10f*wire}
Cw_vmid   vmid     vss  {20f*wire}

.ends bundl_core
