rc_probe    raw and wrdata fixture for the readers
* ----------------------------------------------------------------------
* rc_probe.spice    Small transient written in every reader format
* ----------------------------------------------------------------------

* Divider stand-in
.subckt core clk out
R1    clk    div_i    1k
C1    div_i  0        0.5p
R2    div_i  out      1k
C2    out    0        0.5p
.ends

* Stimulus
Vdd   vdd    0        1.8
Vclk  clk    0        pulse(0 1.8 1n 0.2n 0.2n 4.8n 10n)
Rload vdd    0        1.8k

* Device under test
Xcore clk    q        core

.save v(xcore.div_i) v(q) v(clk) i(vdd)

.control
set num_threads=1
tran 0.5n 12n
write rc_probe_binary.raw
set filetype=ascii
write rc_probe.raw
wrdata rc_probe_pairs.txt v(xcore.div_i) i(vdd)
set wr_vecnames
set wr_singlescale
wrdata rc_probe_single.txt v(xcore.div_i) i(vdd)
.endc

.end
