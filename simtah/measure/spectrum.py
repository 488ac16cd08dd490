"""Spectral figures of a coherent record."""

from dataclasses import dataclass

import numpy as np

from simtah.measure import coherent
from simtah.measure.inputs import as_count, as_record

# Harmonic orders counted in THD
HARMONICS = tuple(range(2, 10))

# SNDR above the ideal figure by more than this flags the record
BETTER_THAN_IDEAL_DB = 0.5


@dataclass(frozen=True)
class Spectrum:
    """Figures of one coherent record.

    power holds the one-sided power of each bin. spur_bin is the largest bin
    other than DC and the signal, and worst_harmonic the order of the largest
    harmonic. Each is None when the record has no power outside the signal
    bin, and worst_harmonic also when every harmonic folds onto DC or the
    signal.
    """

    n: int
    cycles: int
    power: np.ndarray
    harmonic_bins: dict
    sfdr_db: float
    sndr_db: float
    snr_db: float
    thd_db: float
    enob: float
    spur_bin: int | None
    worst_harmonic: int | None
    flags: tuple


def ideal_sndr_db(bits):
    """Return the SNDR of an ideal N-bit quantizer for a full-scale sine, 6.02 N + 1.76 dB."""
    bits = as_count(bits, "resolution in bits")
    return 6.02 * bits + 1.76


def fold(bin_index, n):
    """Return the bin of the first Nyquist zone onto which bin_index aliases."""
    bin_index %= n
    return n - bin_index if 2 * bin_index > n else bin_index


def harmonic_bins(n, cycles, orders=HARMONICS):
    """Return {order: folded bin} for each harmonic order of the tone at bin cycles."""
    return {order: fold(order * cycles, n) for order in orders}


def bin_power(record):
    """Return the one-sided power of each rfft bin of record.

    A sine of amplitude A at a bin between DC and Nyquist reads A**2 / 2. The
    Nyquist bin of an even record has no mirror image, so it is not doubled.
    """
    n = record.size
    power = np.abs(np.fft.rfft(record)) ** 2 / n**2
    power[1:] *= 2
    if n % 2 == 0:
        power[-1] /= 2
    return power


def _ratio_db(numerator, denominator):
    """Return 10 log10 of a power ratio, infinite when the denominator is zero."""
    return float(10 * np.log10(numerator / denominator)) if denominator > 0 else np.inf


def analyze(samples, cycles, bits=None, check=True):
    """Return the Spectrum of a coherent record with no window.

    The signal is the single bin at cycles. Bin 0 is out of every sum and of
    the spur search. Harmonics 2 to 9 are folded into the first Nyquist zone;
    a harmonic that folds onto DC or onto the signal is left out. With bits
    given, an SNDR that beats ideal_sndr_db(bits) by more than 0.5 dB is
    flagged. A record with no power outside the signal bin reads an infinite
    SNDR and is flagged. With check False the record check is skipped, so a
    tone that shares a factor with the length can still be analysed.
    """
    record = as_record(samples, "record")
    n = record.size
    if check:
        n, cycles = coherent.check_record(n, cycles)
    else:
        n, cycles = coherent.check_cycles(n, cycles)
    if bits is not None:
        bits = as_count(bits, "resolution in bits")

    # Bin powers, DC removed from every sum
    power = bin_power(record)
    signal = power[cycles]
    others = power.copy()
    others[[0, cycles]] = 0.0
    if not signal > 0:
        raise ValueError(f"the record has no power at the signal bin {cycles}")

    # Harmonic bins, each counted once
    harmonics = {order: index for order, index in harmonic_bins(n, cycles).items()
                 if index not in (0, cycles)}
    harmonic_set = sorted(set(harmonics.values()))
    distortion = others[harmonic_set].sum()
    noise = np.delete(others, harmonic_set).sum()
    outside = others.sum()

    # Rounding in rfft leaves about (n eps)**2 of the signal in every bin
    floor = signal * (n * np.finfo(float).eps) ** 2
    flags = []
    spur_bin = int(np.argmax(others[1:]) + 1)
    worst_harmonic = max(harmonics, key=lambda order: (others[harmonics[order]], -order),
                         default=None)
    if outside <= floor:
        sndr = snr = sfdr = np.inf
        thd = -np.inf
        spur_bin = worst_harmonic = None
        flags.append("no power outside the signal bin, so SNDR is infinite and the record "
                     "does not exercise the converter")
    else:
        sndr = _ratio_db(signal, outside)
        snr = _ratio_db(signal, noise)
        sfdr = _ratio_db(signal, others[spur_bin])
        thd = -_ratio_db(signal, distortion)
    enob = (sndr - 1.76) / 6.02
    if bits is not None and sndr > ideal_sndr_db(bits) + BETTER_THAN_IDEAL_DB:
        flags.append(f"SNDR {sndr:.2f} dB beats the ideal {ideal_sndr_db(bits):.2f} dB of "
                     f"{bits} bits by more than {BETTER_THAN_IDEAL_DB} dB, so the record does "
                     f"not exercise the converter")

    return Spectrum(n=n, cycles=cycles, power=power, harmonic_bins=harmonics,
                    sfdr_db=sfdr, sndr_db=sndr, snr_db=snr, thd_db=thd, enob=enob,
                    spur_bin=spur_bin, worst_harmonic=worst_harmonic, flags=tuple(flags))
