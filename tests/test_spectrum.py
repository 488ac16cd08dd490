"""Spectral figure tests."""

import math

import numpy as np
import pytest

from simtah.measure import coherent, quantizer, spectrum

N = 4096
CYCLES = 127
PHASE = 2 * np.pi * CYCLES * np.arange(N) / N


def tone_with(spurs=(), amplitude=1.0):
    """Return a tone of CYCLES in N samples plus sines at (bin, dBc) pairs."""
    record = amplitude * np.sin(PHASE)
    for index, level_dbc in spurs:
        spur = amplitude * 10 ** (level_dbc / 20)
        record += spur * np.sin(2 * np.pi * index * np.arange(N) / N + 0.7)
    return record


def harmonic(order, level_dbc):
    """Return harmonic order of the tone at level_dbc."""
    return 10 ** (level_dbc / 20) * np.sin(order * PHASE + 0.4)


# Hand calculations, one for each kind of figure

def test_one_spur_at_minus_70_dbc_gives_sfdr_70():
    print("tone and one spur at -70 dBc in bin 700")
    result = spectrum.analyze(tone_with([(700, -70.0)]), CYCLES)
    assert result.sfdr_db == pytest.approx(70.00, abs=0.005)
    assert result.spur_bin == 700


def test_spur_at_nyquist_is_not_doubled():
    print("tone and a -70 dBc spur at the Nyquist bin")
    # A Nyquist tone of amplitude a has power a**2, not a**2 / 2
    spur = math.sqrt(0.5 * 1e-7)
    record = tone_with() + spur * (-1.0) ** np.arange(N)
    result = spectrum.analyze(record, CYCLES)
    assert result.sfdr_db == pytest.approx(70.00, abs=0.005)
    assert result.spur_bin == N // 2


def test_sndr_of_white_noise_by_formula_and_enob_from_it():
    print("tone of amplitude 1 and white noise for an SNDR of 61.96 dB by formula")
    target = 61.96
    sigma = math.sqrt(0.5 / 10 ** (target / 10))
    noise = np.random.default_rng(1).normal(0.0, sigma, 2**16)
    record = np.sin(2 * np.pi * 8191 * np.arange(2**16) / 2**16) + noise
    result = spectrum.analyze(record, 8191)
    assert result.sndr_db == pytest.approx(target, abs=0.1)
    assert result.enob == pytest.approx((result.sndr_db - 1.76) / 6.02, abs=1e-12)
    assert result.enob == pytest.approx(10.00, abs=0.02)


def test_thd_of_two_known_harmonics():
    print("H2 at -70 dBc and H3 at -76 dBc: THD = 10 log10(1e-7 + 10**-7.6) = -69.03 dB")
    record = tone_with() + harmonic(2, -70.0) + harmonic(3, -76.0)
    result = spectrum.analyze(record, CYCLES)
    assert result.thd_db == pytest.approx(10 * math.log10(1e-7 + 10**-7.6), abs=0.005)
    assert result.thd_db == pytest.approx(-69.03, abs=0.01)


def test_snr_leaves_out_the_harmonics_and_sndr_keeps_them():
    print("H3 at -60 dBc and noise for an SNR of 70 dB")
    sigma = math.sqrt(0.5 / 1e7)
    noise = np.random.default_rng(2).normal(0.0, sigma, N)
    result = spectrum.analyze(tone_with() + harmonic(3, -60.0) + noise, CYCLES)
    assert result.snr_db == pytest.approx(70.0, abs=0.3)
    assert result.thd_db == pytest.approx(-60.0, abs=0.05)
    assert result.sndr_db == pytest.approx(-10 * math.log10(1e-7 + 1e-6), abs=0.05)


