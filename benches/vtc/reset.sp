* vtc reset: four 1 us cycles of the converter after a settled 5 us reset, vin at A, drift against cycle 1 and supply

* supplies and stimulus
vdd v_dd 0 {vdd}
ib ibias 0 {ibias_a}
vstart start 0 pulse(0 {vdd} {t_settle} {t_edge} {t_edge} {t_ramp - t_edge} {t_sample})
* With vin at A the comparator fires early in every cycle, so its output stage conducts for most of it
vvin vin 0 {v_a}

* device under test
xdut v_dd 0 ibias vin start stop ramp vtc

* The operating point is taken with START low, so the reset before cycle 1 starts settled. The run ends with the
* last cycle's ramp, which also closes cycle 3 for the supply current.
.tran 0.1n {t_settle + (reset_cycles - 1) * t_sample + t_ramp} 0 0.5n

.control
set num_threads=1
run
write reset.raw v(ramp) v(start) v(stop) i(vdd)
.endc
.end
