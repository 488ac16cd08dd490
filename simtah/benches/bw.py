"""Post script of the bw bench.

Reads bw.raw and bw_record.txt from $SIGNOFF_DIR, prints f3db_mhz once for
each input level, and writes the gain of every tone to bw_response.txt.
"""

import os
import sys

import numpy as np

from simtah.benches.ngspice import signoff_environment
from simtah.measure.waveform import check_time, read_raw

# Gain at the -3 dB frequency, as a ratio of amplitudes
HALF_POWER = 1 / np.sqrt(2)

# Points of the uniform grid that each window is read on
GRID_POINTS = 8192

# Largest distance of the mean input from its level, in V
LEVEL_TOLERANCE = 1e-3

# Largest relative error of an input tone's amplitude read from the window
AMPLITUDE_TOLERANCE = 0.02

# Largest vout component outside DC and the tones, relative to the tone amplitude
RESIDUAL_LIMIT = 0.01

# Largest fraction of a cycle by which a tone may miss whole cycles in the window
CYCLE_TOLERANCE = 1e-6

# Vectors that the deck writes
VECTORS = ("time", "v(vin)", "v(vout)")


def read_record(path):
    """Return the record of bw_record.txt as a dict of float arrays and floats.

    The file holds the lines levels, windows, window_length, amplitude and
    tones, each a key followed by numbers. Raises ValueError on a missing,
    unknown or repeated key, an unreadable number, unequal counts of levels
    and windows, a value that is not positive, tones that do not rise, or
    a tone that does not make whole cycles in the window.
    """
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    record = {}
    for words in lines:
        key, values = words[0], words[1:]
        if key not in ("levels", "windows", "window_length", "amplitude", "tones"):
            raise ValueError(f"{path}: unknown key '{key}'")
        if key in record:
            raise ValueError(f"{path}: key '{key}' given twice")
        if not values:
            raise ValueError(f"{path}: key '{key}' has no value")
        try:
            numbers = np.array([float(value) for value in values])
        except ValueError as error:
            raise ValueError(f"{path}: unreadable value in line '{' '.join(words)}'") from error
        if not np.all(np.isfinite(numbers)) or np.any(numbers <= 0):
            raise ValueError(f"{path}: '{key}' must be positive finite numbers")
        record[key] = numbers
    missing = [key for key in ("levels", "windows", "window_length", "amplitude", "tones")
               if key not in record]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")

    # Check the single values
    for key in ("window_length", "amplitude"):
        if record[key].size != 1:
            raise ValueError(f"{path}: '{key}' must be one number")
        record[key] = float(record[key][0])

    # Check the levels against the windows
    if record["levels"].size != record["windows"].size:
        raise ValueError(f"{path}: {record['levels'].size} levels but "
                         f"{record['windows'].size} windows")

    # Check the tones
    tones = record["tones"]
    if tones.size < 2 or np.any(np.diff(tones) <= 0):
        raise ValueError(f"{path}: tones must be at least 2 rising frequencies")
    cycles = tones * record["window_length"]
    for tone, count in zip(tones, cycles):
        if abs(count - round(count)) > CYCLE_TOLERANCE:
            raise ValueError(f"{path}: tone {tone / 1e6:g} MHz makes {count:.6f} cycles in the "
                             f"window, not a whole number")
    return record


def window_spectrum(time, values, start, length):
    """Return the one-sided complex amplitudes of values over the window.

    The values are read on GRID_POINTS uniform instants from start, and bin
    k of the result is the frequency k / length. Raises ValueError when the
    window lies outside the simulated time.
    """
    check_time(time)
    if start < time[0] or start + length > time[-1]:
        raise ValueError(f"window {start * 1e9:.3f} to {(start + length) * 1e9:.3f} ns lies "
                         f"outside the simulated {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns")
    grid = start + np.arange(GRID_POINTS) * length / GRID_POINTS
    spectrum = np.fft.rfft(np.interp(grid, time, values)) / GRID_POINTS
    spectrum[1:] *= 2
    return spectrum


