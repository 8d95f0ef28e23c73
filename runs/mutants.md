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
