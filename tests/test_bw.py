"""Bw bench post script tests."""

import os
import subprocess
import sys

import numpy as np
import pytest

from simtah.benches import bw
from test_bench_raw import write_raw

# Record of the fake run, laid out as the CI deck's
LEVELS = (1.65, 0.65, 2.65)
WINDOWS = (775e-9, 995e-9, 1215e-9)
WINDOW_LENGTH = 50e-9
AMPLITUDE = 5e-3
TONES = tuple(140e6 + 160e6 * index for index in range(9))

# Time step of the fake waveforms
STEP = 5e-12


def record_text(levels=LEVELS, windows=WINDOWS, tones=TONES, amplitude=AMPLITUDE):
    """Return bw_record.txt as the decks write it."""
    return (f"levels {' '.join(f'{level:g}' for level in levels)}\n"
            f"windows {' '.join(f'{start:.6E}' for start in windows)}\n"
            f"window_length {WINDOW_LENGTH:.6E}\n"
            f"amplitude {amplitude:g}\n"
            f"tones {' '.join(f'{tone:g}' for tone in tones)}\n")


def single_pole(pole, tones=TONES):
    """Return the complex gain of a single pole at each tone."""
    return 1 / (1 + 1j * np.asarray(tones) / pole)


def write_run(folder, poles, drop=None, residual=0.0, tone_amplitude=AMPLITUDE):
    """Write bw_record.txt and bw.raw of a fake run with one pole at each level.

    Each level holds its input from 5 ns before its window to 5 ns after,
    with the tones on it and vout the single-pole response to them.
    residual adds a 20 MHz component of that size to vout, drop leaves a
    vector out, and tone_amplitude sets the tones that the input carries.
    """
    (folder / "bw_record.txt").write_text(record_text())
    stop = WINDOWS[-1] + WINDOW_LENGTH + 5e-9
    time = np.arange(0.0, stop, STEP)
    vin = np.full(time.size, LEVELS[0])
    vout = vin.copy()

    # Put each level and its response around its window
    for level, start, pole in zip(LEVELS, WINDOWS, poles):
        inside = (time >= start - 5e-9) & (time <= start + WINDOW_LENGTH + 5e-9)
        vin[inside] = level
        vout[inside] = level
        for tone, gain in zip(TONES, single_pole(pole)):
            phase = 2 * np.pi * tone * time[inside]
            vin[inside] += tone_amplitude * np.sin(phase)
            vout[inside] += tone_amplitude * abs(gain) * np.sin(phase + np.angle(gain))
        vout[inside] += residual * np.sin(2 * np.pi * 20e6 * time[inside])
    waves = {"time": time, "v(vin)": vin, "v(vout)": vout, "v(trk)": np.zeros(time.size)}
    if drop:
        del waves[drop]
    write_raw(folder / "bw.raw", waves)
    return folder


def run_main(monkeypatch, capsys, folder):
    """Run main on folder; return its exit code, output and errors.

    The test's own progress line goes to the terminal first, so that the
    output returned is the post script's alone.
    """
    with capsys.disabled():
        sys.stdout.write(capsys.readouterr().out)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = bw.main()
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def printed_figures(out):
    """Return the f3db_mhz values that main printed, in order."""
    return [float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line]


# Record

def test_reads_a_good_record(tmp_path):
    print("record of three levels and nine tones")
    path = tmp_path / "bw_record.txt"
    path.write_text(record_text())
    record = bw.read_record(path)
    np.testing.assert_allclose(record["levels"], LEVELS)
    np.testing.assert_allclose(record["tones"], TONES)
    assert record["window_length"] == pytest.approx(WINDOW_LENGTH)


@pytest.mark.parametrize("text, message", [
    (record_text().replace("amplitude 0.005\n", ""), "missing amplitude"),
    (record_text() + "gain 3\n", "unknown key 'gain'"),
    (record_text() + "amplitude 0.005\n", "given twice"),
    (record_text().replace("amplitude 0.005", "amplitude 5m"), "unreadable value"),
    (record_text().replace("amplitude 0.005", "amplitude"), "has no value"),
    (record_text(windows=WINDOWS[:2]), "3 levels but 2 windows"),
    (record_text(tones=(300e6, 140e6)), "rising"),
    (record_text(tones=(140e6, 310e6)), "whole number"),
    (record_text(levels=(1.65, -0.65, 2.65)), "positive"),
], ids=["missing key", "unknown key", "repeated key", "not a number", "empty key",
        "uneven windows", "falling tones", "part cycle", "negative level"])
