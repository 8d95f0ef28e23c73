import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("offset", ROOT / "runs" / "comparator-mismatch" / "offset.py")
offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset)

SLOPE = 2.4e6
NETLIST = "* cell\nxm1 a b c d nmos w=1u l=1u\nxm2 e f g h nmos w=1u l=1u\n"


def samples(at_a_mv, change_mv, variant="committed"):
    return [offset.Sample(variant, seed, 1e-3 * a, 1e-3 * (a + change))
            for seed, (a, change) in enumerate(zip(at_a_mv, change_mv), start=1)]


def test_statistics_against_hand_values():
    # sample deviation of 2, 4 and 6 is 2; of 0.3, -0.6 and 0.3 it is sqrt(0.27); 0.6 mV at 2.4 V/us is 250 ps
    summary = offset.summarize(samples([2, 4, 6], [0.3, -0.6, 0.3]), SLOPE)
    assert summary.failed == []
    assert summary.mean_a_mv == pytest.approx(4, abs=1e-9)
    assert summary.sd_a_mv == pytest.approx(2, abs=1e-9)
    assert summary.mean_change_mv == pytest.approx(0, abs=1e-9)
    assert summary.sd_change_mv == pytest.approx(np.sqrt(0.27), abs=1e-9)
    assert summary.largest_change_mv == pytest.approx(-0.6, abs=1e-9)
    assert summary.largest_change_ps == pytest.approx(250, abs=1e-6)


@pytest.mark.parametrize("change, largest", [([0.5, -0.51], -0.51), ([-0.51, 0.5], -0.51),
                                             ([-0.5, 0.51], 0.51), ([0.51, -0.5], 0.51)])
def test_largest_change_of_either_sign_in_both_orders(change, largest):
    summary = offset.summarize(samples([0, 0], change), SLOPE)
    assert summary.largest_change_mv == pytest.approx(largest, abs=1e-9)
    assert summary.largest_change_ps == pytest.approx(abs(largest) / 2.4 * 1e3, abs=1e-6)


def test_failed_sample_is_counted_and_left_out_of_the_figures():
    group = samples([2, 4, 6], [0.3, -0.6, 0.3])
    group.insert(1, offset.Sample("committed", 9, error="STOP never rises"))
    group.append(offset.Sample("committed", 10, 1e-3, float("nan")))
    summary = offset.summarize(group, SLOPE)
    assert (summary.samples, summary.failed) == (5, [9, 10])
    assert summary.mean_a_mv == pytest.approx(4, abs=1e-9)
    assert "| 2 (seeds 9, 10) |" in offset.row("committed", summary)


def test_too_few_samples_give_no_figures():
    summary = offset.summarize(samples([2], [0.3]) + [offset.Sample("committed", 2, error="no trip")], SLOPE)
    assert summary.failed == [2]
    assert np.isnan(summary.sd_a_mv)
    assert "n/a" in offset.row("committed", summary)


def test_main_fails_when_a_sample_fails(monkeypatch, tmp_path, capsys):
    def simulate(tasks, jobs):
        return [offset.Sample(variant, seed, 1e-3 * seed, 1e-3 * seed) if seed != 2
                else offset.Sample(variant, seed, error="no trip") for variant, seed, *_ in tasks]

    # the bench parameters are a build product, which a clean checkout has not made yet
    params = tmp_path / "vtc_params.spice"
    params.write_text("* bench parameters\n")
    monkeypatch.setattr(offset, "PARAMS", params)
    monkeypatch.setattr(offset, "simulate", simulate)
    assert offset.main(["--samples", "3", "--work", str(tmp_path / "work")]) == 1
    captured = capsys.readouterr()
    assert "| committed | 3 | 1 (seeds 2) |" in captured.out
    assert f"error: {len(offset.VARIANTS)} of {3 * len(offset.VARIANTS)} samples failed" in captured.err


def test_replacement_of_a_whole_line():
    text = offset.apply(NETLIST, [("xm2 e f g h nmos w=1u l=1u", "xm2 e f g h nmos w=2u l=4u")])
    assert text == "* cell\nxm1 a b c d nmos w=1u l=1u\nxm2 e f g h nmos w=2u l=4u\n"


@pytest.mark.parametrize("old, times", [("xm3 e f g h nmos w=1u l=1u", 0), ("xm2 e f g h nmos w=1u", 0),
                                        ("xm1 a b c d nmos w=1u l=1u", 2)])
def test_replacement_found_other_than_once_fails(old, times):
    netlist = NETLIST + "xm1 a b c d nmos w=1u l=1u\n" if times == 2 else NETLIST
    with pytest.raises(offset.MismatchError, match=f"occurs {times} times"):
        offset.apply(netlist, [(old, "xm9 a b c d nmos w=2u l=2u")])


def test_every_variant_applies_to_the_netlist_under_cells():
    text = offset.COMPARATOR.read_text()
    for variant in offset.VARIANTS:
        changed = offset.apply(text, variant.replacements)
        assert len(changed.splitlines()) == len(text.splitlines())
        assert sum(a != b for a, b in zip(changed.splitlines(), text.splitlines())) == len(variant.replacements)


def test_offsets_read_from_both_sweeps(tmp_path):
    # STOP steps from 0 to 1.2 V between 1 and 2 mV over vin, so it crosses 0.6 V at 1.5 mV
    for name, vin in (("a.txt", 0.1), ("b.txt", 0.7)):
        sweep = vin + 1e-3 * np.arange(-3, 4)
        np.savetxt(tmp_path / name, np.column_stack([sweep, np.where(sweep > vin + 1.5e-3, 1.2, 0.0)]))
    assert offset.sample_offsets(tmp_path, 0.1, 0.7, 1.2) == pytest.approx([1.5e-3, 1.5e-3], abs=1e-9)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_missing_or_garbled_sweep_fails(tmp_path, damage):
    sweep = 0.1 + 1e-3 * np.arange(-3, 4)
    np.savetxt(tmp_path / "a.txt", np.column_stack([sweep, np.where(sweep > 0.1, 1.2, 0.0)]))
    if damage == "garbled":
        (tmp_path / "b.txt").write_text("0.7 0.0\n0.701 oops\n")
    with pytest.raises(offset.trip.TripError):
        offset.sample_offsets(tmp_path, 0.1, 0.7, 1.2)


def test_deck_holds_the_mismatch_sections_and_seed(corners):
    tt = next(corner for corner in corners if corner.name == "tt")
    text = offset.deck("committed", 7, tt, Path("/x/vtc_comparator.spice"), Path("/x/inputs"), 0.09375, 0.69375)
    for line in ("mos_tt_mismatch", "cap_typ\n", "res_typ_mismatch", ".option seed=7\n", "alter vin dc=0.69375\n",
                 "dc vsweep 0.01375 0.17375 5e-05\n"):
        assert line in text