def test_figures_match_a_direct_dft_of_an_odd_record():
    print("255 samples, 23 cycles, two harmonics and noise, against a direct sum at each bin")
    n, cycles = 255, 23
    phase = 2 * np.pi * cycles * np.arange(n) / n
    record = (0.9 * np.sin(phase) + 1e-3 * np.sin(2 * phase + 0.2) + 3e-4 * np.sin(5 * phase)
              + np.random.default_rng(3).normal(0.0, 1e-4, n) + 0.05)

    # Sum each bin of the first zone directly, doubled as no bin of an odd record is Nyquist
    bins = np.arange(n // 2 + 1)
    sums = np.exp(-2j * np.pi * np.outer(bins, np.arange(n)) / n) @ record
    power = 2 * np.abs(sums) ** 2 / n**2
    signal = power[cycles]
    others = np.delete(power, [0, cycles])
    folded = sorted({min(order * cycles % n, n - order * cycles % n) for order in range(2, 10)})
    harmonics = power[folded].sum()

    result = spectrum.analyze(record, cycles)
    assert result.sfdr_db == pytest.approx(10 * math.log10(signal / others.max()), abs=1e-6)
    assert result.sndr_db == pytest.approx(10 * math.log10(signal / others.sum()), abs=1e-6)
    assert result.snr_db == pytest.approx(
        10 * math.log10(signal / (others.sum() - harmonics)), abs=1e-6)
    assert result.thd_db == pytest.approx(10 * math.log10(harmonics / signal), abs=1e-6)


# Folding and the DC bin

def test_harmonic_bins_fold_into_the_first_zone():
    print("127 cycles in 256 samples, folded by hand")
    assert spectrum.harmonic_bins(256, 127) == {2: 2, 3: 125, 4: 4, 5: 123, 6: 6, 7: 121,
                                                8: 8, 9: 119}


def test_a_folded_third_harmonic_is_counted_in_thd():
    print("127 cycles in 256 samples, H3 at -60 dBc lands in bin 125")
    phase = 2 * np.pi * 127 * np.arange(256) / 256
    record = np.sin(phase) + 1e-3 * np.sin(3 * phase)
    result = spectrum.analyze(record, 127)
    assert result.thd_db == pytest.approx(-60.0, abs=0.005)
    assert result.worst_harmonic == 3
    assert result.spur_bin == 125


def test_dc_is_out_of_every_figure():
    print("the same record with and without a DC level ten times the tone")
    plain = spectrum.analyze(tone_with([(700, -70.0)]), CYCLES)
    shifted = spectrum.analyze(tone_with([(700, -70.0)]) + 10.0, CYCLES)
    for name in ("sfdr_db", "sndr_db", "snr_db"):
        assert getattr(shifted, name) == pytest.approx(getattr(plain, name), abs=1e-6)
    assert shifted.spur_bin == 700


# The largest spur and the worst harmonic, each in both orders

@pytest.mark.parametrize("spurs, expected_bin", [
    ([(700, -70.0), (1500, -75.0)], 700),
    ([(700, -75.0), (1500, -70.0)], 1500),
])
def test_largest_spur_in_both_orders(spurs, expected_bin):
    print(f"spurs {spurs}")
    result = spectrum.analyze(tone_with(spurs), CYCLES)
    assert result.spur_bin == expected_bin
    assert result.sfdr_db == pytest.approx(70.00, abs=0.005)


@pytest.mark.parametrize("levels, expected_order", [
    ({2: -70.0, 3: -76.0}, 2),
    ({2: -76.0, 3: -70.0}, 3),
])
def test_worst_harmonic_in_both_orders(levels, expected_order):
    print(f"harmonics {levels}")
    record = tone_with() + sum(harmonic(order, level) for order, level in levels.items())
    result = spectrum.analyze(record, CYCLES)
    assert result.worst_harmonic == expected_order
    assert result.thd_db == pytest.approx(-69.03, abs=0.01)


# The better-than-ideal flag

def test_ideal_sndr():
    print("6.02 N + 1.76 for 8 and 12 bits")
    assert spectrum.ideal_sndr_db(8) == pytest.approx(49.92)
    assert spectrum.ideal_sndr_db(12) == pytest.approx(74.00)
    with pytest.raises(ValueError):
        spectrum.ideal_sndr_db(0)


@pytest.mark.parametrize("margin, flagged", [(0.49, False), (0.51, True)])
def test_better_than_ideal_margin(margin, flagged):
    print(f"8-bit record whose SNDR beats 49.92 dB by {margin} dB")
    sndr = spectrum.ideal_sndr_db(8) + margin
    result = spectrum.analyze(tone_with([(700, -sndr)]), CYCLES, bits=8)
    assert result.sndr_db == pytest.approx(sndr, abs=1e-6)
    assert any("beats the ideal" in flag for flag in result.flags) == flagged


def test_quarter_rate_tone_is_rejected_by_the_record_check():
    print("fs/4 story: 512 cycles in 2048 samples")
    codes = quantizer.ideal(np.sin(2 * np.pi * 512 * np.arange(2048) / 2048 + 0.3), 8)
    with pytest.raises(ValueError, match="shares the factor 512"):
        spectrum.analyze(codes, 512, bits=8)


def test_quarter_rate_tone_without_the_check_is_flagged():
    print("fs/4 story with the record check off")
    codes = quantizer.ideal(np.sin(2 * np.pi * 512 * np.arange(2048) / 2048 + 0.3), 8)
    result = spectrum.analyze(codes, 512, bits=8, check=False)
    assert result.sndr_db > spectrum.ideal_sndr_db(8) + 0.5
    assert any("beats the ideal 49.92 dB" in flag for flag in result.flags)


def test_prime_tone_through_the_same_quantizer_is_not_flagged():
    print("prime-331 tone through the ideal 8-bit quantizer")
    codes = quantizer.ideal(np.sin(2 * np.pi * 331 * np.arange(2048) / 2048 + 0.3), 8)
    result = spectrum.analyze(codes, 331, bits=8)
    assert result.sndr_db == pytest.approx(49.9, abs=0.15)
    assert result.flags == ()


def test_pure_tone_reports_infinite_sndr_and_is_flagged():
    print("a pure tone: no power outside the signal bin")
    result = spectrum.analyze(tone_with(), CYCLES, bits=16)
    assert result.sndr_db == math.inf and result.sfdr_db == math.inf
    assert result.enob == math.inf
    assert result.spur_bin is None and result.worst_harmonic is None
    assert any("no power outside the signal bin" in flag for flag in result.flags)


# Inputs that cannot be judged

@pytest.mark.parametrize("record, cycles, message", [
    ([], 3, "empty"),
    (np.full(64, np.nan), 3, "NaN or infinite"),
    (np.r_[np.zeros(63), np.inf], 3, "NaN or infinite"),
    (np.zeros((8, 8)), 3, "one-dimensional"),
    (np.ones(7), 3, "fewer than the 8"),
    (["a"] * 64, 3, "not a sequence of real numbers"),
    ([10**400] * 64, 3, "not a sequence of real numbers"),
    (np.exp(2j * np.pi * 3 * np.arange(64) / 64), 3, "complex"),
    (np.sin(2 * np.pi * 3 * np.arange(64) / 64), 0, "above 0"),
    (np.sin(2 * np.pi * 3 * np.arange(64) / 64), 32, "below n/2"),
    (np.zeros(64), 3, "no power at the signal bin"),
])
def test_analyze_rejects(record, cycles, message):
    print(f"record of {np.shape(record)} with {cycles} cycles")
    with pytest.raises(ValueError, match=message):
        spectrum.analyze(record, cycles)


def test_analyze_rejects_a_resolution_of_zero_bits():
    print("bits = 0")
    with pytest.raises(ValueError, match="resolution"):
        spectrum.analyze(tone_with([(700, -70.0)]), CYCLES, bits=0)


def test_tone_frequency_of_the_test_tone():
    print("127 cycles in 4096 samples at 10 MS/s")
    assert coherent.tone_frequency(10e6, N, CYCLES) == pytest.approx(310058.59375)