def test_bad_record_fails(tmp_path, text, message):
    print(f"record that must fail with '{message}'")
    path = tmp_path / "bw_record.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        bw.read_record(path)


@pytest.mark.parametrize("tone, fails", [(300e6 + 1.1e-6 / WINDOW_LENGTH, True),
                                         (300e6 + 0.9e-6 / WINDOW_LENGTH, False)],
                         ids=["1.1e-6 cycle off", "0.9e-6 cycle off"])
def test_cycle_tolerance(tmp_path, tone, fails):
    print(f"tone {tone:.6f} Hz against the tolerance of 1e-6 cycle")
    path = tmp_path / "bw_record.txt"
    path.write_text(record_text(tones=(140e6, tone)).replace(f"{tone:g}", f"{tone:.12g}"))
    if fails:
        with pytest.raises(ValueError, match="whole number"):
            bw.read_record(path)
    else:
        assert bw.read_record(path)["tones"][1] == pytest.approx(tone, rel=1e-12)


# -3 dB frequency

@pytest.mark.parametrize("pole", [200e6, 455e6, 713e6, 1100e6, 1400e6])
def test_single_pole_reads_its_pole(pole):
    print(f"single pole at {pole / 1e6:g} MHz")
    tones = np.array(TONES)
    assert bw.f3db(tones, np.abs(single_pole(pole))) == pytest.approx(pole, rel=1e-9)


def test_two_poles_read_their_own_crossing():
    # Two equal poles at 1 GHz cross -3 dB at 1 GHz times sqrt(sqrt(2) - 1)
    print("two poles at 1 GHz, -3 dB at 643.594 MHz")
    tones = np.arange(20e6, 2000e6, 20e6)
    gains = np.abs(single_pole(1e9, tones)) ** 2
    expected = 1e9 * np.sqrt(np.sqrt(2) - 1)
    assert bw.f3db(tones, gains) == pytest.approx(expected, rel=2e-4)


@pytest.mark.parametrize("pole, message", [(139e6, "lowest tone"), (1421e6, "highest tone")],
                         ids=["just below the lowest tone", "just above the highest tone"])
def test_crossing_outside_the_tones_fails(pole, message):
    print(f"single pole at {pole / 1e6:g} MHz, outside 140 to 1420 MHz")
    with pytest.raises(ValueError, match=message):
        bw.f3db(np.array(TONES), np.abs(single_pole(pole)))


@pytest.mark.parametrize("pole", [141e6, 1419e6], ids=["just above 140 MHz", "just below 1420 MHz"])
def test_crossing_just_inside_the_tones_reads(pole):
    print(f"single pole at {pole / 1e6:g} MHz, inside 140 to 1420 MHz")
    assert bw.f3db(np.array(TONES), np.abs(single_pole(pole))) == pytest.approx(pole, rel=1e-9)


# Whole runs

@pytest.mark.parametrize("poles", [(700e6, 450e6, 900e6), (700e6, 900e6, 450e6)],
                         ids=["least at the bottom", "least at the top"])
def test_main_prints_each_level_and_the_least_is_the_slow_one(monkeypatch, capsys, tmp_path,
                                                               poles):
    print(f"levels {LEVELS} with poles {[pole / 1e6 for pole in poles]} MHz")
    code, out, err = run_main(monkeypatch, capsys, write_run(tmp_path, poles))
    assert code == 0 and err == ""
    figures = printed_figures(out)
    assert figures == pytest.approx([pole / 1e6 for pole in poles], rel=1e-4)
    assert min(figures) == pytest.approx(450.0, rel=1e-4)
    assert (tmp_path / "bw_response.txt").read_text().count("\n") == 1 + 3 * len(TONES)


