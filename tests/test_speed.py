"""Measurement speed benchmark tests."""

import sys

import numpy as np
import pytest

from simtah.measure import histogram, speed


@pytest.fixture
def small_benchmark(monkeypatch):
    """Shrink the benchmark records and repeats so that main runs in about a second."""
    monkeypatch.setattr(speed, "SPECTRUM_SAMPLES", 2**12)
    monkeypatch.setattr(speed, "HISTOGRAM_CODES", 10**5)
    monkeypatch.setattr(speed, "REPEATS", 1)


def test_missing_adctoolbox_fails_after_the_simtah_timings(small_benchmark, monkeypatch,
                                                            capsys):
    print("benchmark of small records with adctoolbox hidden")
    # Make the import raise ImportError, as when the package is not installed
    monkeypatch.setitem(sys.modules, "adctoolbox", None)
    code = speed.main()
    out = capsys.readouterr().out
    assert code == 1
    assert "spectrum of 4096 samples: median" in out
    assert "of a slow tone from its peak: median" in out
    assert "adctoolbox is not installed" in out and "install simtah[test]" in out
    assert "ratio of medians" not in out


def test_reference_timing_prints_the_ratio(small_benchmark, capsys):
    print("benchmark of small records with adctoolbox")
    code = speed.main()
    out = capsys.readouterr().out
    assert code == 0
    assert "adctoolbox spectrum of 4096 samples: median" in out
    assert "adctoolbox over simtah spectrum, ratio of medians: " in out


def test_histogram_tone_lies_at_the_largest_prime_below_a_tenth():
    print("histogram tone of 10**5 codes: 9973 cycles, the largest prime at or below 10**4")
    codes = speed.histogram_tone(10**5)
    magnitude = np.abs(np.fft.rfft(codes - codes.mean()))
    assert int(np.argmax(magnitude)) == 9973
    assert codes.min() == 0 and codes.max() == 4095


@pytest.mark.parametrize("builder", [speed.histogram_tone, speed.slow_tone])
def test_timed_histogram_records_are_measured(builder):
    print(f"{builder.__name__} of 10**5 codes: measured across 4096 codes, none missing")
    result = histogram.sine_histogram(builder(10**5))
    assert result.axis[0] == 0 and result.axis[-1] == 4095
    assert result.missing.size == 0
