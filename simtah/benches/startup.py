"""Command of the start-up bench.

signoff runs it for one point at a time, from the project's root, with
signoff sim. It writes startup.sp in $SIGNOFF_DIR around
benches/soa_bench.spice, drives the input to 1.65 V and then ramps the
supply from 0 V as the soa bench does, releases reset after 1209 ns and
samples at 10 MS/s with the input held for 2 ms. It reads
the boost capacitor's top plate 1 ns before the end of each hold phase and
prints how many samples and how long the precharge needs to come within
10 mV of its final level.
"""

import os
import sys

import numpy as np

from simtah.benches import soa
from simtah.benches.ngspice import COMMAND_VARIABLES, check_clock_library, run_ngspice, signoff_environment
from simtah.checks import soa as soa_check
from simtah.measure.waveform import crossings, read_raw

# Bench files, from the project's root
DECK = "startup.sp"
RAW = "startup.raw"
LOG = "startup_ngspice.txt"

# Samples after the first ben rise, 2 ms at 10 MS/s
SAMPLES = 20000

# Input level in V, held through the whole run
INPUT_LEVEL = 1.65

# Largest distance of a settled sample from the final level, in V
SETTLED = 0.010

# Top plate read point, before each fall of hld, in ns
TOP_LEAD = 1.0

# Nets saved, and the top plate read from them
TOP_PLATE = "xdut.xswitch.top"
SAVED = ["vin", "trk", "hld", "ben", "xdut.xswitch.gate", TOP_PLATE, soa.PRECHARGE_GATE,
         soa.PRECHARGE_TWIN]

# Transient settings, looser than the soa bench's (doc/soa.md)
RELTOL = "1e-4"
MAX_STEP = "1n"


def stop_time(samples):
    """Return the end of the transient in ns, one period after the last sample starts."""
    return soa.boundary(samples)


def write_deck(folder, root, header, netlist, samples):
    """Write startup.sp in folder and return its path."""
    saves = " ".join(f"v({net})" for net in SAVED)
    reset = soa.pwl([(0.0, 0), (soa.FIRST_RELEASE, 0), (soa.FIRST_RELEASE + soa.EDGE, "{vdd}")])
    lines = [
        *soa.deck_head("start-up bench of tah", root, header, netlist, "simtah.benches.startup"),
        "* Input driven from 0 V before the supply ramps, then held, reset released once",
        soa.supply_line(soa.SUPPLY_RAMP),
        f"vin vin 0 {soa.pwl([(0.0, 0), (soa.INPUT_SLEW, INPUT_LEVEL)])}",
        f"vrst rst_a 0 {reset}",
        "vrun run_a 0 dc {vdd}",
        "",
        "* Relative tolerance loosened for the 2 ms run, after the body's options",
        f".options reltol={RELTOL}",
        "",
        ".control",
        "set num_threads=1",
        f"save {saves}",
        f"tran 10p {stop_time(samples):.4f}n 0 {MAX_STEP}",
        f"write {RAW}",
        ".endc",
        ".end",
    ]
    return soa.write_lines(folder, DECK, lines)


def hold_ends(nodes, vdd):
    """Return the instants in ns where hld falls through half of vdd."""
    _, falls = crossings(nodes["time"] * 1e9, soa.finite_wave(nodes, "hld"), vdd / 2)
    return [float(instant) for instant in falls]


def top_samples(nodes, vdd, samples):
    """Return (instants in ns, top plate in V) 1 ns before each of the first samples hold ends.

    Raises ValueError when fewer hold phases end after the first ben rise.
    """
    ends = [end for end in hold_ends(nodes, vdd) if end > soa.boundary(0)]
    if len(ends) < samples:
        raise ValueError(f"{len(ends)} hold phases end after the first ben rise, expected {samples}")
    instants = np.array(ends[:samples]) - TOP_LEAD
    top = soa.finite_wave(nodes, TOP_PLATE)
    return instants, np.interp(instants * 1e-9, nodes["time"], top)


def settle(levels):
    """Return (index of the first sample from which every sample is settled, largest late error in V).

    The final level is the last sample. The late error is the largest
    distance from it over the last quarter of the samples.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.size < 4:
        raise ValueError(f"{levels.size} samples, at least 4 needed")
    error = np.abs(levels - levels[-1])
    outside = np.flatnonzero(error > SETTLED)
    first = int(outside[-1]) + 1 if outside.size else 0
    late = float(np.max(error[levels.size - levels.size // 4:]))
    return first, late


def figures(nodes, vdd, samples):
    """Return the printed lines of one run's waves.

    Raises ValueError when a net is missing or not a number, when the run
    holds too few samples, or when the top plate still moves by more than
    10 mV in the last quarter of the samples.
    """
    instants, levels = top_samples(nodes, vdd, samples)
    first, late = settle(levels)
    if late > SETTLED:
        raise ValueError(f"the top plate moves {late * 1e3:.2f} mV from its final level in the last "
                         f"quarter of the samples, more than {SETTLED * 1e3:.0f} mV")

    # Precharge gate and twin over the last period
    last = soa.window(nodes, instants[-1] + TOP_LEAD - soa.PERIOD, instants[-1] + TOP_LEAD)
    pg = soa.finite_wave(last, soa.PRECHARGE_GATE)
    pgb = soa.finite_wave(last, soa.PRECHARGE_TWIN)

    # Figures, then notes
    return [f"startup_samples = {first}",
            f"startup_us = {(instants[first] + TOP_LEAD) * 1e-3:.4f}",
            f"top_first_v = {levels[0]:.4f}",
            f"top_final_v = {levels[-1]:.4f}",
            f"late_error_mv = {late * 1e3:.3f}",
            f"pg_final_v = {float(np.max(pg)):.4f}",
            f"pgb_final_v = {float(np.max(pgb)):.4f}",
            f"note: first settled hold phase ends at {(instants[first] + TOP_LEAD) * 1e-3:.4f} us, "
            f"sample {first} of {samples} after the first ben rise at {soa.boundary(0) * 1e-3:.5f} us",
            f"note: top plate {levels[0]:.4f} V in the first hold phase, {levels[-1]:.4f} V in the last"]


def main():
    """Run the bench in $SIGNOFF_DIR and print its figures."""
    try:
        folder, header, netlist, vdd = signoff_environment(COMMAND_VARIABLES)
        samples = int(float(os.environ.get("SIGNOFF_STARTUP_SAMPLES", SAMPLES)))
        if samples < 4:
            raise ValueError(f"{samples} samples, at least 4 needed")

        # Simulate
        check_clock_library(os.getcwd())
        print(f"startup: {samples} samples, {stop_time(samples) * 1e-3:.1f} us, in {folder}", file=sys.stderr)
        write_deck(folder, os.getcwd(), header, netlist, samples)
        run_ngspice(folder, DECK, LOG)

        # Read the top plate
        print("startup: reading the waveform", file=sys.stderr)
        nodes = soa_check.node_waves(read_raw(os.path.join(folder, RAW)))
        lines = figures(nodes, float(vdd), samples)
    except (OSError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
