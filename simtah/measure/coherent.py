"""Coherent test tones."""

import math

import numpy as np

from simtah.measure.inputs import LEAST_SAMPLES, as_count, as_positive

# Longest record, which keeps the prime search small
MOST_SAMPLES = 2**32


def check_cycles(n, cycles):
    """Raise ValueError unless a tone of cycles in n samples lies between DC and Nyquist."""
    n = as_count(n, "sample count", LEAST_SAMPLES, MOST_SAMPLES)
    cycles = as_count(cycles, "cycle count", 0)
    if cycles == 0 or 2 * cycles >= n:
        raise ValueError(f"cycle count {cycles} must lie above 0 and below n/2 = {n / 2:g}, "
                         f"so the tone sits between DC and Nyquist")
    return n, cycles


def check_record(n, cycles):
    """Raise ValueError unless cycles and n share no factor.

    A shared factor g makes the record g copies of a shorter one, so only
    n/g distinct phases are tested and the quantization error is not spread
    over the spectrum.
    """
    n, cycles = check_cycles(n, cycles)
    factor = math.gcd(n, cycles)
    if factor > 1:
        raise ValueError(f"cycle count {cycles} shares the factor {factor} with the record "
                         f"length {n}, so the record repeats {factor} times; "
                         f"choose a cycle count that is prime to {n}")
    return n, cycles


def tone_frequency(fs, n, cycles):
    """Return the frequency of cycles periods in n samples at rate fs."""
    fs = as_positive(fs, "sample rate")
    n, cycles = check_cycles(n, cycles)
    return cycles * fs / n


def primes_below(limit):
    """Return every prime below limit, in rising order."""
    if limit <= 2:
        return np.zeros(0, dtype=np.int64)
    sieve = np.ones(limit, dtype=bool)
    sieve[:2] = False
    for factor in range(2, math.isqrt(limit - 1) + 1):
        if sieve[factor]:
            sieve[factor * factor::factor] = False
    return np.flatnonzero(sieve)


def is_prime(value):
    """Return True when value is a prime, by trial division."""
    if value < 2:
        return False
    divisors = primes_below(math.isqrt(value) + 1)
    return not np.any(value % divisors == 0)


def prime_cycles(fs, n, f_target):
    """Return the largest prime cycle count whose tone lies at or below f_target.

    The count also stays below n/2 and shares no factor with n, so it passes
    check_record.
    """
    fs = as_positive(fs, "sample rate")
    n = as_count(n, "sample count", LEAST_SAMPLES, MOST_SAMPLES)
    f_target = as_positive(f_target, "target frequency")

    # Largest count at or below the target, kept under Nyquist. The relative
    # allowance keeps a target equal to a tone from rounding just below it.
    highest = min(math.floor(f_target * n / fs * (1 + 1e-12)), (n - 1) // 2)

    # Step down to the first prime that does not divide n
    for count in range(highest, 1, -1):
        if n % count and is_prime(count):
            return count
    raise ValueError(f"no prime cycle count prime to {n} gives a tone at or below "
                     f"{f_target:g} Hz at {fs:g} samples/s")
