"""Pedestal bench post script tests."""

import os
import subprocess
import sys

import numpy as np
import pytest

from simtah.benches import pedestal
from test_bench_raw import write_raw

# Record line as the deck echoes it
RECORD = "steps 3 first_sample 1E-06 period 1E-07 read_offset 4.8E-08"
RECORD_VALUES = {"steps": 3, "first_sample": 1e-6, "period": 1e-7, "read_offset": 4.8e-8}

# Supply, trk threshold and input of the fake run
VDD = 3.3
LEVEL = VDD / 2
VIN = 1.65

# Clock of the fake run, as the deck's clock model gives it
PERIOD = 100e-9
FALL_BEFORE_SAMPLE = 0.2e-9
TRACK = 50e-9
EDGE = 0.1e-9


def waves_of(steps, read_offset=48e-9, samples=13):
    """Return the waves of a fake run whose held steps at the last reads are steps.

    trk falls 0.2 ns before each whole multiple of 100 ns and rises 50 ns
    before the next fall. vout follows vin in track and sits at vin plus its
    step in hold. The read instants of the last len(steps) samples lie on
    the time grid, so each step reads exactly.
    """
    first = samples - len(steps)
    held = [0.0] * first + list(steps)
    points = [(0.0, 0.0, 0.0)]
    for index in range(1, samples):
        fall = index * PERIOD - FALL_BEFORE_SAMPLE
        rise = fall - TRACK
        points += [(rise, 0.0, 0.0), (rise + EDGE, VDD, 0.0), (fall, VDD, 0.0),
                   (fall + EDGE, 0.0, held[index]), (fall + PERIOD - TRACK - EDGE, 0.0, held[index])]
    reads = (np.arange(first, samples) * PERIOD + read_offset)
    time = np.unique(np.concatenate(([p[0] for p in points], reads,
                                     [samples * PERIOD - TRACK])))
    trk = np.interp(time, [p[0] for p in points], [p[1] for p in points])
    step = np.interp(time, [p[0] for p in points], [p[2] for p in points])
    return {"time": time, "v(vout)": VIN + step, "v(vin)": np.full(time.size, VIN), "v(trk)": trk}


def record_for(steps, read_offset=48e-9, samples=13):
    """Return the record that reads the last len(steps) samples of waves_of."""
    return {"steps": len(steps), "first_sample": (samples - len(steps)) * PERIOD,
            "period": PERIOD, "read_offset": read_offset}


def write_run(folder, steps=(-0.029, -0.029, -0.029), drop=None):
    """Write pedestal_record.txt and pedestal.raw of a fake run to folder.

    The fake clock puts the record's first read at 1.048 us, as the deck
    does. drop names a vector to leave out.
    """
    (folder / "pedestal_record.txt").write_text(RECORD + "\n")
    waves = waves_of(steps)
    if drop:
        del waves[drop]
    write_raw(folder / "pedestal.raw", waves)
    return folder


