"""Input checks shared by the measurements."""

import numbers

import numpy as np

# Fewest samples any measurement accepts
LEAST_SAMPLES = 8

# Largest code magnitude, below which float64 holds every whole number
LARGEST_CODE = 2**53


def as_record(values, name="record", least=LEAST_SAMPLES):
    """Return values as a 1-D float array, or raise ValueError if it cannot be judged."""
    try:
        raw = np.asarray(values)
        if np.iscomplexobj(raw):
            raise ValueError("complex values have no single level")
        record = raw.astype(float)
    except (TypeError, ValueError, OverflowError) as error:
        raise ValueError(f"{name} is not a sequence of real numbers: {error}") from None
    if record.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {record.shape}")
    if record.size == 0:
        raise ValueError(f"{name} is empty")
    if record.size < least:
        raise ValueError(f"{name} has {record.size} samples, fewer than the {least} needed")
    bad = np.flatnonzero(~np.isfinite(record))
    if bad.size:
        raise ValueError(f"{name} holds {bad.size} values that are NaN or infinite, "
                         f"the first at index {bad[0]}")
    return record


def as_codes(values, name="codes", least=LEAST_SAMPLES):
    """Return values as a 1-D integer array, or raise ValueError."""
    record = as_record(values, name, least)
    huge = np.flatnonzero(np.abs(record) > LARGEST_CODE)
    if huge.size:
        raise ValueError(f"{name} must lie within +-{LARGEST_CODE}, but index {huge[0]} "
                         f"holds {record[huge[0]]!r}")
    fractional = np.flatnonzero(record != np.round(record))
    if fractional.size:
        raise ValueError(f"{name} must be whole numbers, but index {fractional[0]} "
                         f"holds {record[fractional[0]]!r}")
    return record.astype(np.int64)


def as_count(value, name, least=1, most=None):
    """Return value as an int from least to most, or raise ValueError."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be a whole number, not {value!r}")
    if value < least:
        raise ValueError(f"{name} must be at least {least}, not {value}")
    if most is not None and value > most:
        raise ValueError(f"{name} must be at most {most}, not {value}")
    return int(value)


def as_real(value, name):
    """Return value as a finite float, or raise ValueError."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, not {value!r}")
    try:
        value = float(value)
    except OverflowError:
        raise ValueError(f"{name} {value} is too large") from None
    if not np.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value}")
    return value


def as_positive(value, name):
    """Return value as a finite float above zero, or raise ValueError."""
    value = as_real(value, name)
    if value <= 0:
        raise ValueError(f"{name} must be above zero, not {value}")
    return value
