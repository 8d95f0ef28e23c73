# Review findings and what shows each fix

The design review of the plan found twelve faults, R1 to R12, and a second review added three cases. This table names, for each, the test or run that shows the fix holds, or says that the part it concerns is not built yet. A finding stays on the pending list (study:review_table) until it has a test or run here.

## First review

| Finding | Fix | Shown by |
|---|---|---|
| R1, the DLL could lock to one clock period | one edge in flight every 4 Tclk, compared with the reference 2 Tclk after launch | not built yet, the DLL comes in a later release step |
| R2, headroom prediction and measurement differed | compare 2I/gm of M3 and M4 from the tool with 2 ids/gm in ngspice at mid-span | not built yet; the first-cut sizing records its 2I/gm estimate (step "saturation voltages" in build/sizing/vtc_ramp.json), and the prediction check comes with the table-based sizing |
| R3, comparator input range constrained at one end | window checked at both ends at every corner | not built yet, the comparator is not designed |
| R4, START to B did not fit the coarse counter | A at s times 5 Tclk, B = A + 600 mV | tests/test_paper.py (A = 93.75 mV, B = 693.75 mV, 9 bits, and 8 bits with a fine LSB 1 % longer); the ramp bench prints the A-to-B time at every corner |
| R5, the slope follows the MIM corner | print the A-to-B time per corner, calibrate in the next release | the ramp bench's A-to-B time at the five corners, 225 to 275 ns after extraction (the results of the ramp generator's design note, docs/vtc-ramp.md); the trim stays on the pending list as next:slope_calibration |
| R6, the comparator's decision disturbed the ramp | INL bench with vin at vdd, transfer INL in the delay bench | not built yet; until the comparator exists the ramp bench loads the ramp with a capacitor for its input |
| R7, compliance on every cycle was invisible | INL on cycle 3, settling of cycles 2 to 4 against cycle 1 | INL on cycle 3 is built (benches/vtc/ramp.sp and measure.ramp, whose tests in tests/test_measure.py read the third cycle of a written ramp); the reset bench is not built yet |
| R8, the reference's noise set a floor | bias filter to a kHz pole, noise budget split | the filter (mf onto c2) is in vtc_ramp, with its pole between 3.8 and 47.5 kHz over the corners (runs/bias-filter.md); the noise bench is not built yet |
| R9, the cascode fault could not fail INL | halve W3 in the sizing result after sizing | not built yet |
| R10, CI's rebuild check compared a file with itself | `make netlists` writes build/ only, `make bless` copies | the [[rebuilt]] entry in signoff/vtc.toml compares cells/vtc_ramp/vtc_ramp.spice with the netlist that CI has just rebuilt; .ci/run never calls `make bless` |
| R11, the datasheet came before its figures | datasheet after sign-off | not built yet |
| R12, CI time was planned for 8 cores only | run times measured and recorded, pinned to two cores too | runs/ramp-bench-timing.md |

## Second review

Three more cases were found by reading the plan. Each held for the plan, and each concerns a part that is not built yet, so the rule that answers it is written into the part's pending row until the part exists.

| Case | What held | Status |
|---|---|---|
| 1, the comparator's noise divided by its low-frequency gain | A stage released at the crossing acts as an integrator and never reaches its low-frequency gain. On the case's own stage (100 uS, 1.2 MOhm, 50 fF), the noise that moves STOP is 7.3 times the power that the plan's definition reports, 2.7 times the rms (runs/comparator-noise-weighting.md, ideal elements). | not built yet; vtc:spec:input_noise carries the rule that the noise bench weights the input-referred density with the STOP shift of a small input pulse |
| 2, a second calibration burst can run Vc to its fastest end | The plan leaves open what cal does to the 2-bit counter and the detector, so a burst that starts between launch slots can pass a reference edge with no edge in flight and pump Vc one way on every launch. | not built yet; dll:spec carries the rule that cal low holds the counter and detector in reset with the pump off, every burst starts with a launch, and the lock bench adds a second burst without rst at several cal phases |
| 3, the reset bench sets no vin | With vin at vdd, STOP never rises, so the common-source stage that conducts only after the crossing draws nothing and the check that STOP is low at START proves nothing. | not built yet; vtc:spec:supply_current and vtc:spec:reset_settling carry the rule that the reset bench holds vin at A and fails unless STOP rises in every cycle |
