"""Sine-histogram tests."""

import numpy as np
import pytest

from cases import make_cases
from simtah.measure import histogram, quantizer


def code_test(raised=20, step=0.7):
    """Return the Histogram of the lecture's code test with one threshold raised."""
    return histogram.sine_histogram(make_cases.code_test_codes(raised, step))


def dnl_at(result, code):
    """Return the DNL of one code of the explicit axis."""
    return float(result.dnl[result.codes == code][0])


# The lecture's DNL/INL code test

def test_code_test_record():
    print("C = round(100 * 64 / (1 MHz / (494 kHz + pi))) = 3162 cycles, 6401 samples")
    codes = make_cases.code_test_codes()
    assert codes.size == 6401
    assert codes.min() == 0 and codes.max() == 63


def test_code_test_dnl_at_codes_19_and_20():
    print("20th threshold raised by 0.7 LSB: DNL(19) = +0.7, DNL(20) = -0.7")
    result = code_test()
    assert result.codes[0] == 2 and result.codes[-1] == 61
    assert dnl_at(result, 19) == pytest.approx(0.7, abs=0.05)
    assert dnl_at(result, 20) == pytest.approx(-0.7, abs=0.05)
    assert result.missing.size == 0


@pytest.mark.xfail(strict=True, reason="listed miss: with 6401 samples the arccos estimate "
                   "itself reads +0.052 LSB at code 54, and the lecture's own trim gives the same")
def test_code_test_no_other_code_beyond_five_hundredths():
    print("every other code within 0.05 LSB")
    result = code_test()
    others = result.dnl[(result.codes != 19) & (result.codes != 20)]
    assert np.abs(others).max() <= 0.05


def test_code_test_inl_is_the_raised_transition():
    print("INL of transition 20, from code 19 up to code 20, is +0.7 LSB")
    result = code_test()
    assert float(result.inl[result.codes == 20][0]) == pytest.approx(0.7, abs=0.1)
    assert np.abs(result.inl[result.codes != 20]).max() < 0.1


def test_second_case_raises_another_threshold():
    print("40th threshold raised by 0.4 LSB: DNL(39) = +0.4, DNL(40) = -0.4")
    result = code_test(40, 0.4)
    assert dnl_at(result, 39) == pytest.approx(0.4, abs=0.05)
    assert dnl_at(result, 40) == pytest.approx(-0.4, abs=0.05)
    assert abs(dnl_at(result, 19)) < 0.05 and abs(dnl_at(result, 20)) < 0.05


def test_axis_follows_the_codes():
    print("codes offset by -32, as the lecture's y, move the DNL to codes -13 and -12")
    result = histogram.sine_histogram(make_cases.code_test_codes() - 32)
    assert dnl_at(result, -13) == pytest.approx(0.7, abs=0.05)
    assert dnl_at(result, -12) == pytest.approx(-0.7, abs=0.05)


def six_codes():
    """Return 4096 codes 0 to 5 of a tone of 1021 cycles that clips at both ends."""
    phase = 2 * np.pi * 1021 * np.arange(4096) / 4096
    return np.clip(np.floor(3 + 3.2 * np.sin(phase)), 0, 5).astype(np.int64)


def test_six_codes_keep_two_after_trimming_two():
    print("six codes with trim 2 keep codes 2 and 3, the least that can be judged")
    result = histogram.sine_histogram(six_codes(), trim=2)
    assert result.codes.tolist() == [2, 3]
    assert result.dnl == pytest.approx([0.0, 0.0], abs=0.01)


def test_axis_spans_the_codes_seen_once_each():
    print("six codes give an axis of six codes for six counts")
    result = histogram.sine_histogram(six_codes(), trim=2)
    assert result.axis.tolist() == [0, 1, 2, 3, 4, 5]
    assert result.counts.size == result.axis.size
    assert result.counts.sum() == 4096


def test_threshold_meeting_the_next_gives_a_missing_code():
    print("20th threshold raised by 1 LSB onto the 21st: code 20 is empty")
    result = code_test(20, 1.0)
    assert result.missing.tolist() == [20]
    assert dnl_at(result, 20) == pytest.approx(-1.0, abs=1e-12)
    assert dnl_at(result, 19) == pytest.approx(1.0, abs=0.05)


