* vtc ramp noise: the ramp current's noise held at B, mid-span and A, after one cycle that gives the timing

* supplies and stimulus
vdd v_dd 0 {vdd}
ib ibias 0 dc {ibias_a} ac 1
vstart start 0 pulse({vdd} 0 0 {t_edge} {t_edge} {t_ramp - t_edge} {t_sample})
cin ramp 0 {c_comparator}

* Each hold source reaches the ramp through its own resistor, open in the transient and shorted for its .noise.
vhold_b hold_b 0 {v_b}
vhold_mid hold_mid 0 {(v_a + v_b) / 2}
vhold_a hold_a 0 {v_a}
rhold_b hold_b sense 1e15 noisy=0
rhold_mid hold_mid sense 1e15 noisy=0
rhold_a hold_a sense 1e15 noisy=0
vsense sense ramp 0
fsense 0 i_ramp vsense 1
rsense i_ramp 0 1 noisy=0

* device under test
xdut v_dd 0 ibias start ramp vtc_ramp

* START is high in the operating point and falls at once, so the transient's one cycle follows a reset half and
* ends when START falls again.
.tran 0.1n {2 * t_ramp} 0 0.5n

.control
set num_threads=1
run
write noise_tran.raw v(ramp) v(start)

* Each .noise leaves two plots, the spectra in the first of them (noise1, noise3, noise5).
alter rhold_b 1e-3
op
wrdata noise_b_current.txt i(vsense)
noise v(i_ramp) ib dec 20 1 10g
setplot noise1
wrdata noise_b.txt onoise_spectrum
alter rhold_b 1e15

alter rhold_mid 1e-3
noise v(i_ramp) ib dec 20 1 10g
setplot noise3
wrdata noise_mid.txt onoise_spectrum
alter rhold_mid 1e15

alter rhold_a 1e-3
noise v(i_ramp) ib dec 20 1 10g
setplot noise5
wrdata noise_a.txt onoise_spectrum
.endc
.end
