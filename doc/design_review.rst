Design review findings
======================

Each row below takes one finding of Design review of the plan (R1 to R25) or one
case of Cases from a second review of the plan, and gives the case that fails, its
severity, the fix or the reason there is none, and the test or run that covers it.
The severities of R1 to R25 are those that Design review of the plan gives. The three
cases carry no severity of their own, so we assigned theirs here by the same
definition, in which high means that the block or a check would fail its purpose,
medium that a figure or a check would be weakened, and low that only a record or a
report was affected. Where the part that a finding concerns is not built yet, the row
says so and names the issue or pending row that holds it. A finding keeps the pending
row study:review_table open until its row names a test or run.

Design review of the plan, R1 to R12
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 28 8 22 28

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1, the DLL could lock to one clock period
     - With the clock running through the line on every cycle, the detector sees phase
       only modulo Tclk. A line released shorter than Tclk locks at 1 Tclk, 7.8 ns off
       against the 122 ps row.
     - high
     - One edge in flight every 4 Tclk, compared with the reference edge 2 Tclk after
       launch, so lock is unique below 4 Tclk.
     - Not built yet. The DLL comes in a later release step (pending row dll:spec).
   * - R2, the headroom prediction and its measurement were different quantities
     - The tool predicted 2I/gm3 + 2I/gm4 while ngspice read the voltage where the slope
       falls 5 %, so a sound design could miss the 15 % check and the I/gm patch pass it.
     - high
     - Compare the tool's 2I/gm of M3 and M4 with 2 ids/gm of the same devices at the
       sized circuit's mid-span operating point in ngspice.
     - ``make check-predictions``: the tool's 2I/gm of M3 plus M4 at its predicted bias
       at tt, 222.9 mV, against 2 ids/gm of the same devices at the sized circuit's
       mid-span operating point in ngspice, 222.5 mV (+0.20 %), with the compliance
       voltage printed beside it. tests/test_predictions.py holds the 15 % limit from
       both sides and the I/gm case at -51 %.
   * - R3, the comparator's input range was constrained at one end only
     - At sf_hot the pair's source-gate voltage is about 0.15 V lower than at ss_cold,
       and a short nMOS load sits 0.3 to 0.45 V above ground. At vin = A the pair leaves
       saturation and STOP comes late or never.
     - high
     - The comparator folds the pair's drains into nodes held at 15 mV, so the pair stays
       saturated with A on its gates at the hot corners, and its wide, short pair and
       weak-inversion tail keep the top open at ss_cold. The tool's own check of both ends
       from its tables is not built yet.
     - The delay bench on the schematic (benches/vtc/delay.sp, `signoff sim` at commit
       8a98f47): STOP rises in every cycle at vin = A at sf_hot (37.28 ns in cycle 3) and
       at vin = B at ss_cold (31.68 ns). The margins at both ends at the five corners,
       least 7 mV at the bottom (ff_hot) and 10 mV at the top (ss_cold), are in the
       comparator's design note (doc/vtc-comparator.md). Mismatch was not run on the
       margins. The sizing checks both ends at every corner from the tables and stops
       with an error that names the corner and the end (least 68 mV at A, ff_hot, and
       32 mV at B, ss_cold, with 2 I / gm as the saturation voltage), tested either side
       of the end in tests/test_comparator_sizing.py.
   * - R4, the time from START to B did not fit the coarse counter
     - With A at 0.10 V, B is reached 292 ns after START at tt, and the 5-bit counter
       spans 250 ns.
     - high
     - A at s times 5 Tclk (93.75 mV) and B = A + 600 mV.
     - tests/test_paper.py (A = 93.75 mV, B = 693.75 mV, 9 bits, and 8 bits with a fine
       LSB 1 % longer). The ramp bench prints the A-to-B time at every corner.
   * - R5, the slope follows the MIM corner
     - Nothing ties the slope to Tclk, so A to B takes 275 ns at cap_wcs and 225 ns at
       cap_bcs against 250 ns.
     - medium
     - Print the A-to-B time per corner, and calibrate the slope in the next release.
     - The ramp bench's A-to-B time at the five corners after extraction, 224.2 to
       274.7 ns (``signoff run signoff/vtc.toml`` at commit 951697e) and 226.6 to
       273.5 ns after the noise repair (the same at commit 0f90c7a, in Ramp generator,
       vtc_ramp (doc/vtc-ramp.md), Results). The trim stays pending as
       next:slope_calibration.
   * - R6, the comparator's decision disturbed the ramp
     - With vin in the range, the pair's switch-over changes the ramp node's load
       mid-span, an estimated 1 % slope step and 0.3 % INL.
     - medium
     - The INL bench holds vin at vdd, and the delay bench prints the transfer INL as a
       cross-check.
     - Partly. The delay bench prints the transfer INL of the STOP time over its seven
       inputs, 80 to 273 ps at the five corners on the schematic (at commit 8a98f47), and
       the ramp bench still loads the ramp with a capacitor for the comparator, now 38 fF
       from the delay bench's A-to-B time. The ramp bench on the whole converter belongs
       to the issue "Converter at corners and mismatch".
   * - R7, compliance on every cycle was invisible to the reset row
     - The ramp reaches compliance before reset at every corner, and M4's gate recovers
       over hundreds of ns and bends the next ramp. The old row read v(ramp) only during
       reset, and INL ran on cycle 1.
     - high
     - INL on cycle 3, and cycles 2 to 4 compared with a settled cycle 1.
     - INL on cycle 3 in benches/vtc/ramp.sp and measure.ramp, whose tests in
       tests/test_measure.py read the third cycle of a test ramp. The drift bench
       (benches/vtc/drift.sp) compares cycles 2 to 4 with a settled cycle 1 for the ramp
       alone after extraction, in our row ramp_drift, and the reset bench
       (benches/vtc/reset.sp) does the same for the converter on its schematic, in the
       row reset_settling, 0.004 to 0.018 mV at the five corners.
   * - R8, the reference device's noise set a floor
     - The mirror ratio grows with C, so the reference's noise does not fall with C. With
       the paper's decoupling the bias pole sits near 0.5 MHz, inside the ramp's noise
       window.
     - high
     - A bias filter to a pole in the kHz range, and the noise budget split between the
       comparator, the ramp with its bias and kT/C.
     - The first cut's filter (mf onto c2) put the pole between 7.8 and 24.3 kHz over the
       corners (``PYTHONPATH=. .venv/bin/python runs/bias-filter/pole.py`` at commit
       951697e, in Bias filter pole of vtc_ramp (runs/bias-filter.md)). The repaired
       filter, rf onto c2, passes the reference's noise below about 80 kHz, and the
       reference's term at B is 0.091 to 0.159 mV over the corners on the schematic, with
       a hand value within 6 % at tt (Ramp noise term by term (runs/ramp-noise-terms.md)
       at commit e92e749). The noise bench's ramp part is our row ramp_noise (R18); the
       comparator's part is not built yet.
   * - R9, the cascode fault could not fail INL
     - Planted in the sizing input, the tool re-biases the cascode for the halved width
       and undoes the fault.
     - medium
     - Halve W3 in the sizing result after sizing, with the bias kept.
     - Not built yet (pending row faults:cascode_half_width).
   * - R10, CI's rebuild check compared a file with itself
     - ``make netlists`` wrote cells/, so on a clean checkout CI overwrote the committed
       netlists before the rebuilt check compared them.
     - high
     - ``make netlists`` writes build/ only, and ``make bless`` copies.
     - The [[rebuilt]] entry in signoff/vtc.toml compares
       cells/vtc_ramp/vtc_ramp.spice with the netlist that CI has just rebuilt, and
       .ci/run never calls ``make bless``.
   * - R11, the datasheet came before the figures it reads
     - The views step ran before sign-off, but the datasheet reads signoff's
       spec/values.csv, which a clean checkout does not have.
     - low
     - The datasheet is generated after sign-off.
     - Not built yet (pending row views:vtc_datasheet).
   * - R12, CI time was planned for 8 cores only
     - The 8-core plan summed to 51 minutes, and with runs sharing two cores sign-off
       could take over two hours.
     - medium
     - Run times measured and recorded, with a run pinned to two cores.
     - Run time of the converter's benches and of the sign-off run
       (runs/ramp-bench-timing.md). With the delay bench, `signoff run` took 225 s on 8
       cores and 743 s pinned to two (at commits 7b5b515 and 229ab29), and with the
       converter's reset bench and the prediction check's fault 400 to 434 s on 8 cores
       and 855 s on two (at commit baadbb4).

