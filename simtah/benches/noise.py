"""Post script of the noise bench.

Reads noise.raw and noise_record.txt from $SIGNOFF_DIR and prints hand_uv,
trnoise_uv and ktc_error_pct.
"""

import math
import os
import sys

import numpy as np

from simtah.benches.fft import held_samples
from simtah.benches.ngspice import POST_VARIABLES, signoff_environment
from simtah.measure.waveform import read_pairs, read_raw

# Files of one run
RAW = "noise.raw"
RECORD = "noise_record.txt"

# Record description written by the deck
RECORD_KEYS = {"samples": int, "first_sample": float, "period": float, "read_offset": float,
               "hold_pf": float, "ron_ohm": float, "ron_trk_v": float, "ktc_uv": float}

# Least record of the ktc_agreement row (DR-12)
MIN_SAMPLES = 1024

# Boltzmann constant, J/K
BOLTZMANN = 1.380649e-23


def read_record(path):
    """Return the record description of noise_record.txt as a dict.

    The file holds one line of key and value pairs, as the deck echoes it.
    Raises ValueError on a missing, unknown or repeated key, an unreadable
    value, a value that is not positive and finite, or fewer than
    MIN_SAMPLES samples.
    """
    record = read_pairs(path, RECORD_KEYS)
    if record["samples"] < MIN_SAMPLES:
        raise ValueError(f"{path}: the record needs at least {MIN_SAMPLES} samples, got {record['samples']}")
    return record


def rms_about_mean(samples):
    """Return the rms of samples about their mean.

    Raises ValueError on fewer than 2 samples or a non-finite sample.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 2:
        raise ValueError("the rms needs a row of at least 2 samples")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the samples hold non-finite values")
    return float(np.sqrt(np.mean((samples - samples.mean()) ** 2)))


def hand_ktc_uv(hold_pf, temp_c):
    """Return sqrt(k T / C) in uV for C in pF and T in degrees Celsius."""
    kelvin = temp_c + 273.15
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise ValueError(f"temperature {temp_c} C is not above absolute zero")
    if not math.isfinite(hold_pf) or hold_pf <= 0:
        raise ValueError(f"hold capacitance {hold_pf} pF is not positive")
    return math.sqrt(BOLTZMANN * kelvin / (hold_pf * 1e-12)) * 1e6


def error_pct(trnoise_uv, ktc_uv, hand_uv):
    """Return the larger of the two rms differences, in percent.

    One is the transient's rms against the .noise integral, the other the
    .noise integral against kT/C by hand, each relative to its reference.
    """
    transient = abs(trnoise_uv - ktc_uv) / ktc_uv * 100
    reference = abs(ktc_uv - hand_uv) / hand_uv * 100
    return max(transient, reference)


def figures(folder, vdd, temp_c):
    """Return the figures of one run in folder as a list of (name, value).

    Raises ValueError when the on-resistance was not read in track, when
    noise.raw lacks time or v(vout), or on a garbled file.
    """
    record = read_record(os.path.join(folder, RECORD))

    # Check that both current steps fell in track
    if record["ron_trk_v"] < vdd / 2:
        raise ValueError(f"trk fell to {record['ron_trk_v']:.4g} V during the on-resistance steps, "
                         f"below half of vdd, so ron_ohm was not read in track")

    # Read the held samples
    waves = read_raw(os.path.join(folder, RAW))
    for name in ("time", "v(vout)"):
        if name not in waves:
            raise ValueError(f"{RAW} has no vector '{name}'")
    samples = held_samples(waves["time"], waves["v(vout)"], record["first_sample"],
                           record["period"], record["read_offset"], record["samples"])

    # Compare the three noise figures
    trnoise_uv = rms_about_mean(samples) * 1e6
    hand_uv = hand_ktc_uv(record["hold_pf"], temp_c)
    error = error_pct(trnoise_uv, record["ktc_uv"], hand_uv)
    return [("hand_uv", hand_uv), ("trnoise_uv", trnoise_uv), ("ktc_error_pct", error)]


def main():
    """Print the figures of the run in $SIGNOFF_DIR."""
    try:
        folder, vdd, temp = signoff_environment(POST_VARIABLES + ("SIGNOFF_TEMP",))
        results = figures(folder, float(vdd), float(temp))
    except (OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
