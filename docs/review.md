# Review findings and what shows each fix

The design review of the plan found twelve faults, R1 to R12, and a second review added three cases. This table names, for each, the test or run that shows the fix holds, or says that the part it concerns is not built yet. A finding stays on the pending list (study:review_table) until it has a test or run here.

## First review

| Finding | Fix | Shown by |
|---|---|---|
| R1, the DLL could lock to one clock period | one edge in flight every 4 Tclk, compared with the reference 2 Tclk after launch | not built yet, the DLL comes in a later release step |
| R2, headroom prediction and measurement differed | compare 2I/gm of M3 and M4 from the tool with 2 ids/gm in ngspice at mid-span | not built yet; the first-cut sizing records its 2I/gm estimate (step "saturation voltages" in build/sizing/vtc_ramp.json), and the prediction check comes with the table-based sizing |
| R3, comparator input range constrained at one end | window checked at both ends at every corner | not built yet, the comparator is not designed |
| R4, START to B did not fit the coarse counter | A at s times 5 Tclk, B = A + 600 mV | tests/test_paper.py (A = 93.75 mV, B = 693.75 mV, 9 bits, and 8 bits with a fine LSB 1 % longer); the ramp bench prints the A-to-B time at every corner |
| R5, the slope follows the MIM corner | print the A-to-B time per corner, calibrate in the next release | the ramp bench's ab_time_ns at the five corners (runs/ramp-bench-timing.md); the trim stays on the pending list as next:slope_calibration |
| R6, the comparator's decision disturbed the ramp | INL bench with vin at vdd, transfer INL in the delay bench | not built yet; until the comparator exists the ramp bench loads the ramp with a capacitor for its input |
| R7, compliance on every cycle was invisible | INL on cycle 3, settling of cycles 2 to 4 against cycle 1 | INL on cycle 3 is built (benches/vtc/ramp.sp and measure.ramp, whose tests in tests/test_measure.py read the third cycle of a written ramp); the reset bench is not built yet |
| R8, the reference's noise set a floor | bias filter to a kHz pole, noise budget split | the filter (mf onto c2) is in vtc_ramp; the noise bench is not built yet |
| R9, the cascode fault could not fail INL | halve W3 in the sizing result after sizing | not built yet |
| R10, CI's rebuild check compared a file with itself | `make netlists` writes build/ only, `make bless` copies | the [[rebuilt]] entry in signoff/vtc.toml compares cells/vtc_ramp/vtc_ramp.spice with the netlist that CI has just rebuilt; .ci/run never calls `make bless` |
| R11, the datasheet came before its figures | datasheet after sign-off | not built yet |
| R12, CI time was planned for 8 cores only | run times measured and recorded, pinned to two cores too | runs/ramp-bench-timing.md |