@pytest.mark.parametrize("residual, fails", [(0.0101 * AMPLITUDE, True),
                                             (0.0099 * AMPLITUDE, False)],
                         ids=["just over 1 %", "just under 1 %"])
def test_residual_limit(monkeypatch, capsys, tmp_path, residual, fails):
    print(f"vout with {residual * 1e6:.2f} uV at 20 MHz besides the tones")
    code, out, err = run_main(monkeypatch, capsys,
                              write_run(tmp_path, (700e6, 700e6, 700e6), residual=residual))
    assert code == (1 if fails else 0)
    if fails:
        assert "outside the tones" in err and out == ""


@pytest.mark.parametrize("scale, fails", [(1.021, True), (1.019, False)],
                         ids=["2.1 % high", "1.9 % high"])
def test_input_amplitude_limit(monkeypatch, capsys, tmp_path, scale, fails):
    print(f"input tones at {scale} times the amplitude of the record")
    folder = write_run(tmp_path, (700e6, 700e6, 700e6), tone_amplitude=AMPLITUDE * scale)
    code, out, err = run_main(monkeypatch, capsys, folder)
    assert code == (1 if fails else 0)
    if fails:
        assert "input tone" in err and out == ""


@pytest.mark.parametrize("offset, fails", [(1.01e-3, True), (0.99e-3, False)],
                         ids=["1.01 mV off", "0.99 mV off"])
def test_level_limit(monkeypatch, capsys, tmp_path, offset, fails):
    print(f"record level {offset * 1e3:.2f} mV away from the input")
    folder = write_run(tmp_path, (700e6, 700e6, 700e6))
    levels = (LEVELS[0], LEVELS[1] + offset, LEVELS[2])
    (folder / "bw_record.txt").write_text(record_text(levels=levels))
    code, out, err = run_main(monkeypatch, capsys, folder)
    assert code == (1 if fails else 0)
    if fails:
        assert "not the level" in err and out == ""


def test_window_past_the_end_fails(monkeypatch, capsys, tmp_path):
    print("window that runs past the last time point")
    folder = write_run(tmp_path, (700e6, 700e6, 700e6))
    windows = (WINDOWS[0], WINDOWS[1], WINDOWS[2] + 10e-9)
    (folder / "bw_record.txt").write_text(record_text(windows=windows))
    code, out, err = run_main(monkeypatch, capsys, folder)
    assert code == 1 and out == "" and "outside the simulated" in err


def test_crossing_outside_the_tones_names_the_level(monkeypatch, capsys, tmp_path):
    print("pole at 100 MHz at the top level")
    code, out, err = run_main(monkeypatch, capsys, write_run(tmp_path, (700e6, 700e6, 100e6)))
    assert code == 1 and out == ""
    assert "at 2.65 V" in err and "lowest tone" in err


# Missing and garbled input

def test_main_without_signoff_dir_exits_1(tmp_path):
    print("post script run with no SIGNOFF_DIR")
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "simtah.benches.bw"], env=environment,
                            cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr and result.stdout == ""


@pytest.mark.parametrize("name", ["bw.raw", "bw_record.txt"])
def test_main_without_a_file_exits_1(monkeypatch, capsys, tmp_path, name):
    print(f"run folder without {name}")
    folder = write_run(tmp_path, (700e6, 700e6, 700e6))
    (folder / name).unlink()
    code, out, err = run_main(monkeypatch, capsys, folder)
    assert code == 1 and out == "" and name in err


def test_main_with_raw_file_lacking_vout_exits_1(monkeypatch, capsys, tmp_path):
    print("bw.raw without v(vout)")
    code, out, err = run_main(monkeypatch, capsys,
                              write_run(tmp_path, (700e6, 700e6, 700e6), drop="v(vout)"))
    assert code == 1 and out == "" and "'v(vout)'" in err


def test_main_with_truncated_raw_file_exits_1(monkeypatch, capsys, tmp_path):
    print("bw.raw cut short in its data block")
    folder = write_run(tmp_path, (700e6, 700e6, 700e6))
    content = (folder / "bw.raw").read_bytes()
    (folder / "bw.raw").write_bytes(content[:-100])
    code, out, err = run_main(monkeypatch, capsys, folder)
    assert code == 1 and out == "" and "data block" in err
