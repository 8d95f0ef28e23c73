* vtc drift: four 1 us cycles of the ramp alone after a settled 5 us reset, ramp drift against cycle 1

* supplies and stimulus
vdd v_dd 0 {vdd}
ib ibias 0 {ibias_a}
vstart start 0 pulse(0 {vdd} {t_settle} {t_edge} {t_edge} {t_ramp - t_edge} {t_sample})
cin ramp 0 {c_comparator}

* device under test
xdut v_dd 0 ibias start ramp vtc_ramp

* The operating point is taken with START low, so the reset before cycle 1 starts settled. The run ends
* with the last cycle's ramp, the latest instant that the drift reads.
.tran 0.1n {t_settle + (reset_cycles - 1) * t_sample + t_ramp} 0 0.5n

.control
set num_threads=1
run
write drift.raw v(ramp) v(start)
.endc
.end
