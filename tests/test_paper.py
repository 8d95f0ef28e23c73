import math

import pytest

from fracdelay_sizer import paper

INPUTS = {"fclk_hz": 128e6, "start_divider": 128, "counter_bits": 5, "stages": 32, "span_v": 0.6}


def test_numbers_match_hand_values():
    numbers = paper.from_inputs(INPUTS)
    assert numbers.tclk_s == pytest.approx(7.8125e-9)
    assert numbers.sample_rate_hz == pytest.approx(1e6)
    assert numbers.coarse_range_s == pytest.approx(250e-9)
    assert numbers.fine_lsb_s == pytest.approx(488.28125e-12)
    assert numbers.slope_v_per_s == pytest.approx(2.4e6)
    assert numbers.start_v == pytest.approx(0.09375)
    assert numbers.end_v == pytest.approx(0.69375)
    assert numbers.ramp_time_s == pytest.approx(500e-9)
    assert numbers.resolution_bits == pytest.approx(9.0)
    assert paper.whole_bits(numbers.resolution_bits) == 9


def test_sizing_inputs_give_nine_bits(inputs):
    assert paper.whole_bits(paper.from_inputs(inputs["converter"]).resolution_bits) == 9


def test_longer_fine_lsb_loses_the_ninth_bit():
    numbers = paper.from_inputs(INPUTS)
    bits = paper.resolution_bits(numbers.span_v, numbers.slope_v_per_s, 1.01 * numbers.fine_lsb_s)
    assert bits == pytest.approx(9 - math.log2(1.01))
    assert paper.whole_bits(bits) == 8


def test_shorter_fine_lsb_keeps_nine_bits():
    numbers = paper.from_inputs(INPUTS)
    bits = paper.resolution_bits(numbers.span_v, numbers.slope_v_per_s, 0.99 * numbers.fine_lsb_s)
    assert paper.whole_bits(bits) == 9


@pytest.mark.parametrize("name", paper.PRIMARY)
@pytest.mark.parametrize("value", [0, -1])
def test_zero_or_negative_input_fails(name, value):
    with pytest.raises(paper.InputError, match=name):
        paper.from_inputs(dict(INPUTS, **{name: value}))


@pytest.mark.parametrize("name", paper.PRIMARY)
def test_missing_input_fails(name):
    broken = dict(INPUTS)
    del broken[name]
    with pytest.raises(paper.InputError, match=name):
        paper.from_inputs(broken)


@pytest.mark.parametrize("value", ["128e6", None, float("nan"), True])
def test_garbled_input_fails(value):
    with pytest.raises(paper.InputError, match="fclk_hz"):
        paper.from_inputs(dict(INPUTS, fclk_hz=value))


def test_fractional_stage_count_fails():
    with pytest.raises(paper.InputError, match="stages"):
        paper.from_inputs(dict(INPUTS, stages=32.5))


def test_unknown_input_fails():
    with pytest.raises(paper.InputError, match="fclk_mhz"):
        paper.from_inputs(dict(INPUTS, fclk_mhz=128))


@pytest.mark.parametrize("span, slope, lsb", [(0, 2.4e6, 488e-12), (0.6, -2.4e6, 488e-12), (0.6, 2.4e6, 0)])
def test_equation_one_rejects_non_positive_values(span, slope, lsb):
    with pytest.raises(paper.InputError):
        paper.resolution_bits(span, slope, lsb)
