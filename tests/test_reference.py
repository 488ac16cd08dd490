"""ADCToolbox reference tests."""

import pathlib

import adctoolbox
import numpy as np
import pytest
from adctoolbox.spectrum import compute_spectrum

from simtah.measure import spectrum
from simtah.measure.__main__ import read_values
from simtah.measure.speed import REFERENCE_SETTINGS as SETTINGS

CASES = pathlib.Path(__file__).resolve().parent / "cases"

# Largest difference allowed between the two, in dB
TOLERANCE_DB = 0.1

# Cycle count of each case file
CASE_CYCLES = {"tone_331_8bit": 331, "code_test_6bit": 3162}

# Synthetic tone with its third harmonic at -80 dBc, which folds to bin 1033
N = 4096
CYCLES = 1021
SPUR_DBC = -80.0
SPUR_BIN = 1033

# White noise 20 dB under the spur, so that SNR is finite in both
NOISE_DBC = -100.0


def synthetic_tone():
    """Return the synthetic tone of amplitude 1 with its third harmonic and seeded noise."""
    phase = 2 * np.pi * CYCLES * np.arange(N) / N
    sigma = np.sqrt(0.5 * 10 ** (NOISE_DBC / 10))
    noise = np.random.default_rng(5).normal(0.0, sigma, N)
    return np.sin(phase + 0.3) + 10 ** (SPUR_DBC / 20) * np.sin(3 * phase + 0.5) + noise


def load(name):
    """Return the record and cycle count of a case file or of the synthetic tone."""
    if name == "synthetic":
        return synthetic_tone(), CYCLES
    return read_values(CASES / f"{name}.txt"), CASE_CYCLES[name]


def reference(record, **settings):
    """Return the adctoolbox figures of record, with no plot and no printed warnings."""
    return adctoolbox.analyze_spectrum(record, **settings, create_plot=False, show_label=False)


def pairs(ours, theirs):
    """Return {figure: (simtah, adctoolbox)} for the five figures compared."""
    return {
        "sfdr": (ours.sfdr_db, theirs["sfdr_dbc"]),
        "sndr": (ours.sndr_db, theirs["sndr_dbc"]),
        "snr": (ours.snr_db, theirs["snr_dbc"]),
        "thd": (ours.thd_db, theirs["thd_dbc"]),
        "enob": (ours.enob, theirs["enob"]),
    }


# Agreement under the settings of simtah.measure

@pytest.mark.parametrize("name", ["tone_331_8bit", "code_test_6bit", "synthetic"])
def test_figures_agree_with_adctoolbox(name):
    print(f"{name}: simtah and adctoolbox with boxcar, one signal bin, harmonics 2 to 9")
    record, cycles = load(name)
    compared = pairs(spectrum.analyze(record, cycles), reference(record, **SETTINGS))
    for figure, (ours, theirs) in compared.items():
        print(f"  {figure}: simtah {ours:.4f}, adctoolbox {theirs:.4f}")

    # Hold ENOB to the tolerance over 6.02 dB a bit
    for figure, (ours, theirs) in compared.items():
        tolerance = TOLERANCE_DB / 6.02 if figure == "enob" else TOLERANCE_DB
        assert theirs == pytest.approx(ours, abs=tolerance), figure


def test_code_test_uses_the_same_bins():
    # The code test tone is 494 kHz + pi at 1 MS/s over 6401 samples, about
    # 3162.01 cycles, so the record is not exactly coherent. adctoolbox places
    # its harmonics from an interpolated fundamental, so check that both still
    # take bin 3162 as the signal and the same harmonic bins.
    print("code_test_6bit: signal and harmonic bins of adctoolbox against simtah")
    record, cycles = load("code_test_6bit")
    ours = spectrum.analyze(record, cycles)
    theirs = compute_spectrum(record, **SETTINGS)["plot_data"]
    assert theirs["fundamental_bin"] == cycles
    assert [int(index) for index in theirs["harmonic_bins"]] == list(ours.harmonic_bins.values())


def test_synthetic_tone_matches_the_hand_values():
    print(f"synthetic: H3 at {SPUR_DBC} dBc in bin {SPUR_BIN} gives SFDR 80 dB and THD -80 dBc")
    record, cycles = load("synthetic")
    ours = spectrum.analyze(record, cycles)
    theirs = reference(record, **SETTINGS)
    assert ours.spur_bin == SPUR_BIN and ours.harmonic_bins[3] == SPUR_BIN
    for sfdr in (ours.sfdr_db, theirs["sfdr_dbc"]):
        assert sfdr == pytest.approx(-SPUR_DBC, abs=TOLERANCE_DB)
    for thd in (ours.thd_db, theirs["thd_dbc"]):
        assert thd == pytest.approx(SPUR_DBC, abs=TOLERANCE_DB)


# Sensitivity of the comparison

def test_tolerance_catches_the_adctoolbox_defaults():
    print("tone_331_8bit: adctoolbox defaults, hann and harmonics 2 to 5, move THD past 0.1 dB")
    record, cycles = load("tone_331_8bit")
    ours = spectrum.analyze(record, cycles)
    theirs = reference(record)
    print(f"  thd: simtah {ours.thd_db:.4f}, adctoolbox defaults {theirs['thd_dbc']:.4f}")
    assert abs(theirs["thd_dbc"] - ours.thd_db) > TOLERANCE_DB
