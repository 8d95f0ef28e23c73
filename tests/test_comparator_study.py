import csv
import importlib.util
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("candidates", ROOT / "runs" / "comparator-topology" / "candidates.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

A, MID, B = 0.09375, 0.39375, 0.69375
LIMIT_PS = 488.0


def run(delay_ns=34.0, first_ns=None, stop=1e-6, pair=(0.160, 0.167), tail=0.400, gate=(0.540, 0.180), supply=None):
    first_ns = delay_ns if first_ns is None else first_ns
    figures = {"delay_1": first_ns * 1e-9, "delay_2": delay_ns * 1e-9, "delay_3": delay_ns * 1e-9,
               "stop_1": stop, "stop_2": stop, "stop_3": stop, "pair_ramp": pair[0], "pair_input": pair[1],
               "tail": tail, "gate_ramp": gate[0], "gate_input": gate[1]}
    if supply is not None:
        figures["supply"] = supply
    return figures


def three(a=None, mid=None, b=None):
    return [(A, a or run(supply=9.3e-6)), (MID, mid or run()), (B, b or run())]


def summary(runs, vdd=1.2):
    return study.summarize(runs, vdd, LIMIT_PS)


# delays and variation

def test_delays_against_hand_values():
    row = summary(three(run(34.649, supply=9.3e-6), run(34.486), run(34.387)))
    assert row["delay_a_ns"] == pytest.approx(34.649, abs=1e-9)
    assert row["delay_mid_ns"] == pytest.approx(34.486, abs=1e-9)
    assert row["delay_b_ns"] == pytest.approx(34.387, abs=1e-9)
    assert row["variation_ps"] == pytest.approx(262.0, abs=1e-6)
    assert row["within_row"] is True


@pytest.mark.parametrize("spread_ps, within", [(488.1, False), (487.9, True)])
def test_variation_either_side_of_the_row(spread_ps, within):
    row = summary(three(run(34.0, supply=9e-6), run(34.2), run(34.0 + spread_ps * 1e-3)))
    assert row["variation_ps"] == pytest.approx(spread_ps, abs=1e-6)
    assert row["within_row"] is within


@pytest.mark.parametrize("a, b", [(34.1, 33.6), (33.6, 34.1)])
def test_largest_and_smallest_delay_in_both_orders(a, b):
    # the middle delay lies between, so only the ends set the variation
    row = summary(three(run(a, supply=9e-6), run(33.9), run(b)))
    assert row["variation_ps"] == pytest.approx(500.0, abs=1e-6)


def test_seven_inputs_take_the_middle_one_as_mid_span():
    delays = [31.0, 31.1, 31.2, 31.3, 31.4, 31.5, 30.9]
    runs = [(A + index * 0.1, run(delay, supply=9e-6 if index == 0 else None)) for index, delay in enumerate(delays)]
    row = summary(runs)
    assert row["delay_mid_ns"] == pytest.approx(31.3, abs=1e-9)
    assert row["delay_b_ns"] == pytest.approx(30.9, abs=1e-9)
    assert row["variation_ps"] == pytest.approx(600.0, abs=1e-6)


@pytest.mark.parametrize("a, b", [((34.0003, 34.0), (34.0, 34.0007)), ((34.0007, 34.0), (34.0, 34.0003))])
def test_cycle_difference_is_the_largest_magnitude_in_both_orders(a, b):
    # cycle 3 less cycle 1 is -0.3 ps at one input and +0.7 ps at the other, or the reverse
    row = summary(three(run(a[1], first_ns=a[0], supply=9e-6), run(34.0), run(b[1], first_ns=b[0])))
    assert row["cycles_ps"] == pytest.approx(0.7, abs=1e-6)


# margins, supply and STOP

@pytest.mark.parametrize("pair", [(0.040, 0.012), (0.012, 0.040)])
def test_pair_margin_at_a_is_the_least_of_the_two_in_both_orders(pair):
    # the pair at B has less margin still, but only A counts
    row = summary(three(run(pair=pair, supply=9e-6), run(), run(pair=(0.005, 0.005))))
    assert row["pair_a_mv"] == pytest.approx(12.0, abs=1e-9)


def test_tail_margin_is_taken_at_b():
    row = summary(three(run(tail=0.700, supply=9e-6), run(tail=0.400), run(tail=0.012)))
    assert row["tail_b_mv"] == pytest.approx(12.0, abs=1e-9)


@pytest.mark.parametrize("gate", [(0.547, -0.033), (-0.033, 0.547)])
def test_common_gate_margin_is_the_least_over_both_devices_and_every_input(gate):
    row = summary(three(run(gate=(0.500, 0.160), supply=9e-6), run(gate=gate), run(gate=(0.300, 0.200))))
    assert row["gate_mv"] == pytest.approx(-33.0, abs=1e-9)


def test_supply_against_hand_value():
    row = summary(three(run(supply=9.3019e-6)))
    assert row["supply_ua"] == pytest.approx(9.3019, abs=1e-9)


@pytest.mark.parametrize("stop, low", [(0.113, True), (0.115, False)])
def test_stop_low_either_side_of_a_tenth_of_the_supply(stop, low):
    # a tenth of 1.14 V is 114 mV, and one high START in any run is enough
    row = summary(three(run(supply=9e-6), run(), run(stop=stop)), vdd=1.14)
    assert row["stop_low"] is low


# failures

def test_failed_run_is_a_failure_in_every_figure_that_needs_it():
    runs = three(a=None)
    runs[0] = (A, study.StudyError("ngspice failed on comparator.sp: timestep too small"))
    row = summary(runs)
    for key in ("delay_a_ns", "variation_ps", "within_row", "cycles_ps", "pair_a_mv", "gate_mv", "supply_ua", "stop_low"):
        assert isinstance(row[key], study.StudyError), key
        assert "93.75 mV failed" in str(row[key])
    assert row["delay_b_ns"] == pytest.approx(34.0, abs=1e-9)
    assert row["tail_b_mv"] == pytest.approx(400.0, abs=1e-9)

    line = study.table([("r4", "tt", row)]).splitlines()[2]
    assert line.startswith("| r4 | tt | failed | 34.000 | 34.000 | failed | failed | failed | failed | 400 | failed |")


def test_missing_measurement_in_a_run_fails_its_figure():
    figures = run()
    del figures["tail"]
    row = summary(three(b=figures))
    assert isinstance(row["tail_b_mv"], study.StudyError) and "has no tail" in str(row["tail_b_mv"])
    assert row["delay_b_ns"] == pytest.approx(34.0, abs=1e-9)


def test_missing_supply_fails():
    row = summary(three(a=run()))
    assert isinstance(row["supply_ua"], study.StudyError)


def printed(full=True):
    values = {name: 1e-6 for name in study.RUN_FIGURES}
    values.update({f"delay_{cycle}": 3.4649e-8 for cycle in study.CYCLES})
    if full:
        values["supply"] = 9.3e-6
    return values


def test_run_figures_keep_what_ngspice_printed():
    figures = study.run_figures(printed(), True)
    assert figures["delay_3"] == 3.4649e-8 and figures["supply"] == 9.3e-6
    assert "supply" not in study.run_figures(printed(full=False), False)


@pytest.mark.parametrize("change, message", [
    (lambda values: values.pop("delay_3"), "printed no delay_3"),
    (lambda values: values.pop("supply"), "printed no supply"),
    (lambda values: values.update(tail=math.nan), "tail not finite"),
    (lambda values: values.update(gate_input=math.inf), "gate_input not finite"),
    (lambda values: values.update(delay_2=-1e-12), "STOP rose before the ramp crossed vin"),
    (lambda values: values.update(supply=-9.3e-6), "not positive"),
])
def test_garbled_run_fails(change, message):
    values = printed()
    change(values)
    with pytest.raises(study.StudyError, match=message):
        study.run_figures(values, True)


def test_even_input_count_is_refused():
    with pytest.raises(study.StudyError, match="odd number"):
        summary([(A, run()), (B, run())] * 2)


def test_main_writes_a_failed_run_as_failed(monkeypatch, tmp_path, capsys):
    class Serial:
        def __init__(self, max_workers):
            pass

        def __enter__(self):
            return self

        def __exit__(self, *exception):
            return False

        def map(self, function, tasks):
            return [function(task) for task in tasks]

    def fake(task):
        name, netlist, ramp, corner, vin, inputs, full, folder = task
        if corner.name == "sf_hot" and full:
            return "ngspice failed on comparator.sp: measure edge_3 not found"
        return run(supply=9e-6) if full else run()

    monkeypatch.setattr(study, "ProcessPoolExecutor", Serial)
    monkeypatch.setattr(study, "simulate", fake)
    results = tmp_path / "results.csv"
    code = study.main(["--candidates", "r4", "--workdir", str(tmp_path / "work"), "--results", str(results)])
    assert code == 1
    captured = capsys.readouterr()
    assert "| r4 | sf_hot | failed | 34.000 |" in captured.out
    assert "failed: r4 sf_hot 93.75 mV: ngspice failed" in captured.out
    assert "error: 1 of 15 runs failed" in captured.err

    lines = list(csv.DictReader(results.open()))
    assert len(lines) == 15
    failed = [line for line in lines if line["failure"]]
    assert [(line["corner"], line["vin_mv"], line["delay_3_ns"]) for line in failed] == [("sf_hot", "93.75", "failed")]
    assert lines[0]["delay_3_ns"] == "34" and lines[0]["supply_ua"] == "9"


# results file

def test_results_keep_other_candidates_and_replace_a_rerun(tmp_path):
    path = tmp_path / "results.csv"
    def level(delay_ns):
        return three(run(delay_ns, supply=9e-6), run(delay_ns), run(delay_ns))

    old = list(study.csv_rows("m1", 3, "tt", level(30.0)))
    other = list(study.csv_rows("r4", 3, "tt", level(34.0)))
    study.write_results(path, old + other)
    new = list(study.csv_rows("m1", 3, "tt", level(31.0)))
    study.write_results(path, new)
    lines = list(csv.DictReader(path.open()))
    assert [(line["candidate"], line["delay_3_ns"]) for line in lines] == [("m1", "31")] * 3 + [("r4", "34")] * 3


def test_results_with_other_columns_are_refused(tmp_path):
    path = tmp_path / "results.csv"
    path.write_text("candidate,corner\nm1,tt\n")
    with pytest.raises(study.StudyError, match="columns"):
        study.write_results(path, [])


def test_limit_comes_from_the_delay_variation_row():
    assert study.delay_limit_ps({"spec": [{"name": "delay_variation", "max": 488}]}) == 488.0
    with pytest.raises(study.StudyError):
        study.delay_limit_ps({"spec": [{"name": "ramp_inl", "max": 0.1}]})


# netlists and decks

def test_generator_against_hand_values():
    r4 = next(candidate for candidate in study.CANDIDATES if candidate.name == "r4")
    lines = study.folded("r4", r4.reason, **r4.parameters).splitlines()
    device = {line.split()[0]: line for line in lines if line.startswith("xm")}
    # two units of 0.5 uA in the tail, 16 um bias fingers: 32 um, 7 fingers of at most 5 um
    assert device["xmt"].endswith("w=32.00u l=2u ng=7 m=1")
    # common-gate current 1.2 uA: 16 um times 2.4 in 8 fingers
    assert device["xmpb"].endswith("w=38.40u l=2u ng=8 m=1")
    # 1 uA through the pMOS stage at the mirror's density of 2 um for 1.2 uA
    assert device["xmcs"] == "xmcs x dv vdd vdd sg13_lv_pmos w=1.67u l=1u ng=1 m=1"
    assert device["xmr"] == "xmr fr ramp s s sg13_lv_pmos w=100.00u l=0.15u ng=20 m=1"


@pytest.mark.parametrize("width, fingers", [(5.0, 1), (5.01, 2), (10.0, 2), (10.01, 3)])
def test_fingers_are_at_most_5_um(width, fingers):
    assert study.mos("m", "d", "g", "s", "b", "pmos", width, 1).endswith(f"ng={fingers} m=1")


def test_unknown_parameter_is_refused():
    with pytest.raises(study.StudyError, match="no parameter"):
        study.folded("x1", "", pair_width=10)


def test_missing_hand_written_netlist_fails(tmp_path):
    missing = study.Candidate("fold_a", "", netlist=tmp_path / "fold_a.spice")
    with pytest.raises(study.StudyError, match="missing"):
        study.write_netlists([missing], tmp_path)


def test_deck_measures_rising_edges_and_the_supply_only_at_a(monkeypatch, inputs):
    monkeypatch.setattr(study.kit, "model_lines", lambda corner: [".lib models.lib mos_ss"])
    corner = SimpleNamespace(name="ss_cold", temp=-20, vdd=1.14)
    at_a = study.deck("r4", "r4.spice", "vtc_ramp.spice", corner, A, inputs, True).splitlines()
    at_b = study.deck("r4", "r4.spice", "vtc_ramp.spice", corner, B, inputs, False).splitlines()
    assert at_a[0].startswith("comparator candidate r4 at ss_cold") and at_a[1] == ".lib models.lib mos_ss"
    assert "meas tran crossing_3 when v(ramp)=0.09375 rise=1 td=2.5e-06" in at_a
    assert "meas tran edge_3 when v(stop)=0.57 rise=1 td=2.5e-06" in at_a
    assert "let delay_3 = edge_3 - crossing_3" in at_a
    assert "meas tran supply_mean avg i(vcomparator) from=2.5e-06 to=3.5e-06" in at_a
    assert not any("supply" in line for line in at_b)
    # B is crossed 289 ns after START at 2.4 V/us, and the run ends 120 ns later
    assert ".tran 0.1n 2.90906e-06 0 0.5n" in at_b


def test_unknown_candidate_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        study.main(["--candidates", "z9", "--workdir", str(tmp_path)])


def test_every_candidate_has_a_reason_and_a_unique_name():
    names = [candidate.name for candidate in study.CANDIDATES]
    assert len(names) == len(set(names)) == 34
    assert all(candidate.reason for candidate in study.CANDIDATES)
