"""Fft bench post script tests."""

import os
import subprocess
import sys

import numpy as np
import pytest

from simtah.benches import fft
from test_bench_raw import write_raw

# Record line as the deck echoes it
RECORD = "samples 64 cycles 31 first_sample 1E-06 period 1E-07 read_offset 4.9E-08"
RECORD_VALUES = {"samples": 64, "cycles": 31, "first_sample": 1e-6, "period": 1e-7,
                 "read_offset": 4.9e-8}

# Supply and clock threshold of the fake run
VDD = 3.3
LEVEL = VDD / 2

# Second harmonic put into the fake run
HARMONIC_DBC = -60.0

# Supply branch current of the fake run, negative as ngspice gives it
SUPPLY_AMPERES = -1.5e-3

# Clock edge time, matched on both phases so each crossing sits mid-edge
EDGE = 0.1e-9


def phases(gap_before_hld, gap_before_trk, cycles=4, first_rise=20e-9, trk_high=40e-9,
           hld_high=40e-9):
    """Return time, trk and hld of square phases with the given gaps between edges.

    Each gap runs from the start of one phase's fall to the start of the
    other's rise, which equals the gap at mid-supply. A negative gap overlaps
    the phases.
    """
    trk_points, hld_points = [(0.0, 0.0)], [(0.0, 0.0)]
    rise = first_rise
    for _ in range(cycles):
        trk_fall = rise + trk_high
        hld_rise = trk_fall + gap_before_hld
        hld_fall = hld_rise + hld_high
        trk_points += [(rise, 0.0), (rise + EDGE, VDD), (trk_fall, VDD), (trk_fall + EDGE, 0.0)]
        hld_points += [(hld_rise, 0.0), (hld_rise + EDGE, VDD), (hld_fall, VDD),
                       (hld_fall + EDGE, 0.0)]
        rise = hld_fall + gap_before_trk

    # Sample both phases on every breakpoint
    end = rise + first_rise
    grid = np.unique([instant for instant, _ in trk_points + hld_points] + [end])
    trk = np.interp(grid, *zip(*trk_points))
    hld = np.interp(grid, *zip(*hld_points))
    return grid, trk, hld


def write_run(folder, drop=None, swap=None, ben_low=None):
    """Write fft_record.txt and fft.raw of a fake run to folder.

    drop names a vector to leave out, swap a point whose time is exchanged
    with the next one's, and ben_low a (start, stop) stretch in s where ben
    is at 0 V.
    """
    (folder / "fft_record.txt").write_text(RECORD + "\n")

    # Compute the read instants as the post script does
    reads = 1e-6 + np.arange(64) * 1e-7 + 4.9e-8

    # Build a coherent tone about mid-supply plus its second harmonic
    phase = 2 * np.pi * 31 * np.arange(64) / 64
    samples = LEVEL + np.sin(phase + 0.3) + 10 ** (HARMONIC_DBC / 20) * np.sin(2 * phase + 0.5)

    # Build a 100 ns clock with a 1.5 ns gap before hld and 11.5 ns before trk
    clock_time, trk, hld = phases(1.5e-9, 11.5e-9, cycles=74, first_rise=5e-9,
                                  hld_high=47e-9)

    # Put every read instant on the time grid so each held sample is exact
    time = np.unique(np.concatenate((clock_time, reads)))
    waves = {"time": time, "v(vout)": np.interp(time, reads, samples),
             "v(trk)": np.interp(time, clock_time, trk),
             "v(hld)": np.interp(time, clock_time, hld),
             "i(vdd)": np.full(time.size, SUPPLY_AMPERES)}
    waves["v(ben)"] = np.full(time.size, VDD)
    if ben_low:
        time = np.unique(np.concatenate((time, ben_low)))
        waves = {name: np.interp(time, waves["time"], values) for name, values in waves.items() if name != "time"}
        waves["time"] = time
        waves["v(ben)"][(time >= ben_low[0]) & (time <= ben_low[1])] = 0.0
    if drop:
        del waves[drop]
    if swap is not None:
        waves["time"][[swap, swap + 1]] = waves["time"][[swap + 1, swap]]
    write_raw(folder / "fft.raw", waves)
    return folder


