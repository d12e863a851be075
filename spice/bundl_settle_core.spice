* ----------------------------------------------------------------------
* bundl_settle_core.spice    Core with the ring and divider fitted
* ----------------------------------------------------------------------
* The settling run's core: bias, detector and filter are the transistor
* cells of bundl_core with the same estimated wire loads, and the ring and
* divider are one behavioural block fitted to the ring at the corner.

.subckt bundl_settle_core vdd vss ref_in bias_en vmid_en div_rst pump_en fd_en hold pre
+ div_i q1 q2 q3 vctrl
+ f_fit=800e6 k1_fit=360e6 k2_fit=0 v_fit=0.9 t_start=15e-9

xbias   vdd vss bias_en ib_ring ib_pump ib_ota vmid vmid_en  bias
xring   vdd vss vctrl div_rst div_i div_q  ring_divider_behav
+       f_fit={f_fit} k1_fit={k1_fit} k2_fit={k2_fit} v_fit={v_fit} t_start={t_start}
xdet    vdd vss ref_in div_i div_q pump_en fd_en ib_pump ib_ota vctrl cp fd q1 q2 q3  detector
xfilt   vdd vss cp fd vctrl hold pre vmid  filter

* Ring bias, loaded by the ring's bias input in bundl_core
Rib     ib_ring  vss  35e3

* ----------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------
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

.ends bundl_settle_core
