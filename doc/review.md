# Review findings and what shows each fix

The findings R1 to R12 come from Design review of the plan, and R13 to R17 from its section "Review at the first landing". Cases 1 to 3 come from Cases from a second review of the plan. This table names, for each, the test or run that shows the fix holds, or says that the part it concerns is not built yet. A finding stays on the pending list (study:review_table) until it has a test or run here.

## Design review of the plan, R1 to R12

| Finding | Fix | Shown by |
|---|---|---|
| R1, the DLL could lock to one clock period | one edge in flight every 4 Tclk, compared with the reference 2 Tclk after launch | not built yet, the DLL comes in a later release step |
| R2, headroom prediction and measurement differed | compare 2I/gm of M3 and M4 from the tool with 2 ids/gm in ngspice at mid-span | not built yet. The first-cut sizing records its 2I/gm estimate (step "saturation voltages" in build/sizing/vtc_ramp.json), and the prediction check comes with the table-based sizing |
| R3, comparator input range constrained at one end | window checked at both ends at every corner | not built yet, the comparator is not designed |
| R4, START to B did not fit the coarse counter | A at s times 5 Tclk, B = A + 600 mV | tests/test_paper.py (A = 93.75 mV, B = 693.75 mV, 9 bits, and 8 bits with a fine LSB 1 % longer), and the ramp bench prints the A-to-B time at every corner |
| R5, the slope follows the MIM corner | print the A-to-B time per corner, calibrate in the next release | the ramp bench's A-to-B time at the five corners, 224.2 to 274.7 ns after extraction (`signoff run signoff/vtc.toml` at commit 951697e, in the ramp generator's design note, Results, doc/vtc-ramp.md). The trim stays on the pending list as next:slope_calibration |
| R6, the comparator's decision disturbed the ramp | INL bench with vin at vdd, transfer INL in the delay bench | not built yet. Until the comparator exists the ramp bench loads the ramp with a capacitor for its input |
| R7, compliance on every cycle was invisible | INL on cycle 3, settling of cycles 2 to 4 against cycle 1 | INL on cycle 3 is built (benches/vtc/ramp.sp and measure.ramp, whose tests in tests/test_measure.py read the third cycle of a written ramp). The reset bench (benches/vtc/reset.sp) compares cycles 2 to 4 with a settled cycle 1 for the ramp alone, in our row ramp_drift. The row reset_settling waits for the comparator, because its figure needs STOP |
| R8, the reference's noise set a floor | bias filter to a kHz pole, noise budget split | the filter (mf onto c2) is in vtc_ramp, with its pole between 7.8 and 24.3 kHz over the corners (`PYTHONPATH=. .venv/bin/python runs/bias-filter/pole.py` at commit 951697e, in Bias filter pole of vtc_ramp, runs/bias-filter.md). The noise bench is not built yet |
| R9, the cascode fault could not fail INL | halve W3 in the sizing result after sizing | not built yet |
| R10, CI's rebuild check compared a file with itself | `make netlists` writes build/ only, `make bless` copies | the [[rebuilt]] entry in signoff/vtc.toml compares cells/vtc_ramp/vtc_ramp.spice with the netlist that CI has just rebuilt, and .ci/run never calls `make bless` |
| R11, the datasheet came before its figures | datasheet after sign-off | not built yet |
| R12, CI time was planned for 8 cores only | run times measured and recorded, pinned to two cores too | Run time of the converter's benches and of the sign-off run (runs/ramp-bench-timing.md) |

## Design review of the plan, R13 to R17

