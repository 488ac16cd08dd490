"""Measurement speed benchmark."""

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


def time_calls(function, *arguments):
    """Return the median and least time of REPEATS calls, after one untimed call."""
    function(*arguments)
    times = []
    for _ in range(REPEATS):
        start = time.perf_counter()
        function(*arguments)
        times.append(time.perf_counter() - start)
    return statistics.median(times), min(times)


def main():
    """Time the spectrum of 2**20 samples and the histogram of 10**7 codes of two tones."""
    usable = len(os.sched_getaffinity(0))
    print(f"cores: {usable} usable of {os.cpu_count()}, numpy {np.__version__}, "
          f"{REPEATS} timed calls each")

    # Spectrum of a 16-bit prime tone
    cycles = coherent.prime_cycles(1.0, SPECTRUM_SAMPLES, 0.45)
    phase = 2 * np.pi * cycles * np.arange(SPECTRUM_SAMPLES) / SPECTRUM_SAMPLES
    record = quantizer.ideal(np.sin(phase + 0.3), 16).astype(float)
    median, least = time_calls(spectrum.analyze, record, cycles)
    print(f"spectrum of {SPECTRUM_SAMPLES} samples: median {median:.3f} s, least {least:.3f} s")

    # Histogram of a 12-bit prime tone that clips slightly
    cycles = coherent.prime_cycles(1.0, HISTOGRAM_CODES, 0.1)
    phase = 2 * np.pi * cycles * np.arange(HISTOGRAM_CODES) / HISTOGRAM_CODES
    codes = quantizer.ideal(1.01 * np.sin(phase + 0.3), 12)
    median, least = time_calls(histogram.sine_histogram, codes)
    print(f"histogram of {HISTOGRAM_CODES} codes: median {median:.3f} s, least {least:.3f} s")

    # Histogram of a slow tone from its clipped peak, the repeat search's worst case
    phase = 2 * np.pi * SLOW_CYCLES * np.arange(HISTOGRAM_CODES) / HISTOGRAM_CODES
    codes = quantizer.ideal(1.01 * np.cos(phase), 12)
    median, least = time_calls(histogram.sine_histogram, codes)
    print(f"histogram of {HISTOGRAM_CODES} codes of a slow tone from its peak: "
          f"median {median:.3f} s, least {least:.3f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
