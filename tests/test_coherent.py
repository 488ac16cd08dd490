"""Coherent tone tests."""

import pytest

from simtah.measure import coherent


# Worked case of the prime number table post

def test_prime_table_tone_frequency():
    print("2^N = 2048, prime 331, fs = 125 MHz")
    assert coherent.tone_frequency(125e6, 2048, 331) == 20.20263671875e6


def test_prime_table_cycle_count_is_found_from_its_frequency():
    print("largest prime cycle count at or below 20.20263671875 MHz")
    assert coherent.prime_cycles(125e6, 2048, 20.20263671875e6) == 331


def test_prime_cycles_one_hertz_below_a_prime_tone_takes_the_next_prime_down():
    print("317 is the prime below 331")
    assert coherent.prime_cycles(125e6, 2048, 20.20263671875e6 - 1) == 317


def test_prime_cycles_of_the_fft_bench():
    print("10 MS/s, 256 samples, target 5 MHz gives 127 cycles, 4.96 MHz")
    assert coherent.prime_cycles(10e6, 256, 5e6) == 127
    assert coherent.tone_frequency(10e6, 256, 127) == pytest.approx(4.9609375e6, abs=1e-6)


def test_prime_cycles_skips_a_prime_that_divides_the_length():
    print("n = 2310 = 2 3 5 7 11: 13 passes, 11 and below all divide n")
    assert coherent.prime_cycles(2310.0, 2310, 13.0) == 13
    with pytest.raises(ValueError, match="no prime cycle count"):
        coherent.prime_cycles(2310.0, 2310, 12.9)


def test_prime_cycles_of_the_longest_record():
    print("2**32 samples: 2**31 - 1 is a prime")
    assert coherent.prime_cycles(1.0, 2**32, 0.5) == 2**31 - 1


def test_prime_cycles_rejects_a_record_past_the_longest():
    print("2**32 + 1 and 2**64 samples")
    for n in (2**32 + 1, 2**64):
        with pytest.raises(ValueError, match="at most 4294967296"):
            coherent.prime_cycles(1.0, n, 1e-3)


def test_prime_cycles_stays_below_nyquist():
    print("a target above fs/2 gives the largest prime below n/2")
    assert coherent.prime_cycles(10e6, 256, 20e6) == 127


@pytest.mark.parametrize("cycles, message", [
    (332, "shares the factor 4"),
    (330, "shares the factor 2"),
    (1024, "below n/2"),
    (512, "shares the factor 512"),
    (0, "above 0"),
    (1025, "below n/2"),
    (-1, "at least 0"),
    (331.0, "whole number"),
])
def test_check_record_rejects(cycles, message):
    print(f"2048 samples with {cycles!r} cycles")
    with pytest.raises(ValueError, match=message):
        coherent.check_record(2048, cycles)


def test_check_record_accepts_a_prime_and_the_last_count_below_nyquist():
    print("331 and 1023 in 2048 samples")
    assert coherent.check_record(2048, 331) == (2048, 331)
    assert coherent.check_record(2048, 1023) == (2048, 1023)


@pytest.mark.parametrize("fs, n, cycles", [
    (0.0, 2048, 331), (-1.0, 2048, 331), (float("nan"), 2048, 331),
    (float("inf"), 2048, 331), (125e6, 7, 3), (125e6, 2048.0, 331),
])
def test_tone_frequency_rejects_garbled_arguments(fs, n, cycles):
    print(f"fs {fs}, n {n!r}, cycles {cycles}")
    with pytest.raises(ValueError):
        coherent.tone_frequency(fs, n, cycles)


def test_primes_below_a_small_limit():
    print("primes below 30, and none below 2")
    assert coherent.primes_below(30).tolist() == [2, 3, 5, 7, 11, 13, 17, 19, 23, 29]
    assert coherent.primes_below(2).size == 0


def test_two_is_the_least_prime():
    print("2 is a prime, and 8 Hz at 9 samples/s gives 2 cycles at most under a 2 Hz target")
    assert coherent.is_prime(2) and coherent.is_prime(3)
    assert not coherent.is_prime(1) and not coherent.is_prime(4)
    assert coherent.prime_cycles(8.0, 9, 2.0) == 2