| Finding | Fix | Shown by |
|---|---|---|
| R13, compliance on every cycle walks the filtered bias | the cascode's gate from a bias branch of its own, and a dump device at the cascode's source that takes M4's current once the ramp nears the cascode's limit, so that m4 stays saturated through the whole cycle | the row ramp_drift after extraction at the five corners, 0.007 to 0.048 mV against 0.5 mV (`signoff run signoff/vtc.toml` at commit 951697e, in the ramp generator's design note, Results), with the tests of its post-processing in tests/test_reset.py. Runs of 300 cycles at tt and ss_cold give 2.6 and 5.5 mV before and 0.009 and 0.063 mV after (Ramp drift over many cycles, runs/ramp-drift.md). M4's smallest margin over vdss over a whole cycle is -133 to -204 mV before and +31.7 to +55.1 mV after (`PYTHONPATH=. .venv/bin/python runs/ramp-saturation/saturation.py` at commit 951697e, in the ramp generator's design note, Results) |
| R14, the ramp's trunk runs beside START | START and START_B have neighbours only in each other and the supplies | the ramp's wiring capacitance to START and START_B from the extracted netlist, 18.8 fF before at commit d866ba8 and 0.12 fF after at commit 951697e, and the pedestal at tt (START's coupling to the ramp and to vbf, runs/start-coupling.md). In the sizing result, tests/test_sizing.py holds START apart from every signal net |
| R15, the layout is clean but not matched | a generator with unit devices, placement patterns, dummies, rings, edge pins and hierarchy | not built yet, and vtc_ramp is still drawn by the row generator |
| R16, limits that no test guards | tests of each limit and of the surviving mutants | a case just past each limit that the finding names, in tests/test_sizing.py (headroom margin), tests/test_measure.py and tests/test_reset.py (B before START falls, compliance against a hand value and as the first of two slope drops in both orders) and tests/test_generator.py (latch-up reach, kept-apart wires, smallest finger, track search count). Each of the ten surviving mutants fails a test (Mutants that survived the draw of R16, runs/mutants.md, at commit e37891f). The noise weighting study fails where v(out) has no rising crossing or ngspice reports an error (tests/test_weighting.py), and its 7.3 ratio was rerun at commit 951697e |
| R17, what the remaining INL is made of | a lower-impedance source | the stretch row ramp_inl_stretch (0.05 %) is met after extraction at the five corners, 0.034 to 0.043 %, with m4 now saturated (`signoff run signoff/vtc.toml` at commit 951697e, in the ramp generator's design note, Results). The breakdown of the bow in R17 was not repeated on the repaired circuit |

## Cases from a second review of the plan

Three more cases were found by reading fracdelay-sizer architecture. Each held for the architecture, and each concerns a part that is not built yet, so the rule that answers it is written into the part's pending row until the part exists.

| Case | What held | Status |
|---|---|---|
| 1, the comparator's noise divided by its low-frequency gain | A stage released at the crossing acts as an integrator and never reaches its low-frequency gain. On the case's own stage (100 uS, 1.2 MOhm, 50 fF), the noise that moves STOP is 7.3 times the power that the definition of noise.input_rms_mv reports (fracdelay-sizer architecture, How each figure is measured), and 2.7 times the rms (Comparator noise weighting at a ramp crossing, runs/comparator-noise-weighting.md, ideal elements). | not built yet, and vtc:spec:input_noise carries the rule that the noise bench weights the input-referred density with the STOP shift of a small input pulse |
| 2, a second calibration burst can run Vc to its fastest end | fracdelay-sizer architecture leaves open what cal does to the 2-bit counter and the detector, so a burst that starts between launch slots can pass a reference edge with no edge in flight and pump Vc one way on every launch. | not built yet, and dll:spec carries the rule that cal low holds the counter and detector in reset with the pump off, every burst starts with a launch, and the lock bench adds a second burst without rst at several cal phases |
| 3, the reset bench sets no vin | With vin at vdd, STOP never rises, so the common-source stage that conducts only after the crossing draws nothing and the check that STOP is low at START proves nothing. | not built yet, and vtc:spec:supply_current and vtc:spec:reset_settling carry the rule that the reset bench holds vin at A and fails unless STOP rises in every cycle |
