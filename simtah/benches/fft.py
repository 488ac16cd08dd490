"""Post script of the fft bench.

Reads fft.raw and fft_record.txt from $SIGNOFF_DIR and prints sfdr_db,
sndr_db, enob, idd_ua and clock_gap_ns.
"""

import os
import sys

import numpy as np

from simtah.benches.ngspice import POST_VARIABLES, signoff_environment
from simtah.measure import spectrum
from simtah.measure.waveform import check_time, crossings, read_pairs, read_raw

# Record description written by the deck
RECORD_KEYS = {"samples": int, "cycles": int, "first_sample": float, "period": float, "read_offset": float}


def read_record(path):
    """Return the record description of fft_record.txt as a dict.

    The file holds one line of key and value pairs, as the deck echoes it.
    Raises ValueError on a missing, unknown or repeated key or an unreadable value.
    """
    record = read_pairs(path, RECORD_KEYS)
    if record["samples"] < 2:
        raise ValueError(f"{path}: a record needs at least 2 samples, got {record['samples']}")
    return record


def held_samples(time, vout, first, period, offset, count):
    """Return vout read at first + k * period + offset for k below count.

    Raises ValueError when time does not increase or a read time lies
    outside the simulated time.
    """
    check_time(time)
    reads = first + np.arange(count) * period + offset
    if reads[0] < time[0] or reads[-1] > time[-1]:
        raise ValueError(f"read times {reads[0]:.4g} to {reads[-1]:.4g} s lie outside the "
                         f"simulated {time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(reads, time, vout)


def supply_current_ua(time, current, start, stop):
    """Return the average current into the supply pin from start to stop, in uA.

    current is the branch current of the supply source, which ngspice gives as
    negative while the source delivers current, so the sign is turned.
    """
    check_time(time)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"averaging window {start:.4g} to {stop:.4g} s lies outside the simulated time")
    inside = (time > start) & (time < stop)
    window = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(window, time, current)
    return float(-np.trapezoid(values, window) / (stop - start) * 1e6)


def phase_gaps(time, phase, other, level):
    """Return the gap before each rise of phase, from the last fall of other.

    A fall of other at the instant of the rise gives a zero gap. When other is
    high at the rise, the gap is negative by the overlap, the time until the
    first of the two phases falls. Before any edge of other, the gap runs from
    the start of the record if other starts low.
    """
    rises, falls = crossings(time, phase, level)
    other_rises, other_falls = crossings(time, other, level)
    other_starts_high = other[0] > level
    gaps = []
    for rise in rises:

        # Find the last edge of other at or before the rise
        last_rise = other_rises[other_rises <= rise]
        last_fall = other_falls[other_falls <= rise]
        rise_time = last_rise[-1] if last_rise.size else None
        fall_time = last_fall[-1] if last_fall.size else None
        if fall_time is not None and (rise_time is None or fall_time >= rise_time):
            gaps.append(rise - fall_time)
            continue
        if rise_time is None and not other_starts_high:
            gaps.append(rise - time[0])
            continue

        # Measure the overlap while both are high
        ends = [time[-1]]
        later = other_falls[other_falls > rise]
        if later.size:
            ends.append(later[0])
        own = falls[falls > rise]
        if own.size:
            ends.append(own[0])
        gaps.append(-(min(ends) - rise))
    return np.array(gaps)


def clock_gap_ns(time, trk, hld, level):
    """Return the least time with both phases low before any phase rises, in ns.

    Raises ValueError when neither phase ever rises.
    """
    gaps = np.concatenate((phase_gaps(time, trk, hld, level), phase_gaps(time, hld, trk, level)))
    if gaps.size == 0:
        raise ValueError("neither trk nor hld rises in the record")
    return float(gaps.min() * 1e9)


def read_run(folder, vectors=("time", "v(vout)")):
    """Return the record, the waves and the held samples of one run in folder.

    Raises ValueError when fft.raw lacks one of vectors.
    """
    record = read_record(os.path.join(folder, "fft_record.txt"))
    waves = read_raw(os.path.join(folder, "fft.raw"))
    for name in vectors:
        if name not in waves:
            raise ValueError(f"fft.raw has no vector '{name}'")
    samples = held_samples(waves["time"], waves["v(vout)"], record["first_sample"],
                           record["period"], record["read_offset"], record["samples"])
    return record, waves, samples


def check_enabled(time, ben, vdd, start, stop):
    """Raise ValueError unless ben stays above half of vdd from start to stop.

    A record taken with ben low holds no sample, and its figures would read
    as a poor switch rather than a clock that did not run.
    """
    inside = (time >= start) & (time <= stop)
    low = np.flatnonzero(inside & (ben <= vdd / 2))
    if not np.any(inside):
        raise ValueError(f"the waves hold no point from {start:.4g} to {stop:.4g} s")
    if low.size:
        raise ValueError(f"ben is low at {time[low[0]]:.4g} s inside the record, so the clock did not run "
                         f"as the deck asks")


def figures(folder, vdd):
    """Return the figures of one run in folder as a list of (name, value)."""
    record, waves, samples = read_run(folder, ("time", "v(vout)", "v(trk)", "v(hld)", "v(ben)", "i(vdd)"))
    time = waves["time"]

    # Bootstrap enabled through the record
    first = record["first_sample"] - record["period"]
    last = record["first_sample"] + (record["samples"] - 1) * record["period"] + record["read_offset"]
    check_enabled(time, waves["v(ben)"], vdd, first, last)

    # Spectrum of the held samples
    result = spectrum.analyze(samples, record["cycles"])

    # Supply current over whole sample periods of the record
    start = record["first_sample"]
    stop = start + (record["samples"] - 1) * record["period"]
    idd = supply_current_ua(time, waves["i(vdd)"], start, stop)

    # Gap at the block pins over the whole transient
    gap = clock_gap_ns(time, waves["v(trk)"], waves["v(hld)"], vdd / 2)

    return [("sfdr_db", result.sfdr_db), ("sndr_db", result.sndr_db), ("enob", result.enob),
            ("idd_ua", idd), ("clock_gap_ns", gap)]


def main():
    """Print the figures of the run in $SIGNOFF_DIR."""
    try:
        folder, vdd = signoff_environment(POST_VARIABLES)
        results = figures(folder, float(vdd))
    except (OSError, ValueError) as error:
        print(f"fft: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
