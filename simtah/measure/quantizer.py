"""Model quantizers."""

import numpy as np

from simtah.measure.inputs import as_count, as_real, as_record

# Widest ideal quantizer, so codes stay exact in float64
MOST_BITS = 24


def ideal(samples, bits, low=-1.0, high=1.0):
    """Return the codes 0 to 2**bits - 1 of an ideal quantizer over [low, high].

    Code k covers [low + k LSB, low + (k + 1) LSB). Inputs outside the range
    clip to the end codes.
    """
    record = as_record(samples, "input", least=1)
    bits = as_count(bits, "resolution in bits", most=MOST_BITS)
    low, high = as_real(low, "low end of the range"), as_real(high, "high end of the range")
    if not low < high:
        raise ValueError(f"range [{low}, {high}] must have its low end below its high end")
    levels = 2**bits
    codes = np.floor((record - low) / (high - low) * levels)
    return np.clip(codes, 0, levels - 1).astype(np.int64)


def by_thresholds(samples, thresholds):
    """Return, for each sample, the number of thresholds strictly below it.

    The thresholds need not be in order. A threshold moved past its
    neighbour only swaps the two transitions, so a code goes missing only
    when two thresholds meet.
    """
    record = as_record(samples, "input", least=1)
    levels = np.sort(as_record(thresholds, "thresholds", least=1))
    return np.searchsorted(levels, record, side="left").astype(np.int64)
