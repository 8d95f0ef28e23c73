* vtc delay: seven inputs from A to B, each three 1 us cycles from a settled reset, delay read in cycle 3

* supplies and stimulus
vdd v_dd 0 {vdd}
ib ibias 0 {ibias_a}
vstart start 0 pulse(0 {vdd} {t_ramp} {t_edge} {t_edge} {t_ramp - t_edge} {t_sample})
vvin vin 0 {v_a}

* device under test
xdut v_dd 0 ibias vin start stop ramp vtc

* inputs and run lengths for the control loop
.csparam input_low = {v_a}
.csparam input_high = {v_b}
.csparam cycle_three = {t_ramp + 2 * t_sample}
.csparam slope = {v_a / (5 * t_clk)}

* Each run ends 60 ns after the nominal crossing plus a fifth of the time to it, which covers the slowest slope
* (ss_cold with the wcs MIM) and the comparator's delay. The operating point is taken with START low.
.control
set num_threads=1
let index = 1
while index <= 7
  let level = input_low + (index - 1) * (input_high - input_low) / 6
  alter vvin dc = level
  let finish = cycle_three + 1.2 * level / slope + 60e-9
  tran 0.1n $&finish 0 0.5n
  set name = delay_{$&index}.raw
  write $name v(ramp) v(stop) v(start) v(vin) v(v_dd)
  setplot const
  let index = index + 1
end
.endc
.end
