"""Warm-up of the fft record.

python -m simtah.benches.warmup FOLDER reads fft_probe.raw and
fft_record.txt of one run of the fft_probe or fft_probe_quiet deck. It
reads the boost capacitor's top plate 1 ns before the end of every hold
phase up to the record's last sample, and prints the first hold phase from
which the top plate stays within 10 mV of its level before the last sample.
It fails when that hold phase comes after the one before the record's
first sample, so that the record would start before the booster reaches
full swing.
"""

import argparse
import os
import sys

import numpy as np

from simtah.benches import fft, soa, startup
from simtah.checks import soa as soa_check
from simtah.measure.waveform import read_raw

# Files of one run
PROBE_RAW = "fft_probe.raw"
RECORD = "fft_record.txt"


def hold_levels(nodes, vdd, record):
    """Return (hold end instants in ns, top plate levels in V, index of the record's first hold phase).

    The hold phases are those that end before the record's last sample.
    Raises ValueError when no hold phase ends before the first sample or
    when the waves stop before the last sample.
    """
    first = record["first_sample"] * 1e9
    last = first + (record["samples"] - 1) * record["period"] * 1e9
    if nodes["time"][-1] * 1e9 < last:
        raise ValueError(f"the waves end at {nodes['time'][-1] * 1e6:.4f} us, before the record's last "
                         f"sample at {last * 1e-3:.4f} us")
    ends = np.array([end for end in startup.hold_ends(nodes, vdd) if end < last])
    before = np.flatnonzero(ends < first)
    if not before.size:
        raise ValueError(f"no hold phase ends before the record's first sample at {first * 1e-3:.4f} us")
    top = soa.finite_wave(nodes, startup.TOP_PLATE)
    levels = np.interp((ends - startup.TOP_LEAD) * 1e-9, nodes["time"], top)
    return ends, levels, int(before[-1])


def figures(nodes, vdd, record):
    """Return the printed lines of one run.

    Raises ValueError when the top plate before the record's first sample is
    more than 10 mV from its level before the last sample.
    """
    ends, levels, start = hold_levels(nodes, vdd, record)
    settled, _ = startup.settle(levels)
    drift = abs(levels[start] - levels[-1])
    if settled > start:
        raise ValueError(f"the top plate reaches full swing in hold phase {settled}, after hold phase "
                         f"{start} before the record's first sample, {drift * 1e3:.2f} mV from its last level")
    return [f"warmup_settled_hold = {settled}",
            f"record_first_hold = {start}",
            f"record_first_top_v = {levels[start]:.4f}",
            f"record_last_top_v = {levels[-1]:.4f}",
            f"record_drift_mv = {drift * 1e3:.3f}",
            f"note: hold phases end at {ends[0]:.2f} ns first, {ends[start]:.2f} ns before the record "
            f"and {ends[-1]:.2f} ns before its last sample",
            "note: top plate by hold phase " + " ".join(f"{value:.4f}" for value in levels[:start + 1])]


def main(arguments=None):
    """Print the warm-up figures of one run folder and return 0, or 1 when they cannot be made."""
    parser = argparse.ArgumentParser(prog="python -m simtah.benches.warmup",
                                     description="Check that an fft record starts at full boost.")
    parser.add_argument("folder", help="run folder of the fft_probe or fft_probe_quiet deck")
    parser.add_argument("--vdd", type=float, default=3.3, help="supply of the run in V")
    options = parser.parse_args(arguments)
    try:
        print(f"warmup: reading {options.folder}", file=sys.stderr)
        record = fft.read_record(os.path.join(options.folder, RECORD))
        nodes = soa_check.node_waves(read_raw(os.path.join(options.folder, PROBE_RAW)))
        lines = figures(nodes, options.vdd, record)
    except (OSError, ValueError) as error:
        print(f"warmup: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