def level_gains(time, vin, vout, level, start, length, amplitude, tones):
    """Return the gain from vin to vout at each tone in one window.

    Raises ValueError when the mean input misses level by more than
    LEVEL_TOLERANCE, an input tone misses amplitude by more than
    AMPLITUDE_TOLERANCE, or vout holds more than RESIDUAL_LIMIT of amplitude
    outside DC and the tones.
    """
    inputs = window_spectrum(time, vin, start, length)
    outputs = window_spectrum(time, vout, start, length)
    bins = np.rint(tones * length).astype(int)
    if bins[-1] >= inputs.size:
        raise ValueError(f"tone {tones[-1] / 1e6:g} MHz lies above the grid's Nyquist frequency")

    # Check the input
    mean = float(inputs[0].real)
    if abs(mean - level) > LEVEL_TOLERANCE:
        raise ValueError(f"input averages {mean:.4f} V in the window at {start * 1e9:.3f} ns, "
                         f"not the level {level:g} V")
    for tone, value in zip(tones, np.abs(inputs[bins])):
        if abs(value / amplitude - 1) > AMPLITUDE_TOLERANCE:
            raise ValueError(f"input tone {tone / 1e6:g} MHz reads {value * 1e3:.4f} mV at "
                             f"{level:g} V, not {amplitude * 1e3:g} mV")

    # Check that vout holds only the tones
    others = np.abs(outputs)
    others[0] = 0
    others[bins] = 0
    worst = int(np.argmax(others))
    if others[worst] > RESIDUAL_LIMIT * amplitude:
        raise ValueError(f"vout holds {others[worst] * 1e6:.2f} uV at {worst / length / 1e6:g} MHz "
                         f"outside the tones at {level:g} V, more than "
                         f"{RESIDUAL_LIMIT:.0%} of the tone amplitude")
    return np.abs(outputs[bins] / inputs[bins])


def f3db(tones, gains):
    """Return the frequency at which the gain first falls through -3 dB.

    It interpolates between the two tones that bracket the crossing, on a
    straight line of 1 / gain^2 against frequency^2, which is exact for a
    single pole. Raises ValueError when the lowest tone is already at or
    below -3 dB or the highest tone is still above it.
    """
    below = np.flatnonzero(gains <= HALF_POWER)
    if not below.size:
        raise ValueError(f"the gain at the highest tone, {tones[-1] / 1e6:g} MHz, is "
                         f"{20 * np.log10(gains[-1]):.3f} dB, above -3 dB")
    upper = int(below[0])
    if upper == 0:
        raise ValueError(f"the gain at the lowest tone, {tones[0] / 1e6:g} MHz, is "
                         f"{20 * np.log10(gains[0]):.3f} dB, at or below -3 dB")

    # Interpolate 1 / gain^2 on frequency^2
    low_x, high_x = tones[upper - 1] ** 2, tones[upper] ** 2
    low_y, high_y = gains[upper - 1] ** -2, gains[upper] ** -2
    crossing = low_x + (2 - low_y) * (high_x - low_x) / (high_y - low_y)
    return float(np.sqrt(crossing))


def figures(folder):
    """Return the levels, the tones and the gains of one run, and f3db in MHz at each level."""
    record = read_record(os.path.join(folder, "bw_record.txt"))
    waves = read_raw(os.path.join(folder, "bw.raw"))
    for name in VECTORS:
        if name not in waves:
            raise ValueError(f"bw.raw has no vector '{name}'")

    # Read each level's window
    gains, results = [], []
    for level, start in zip(record["levels"], record["windows"]):
        level_gain = level_gains(waves["time"], waves["v(vin)"], waves["v(vout)"], level, start,
                                 record["window_length"], record["amplitude"], record["tones"])
        try:
            frequency = f3db(record["tones"], level_gain)
        except ValueError as error:
            raise ValueError(f"at {level:g} V, {error}") from error
        gains.append(level_gain)
        results.append(frequency / 1e6)
    return record, np.array(gains), results


def write_response(path, record, gains):
    """Write the gain of every tone at every level to path."""
    with open(path, "w") as handle:
        handle.write("# level_v tone_mhz gain_db\n")
        for level, level_gain in zip(record["levels"], gains):
            for tone, gain in zip(record["tones"], level_gain):
                handle.write(f"{level:g} {tone / 1e6:g} {20 * np.log10(gain):.5f}\n")


def main():
    """Print f3db_mhz at each level of the run in $SIGNOFF_DIR."""
    try:
        folder, = signoff_environment(("SIGNOFF_DIR",))
        record, gains, results = figures(folder)
        write_response(os.path.join(folder, "bw_response.txt"), record, gains)
    except (OSError, ValueError) as error:
        print(f"bw: {error}", file=sys.stderr)
        return 1

    # Print one figure a level, so the row judges the least
    for level, frequency in zip(record["levels"], results):
        print(f"level {level:g} V")
        print(f"f3db_mhz = {frequency:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