@pytest.mark.xfail(strict=True, reason="listed miss: the counting quantizer swaps the two "
                   "transitions, so code 20 keeps 0.5 LSB and no code goes missing")
def test_threshold_raised_past_the_next_gives_a_missing_code():
    print("20th threshold raised by 1.5 LSB, past the 21st")
    result = code_test(20, 1.5)
    assert result.missing.size == 1


def test_threshold_raised_past_the_next_swaps_the_transitions():
    print("20th threshold raised by 1.5 LSB: DNL(19) = +1, DNL(20) = DNL(21) = -0.5")
    result = code_test(20, 1.5)
    assert dnl_at(result, 19) == pytest.approx(1.0, abs=0.05)
    assert dnl_at(result, 20) == pytest.approx(-0.5, abs=0.05)
    assert dnl_at(result, 21) == pytest.approx(-0.5, abs=0.05)


def test_tone_at_a_tenth_of_the_sample_rate_is_rejected():
    print("try fs/10: the tone repeats every 10 samples")
    codes = make_cases.code_test_codes(fx=1e5)
    assert codes.size == 6401
    with pytest.raises(ValueError, match="repeats every 10 samples"):
        histogram.sine_histogram(codes)


@pytest.mark.parametrize("index", [0, 6000])
def test_tenth_rate_tone_with_a_glitch_is_still_rejected(index):
    print(f"try fs/10 with sample {index} moved by 2 codes")
    codes = make_cases.code_test_codes(fx=1e5)
    codes[index] += 2
    with pytest.raises(ValueError, match="repeats every 10 samples"):
        histogram.sine_histogram(codes)


def fiftieth_rate_tone(strays):
    """Return 3000 codes of a 6-bit tone at fs/50 with the samples at strays raised by 10 codes."""
    phase = 2 * np.pi * np.arange(3000) / 50 + 0.3
    codes = quantizer.ideal(np.sin(phase), 6)
    codes[strays] += 10
    return codes


def test_two_strays_in_the_probes_do_not_hide_the_repeat():
    print("fs/50 with samples 596 and 994 raised by 10 codes, both in probes")
    with pytest.raises(ValueError, match="repeats every 50 samples"):
        histogram.sine_histogram(fiftieth_rate_tone([596, 994]))


@pytest.mark.xfail(strict=True, reason="listed miss: the probes allow two strays among their "
                   "256 samples, so three that fall in probes drop the period although the "
                   "record allows three in 3000")
def test_three_strays_in_the_probes_do_not_hide_the_repeat():
    print("fs/50 with samples 596, 994 and 1392 raised by 10 codes, all in probes")
    with pytest.raises(ValueError, match="repeats every 50 samples"):
        histogram.sine_histogram(fiftieth_rate_tone([596, 994, 1392]))


def test_three_strays_outside_the_probes_do_not_hide_the_repeat():
    print("fs/50 with samples 700, 1100 and 1500 raised by 10 codes, none in probes")
    with pytest.raises(ValueError, match="repeats every 50 samples"):
        histogram.sine_histogram(fiftieth_rate_tone([700, 1100, 1500]))


@pytest.mark.xfail(strict=True, reason="listed miss: the first probe holds all three start-up "
                   "samples, more than the two strays the probes allow")
def test_tenth_rate_tone_with_a_three_sample_start_up_is_still_rejected():
    print("try fs/10 with samples 0 to 2 moved by 2 codes")
    codes = make_cases.code_test_codes(fx=1e5)
    codes[:3] += 2
    with pytest.raises(ValueError, match="repeats every 10 samples"):
        histogram.sine_histogram(codes)


def test_tone_repeating_once_per_code_is_rejected():
    print("5 fs/64 on a 6-bit converter repeats every 64 samples across 64 codes")
    phase = 2 * np.pi * 5 * np.arange(6401) / 64 + 0.3
    codes = quantizer.ideal(1.01 * np.sin(phase), 6)
    assert codes.max() - codes.min() + 1 == 64
    with pytest.raises(ValueError, match="repeats every 64 samples"):
        histogram.sine_histogram(codes)


