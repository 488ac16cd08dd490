"""Noise bench post script tests."""

import os
import subprocess
import sys

import numpy as np
import pytest

from simtah.benches import noise
from test_bench_raw import raw_bytes, write_raw

# Supply and temperature of the fake run
VDD = 3.3
TEMP_C = 27.0

# Hold capacitance and .noise integral of the fake run
HOLD_PF = 2.04574
KTC_UV = 44.9849

# Record line as the deck echoes it
RECORD_VALUES = {"samples": 1024, "first_sample": 1e-6, "period": 1e-7, "read_offset": 4.9e-8,
                 "hold_pf": HOLD_PF, "ron_ohm": 108.6, "ron_trk_v": 3.3, "ktc_uv": KTC_UV}
RECORD = ("samples 1024 first_sample 1E-06 period 1E-07 read_offset 4.9E-08 "
          f"hold_pf {HOLD_PF} ron_ohm 108.6 ron_trk_v 3.3 ktc_uv {KTC_UV}")

# Common mode and pedestal of the held samples
LEVEL = 1.65 - 0.012


def read_instants(count=1024):
    """Return the read instants of the record, as the post script computes them."""
    return 1e-6 + np.arange(count) * 1e-7 + 4.9e-8


def noise_samples(rms_uv, count=1024, seed=5):
    """Return count samples about LEVEL whose rms about their mean is exactly rms_uv."""
    draws = np.random.default_rng(seed).standard_normal(count)
    draws -= draws.mean()
    return LEVEL + draws / np.sqrt(np.mean(draws ** 2)) * rms_uv * 1e-6


def write_run(folder, rms_uv=KTC_UV, record=RECORD, drop=None, swap=None):
    """Write noise_record.txt and noise.raw of a fake run to folder.

    The held samples carry rms_uv about their mean. drop names a vector to
    leave out, and swap a point whose time is exchanged with the next one's.
    """
    (folder / "noise_record.txt").write_text(record + "\n")

    # Hold each sample from 1 ns after its instant to the read
    reads = read_instants()
    samples = noise_samples(rms_uv)
    time = np.concatenate(([0.0], np.sort(np.concatenate((reads - 48e-9, reads))), [reads[-1] + 1e-9]))
    vout = np.interp(time, reads, samples)
    waves = {"time": time, "v(vout)": vout, "v(vin)": np.full(time.size, 1.65),
             "v(trk)": np.zeros(time.size)}
    if drop:
        del waves[drop]
    if swap is not None:
        waves["time"][[swap, swap + 1]] = waves["time"][[swap + 1, swap]]
    write_raw(folder / "noise.raw", waves)
    return folder


