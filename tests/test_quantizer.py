"""Model quantizer tests."""

import numpy as np
import pytest

from simtah.measure import quantizer


def test_ideal_three_bit_edges():
    print("3 bits over [-1, 1]: LSB 0.25, code k from -1 + 0.25 k")
    inputs = [-2.0, -1.0, -0.7500001, -0.75, 0.0, 0.9999, 1.0, 2.0]
    assert quantizer.ideal(inputs, 3).tolist() == [0, 0, 0, 1, 4, 7, 7, 7]


def test_ideal_full_scale_sine_reaches_both_end_codes():
    print("8-bit full-scale sine")
    codes = quantizer.ideal(np.sin(2 * np.pi * 331 * np.arange(2048) / 2048), 8)
    assert codes.min() == 0 and codes.max() == 255


def test_ideal_takes_a_single_sample():
    print("one sample, 1 bit: 0.5 lies in the upper half of [-1, 1]")
    assert quantizer.ideal([0.5], 1).tolist() == [1]


@pytest.mark.parametrize("bits, low, high", [
    (0, -1, 1), (25, -1, 1), (8, 1, 1), (8, 1, -1), (8, -np.inf, 1), (8, -1, np.nan),
    (8, None, 1), (8, -1, "1"), (8, -1, 10**400),
])
def test_ideal_rejects_garbled_arguments(bits, low, high):
    print(f"bits {bits}, range [{low}, {high}]")
    with pytest.raises(ValueError):
        quantizer.ideal([0.0], bits, low, high)


def test_threshold_code_counts_thresholds_strictly_below():
    print("thresholds -1, 0, 1")
    codes = quantizer.by_thresholds([-2.0, -1.0, -0.5, 0.0, 0.5, 1.5], [-1.0, 0.0, 1.0])
    assert codes.tolist() == [0, 0, 1, 1, 2, 3]


def test_threshold_code_is_the_same_in_either_threshold_order():
    print("thresholds in rising and in shuffled order")
    inputs = np.linspace(-3, 3, 61)
    rising = quantizer.by_thresholds(inputs, [-2.0, -1.0, 0.5, 2.0])
    shuffled = quantizer.by_thresholds(inputs, [2.0, 0.5, -2.0, -1.0])
    assert np.array_equal(rising, shuffled)


@pytest.mark.parametrize("inputs, thresholds", [
    ([], [0.0]), ([0.0], []), ([np.nan], [0.0]), ([0.0], [np.inf]), ([[0.0]], [0.0]),
])
def test_threshold_quantizer_rejects_garbled_input(inputs, thresholds):
    print(f"inputs {inputs}, thresholds {thresholds}")
    with pytest.raises(ValueError):
        quantizer.by_thresholds(inputs, thresholds)