def run_main(monkeypatch, capsys, folder):
    """Run main on folder; return its exit code, output and errors."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))

    # Drop the test's own progress line before the script prints
    capsys.readouterr()
    code = pedestal.main()
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# Record description

def test_reads_a_good_record(tmp_path):
    print("record line of three steps from 1 us")
    path = tmp_path / "pedestal_record.txt"
    path.write_text(RECORD + "\n")
    record = pedestal.read_record(path)
    assert record == RECORD_VALUES
    assert isinstance(record["steps"], int)


@pytest.mark.parametrize("text, message", [
    ("steps 3 first_sample 1E-06 period 1E-07", "missing read_offset"),
    (RECORD + " samples 64", "unknown key 'samples'"),
    (RECORD + " samples", "key and value pairs"),
    ("steps 3 first_sample 1E-06 period 100n read_offset 4.8E-08", "unreadable value '100n'"),
    ("steps 2.5 first_sample 1E-06 period 1E-07 read_offset 4.8E-08", "whole number"),
    ("steps 0 first_sample 1E-06 period 1E-07 read_offset 4.8E-08", "positive finite"),
    ("steps 3 first_sample 1E-06 period 1E-07 read_offset nan", "positive finite"),
    ("", "got 0 words"),
], ids=["missing key", "unknown key", "odd word count", "not a number", "fractional steps",
        "no steps", "nan offset", "empty file"])
def test_bad_record_fails(tmp_path, text, message):
    print(f"record line '{text}'")
    path = tmp_path / "pedestal_record.txt"
    path.write_text(text + "\n")
    with pytest.raises(ValueError, match=message):
        pedestal.read_record(path)


@pytest.mark.parametrize("offset, good", [("9.99E-08", True), ("1E-07", False)],
                         ids=["just inside the period", "one whole period"])
def test_read_offset_must_stay_inside_the_period(tmp_path, offset, good):
    print(f"read offset {offset} s in a period of 100 ns")
    path = tmp_path / "pedestal_record.txt"
    path.write_text(RECORD.replace("4.8E-08", offset) + "\n")
    if good:
        assert pedestal.read_record(path)["read_offset"] == pytest.approx(float(offset))
    else:
        with pytest.raises(ValueError, match="shorter than the period"):
            pedestal.read_record(path)


# Held steps

def test_steps_read_vout_less_vin_in_each_hold():
    print("three held steps of -10, -20 and -30 mV")
    steps = (-0.010, -0.020, -0.030)
    waves = waves_of(steps)
    held, holds = pedestal.held_steps(waves["time"], waves["v(vout)"], waves["v(vin)"],
                                      waves["v(trk)"], record_for(steps), LEVEL)
    np.testing.assert_allclose(held, steps, atol=1e-12)
    np.testing.assert_allclose(holds, 48.2e-9 - EDGE / 2, rtol=1e-9)


def test_step_above_vin_reads_positive():
    print("one held step of +5 mV")
    waves = waves_of((0.005,))
    held, _ = pedestal.held_steps(waves["time"], waves["v(vout)"], waves["v(vin)"],
                                  waves["v(trk)"], record_for((0.005,)), LEVEL)
    assert held[0] == pytest.approx(0.005, abs=1e-12)


def test_read_while_trk_is_high_fails():
    # Read 60 ns after each sample, 10 ns into the next track phase
    print("read offset 60 ns, inside the track phase")
    waves = waves_of((-0.02, -0.02), read_offset=60e-9)
    with pytest.raises(ValueError, match="not in hold"):
        pedestal.held_steps(waves["time"], waves["v(vout)"], waves["v(vin)"], waves["v(trk)"],
                            record_for((-0.02, -0.02), read_offset=60e-9), LEVEL)


@pytest.mark.parametrize("hold_ns, good", [(99.99, True), (100.01, False)],
                         ids=["fall just inside a period", "fall just over a period back"])
def test_read_a_period_after_the_last_fall_fails(hold_ns, good):
    # Let trk pulse once, falling hold_ns before the one read at 1248 ns
    print(f"one trk fall {hold_ns:g} ns before the read")
    read = 12 * PERIOD + 48e-9
    fall = read - hold_ns * 1e-9
    time = np.array([0.0, fall - 0.35e-9, fall - 0.25e-9, fall - 0.05e-9, fall + 0.05e-9, read,
                     13 * PERIOD])
    trk = np.array([0.0, 0.0, VDD, VDD, 0.0, 0.0, 0.0])
    vin = np.full(time.size, VIN)
    record = record_for((-0.02,))
    if good:
        _, holds = pedestal.held_steps(time, vin - 0.02, vin, trk, record, LEVEL)
        assert holds[0] == pytest.approx(hold_ns * 1e-9, rel=1e-9)
    else:
        with pytest.raises(ValueError, match="a period or more"):
            pedestal.held_steps(time, vin - 0.02, vin, trk, record, LEVEL)


def test_read_past_the_end_fails():
    print("record that reads beyond the simulated time")
    steps = (-0.02, -0.02)
    waves = waves_of(steps)
    record = dict(record_for(steps), steps=4)
    with pytest.raises(ValueError, match="outside"):
        pedestal.held_steps(waves["time"], waves["v(vout)"], waves["v(vin)"], waves["v(trk)"],
                            record, LEVEL)


# Figures of a whole run

@pytest.mark.parametrize("steps", [(-0.020, -0.025, -0.021), (-0.021, -0.025, -0.020)],
                         ids=["smaller first", "larger first"])
def test_pedestal_is_the_last_step_in_either_order(tmp_path, steps):
    print(f"held steps {steps} V")
    (tmp_path / "pedestal_record.txt").write_text(RECORD + "\n")
    write_raw(tmp_path / "pedestal.raw", waves_of(steps))
    figures = dict(pedestal.figures(str(tmp_path), VDD))
    assert figures["pedestal_mv"] == pytest.approx(steps[-1] * 1e3, abs=1e-9)
    assert figures["pedestal_first_mv"] == pytest.approx(steps[0] * 1e3, abs=1e-9)
    assert figures["pedestal_drift_uv"] == pytest.approx((steps[-1] - steps[0]) * 1e6, abs=1e-6)


def test_main_prints_every_figure_to_one_nanovolt(monkeypatch, capsys, tmp_path):
    print("three equal steps of -29.0123456 mV")
    code, out, err = run_main(monkeypatch, capsys,
                              write_run(tmp_path, steps=(-0.0290123456,) * 3))
    assert code == 0 and err == ""
    lines = out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "pedestal_mv", "pedestal_first_mv", "pedestal_drift_uv", "hold_ns"]
    assert lines[0] == "pedestal_mv = -29.012346"


def test_main_without_signoff_dir_exits_1(tmp_path):
    # Run the script as signoff would, so the exit status itself is checked
    print("post script run with no SIGNOFF_DIR")
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    environment["SIGNOFF_VDD"] = str(VDD)
    result = subprocess.run([sys.executable, "-m", "simtah.benches.pedestal"], env=environment,
                            cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr and result.stdout == ""


@pytest.mark.parametrize("name", ["pedestal.raw", "pedestal_record.txt"])
def test_main_with_a_missing_file_exits_1(monkeypatch, capsys, tmp_path, name):
    print(f"run folder without {name}")
    folder = write_run(tmp_path)
    (folder / name).unlink()
    code, out, err = run_main(monkeypatch, capsys, folder)
    assert code == 1 and out == ""
    assert name in err


def test_main_with_a_truncated_raw_file_exits_1(monkeypatch, capsys, tmp_path):
    print("pedestal.raw cut 100 bytes short")
    folder = write_run(tmp_path)
    content = (folder / "pedestal.raw").read_bytes()
    (folder / "pedestal.raw").write_bytes(content[:-100])
    code, out, err = run_main(monkeypatch, capsys, folder)
    assert code == 1 and out == ""
    assert "data block" in err


def test_main_with_a_garbled_record_exits_1(monkeypatch, capsys, tmp_path):
    print("pedestal_record.txt holding text of another bench")
    folder = write_run(tmp_path)
    (folder / "pedestal_record.txt").write_text("samples 64 cycles 31\n")
    code, out, err = run_main(monkeypatch, capsys, folder)
    assert code == 1 and out == ""
    assert "unknown key 'samples'" in err


@pytest.mark.parametrize("vector", ["v(vin)", "v(vout)", "v(trk)"])
def test_main_with_raw_file_lacking_a_vector_exits_1(monkeypatch, capsys, tmp_path, vector):
    print(f"pedestal.raw without {vector}")
    code, out, err = run_main(monkeypatch, capsys, write_run(tmp_path, drop=vector))
    assert code == 1 and out == ""
    assert f"'{vector}'" in err
