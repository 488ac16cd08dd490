"""Post script of the pedestal bench.

Reads pedestal.raw and pedestal_record.txt from $SIGNOFF_DIR and prints
pedestal_mv, the held step of the last sample, with the first step, their
difference and the time from the trk fall to the read instant.
"""

import os
import sys

import numpy as np

from simtah.benches.ngspice import POST_VARIABLES, signoff_environment
from simtah.measure.waveform import check_time, crossings, read_pairs, read_raw

# Record description written by the deck
RECORD_KEYS = {"steps": int, "first_sample": float, "period": float, "read_offset": float}

# Vectors the deck writes
VECTORS = ("time", "v(vout)", "v(vin)", "v(trk)")


def read_record(path):
    """Return the record description of pedestal_record.txt as a dict.

    The file holds one line of key and value pairs, as the deck echoes it.
    Raises ValueError on a missing, unknown or repeated key or an unreadable value.
    """
    record = read_pairs(path, RECORD_KEYS)
    if record["read_offset"] >= record["period"]:
        raise ValueError(f"{path}: read_offset {record['read_offset']:.4g} s must be shorter "
                         f"than the period {record['period']:.4g} s")
    return record


def held_steps(time, vout, vin, trk, record, level):
    """Return the held steps, vout less vin, and the hold times at each read instant.

    The read instants are first_sample + k * period + read_offset for k below
    steps. Each must lie in a hold phase: the last crossing of trk through
    level before it is a fall, less than one period earlier. The hold time is
    the read instant less that fall. Raises ValueError when a read instant
    lies outside the simulated time or outside a hold phase.
    """
    check_time(time)
    reads = record["first_sample"] + np.arange(record["steps"]) * record["period"] \
        + record["read_offset"]
    if reads[0] < time[0] or reads[-1] > time[-1]:
        raise ValueError(f"read times {reads[0]:.4g} to {reads[-1]:.4g} s lie outside the "
                         f"simulated {time[0]:.4g} to {time[-1]:.4g} s")
    rises, falls = crossings(time, trk, level)
    holds = []
    for read in reads:

        # Find the last edge of trk before the read
        last_rise = rises[rises < read]
        last_fall = falls[falls < read]
        if not last_fall.size or (last_rise.size and last_rise[-1] > last_fall[-1]):
            raise ValueError(f"trk is not in hold at the read time {read * 1e9:.4g} ns")
        if read - last_fall[-1] >= record["period"]:
            raise ValueError(f"trk last fell {(read - last_fall[-1]) * 1e9:.4g} ns before the "
                             f"read time {read * 1e9:.4g} ns, a period or more")
        holds.append(read - last_fall[-1])
    steps = np.interp(reads, time, vout) - np.interp(reads, time, vin)
    return steps, np.array(holds)


def figures(folder, vdd):
    """Return the figures of one run in folder as a list of (name, value).

    pedestal_mv is the step of the last read, the one furthest from start-up.
    """
    record = read_record(os.path.join(folder, "pedestal_record.txt"))
    waves = read_raw(os.path.join(folder, "pedestal.raw"))
    for name in VECTORS:
        if name not in waves:
            raise ValueError(f"pedestal.raw has no vector '{name}'")
    steps, holds = held_steps(waves["time"], waves["v(vout)"], waves["v(vin)"], waves["v(trk)"],
                              record, vdd / 2)
    return [("pedestal_mv", steps[-1] * 1e3), ("pedestal_first_mv", steps[0] * 1e3),
            ("pedestal_drift_uv", (steps[-1] - steps[0]) * 1e6), ("hold_ns", holds[-1] * 1e9)]


def main():
    """Print the figures of the run in $SIGNOFF_DIR."""
    try:
        folder, vdd = signoff_environment(POST_VARIABLES)
        results = figures(folder, float(vdd))
    except (OSError, ValueError) as error:
        print(f"pedestal: {error}", file=sys.stderr)
        return 1

    # Print 1 nV of the step, so mismatch samples differ
    for name, value in results:
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
