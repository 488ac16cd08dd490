"""Measurement speed benchmark."""

import functools
import os
import statistics
import sys
import time

import numpy as np

from simtah.measure import coherent, histogram, quantizer, spectrum

# Record sizes of the benchmark
SPECTRUM_SAMPLES = 2**20
HISTOGRAM_CODES = 10**7

# Cycles of the slow tone, whose codes stay at the clipped peak for thousands of samples
SLOW_CYCLES = 11

# Timed calls of each function, after one untimed call
REPEATS = 5

# Settings under which adctoolbox.analyze_spectrum follows simtah.measure.spectrum
REFERENCE_SETTINGS = {"win_type": "boxcar", "side_bin": 0, "max_harmonic": 9, "nf_method": 3}


def spectrum_tone(samples):
    """Return a 16-bit prime tone at or below 0.45 of the rate, as floats, and its cycles."""
    cycles = coherent.prime_cycles(1.0, samples, 0.45)
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return quantizer.ideal(np.sin(phase + 0.3), 16).astype(float), cycles


def histogram_tone(size):
    """Return size codes of a 12-bit prime tone at or below a tenth of the rate that clips."""
    cycles = coherent.prime_cycles(1.0, size, 0.1)
    phase = 2 * np.pi * cycles * np.arange(size) / size
    return quantizer.ideal(1.01 * np.sin(phase + 0.3), 12)


def slow_tone(size):
    """Return size codes of a 12-bit tone of SLOW_CYCLES cycles that starts at its clipped peak."""
    phase = 2 * np.pi * SLOW_CYCLES * np.arange(size) / size
    return quantizer.ideal(1.01 * np.cos(phase), 12)


def time_calls(function, *arguments):
    """Return the median and least time of REPEATS calls, after one untimed call."""
    function(*arguments)
    times = []
    for _ in range(REPEATS):
        start = time.perf_counter()
        function(*arguments)
        times.append(time.perf_counter() - start)
    return statistics.median(times), min(times)


def time_reference(record, spectrum_median):
    """Time adctoolbox.analyze_spectrum on record and return the exit code.

    The ratio printed is its median over spectrum_median, that of
    spectrum.analyze on the same record. A missing adctoolbox returns 1, since
    a comparison that cannot run must not pass silently.
    """
    # Fail without adctoolbox
    try:
        import adctoolbox
    except ImportError:
        print("adctoolbox is not installed, so the reference spectrum is not timed; "
              "install simtah[test]")
        return 1

    # Time with the settings of simtah.measure, with no plot and no printed warnings
    reference = functools.partial(adctoolbox.analyze_spectrum, **REFERENCE_SETTINGS,
                                  create_plot=False, show_label=False)
    median, least = time_calls(reference, record)
    print(f"adctoolbox spectrum of {record.size} samples: median {median:.3f} s, "
          f"least {least:.3f} s")
    print(f"adctoolbox over simtah spectrum, ratio of medians: {median / spectrum_median:.1f}")
    return 0


def main():
    """Time the spectrum of 2**20 samples and the histogram of 10**7 codes of two tones.

    The spectrum record is timed once more through adctoolbox.analyze_spectrum
    as the reference, and main returns 1 when adctoolbox is not installed.
    """
    usable = len(os.sched_getaffinity(0))
    print(f"cores: {usable} usable of {os.cpu_count()}, numpy {np.__version__}, "
          f"{REPEATS} timed calls each")

    # Spectrum of a 16-bit prime tone
    spectrum_record, cycles = spectrum_tone(SPECTRUM_SAMPLES)
    spectrum_median, least = time_calls(spectrum.analyze, spectrum_record, cycles)
    print(f"spectrum of {SPECTRUM_SAMPLES} samples: median {spectrum_median:.3f} s, "
          f"least {least:.3f} s")

    # Histogram of a 12-bit prime tone that clips slightly
    median, least = time_calls(histogram.sine_histogram, histogram_tone(HISTOGRAM_CODES))
    print(f"histogram of {HISTOGRAM_CODES} codes: median {median:.3f} s, least {least:.3f} s")

    # Histogram of a slow tone from its clipped peak, the repeat search's worst case
    median, least = time_calls(histogram.sine_histogram, slow_tone(HISTOGRAM_CODES))
    print(f"histogram of {HISTOGRAM_CODES} codes of a slow tone from its peak: "
          f"median {median:.3f} s, least {least:.3f} s")

    # Time the reference on the spectrum record
    return time_reference(spectrum_record, spectrum_median)


if __name__ == "__main__":
    sys.exit(main())