def run_main(monkeypatch, capsys, folder):
    """Run main on folder; return its exit code, output and errors."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_TEMP", str(TEMP_C))
    code = noise.main()
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# Record description

def test_reads_a_good_record(tmp_path):
    print("record line of 1024 samples as the deck echoes it")
    path = tmp_path / "noise_record.txt"
    path.write_text(RECORD + "\n")
    record = noise.read_record(path)
    assert record == RECORD_VALUES
    assert isinstance(record["samples"], int)


@pytest.mark.parametrize("text, message", [
    (RECORD.replace(" ktc_uv 44.9849", ""), "missing ktc_uv"),
    (RECORD + " cycles 31", "unknown key 'cycles'"),
    (RECORD + " ktc_uv 44.9849", "key 'ktc_uv' given twice"),
    (RECORD + " ktc_uv", "key and value pairs"),
    ("", "key and value pairs"),
    (RECORD.replace("ron_ohm 108.6", "ron_ohm 108.6k"), "unreadable value '108.6k'"),
    (RECORD.replace("samples 1024", "samples 1024.5"), "whole number"),
    (RECORD.replace("samples 1024", "samples 1023"), "at least 1024 samples, got 1023"),
], ids=["missing key", "unknown key", "repeated key", "odd word count", "empty file",
        "not a number", "fractional samples", "one sample short"])
def test_bad_record_fails(tmp_path, text, message):
    print(f"record line: {text[:60]}")
    path = tmp_path / "noise_record.txt"
    path.write_text(text + "\n")
    with pytest.raises(ValueError, match=message):
        noise.read_record(path)


@pytest.mark.parametrize("key, value", [("hold_pf", "0"), ("ktc_uv", "-44.98"), ("ron_ohm", "nan"),
                                        ("hold_pf", "inf")])
def test_value_that_is_not_positive_and_finite_fails(tmp_path, key, value):
    print(f"record with {key} {value}")
    path = tmp_path / "noise_record.txt"
    path.write_text(" ".join(f"{name} {value if name == key else RECORD_VALUES[name]}"
                             for name in RECORD_VALUES) + "\n")
    with pytest.raises(ValueError, match=f"'{key}' must be a positive finite number"):
        noise.read_record(path)


# Noise figures

def test_rms_is_taken_about_the_mean():
    print("two levels 1 V apart around an offset of 1.638 V")
    samples = LEVEL + np.array([-0.5, 0.5, -0.5, 0.5])
    assert noise.rms_about_mean(samples) == pytest.approx(0.5, rel=1e-12)


@pytest.mark.parametrize("samples", [[1.65], [1.65, np.nan, 1.65]], ids=["one sample", "nan"])
def test_rms_of_unusable_samples_fails(samples):
    print(f"samples {samples}")
    with pytest.raises(ValueError):
        noise.rms_about_mean(samples)


def test_hand_ktc_of_2_pf_at_27_c():
    print("kT/C of 2 pF at 300.15 K")
    # Compute sqrt(1.380649e-23 * 300.15 / 2e-12) by hand: 45.519 uV
    assert noise.hand_ktc_uv(2.0, 27.0) == pytest.approx(45.519, abs=0.001)


def test_hand_ktc_scales_with_kelvin_not_celsius():
    print("kT/C of 2 pF at 125 C against 27 C")
    ratio = noise.hand_ktc_uv(2.0, 125.0) / noise.hand_ktc_uv(2.0, 27.0)
    assert ratio == pytest.approx(np.sqrt(398.15 / 300.15), rel=1e-12)


@pytest.mark.parametrize("hold_pf, temp_c", [(0.0, 27.0), (-2.0, 27.0), (2.0, -273.15)],
                         ids=["no capacitance", "negative capacitance", "absolute zero"])
def test_hand_ktc_of_unusable_input_fails(hold_pf, temp_c):
    print(f"kT/C of {hold_pf} pF at {temp_c} C")
    with pytest.raises(ValueError):
        noise.hand_ktc_uv(hold_pf, temp_c)


@pytest.mark.parametrize("trnoise_uv, hand_uv, expected", [(105.0, 98.0, 5.0), (98.0, 100.0 / 1.05, 5.0)],
                         ids=["transient larger", "reference larger"])
def test_error_is_the_larger_difference(trnoise_uv, hand_uv, expected):
    # Set one difference to 5 percent and the other to about 2 percent
    print(f"trnoise {trnoise_uv} uV, .noise 100 uV, hand {hand_uv:.3f} uV")
    assert noise.error_pct(trnoise_uv, 100.0, hand_uv) == pytest.approx(expected, rel=1e-9)


def test_error_counts_a_low_transient_as_a_difference():
    print("trnoise 12 percent below .noise")
    assert noise.error_pct(88.0, 100.0, 100.0) == pytest.approx(12.0, rel=1e-9)


# Figures of a whole run

def test_trnoise_reads_the_rms_of_the_held_samples(tmp_path):
    print("fake run with 1024 held samples of 44.9849 uV rms")
    figures = dict(noise.figures(str(write_run(tmp_path)), VDD, TEMP_C))
    assert figures["trnoise_uv"] == pytest.approx(KTC_UV, rel=1e-9)
    assert figures["hand_uv"] == pytest.approx(noise.hand_ktc_uv(HOLD_PF, TEMP_C), rel=1e-12)


@pytest.mark.parametrize("excess_pct", [9.99, 10.01], ids=["just inside 10 percent", "just past 10 percent"])
def test_error_near_10_percent_is_reported(tmp_path, excess_pct):
    print(f"fake run whose held samples lie {excess_pct} percent above .noise")
    folder = write_run(tmp_path, rms_uv=KTC_UV * (1 + excess_pct / 100))
    figures = dict(noise.figures(str(folder), VDD, TEMP_C))
    assert figures["ktc_error_pct"] == pytest.approx(excess_pct, abs=1e-6)


def test_reference_difference_past_10_percent_is_reported(tmp_path):
    # Let .noise read 10.01 percent above kT/C by hand, with the transient on .noise
    hand_uv = noise.hand_ktc_uv(HOLD_PF, TEMP_C)
    ktc_uv = round(hand_uv * 1.1001, 4)
    print(f"fake run with .noise at {ktc_uv} uV against {hand_uv:.4f} uV by hand")
    record = RECORD.replace(f"ktc_uv {KTC_UV}", f"ktc_uv {ktc_uv}")
    figures = dict(noise.figures(str(write_run(tmp_path, rms_uv=ktc_uv, record=record)), VDD, TEMP_C))
    assert figures["ktc_error_pct"] == pytest.approx((ktc_uv / hand_uv - 1) * 100, rel=1e-9)
    assert figures["ktc_error_pct"] > 10


def test_on_resistance_read_outside_track_fails(tmp_path):
    print("record whose trk fell to 1.2 V during the current steps")
    record = RECORD.replace("ron_trk_v 3.3", "ron_trk_v 1.2")
    with pytest.raises(ValueError, match="not read in track"):
        noise.figures(str(write_run(tmp_path, record=record)), VDD, TEMP_C)


def test_main_prints_every_figure(monkeypatch, capsys, tmp_path):
    print("main on a good fake run")
    folder = write_run(tmp_path)
    capsys.readouterr()
    code, out, err = run_main(monkeypatch, capsys, folder)
    assert code == 0 and err == ""
    names = [line.split(" = ")[0] for line in out.splitlines()]
    assert names == ["hand_uv", "trnoise_uv", "ktc_error_pct"]


# Missing and garbled input

def test_main_without_signoff_temp_exits_1(tmp_path):
    print("the post script run without SIGNOFF_TEMP")
    # Run the script as signoff would, so the exit status itself is checked
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_TEMP"}
    environment["SIGNOFF_DIR"] = str(write_run(tmp_path))
    environment["SIGNOFF_VDD"] = str(VDD)
    result = subprocess.run([sys.executable, "-m", "simtah.benches.noise"], env=environment,
                            cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "SIGNOFF_TEMP" in result.stderr and result.stdout == ""


@pytest.mark.parametrize("name", ["noise.raw", "noise_record.txt"])
def test_main_without_a_file_exits_1(monkeypatch, capsys, tmp_path, name):
    print(f"fake run without {name}")
    folder = write_run(tmp_path)
    (folder / name).unlink()
    capsys.readouterr()
    code, out, err = run_main(monkeypatch, capsys, folder)
    assert code == 1 and out == ""
    assert name in err


def test_main_with_raw_file_lacking_vout_exits_1(monkeypatch, capsys, tmp_path):
    print("fake run whose noise.raw has no v(vout)")
    folder = write_run(tmp_path, drop="v(vout)")
    capsys.readouterr()
    code, out, err = run_main(monkeypatch, capsys, folder)
    assert code == 1 and out == ""
    assert "'v(vout)'" in err


def test_main_with_truncated_raw_file_exits_1(monkeypatch, capsys, tmp_path):
    print("fake run whose noise.raw lost its last 100 bytes")
    folder = write_run(tmp_path)
    content = (folder / "noise.raw").read_bytes()
    (folder / "noise.raw").write_bytes(content[:-100])
    capsys.readouterr()
    code, out, err = run_main(monkeypatch, capsys, folder)
    assert code == 1 and out == ""
    assert "data block holds" in err


def test_main_with_time_stepping_back_exits_1(monkeypatch, capsys, tmp_path):
    print("fake run whose time axis swaps points 10 and 11")
    folder = write_run(tmp_path, swap=10)
    capsys.readouterr()
    code, out, err = run_main(monkeypatch, capsys, folder)
    assert code == 1 and out == ""
    assert "noise.raw: time does not increase from point 10" in err


def test_main_with_record_shorter_than_the_raw_file_reads_exits_1(monkeypatch, capsys, tmp_path):
    print("fake run whose record reads past the end of noise.raw")
    folder = write_run(tmp_path, record=RECORD.replace("first_sample 1E-06", "first_sample 2E-06"))
    capsys.readouterr()
    code, out, err = run_main(monkeypatch, capsys, folder)
    assert code == 1 and out == ""
    assert "outside the simulated" in err
