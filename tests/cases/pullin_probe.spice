pullin_probe    slipping divided clock for the pull-in bench's reader
* ----------------------------------------------------------------------
* pullin_probe.spice    Slipping divided clock and FD levels
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------
* Reference rising every 20 ns from 20 ns, div_i every 21 ns from 68 ns,
* so the phase is +8 ns at 60 ns and grows 1 ns a cycle.
vref     ref_in     0  PULSE(0 1.8 19.9n 200p 200p 9.8n 20n)
vdiv     div_i      0  PULSE(0 1.8 67.9n 200p 200p 10.3n 21n)

* q2 low in the cycles from 60 and 80 ns, the FD pumping 80 uA down in
* the first, and 4 uA up in the second, a tenth of a cycle's charge
vq2      q2         0  PWL(0 1.8 61n 1.8 61.2n 0 101n 0 101.2n 1.8)
vq3      q3         0  DC 0
ifd      0          fd_det  PWL(0 0 61n 0 61.2n -80u 81n -80u 81.2n 4u 101n 4u 101.2n 0)
vfdp     fd_det     0  0
vctl     vctrl      0  PWL(0 0.8 300n 0.9)

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
.tran 50p 275n 0 100p
.control
set noaskquit
run
write pullin_probe.raw v(ref_in) v(div_i) v(vctrl) v(q2) v(q3) i(vfdp)
.endc
.end
