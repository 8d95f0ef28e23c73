* vtc wake-up: supply and reference rise from 0 V, START runs from 10 us, the ramp at B in every cycle

* wake-up timing (fracdelay_sizer.wakeup expects 10 us and 300 cycles unless it is told otherwise)
.param t_power=1u t_wake=10u wake_cycles=300

* supplies and stimulus
vdd v_dd 0 pwl(0 0 {t_power} {vdd})
ib ibias 0 pwl(0 0 {t_power} {ibias_a})
vstart start 0 pulse(0 {vdd} {t_wake} {t_edge} {t_edge} {t_ramp - t_edge} {t_sample})
cin ramp 0 {c_comparator}

* device under test
xdut v_dd 0 ibias start ramp vtc_ramp

* uic skips the operating point and starts every node and capacitor at 0 V, because the chip wakes up from
* power-down. The run ends with the last cycle's ramp, shortly after its B.
.tran 0.1n {t_wake + (wake_cycles - 1) * t_sample + t_ramp} 0 0.5n uic

.control
set num_threads=1
run
write wakeup.raw v(ramp) v(start)
.endc
.end