def test_slow_clipped_tone_from_its_peak_is_accepted():
    print("11 cycles in 10**6 samples of a 12-bit converter, starting at the clipped peak")
    phase = 2 * np.pi * 11 * np.arange(10**6) / 10**6
    result = histogram.sine_histogram(quantizer.ideal(1.01 * np.cos(phase), 12))
    assert result.missing.size == 0


def test_short_record_is_searched_for_repeats():
    print("a 12-sample record, shorter than one probe")
    result = histogram.sine_histogram([0, 3, 5, 6, 7, 9, 1, 2, 4, 8, 6, 5])
    assert result.codes.tolist() == [2, 3, 4, 5, 6, 7]


def test_slow_tone_is_not_taken_for_a_repeating_one():
    print("11 cycles in 10**6 samples change code at most once a sample")
    phase = 2 * np.pi * 11 * np.arange(10**6) / 10**6 + 0.3
    result = histogram.sine_histogram(quantizer.by_thresholds(32 * np.sin(phase),
                                                              np.arange(-31.0, 32.0)))
    assert np.abs(result.dnl).max() < 0.01


def test_ideal_converter_by_hand():
    print("ideal 6-bit converter: every DNL and INL near zero")
    phase = 2 * np.pi * 3163 * np.arange(2**16) / 2**16
    result = histogram.sine_histogram(quantizer.ideal(1.01 * np.sin(phase), 6))
    assert np.abs(result.dnl).max() < 0.02
    assert np.abs(result.inl).max() < 0.02
    assert result.dnl.sum() == pytest.approx(0.0, abs=1e-9)


# Missing-code threshold and the largest value, each both ways

@pytest.mark.parametrize("dnl, expected", [
    ([-0.89, 0.0], []),
    ([-0.91, 0.0], [5]),
    ([-0.9, -0.905], [6]),
    ([-0.89, -0.91], [6]),
    ([-0.91, -0.89], [5]),
])
def test_missing_code_threshold(dnl, expected):
    print(f"DNL {dnl} at codes 5 and 6")
    assert histogram.missing_codes(np.array([5, 6]), np.array(dnl)).tolist() == expected


@pytest.mark.parametrize("values, expected", [
    ([0.3, -0.5], (6, -0.5)),
    ([-0.5, 0.3], (5, -0.5)),
    ([0.6, -0.5], (5, 0.6)),
])
def test_largest_magnitude_in_both_orders(values, expected):
    print(f"values {values} at codes 5 and 6")
    assert histogram.largest(np.array([5, 6]), np.array(values)) == expected


def test_missing_codes_rejects_garbled_input():
    print("unequal shapes and NaN")
    with pytest.raises(ValueError):
        histogram.missing_codes(np.array([1, 2]), np.array([0.0]))
    with pytest.raises(ValueError):
        histogram.missing_codes(np.array([1]), np.array([np.nan]))


# Inputs that cannot be judged

@pytest.mark.parametrize("codes, trim, message", [
    ([], 2, "empty"),
    ([1, 2, 3, 4, 5, 6, 7], 2, "fewer than the 8"),
    (np.r_[np.arange(63), np.nan], 2, "NaN or infinite"),
    (np.arange(64).reshape(8, 8), 2, "one-dimensional"),
    (np.r_[np.arange(63), 2.5], 2, "whole numbers"),
    (np.r_[np.arange(63), 1e12], 2, "more than the 16777216 supported"),
    (np.r_[np.arange(63), 1e19], 2, "must lie within"),
    ([10**400] * 64, 2, "not a sequence of real numbers"),
    (np.full(64, 7), 2, "too few"),
    (np.tile(np.arange(5), 20), 2, "too few"),
    (np.arange(64), 0, "at least 1"),
    (np.arange(64), 1.0, "whole number"),
])
def test_sine_histogram_rejects(codes, trim, message):
    print(f"codes of shape {np.shape(codes)}, trim {trim!r}")
    with pytest.raises(ValueError, match=message):
        histogram.sine_histogram(codes, trim)
