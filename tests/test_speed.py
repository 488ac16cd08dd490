"""Measurement speed benchmark tests."""

import sys

import pytest

from simtah.measure import speed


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
