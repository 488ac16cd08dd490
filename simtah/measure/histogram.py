"""Sine-histogram DNL and INL."""

from dataclasses import dataclass

import numpy as np

from simtah.measure.inputs import as_codes, as_count

# DNL below this many LSB counts as a missing code
MISSING_DNL = -0.9

# Periods that anchor each phase in the repeat search
REPEAT_ANCHORS = 5

# Codes a repeating sample may differ from its anchor
REPEAT_TOLERANCE = 1

# Share of samples that may stray further in a repeating record
REPEAT_STRAYS = 1e-3

# Probe count, probe length and strays allowed in the probes
REPEAT_PROBES = 16
REPEAT_PROBE = 16
REPEAT_PROBE_STRAYS = 2

# Widest span of codes a histogram takes
MOST_CODES = 2**24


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

    Each phase of a trial period is anchored on the lower median code of
    the first few periods. The record repeats when no more than one sample
    in a thousand lies over one code from its anchor. The allowances catch a tone
    at a simple fraction of the sample rate whose samples land on a
    threshold, or that holds a glitch or a short start-up, while a slow tone
    still fails because its codes drift across the record. Short probes
    spread over the record drop most trial periods before the whole record
    is compared.
    """
    size = codes.size
    allowed = int(REPEAT_STRAYS * size)
    length = min(REPEAT_PROBE, size)
    starts = np.linspace(0, size - length, REPEAT_PROBES).astype(np.int64)
    probes = (starts[:, None] + np.arange(length)).ravel()
    probe_codes = codes[probes]
    for period in range(1, min(longest, size // 2) + 1):
        anchors = min(REPEAT_ANCHORS, size // period)
        offsets = np.arange(anchors) * period

        # Probe first, anchored only at the probed phases
        reference = anchor_codes(codes[(probes % period)[:, None] + offsets])
        strays = np.abs(probe_codes - reference) > REPEAT_TOLERANCE
        if np.count_nonzero(strays) > REPEAT_PROBE_STRAYS:
            continue

        # Compare the whole record
        reference = anchor_codes(codes[np.arange(period)[:, None] + offsets])
        strays = np.abs(codes - np.resize(reference, size)) > REPEAT_TOLERANCE
        if np.count_nonzero(strays) <= allowed:
            return period
    return 0


def anchor_codes(rows):
    """Return the lower median of each row."""
    return np.sort(rows, axis=1)[:, (rows.shape[1] - 1) // 2]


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

    if span > MOST_CODES:
        raise ValueError(f"the record spans {span} codes, more than the {MOST_CODES} supported")

    # Reject a tone that repeats before it can test each code more than once
    period = repeat_period(record, span)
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
