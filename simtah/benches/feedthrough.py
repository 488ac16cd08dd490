"""Post script of the feedthrough bench.

Reads feedthrough_record.txt, one raw file for each off state and the
ngspice log run.log from $SIGNOFF_DIR. It prints ft_db once for each state,
so the row judges the worst, and notes each state's figure and the worst
state on stderr.
"""

import math
import os
import sys

import numpy as np

from simtah.benches.ngspice import POST_VARIABLES, check_operating_point, signoff_environment
from simtah.measure.waveform import check_time, read_pairs, read_raw

# Off states in the order the deck runs them, with the levels of trk, hld
# and ben as fractions of vdd
STATES = {
    "hold": (0, 1, 1),
    "gap": (0, 0, 1),
    "ben_low": (1, 0, 0),
    "reset": (0, 0, 0),
}

# Files the deck writes, and the log of ngspice that signoff keeps beside them
RECORD = "feedthrough_record.txt"
RAW = "feedthrough_{state}.raw"
LOG = "run.log"

# Record description written by the deck
RECORD_KEYS = {"tone_hz": float, "settle_cycles": int, "record_cycles": int}

# Resampling density of the recorded cycles
POINTS_PER_CYCLE = 1000

# Least input amplitude in V. The deck drives 1 V, so less than half of it
# means the record is not the bench's tone.
LEAST_INPUT = 0.5

# Least output amplitude in V that counts as a tone. A simulated hold node
# always carries some, so less than this marks a vout that did not move.
LEAST_OUTPUT = 1e-12

# Largest distance of a clock pin from its state level, as a fraction of vdd
PIN_TOLERANCE = 0.1

# ngspice's words for a solved start of a transient
SOLVED_START = "initial transient solution"


def read_record(path):
    """Return the record description of feedthrough_record.txt as a dict.

    Raises ValueError on a missing, unknown or repeated key, an unreadable
    value, or a count that is not a positive whole number.
    """
    return read_pairs(path, RECORD_KEYS)


def check_log(path, runs):
    """Raise ValueError unless the ngspice log shows runs solved starts and no fallback.

    When ngspice finds no operating point it falls back to a transient of
    its own from a start of its own, and the hold node then starts wherever
    that left it, so such a run is not a measurement of the stated start.
    """
    with open(path) as handle:
        text = handle.read().lower()
    check_operating_point(text, path)
    solved = text.count(SOLVED_START)
    if solved != runs:
        raise ValueError(f"{path}: expected {runs} solved transient starts, found {solved}")


def check_pins(waves, levels, vdd, state, start):
    """Raise ValueError unless trk, hld and ben stay at the levels of state from start on.

    The deck enters each state from a track phase, so the pins move before
    start and are judged only over the record.
    """
    for name in ("time", "v(trk)", "v(hld)", "v(ben)"):
        if name not in waves:
            raise ValueError(f"state {state}: the waveform has no vector '{name}'")
    inside = waves["time"] >= start
    if not inside.any():
        raise ValueError(f"state {state}: the waveform ends before the record at {start:.4g} s")
    for pin, level in zip(("trk", "hld", "ben"), levels):
        distance = np.max(np.abs(waves[f"v({pin})"][inside] - level * vdd))
        if distance > PIN_TOLERANCE * vdd:
            raise ValueError(f"state {state}: {pin} strays {distance:.4g} V from {level * vdd:.4g} V")


def tone_amplitude(time, values, frequency, start, cycles):
    """Return the amplitude of values at frequency over whole cycles from start.

    The waveform is resampled on a uniform grid and fitted by least squares
    with a constant, a straight line and the tone. The hold node drifts on
    leakage, and a drift of r volts a second alone would read 2 r / (2 pi f)
    in the tone's bin, so the line takes it out. With no drift the result is
    the amplitude of the tone's bin of a DFT over the same cycles.
    Raises ValueError when the cycles lie outside the simulated time.
    """
    check_time(time)
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise ValueError(f"recorded cycles {start:.4g} to {stop:.4g} s lie outside the "
                         f"simulated {time[0]:.4g} to {time[-1]:.4g} s")

    # Resample whole cycles
    grid = start + np.arange(cycles * POINTS_PER_CYCLE) / (POINTS_PER_CYCLE * frequency)
    samples = np.interp(grid, time, values)

    # Fit offset, drift and tone together
    phase = 2 * np.pi * frequency * (grid - start)
    centred = (grid - grid.mean()) / (stop - start)
    basis = np.column_stack((np.ones_like(grid), centred, np.cos(phase), np.sin(phase)))
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(math.hypot(coefficients[2], coefficients[3]))


def state_db(waves, record):
    """Return 20 log10 of the amplitude of vout over that of vin, in dB.

    Raises ValueError on a missing vector, an input below LEAST_INPUT or an
    output below LEAST_OUTPUT.
    """
    for name in ("time", "v(vin)", "v(vout)"):
        if name not in waves:
            raise ValueError(f"the waveform has no vector '{name}'")
    frequency = record["tone_hz"]
    start = record["settle_cycles"] / frequency
    cycles = record["record_cycles"]
    input_amplitude = tone_amplitude(waves["time"], waves["v(vin)"], frequency, start, cycles)
    output_amplitude = tone_amplitude(waves["time"], waves["v(vout)"], frequency, start, cycles)
    if input_amplitude < LEAST_INPUT:
        raise ValueError(f"vin carries {input_amplitude:.4g} V at {frequency:.4g} Hz, "
                         f"less than {LEAST_INPUT} V")
    if output_amplitude < LEAST_OUTPUT:
        raise ValueError(f"vout carries {output_amplitude:.4g} V at {frequency:.4g} Hz, "
                         f"less than {LEAST_OUTPUT} V, so it did not move")
    return 20 * math.log10(output_amplitude / input_amplitude)


def figures(folder, vdd):
    """Return (state, ft_db) for every off state of the run in folder."""
    record = read_record(os.path.join(folder, RECORD))
    check_log(os.path.join(folder, LOG), len(STATES))
    results = []
    for state, levels in STATES.items():
        path = os.path.join(folder, RAW.format(state=state))
        waves = read_raw(path)
        check_pins(waves, levels, vdd, state, record["settle_cycles"] / record["tone_hz"])
        try:
            results.append((state, state_db(waves, record)))
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from error
    return results


def worst(results):
    """Return the (state, ft_db) of results with the greatest ft_db."""
    if not results:
        raise ValueError("no state was measured")
    return max(results, key=lambda item: item[1])


def main():
    """Print ft_db of each off state of the run in $SIGNOFF_DIR."""
    try:
        folder, vdd = signoff_environment(POST_VARIABLES)
        results = figures(folder, float(vdd))
    except (OSError, ValueError) as error:
        print(f"feedthrough: {error}", file=sys.stderr)
        return 1
    for state, value in results:
        print(f"feedthrough: state {state}, ft_db {value:.4f}", file=sys.stderr)
        print(f"ft_db = {value:.4f}")
    state, value = worst(results)
    print(f"feedthrough: worst state {state}, ft_db {value:.4f}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
