# Mutants that survived the draw of R16

Design review of the plan, R16, drew 30 one-line mutants of the package at commit d866ba8 (seed 20261220) and found ten that change behaviour and that no test killed. Each of them now fails a test. The script applies each mutation by its text to a copy of the committed files, checks that the copy is the package that Python imports, and runs the whole test suite on it, stopping at the first failure. The unmutated copy passes first. The lines have moved since d866ba8, so the table names the sites as the draw did.

| Site at d866ba8 | Mutation | Killed by |
|---|---|---|
| measure.py:45 | the non-finite check raises nothing | test_measure.py, test_waveform_with_a_value_that_is_not_a_number_fails |
| sizing.py:48 | the nMOS probe's sign is 2 instead of 1 | test_sizing.py, test_probe_density_against_a_second_simulation (nMOS) |
| sizing.py:53 | the probe's DC step is 10 mV instead of 5 mV | test_sizing.py, test_probe_density_against_a_second_simulation (pMOS) |
| layout/generator.py:220 | the gate strap's left edge moves the wrong way | test_generator.py, test_gate_poly_is_one_rectangle_around_the_contacts |
| layout/generator.py:233 | odd strips go to a track with no bus | test_generator.py, test_every_strip_is_on_its_source_or_drain_net |
| layout/generator.py:252 | Row.tracks counts one track too many | test_generator.py, test_row_counts_one_free_track_between_units |
| layout/generator.py:310 | the capacitor's origin is added instead of subtracted | test_generator.py, test_capacitor_plate_starts_where_placed |
| layout/generator.py:371 | the lower shield stack starts at a quarter pad | test_generator.py, test_shield_stays_within_the_plates_height |
| layout/generator.py:674 | cover() no longer stretches | test_generator.py, test_trunk_between_apart_nets_is_stretched |
| layout/technology.py:155 | the Metal2 extension is a quarter pad | test_generator.py, test_metal2_wires_end_half_a_pad_past_their_tracks |

The probe's step is held by accuracy. Against ngspice's own gm over a 1 mV sweep, the 5 mV probe lies within 0.15 % at the two points tested and a 10 mV probe 0.4 to 0.5 % off, so the test's tolerance of 0.25 % sits between them.

The table was printed by

    .venv/bin/python runs/mutants/survivors.py --workdir FOLDER

from the root of a work tree at commit e37891f, in 87 s. Only these ten mutants were run. The other 20 of the draw were not run again, and no new draw was made.

## The draw of R23

Design review of the plan, R23, drew 30 one-line mutants of the package at commit 40d6a82 (seed 20261221). Seven survivors change behaviour, and each now fails a test. The script takes the draw as an option (`--draw R16` or `--draw R23`) and replays both without it. lut.py was rewritten for the finger axis since the draw, so its two mutants are applied to the same lines of today's code (the bracket of vgs_at's root and the default VSB of design).

At 40d6a82 the waveform reader already let a repeated time through, and the mutant showed that no test held the time column at all. The reader now refuses a time that repeats or goes back, and the replayed mutant lets a repeated time through again.

| Site at 40d6a82 | Mutation | Killed by |
|---|---|---|
| parasitics.py:7 | the suffix n reads as 2e-9 | test_parasitics.py, test_every_suffix_against_hand_value (9n) |
| layout/generator.py:236 | the tap's via test divides the track number by TRACK instead of multiplying | test_generator.py, test_every_fourth_track_of_a_tap_has_a_via_to_its_bus (pair) |
| measure.py:56 | a time that repeats is accepted | test_measure.py, test_time_that_repeats_or_goes_back_fails (repeat at 1 ns) |
| sizing.py:142 | the ratio's slack is added, so a ratio on a half step rounds up (4.0 for 3.5) | test_sizing.py, test_mirror_ratio_either_side_of_a_half_step (7.0) |
| sizing.py:206 | the START inverter's nMOS has two fingers | test_sizing.py, test_sized_netlist_matches_the_committed_one_device_by_device |
| lut.py:420 | the root's bracket is one grid point lower | test_lut.py, test_vgs_at_inverts_gm_id (23 /V) |
| lut.py:422 | design's default VSB is 1 V | test_lut.py, test_design_figures_by_hand |

The sized netlist is compared with the committed vtc_ramp netlist device by device (name, model, nodes, w, l and ng). The test sizes the cell from the committed inputs with the fixture that the other sizing tests share, so it reads nothing under build/ and adds no simulation.

The three equivalent mutants of the draw (layout/generator.py:284, layout/technology.py:37 and layout/generator.py:528) were not replayed, because the review does not record their mutation texts. The lines read at 40d6a82 show how a one-line change there can leave the layout as it was:

- generator.py:284 draws the strap that carries a plate down to its via stack. Its upper end lies one pad width above the plate's lower edge, inside the plate's own metal (TopMetal1 or Metal5), so moving that end within the plate leaves the merged metal unchanged.
- technology.py:37 sets the Via2 and Via3 pad width to the larger of 200 nm (190 nm of via and 5 nm of enclosure each side) and the 200 nm metal width. Both arms are equal and so are the two enclosures in the inner max, so swapping max for min or one rule for the other gives the same 200 nm.
- generator.py:528 takes the highest foot of the capacitors' via stacks. Both stacks have the same foot (305 nm above the centre), so the choice among them does not matter, and the stack track is rounded up to whole tracks: (305 + 145 + 210) / 420 nm gives 2 tracks, as does any foot from 66 to 485 nm.

The table was printed by

    .venv/bin/python runs/mutants/survivors.py --draw R23 --workdir FOLDER

from the root of a work tree at commit 4503b4d, pinned to two cores, in 274 s, 64 s of them on the unmutated copy (1028 tests). Only these seven mutants were run. The rest of the draw was not run again, and no new draw was made.
