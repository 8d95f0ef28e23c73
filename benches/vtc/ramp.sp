* vtc ramp linearity: cycles of 1 us from a settled reset, INL on cycle 3

* supplies and stimulus
vdd v_dd 0 {vdd}
ib ibias 0 {ibias_a}
vstart start 0 pulse(0 {vdd} {t_ramp} {t_edge} {t_edge} {t_ramp - t_edge} {t_sample})
cin ramp 0 {c_comparator}

* device under test
xdut v_dd 0 ibias start ramp vtc_ramp

* Cycle 4 can't change cycle 3, so the run ends when cycle 3's ramp ends.
.tran 0.1n {2 * t_sample + 2 * t_ramp} 0 0.5n

.control
set num_threads=1
run
write ramp.raw v(ramp) v(start)
.endc
.end
