"""Sine-histogram DNL and INL."""

from dataclasses import dataclass

import numpy as np

from simtah.measure.inputs import as_codes, as_count

# DNL below this many LSB counts as a missing code
MISSING_DNL = -0.9

# Codes compared before a whole-record match in the repeat search
REPEAT_HEAD = 64

# Codes by which a repeating record may differ from its first period
REPEAT_TOLERANCE = 1


@dataclass(frozen=True)
class Histogram:
    """DNL and INL of a sine histogram against an explicit code axis.

    axis and counts cover every code from the least to the greatest seen.
    codes are the codes kept after trimming. dnl[i] is the width of
    codes[i] in LSB minus one. inl[i] is the deviation in LSB of the
    transition from codes[i] - 1 up to codes[i] from the line through the
    end transitions of the kept codes. levels[i] is that transition on the
    arccos scale, where the sine spans -1 to 1, and lsb is the mean width of
    the kept codes on that scale.
    """

    axis: np.ndarray
    counts: np.ndarray
    codes: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    levels: np.ndarray
    lsb: float
    missing: np.ndarray


def missing_codes(codes, dnl):
    """Return the codes whose DNL lies below MISSING_DNL."""
    codes = np.asarray(codes)
    dnl = np.asarray(dnl, dtype=float)
    if codes.shape != dnl.shape or dnl.ndim != 1:
        raise ValueError(f"codes of shape {codes.shape} and DNL of shape {dnl.shape} "
                         f"must be one-dimensional and alike")
    if not np.all(np.isfinite(dnl)):
        raise ValueError("DNL holds NaN or infinite values")
    return codes[dnl < MISSING_DNL]


def largest(codes, values):
    """Return the code and value of the value of largest magnitude; the lower code on a tie."""
    index = int(np.argmax(np.abs(values)))
    return int(codes[index]), float(values[index])


def repeat_period(codes, longest):
    """Return the shortest period of at most longest samples with which codes repeat, else 0.

    A record repeats with period p when every code lies within one code of
    the code at the same phase of its first p samples. The one-code
    allowance catches a tone at a simple fraction of the sample rate whose
    samples land on a threshold, where rounding picks either code, while a
    slow tone still fails because its codes drift across the record.
    """
    size = codes.size
    for period in range(1, min(longest, size // 2) + 1):
        first = codes[:period]

        # Compare growing stretches so that a mismatch is found early
        stretch = REPEAT_HEAD
        while True:
            stretch = min(max(stretch, 2 * period), size)
            tiled = np.resize(first, stretch)
            if np.abs(codes[:stretch] - tiled).max() > REPEAT_TOLERANCE:
                break
            if stretch == size:
                return period
            stretch *= 64
    return 0


def sine_histogram(codes, trim=2):
    """Return the Histogram of a record of codes from a sine input.

    Transition levels come from the cumulative histogram through arccos, so
    neither the amplitude nor the offset of the sine is needed. trim codes at
    each end of the range seen are left out, at least the end code at each
    end, which holds a clipped peak. The LSB is the mean width of the kept codes, so
    DNL sums to zero over them and INL is zero at both end transitions.
    """
    record = as_codes(codes, "codes")
    trim = as_count(trim, "trim")
    least, greatest = int(record.min()), int(record.max())
    span = greatest - least + 1
    if span - 2 * trim < 2:
        raise ValueError(f"the record spans {span} codes, too few to keep two after "
                         f"trimming {trim} at each end")

    # Reject a tone that repeats before it can reach every code
    period = repeat_period(record, span - 1)
    if period:
        raise ValueError(f"the record repeats every {period} samples to within one code, so it "
                         f"tests at most {period} input values across {span} codes; choose a "
                         f"tone that is not a simple fraction of the sample rate")

    # Cumulative histogram to transition levels
    counts = np.bincount(record - least, minlength=span)
    upper = -np.cos(np.pi * np.cumsum(counts) / record.size)
    lower = np.concatenate(([-1.0], upper[:-1]))

    # Widths of the kept codes in LSB
    kept = slice(trim, span - trim)
    widths = (upper - lower)[kept]
    lsb = float(widths.mean())
    dnl = widths / lsb - 1
    inl = np.concatenate(([0.0], np.cumsum(dnl)[:-1]))

    axis = np.arange(least, greatest + 1)
    return Histogram(axis=axis, counts=counts, codes=axis[kept], dnl=dnl, inl=inl,
                     levels=lower[kept], lsb=lsb, missing=missing_codes(axis[kept], dnl))