Review at the first landing, R13 to R17
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 28 8 22 28

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R13, compliance on every cycle walks the filtered bias
     - After B, M4 enters triode and couples its drain onto vbf, which the filter holds
       for 8 to 58 us. In steady state the ramp at B is off by -1.9 mV at tt and +4.9 mV
       at ss_cold.
     - high
     - The cascode's gate from a bias branch of its own, and a dump device at the
       cascode's source that takes M4's current once the ramp nears the cascode's limit,
       so m4 stays saturated through the whole cycle.
     - Row ramp_drift after extraction at the five corners, 0.007 to 0.048 mV against
       0.5 mV (``signoff run signoff/vtc.toml`` at commit 951697e), and 0.096 to 0.149 mV
       after the noise repair (the same at commit 0f90c7a, in Ramp generator, vtc_ramp
       (doc/vtc-ramp.md), Results), with tests of its post-processing in
       tests/test_reset.py.

       Runs of 300 cycles at tt and ss_cold, 2.6 and 5.5 mV before, 0.009 and 0.063 mV
       after, and 0.008 and 0.014 mV after the noise repair (Ramp drift over many cycles
       (runs/ramp-drift.md)).

       M4's least margin over vdss in a whole cycle, -133 to -204 mV before and +31.7 to
       +55.1 mV after (``PYTHONPATH=. .venv/bin/python
       runs/ramp-saturation/saturation.py`` at commit 951697e), and +31.5 to +44.5 mV
       after the noise repair, with the crossing ff, 85 C and 1.14 V (Saturation margins
       of the ramp's source (runs/ramp-saturation.md) at commit e92e749).

       The sizing predicts M4's margin over 2 I / gm at every corner from the tables,
       18.4 to 30.9 mV, and stops where it is negative (tests/test_sizing.py).
   * - R14, the ramp's trunk runs beside START
     - The ramp's Metal4 trunk lies next to START for 48.7 um and next to START_B for
       31.1 um, so 18.8 fF of its 36 fF of wiring goes to those two nets.
     - medium
     - START and START_B have neighbours only in each other and the supplies, and the
       pedestal is simulated.
     - The ramp's wiring capacitance to START and START_B from the extracted netlist,
       18.8 fF at commit d866ba8 and 0.12 fF at commit 951697e, and the pedestal at tt
       (START's coupling to the ramp and to vbf (runs/start-coupling.md)).
       tests/test_sizing.py holds START apart from every signal net in the sizing
       result.
   * - R15, the layout is clean but not matched
     - m4 and m5 sit in different rows 30.8 um apart with no interleaving or dummies,
       there is no guard ring, and the ports lie inside the cell. The generator can draw
       neither a common-centroid pair nor a ring nor a top cell.
     - high
     - A generator with unit devices, placement patterns, dummies, rings, edge pins and
       hierarchy.
     - Not built yet. vtc_ramp is still drawn by the row generator.
   * - R16, limits that no test guards
     - The compliance figure had no hand value, several limits had no case just past
       them, and the noise weighting study took a crossing where none exists. Of a draw
       of 30 mutants (seed 20261220), 12 survived pytest.
     - medium
     - Tests of each limit, and tests that kill the surviving mutants.
     - A case just past each limit that the finding names, in tests/test_sizing.py
       (headroom margin), tests/test_measure.py and tests/test_reset.py (B before START
       falls, compliance against a hand value and as the first of two slope drops in
       both orders) and tests/test_generator.py (latch-up reach, kept-apart wires,
       smallest finger, track search count).

       Each of the ten survivors that change behaviour fails a test (Mutants that
       survived the draw of R16 (runs/mutants.md), at commit e37891f).

       The noise weighting study fails where v(out) has no rising crossing or ngspice
       reports an error (tests/test_weighting.py), and its 7.3 ratio was rerun at commit
       951697e.
   * - R17, what the remaining INL is made of
     - At tt on the schematic the 0.40 mV bow comes from the source's output
       conductance, vbf creeping through M3's gate-drain capacitance and the drains'
       charge. The stretch row needs a circuit change.
     - low
     - A lower-impedance source.
     - The stretch row ramp_inl_stretch (0.05 %) is met after extraction at the five
       corners, 0.034 to 0.043 %, with m4 now saturated (``signoff run
       signoff/vtc.toml`` at commit 951697e), and 0.028 to 0.041 % after the noise
       repair (the same at commit 0f90c7a, in Ramp generator, vtc_ramp
       (doc/vtc-ramp.md), Results). The breakdown of the bow was not repeated on the
       repaired circuits.

Review at the second landing, R18 to R25
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 28 8 22 28

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R18, the ramp's own bias noise is over the whole converter's budget
     - The ramp current's noise, integrated as the noise figure defines it, is 0.584 mV
       rms at tt and 0.567 mV at ss_cold against a 0.35 mV share. mf's kT/C on vbf,
       turned into a slope error through M4's gm/ID, is the main term.
     - high
     - Source resistors of 70 mV under M4, M5 and mcp, which lower M4's Gm/I from 13.5 to
       7.1 /V, an rhigh filter resistor onto 4 pF in place of mf, whose thermal noise
       was 1.85 times 4kTR (the pMOS card's fnto), and a cascode bias that tracks the
       resistors, all within R13's headroom.
     - Our row ramp_noise (noise.ramp_rms_mv, at most 0.35 mV) after extraction at the
       five corners, 0.211 to 0.318 mV (``signoff run signoff/vtc.toml`` at commit
       0f90c7a, in Ramp generator, vtc_ramp (doc/vtc-ramp.md), Results), against 0.573 to
       0.609 mV for the first cut (``signoff sim signoff/vtc.toml noise --schematic`` at
       commit 178fd8b). The post-processing's tests against S_i T / (2 C^2), kT/C and a
       case either side of 0.35 mV (tests/test_noise.py). The terms at B with hand values
       within 20 % at tt (Ramp noise term by term (runs/ramp-noise-terms.md) at commit
       e92e749, tests/test_noise_terms.py), and every attempt of the repair with its
       figures (Noise repair of the ramp generator (runs/ramp-noise.md)).

       The sizing predicts the same terms at every corner from the tables and stops
       with an error that names the largest term when their sum passes 0.35 mV (0.241 mV
       at ff_hot, white parts only), with a case either side of the share in
       tests/test_sizing.py.
   * - R19, the end-of-ramp detector loads the ramp before B
     - mdet draws 8.1 nA from the ramp at B at sf_hot, and the INL there tracks it. The
       dump level follows the supply, so at ff, 85 C and 1.14 V the INL is 0.0498 %, at
       the stretch row's edge.
     - medium
     - The detector takes the ramp on the gate of an nMOS pair that compares it with x5,
       so no current leaves the ramp before B, and the crossing is run for the ramp's
       benches.
     - The extracted INL is 0.038 % at sf_hot and 0.046 % at ff, 85 C and 1.14 V, against
       0.043 and 0.0498 % before (``signoff run signoff/vtc.toml`` and ``signoff sim
       signoff/vtc.toml ramp --corner ff_hot --at vdd=1.14`` at commit 0f90c7a, in Ramp
       generator, vtc_ramp (doc/vtc-ramp.md), Results). tests/test_sizing.py holds the
       ramp on no source or drain but m3's and m2's. The other crossings of the
       architecture are not run (pending row study:crossings).
   * - R20, the reference cascode leaves saturation at fast and hot corners
     - m6 is 7.5 mV under its vdss at ff_hot at its lowest in a cycle, so m5 no longer
       sees M4's drain-source voltage and the mirror ratio moves with the corner.
     - medium
     - m6's finger is 0.75 of M3's, so M5's drain sits a little higher than M4's and m6
       keeps a margin where M5's gate-source voltage is smallest, at fast and hot corners.
     - m6's least VDS over vdss over a cycle is 20.5 mV at ff_hot and 32.1 mV at ff,
       85 C and 1.14 V, against -7.5 and 1.2 mV before, with M4, M3 and M5 saturated too
       (Saturation margins of the ramp's source (runs/ramp-saturation.md) at commit
       e92e749 and 178fd8b, tests/test_saturation_study.py). Mismatch and the extracted
       netlist were not run. The sizing now predicts m6's margin over 2 I / gm at every
       corner from the tables, least 112.9 mV at ff_hot, and stops where it is negative
       (tests/test_sizing.py). That margin is much larger than the simulated 20.5 mV,
       because 2 I / gm lies well below PSP's vdss for m6 in weak inversion, so the
       check catches a gross error only.
   * - R21, the ramp takes 70 to 170 us to settle after power-up
     - vbf charges through mf with no fast path, so the ramp at B comes within 0.5 mV of
       its settled value only after 71 cycles at tt and 168 at ss_cold.
     - medium
     - The filter is now a 265 kOhm resistor onto 4 pF, a time constant of about 2 us with
       the reference's resistance, so no fast-charge path was added. The wake-up time is
       a recorded figure of the ramp.
     - The wake-up bench (benches/vtc/wakeup.sp, with its post-processing's tests in
       tests/test_wakeup.py): 8 cycles at tt and 14 at ss_cold on the schematic, against
       71 and 171 for the first cut (Ramp wake-up after power-up (runs/ramp-wakeup.md) at
       commit 0f90c7a and 178fd8b). The other corners and the extracted netlist were not
       run.
   * - R22, the tables describe 1 um fingers, and the design draws none
     - The pMOS fingers that vtc_ramp draws carry 6.4 to 8.2 % less current per um than
       the tables at the same gm/ID, so half of the prediction check's 15 % is gone.
     - medium
     - Tables with five finger widths, 0.3, 0.5, 1, 2 and 5 um, interpolated on log W,
       since at fixed bias an nMOS finger of 5 um carries up to 2.1 times the current
       per um of a 1 um finger and a 0.3 um finger 0.6 to 1.3 times. The lengths run to
       8 um.
     - Every one of the 22 transistors of vtc_ramp at its own finger width, length and
       operating point at tt, 27 C agrees with an ngspice operating point of that finger
       within 1 % in id, gm and gds, the worst -0.145 % in gds of M3, where the 1 um
       table was 6 to 24 % off in id (Lookup tables at the fingers that are drawn
       (runs/lut-fingers.md), ``runs/lut-fingers/fingers.py`` at commit 4503b4d).
       tests/test_lut_kit.py repeats it at a 0.4 um and a 3.61 um finger.
       The other corners were not run. The model's figures against the specification
       and the pMOS slope of 89.2 mV/dec at 1 um are in the same report.
   * - R23, a second mutation draw
     - Of 30 mutants drawn with seed 20261221 at commit 40d6a82, seven survivors change
       behaviour. Further limits have no case just past them, and a netlist that is not
       text raises a bare UnicodeDecodeError.
     - medium
     - Tests that kill the seven and hold the limits. The waveform reader now refuses a
       time that repeats, and parasitics raises its own error for a netlist that is not
       text.
     - Each of the seven survivors fails a test (Mutants that survived the draw of R16
       (runs/mutants.md), The draw of R23). The limits of lut.py, measure.py and
       parasitics.py have a case just inside and just past in tests/test_lut.py,
       tests/test_measure.py, tests/test_reset.py and tests/test_parasitics.py.
   * - R24, the paper's plain comparator misses the delay row by 20 to 100 times
     - Built from kit devices, the plain stage's delay is 60 to 250 ns, set by the
       loads' gate capacitance, and varies by 8.6 to 102 ns from A to B against 488 ps.
     - high
     - A topology with a fast first stage, a state at START that depends on neither vin
       nor the previous cycle, and a window open at both ends.
     - A folded first stage (vtc_comparator): the pair's drains sit on fold nodes at a
       fixed 15 mV, so nothing after the pair moves with the input, every node settles
       within a few ns of the ramp's reset, and a short pair keeps the capacitance that
       follows the input small.
     - The delay bench on the schematic at the five corners (`signoff sim
       signoff/vtc.toml delay --schematic --samples 0` at commit 8a98f47): 114 to 324 ps
       (ss_cold worst), with delays of 31 to 40 ns. The candidates tried on the way, with
       their failures, are in Comparator candidates (runs/comparator-topology.md). In 20
       mismatch samples at tt the variation reaches 1313 ps, 9 of them over 488 ps, so
       vtc:spec:delay_variation_mismatch/schematic stays open (Comparator offset under
       mismatch (runs/comparator-mismatch.md)), and the layout does not exist yet. With
       the ramp re-sized from the tables it is 1318.8 ps (CI run of commit a3eb578), and
       three sizings that lengthen the pair or enlarge the common-gate devices made it
       worse (Attempts at delay_variation_mismatch (runs/delay-mismatch-attempts.md)).
   * - R25, a delay bench started from an operating point does not see the conversion
       rate
     - With vin held over three 1 us cycles, the delay in cycle 3 differs by up to 36 ns
       from the one started at the operating point, because the vin-side load node is
       still decaying.
     - high
     - delay.variation_ps is read in the third of three cycles at 1 MS/s from a settled
       reset (fracdelay-sizer architecture, How each figure is measured).
     - The delay bench runs three 1 us cycles after a settled reset for each of its seven
       inputs and reads cycle 3; its post-processing fails unless STOP rises in every
       cycle and is low at each START (fracdelay_sizer/delay.py, tests/test_delay.py).
       Cycle 1 and cycle 3 differ by at most 1 ps for vtc_comparator at A, mid-span and B
       at the five corners (Comparator candidates (runs/comparator-topology.md)).

Cases from a second review of the plan
--------------------------------------

Each case held for the architecture and concerns a part that is not built yet, so its
rule is written into the part's pending row until the part exists.

.. list-table::
   :header-rows: 1
   :widths: 14 28 8 22 28

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Case 1, the comparator's noise divided by its low-frequency gain
     - A stage released at the crossing acts as an integrator and never reaches its
       low-frequency gain, so noise.input_rms_mv understates the noise that moves STOP.
       On the case's own stage it is 7.3 times the power and 2.7 times the rms.
     - high, the noise row could pass a comparator over its limit
     - The noise bench weights the input-referred density with the STOP shift of a small
       input pulse.
     - Not built yet. The pending row vtc:spec:input_noise carries the rule. The ratio
       comes from ideal elements (``.venv/bin/python
       runs/comparator-noise-weighting/weighting.py --workdir
       build/runs/comparator-noise-weighting`` at commit 951697e, in Comparator noise
       weighting at a ramp crossing (runs/comparator-noise-weighting.md), Results).
       On vtc_comparator the weighted part is 0.59 to 1.59 mV at the five corners on
       the schematic, 1.35 to 1.42 times the .noise figure over the gain, which would
       wrongly pass the row at ss_cold (Comparator noise weighted by the STOP shift
       (runs/comparator-noise.md) at commit baadbb4, tests/test_comparator_noise.py).
       The noise bench does not have it yet.
   * - Case 2, a second calibration burst can run Vc to its fastest end
     - The architecture leaves open what cal does to the 2-bit counter and the detector,
       so a burst that starts between launch slots can pass a reference edge with no
       edge in flight and pump Vc one way on every launch.
     - high, the loop would not lock
     - cal low holds the counter and detector in reset with the pump off, every burst
       starts with a launch, and the lock bench adds a second burst without rst at
       several cal phases.
     - Not built yet. The pending row dll:spec carries the rule.
   * - Case 3, the reset bench sets no vin
     - With vin at vdd STOP never rises, so the stage that conducts after the crossing
       draws nothing and the check that STOP is low at START proves nothing.
     - high, the STOP check proves nothing
     - The reset bench holds vin at A and fails unless STOP rises in every cycle.
     - benches/vtc/reset.sp runs the converter vtc with vin at A, and its post-processing
       prints both figures as 999 unless STOP is low at every START and rises in every
       cycle while START is high (fracdelay_sizer/measure.py, tests/test_reset.py, with a
       STOP missing in the first and the last cycle and either side of START's edges).
       On the schematic at the five corners STOP rises in every cycle, the supply is 14.8
       to 17.8 uA and the settling 0.004 to 0.018 mV (``signoff sim signoff/vtc.toml
       reset --schematic`` at commit f28374c). The rows wait for the
       converter's layout.