def run_main(monkeypatch, capsys, folder):
    """Run main on folder; return its exit code, output and errors."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    code = fft.main()
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# Record description

def test_reads_a_good_record(tmp_path):
    path = tmp_path / "fft_record.txt"
    path.write_text(RECORD + "\n")
    record = fft.read_record(path)
    assert record == RECORD_VALUES
    assert isinstance(record["samples"], int) and isinstance(record["cycles"], int)


@pytest.mark.parametrize("text, message", [
    ("samples 64 cycles 31 first_sample 1E-06 period 1E-07", "missing read_offset"),
    (RECORD + " stop_time 8E-06", "unknown key 'stop_time'"),
    (RECORD + " stop_time", "key and value pairs"),
    ("samples 64 cycles 31 first_sample 1E-06 period 100n read_offset 4.9E-08",
     "unreadable value '100n'"),
    ("samples 64.5 cycles 31 first_sample 1E-06 period 1E-07 read_offset 4.9E-08",
     "whole number"),
], ids=["missing key", "unknown key", "odd word count", "not a number", "fractional samples"])
def test_bad_record_fails(tmp_path, text, message):
    path = tmp_path / "fft_record.txt"
    path.write_text(text + "\n")
    with pytest.raises(ValueError, match=message):
        fft.read_record(path)


@pytest.mark.parametrize("samples", ["inf", "0", "1", "-64"])
def test_unusable_sample_count_fails(tmp_path, samples):
    path = tmp_path / "fft_record.txt"
    path.write_text(RECORD.replace("samples 64", f"samples {samples}") + "\n")
    with pytest.raises(ValueError):
        fft.read_record(path)


# Held samples

def test_held_samples_read_at_first_plus_periods_plus_offset():
    time = np.linspace(0.0, 8e-6, 801)
    ramp = 0.5 + time * 1e5
    samples = fft.held_samples(time, ramp, 1e-6, 1e-7, 4.9e-8, 64)
    expected = 0.5 + (1e-6 + np.arange(64) * 1e-7 + 4.9e-8) * 1e5
    np.testing.assert_allclose(samples, expected, rtol=1e-12)


def test_read_time_past_the_end_fails():
    time = np.linspace(0.0, 7.3e-6, 731)
    with pytest.raises(ValueError, match="outside"):
        fft.held_samples(time, time * 1e5, 1e-6, 1e-7, 4.9e-8, 64)


# Supply current

def test_constant_branch_current_reads_positive_microamperes():
    time = np.linspace(0.0, 10e-6, 1001)
    current = np.full(time.size, -2e-3)
    assert fft.supply_current_ua(time, current, 1e-6, 7e-6) == pytest.approx(2000.0, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(-0.5e-6, 2e-6), (8e-6, 12e-6)],
                         ids=["starts before", "stops after"])
def test_window_partly_outside_the_data_fails(start, stop):
    time = np.linspace(0.0, 10e-6, 1001)
    with pytest.raises(ValueError, match="outside"):
        fft.supply_current_ua(time, np.full(time.size, -2e-3), start, stop)


def test_current_outside_the_window_does_not_count():
    time = np.linspace(0.0, 10e-6, 1001)

    # Step to -9 mA before 1 us and to -7 mA after 5 us, one sample off each window edge
    current = np.full(time.size, -2e-3)
    current[time < 0.995e-6] = -9e-3
    current[time > 5.005e-6] = -7e-3
    assert fft.supply_current_ua(time, current, 1.005e-6, 4.995e-6) == pytest.approx(
        2000.0, rel=1e-12)


# Clock gap

@pytest.mark.parametrize("gap_before_hld, gap_before_trk", [(3e-9, 1.2e-9), (1.2e-9, 3e-9)],
                         ids=["short before trk", "short before hld"])
def test_least_gap_is_picked(gap_before_hld, gap_before_trk):
    time, trk, hld = phases(gap_before_hld, gap_before_trk)
    assert fft.clock_gap_ns(time, trk, hld, LEVEL) == pytest.approx(1.2, abs=1e-6)


def test_overlap_reads_minus_the_overlap():
    time, trk, hld = phases(-2e-9, 3e-9)
    assert fft.clock_gap_ns(time, trk, hld, LEVEL) == pytest.approx(-2.0, abs=1e-6)


def test_record_where_neither_phase_rises_fails():
    # Let trk start high and only fall
    time = np.array([0.0, 10e-9, 10.1e-9, 50e-9])
    trk = np.array([VDD, VDD, 0.0, 0.0])
    hld = np.zeros(time.size)
    with pytest.raises(ValueError, match="neither"):
        fft.clock_gap_ns(time, trk, hld, LEVEL)


@pytest.mark.parametrize("gap_ns", [1.0, 0.999], ids=["at 1 ns", "just below 1 ns"])
def test_gap_near_one_nanosecond_is_reported(gap_ns):
    time, trk, hld = phases(gap_ns * 1e-9, 3e-9)
    assert fft.clock_gap_ns(time, trk, hld, LEVEL) == pytest.approx(gap_ns, abs=1e-6)


def test_edges_at_the_same_instant_read_zero_gap():
    # Let hld fall while trk rises, from 120 to 120.1 ns, and hld rise again 2 ns after trk falls
    time = np.array([0, 10, 10.1, 120, 120.1, 170, 170.1, 172, 172.1, 220]) * 1e-9
    trk = np.array([0, 0, 0, 0, VDD, VDD, 0, 0, 0, 0])
    hld = np.array([0, 0, VDD, VDD, 0, 0, 0, 0, VDD, VDD])
    assert fft.clock_gap_ns(time, trk, hld, LEVEL) == pytest.approx(0.0, abs=1e-6)


def test_pulse_inside_the_other_phase_reads_minus_its_width():
    # Let hld pulse high from 20 to 30 ns while trk is high from 10 to 50 ns
    time = np.array([0, 10, 10.1, 20, 20.1, 30, 30.1, 50, 50.1, 60]) * 1e-9
    trk = np.array([0, 0, VDD, VDD, VDD, VDD, VDD, VDD, 0, 0])
    hld = np.array([0, 0, 0, 0, VDD, VDD, 0, 0, 0, 0])
    assert fft.clock_gap_ns(time, trk, hld, LEVEL) == pytest.approx(-10.0, abs=1e-6)


# Time axes that do not increase

def test_phase_gaps_rejects_a_time_axis_that_steps_back():
    print("phase gaps on the time axis 5.5, 4.5, 1.5, 2.5, 9")
    time = np.array([5.5, 4.5, 1.5, 2.5, 9.0])
    phase = np.array([0.0, 1.0, 1.0, 1.0, 1.0])
    other = np.array([1.0, 0.0, 1.0, 0.0, 0.0])
    with pytest.raises(ValueError, match="time does not increase from point 0"):
        fft.phase_gaps(time, phase, other, 0.5)


def test_held_samples_and_current_reject_a_repeated_instant():
    print("held samples and supply current on a time axis with one instant twice")
    time = np.array([0.0, 1e-9, 1e-9, 3e-9])
    with pytest.raises(ValueError, match="time does not increase from point 1"):
        fft.held_samples(time, np.zeros(4), 0.0, 1e-9, 0.0, 3)
    with pytest.raises(ValueError, match="time does not increase from point 1"):
        fft.supply_current_ua(time, np.zeros(4), 0.0, 3e-9)


def test_main_with_time_stepping_back_exits_1(monkeypatch, capsys, tmp_path):
    # Swap points 10 and 11; capsys takes the test's own prints, so none here
    code, out, err = run_main(monkeypatch, capsys, write_run(tmp_path, swap=10))
    assert code == 1 and out == ""
    assert "fft.raw: time does not increase from point 10" in err


# Figures of a whole run

def test_sfdr_reads_the_second_harmonic(tmp_path):
    figures = dict(fft.figures(str(write_run(tmp_path)), VDD))
    assert figures["sfdr_db"] == pytest.approx(-HARMONIC_DBC, abs=0.1)


def test_idd_reads_the_supply_current(tmp_path):
    figures = dict(fft.figures(str(write_run(tmp_path)), VDD))
    assert figures["idd_ua"] == pytest.approx(-SUPPLY_AMPERES * 1e6, rel=1e-9)


def test_clock_gap_reads_the_gap_before_hld(tmp_path):
    figures = dict(fft.figures(str(write_run(tmp_path)), VDD))
    assert figures["clock_gap_ns"] == pytest.approx(1.5, abs=1e-6)


def test_main_prints_every_figure(monkeypatch, capsys, tmp_path):
    code, out, err = run_main(monkeypatch, capsys, write_run(tmp_path))
    assert code == 0 and err == ""
    names = [line.split(" = ")[0] for line in out.splitlines()]
    assert names == ["sfdr_db", "sndr_db", "enob", "idd_ua", "clock_gap_ns"]


def test_main_without_signoff_dir_exits_1(tmp_path):
    # Run the script as signoff would, so the exit status itself is checked
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    environment["SIGNOFF_VDD"] = str(VDD)
    result = subprocess.run([sys.executable, "-m", "simtah.benches.fft"], env=environment,
                            cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr and result.stdout == ""


def test_main_without_raw_file_exits_1(monkeypatch, capsys, tmp_path):
    folder = write_run(tmp_path)
    (folder / "fft.raw").unlink()
    code, out, err = run_main(monkeypatch, capsys, folder)
    assert code == 1 and out == ""
    assert "fft.raw" in err


def test_main_with_raw_file_lacking_trk_exits_1(monkeypatch, capsys, tmp_path):
    code, out, err = run_main(monkeypatch, capsys, write_run(tmp_path, drop="v(trk)"))
    assert code == 1 and out == ""
    assert "'v(trk)'" in err


# Record taken with the bootstrap enabled

@pytest.mark.parametrize("ben_low, fails", [
    ((0.0, 0.89e-6), False), ((0.0, 0.91e-6), True), ((4.0e-6, 4.01e-6), True), ((7.35e-6, 7.4e-6), False),
], ids=["low until just before the record", "low into the record", "dip inside", "low after the last read"])
def test_ben_low_inside_the_record_fails(tmp_path, ben_low, fails):
    print(f"ben at 0 V from {ben_low[0] * 1e6:g} to {ben_low[1] * 1e6:g} us")
    folder = write_run(tmp_path, ben_low=ben_low)
    if fails:
        with pytest.raises(ValueError, match="ben is low"):
            fft.figures(folder, VDD)
    else:
        assert len(fft.figures(folder, VDD)) == 5


def test_raw_file_without_ben_fails(tmp_path):
    print("fft.raw without v(ben)")
    with pytest.raises(ValueError, match="no vector 'v\\(ben\\)'"):
        fft.figures(write_run(tmp_path, drop="v(ben)"), VDD)
