"""Feedthrough bench post script tests."""

import os
import subprocess
import time

import numpy as np
import pytest

from simtah.benches import feedthrough
from test_bench_raw import write_raw

HERE = os.path.dirname(__file__)
ROOT = os.path.dirname(HERE)

# Record line as the deck echoes it
RECORD = "tone_hz 5000000 settle_cycles 3 record_cycles 4"
RECORD_VALUES = {"tone_hz": 5e6, "settle_cycles": 3, "record_cycles": 4}

# Supply, tone and start of the record of the fake runs
VDD = 3.3
TONE = 5e6
START = 600e-9
STOP = 1.4e-6

# Lines of an ngspice log with a solved start for each state
GOOD_LOG = "Initial Transient Solution\n" * 4

# Row of the specification
ROW_MAX = -60.0


def fake_waves(state, ratio_db, input_volts=1.0, drift=0.0, points=2801):
    """Return the vectors of one state with vout at ratio_db under vin.

    The pins start in track and reach the state's levels at 110 ns, as the
    deck drives them. drift adds a ramp of that many volts a second to vout.
    """
    uneven = np.linspace(0.0, 1.0, points) ** 1.3
    instants = STOP * uneven
    tone = np.sin(2 * np.pi * TONE * instants)
    output = 10 ** (ratio_db / 20) * input_volts * np.sin(2 * np.pi * TONE * instants + 0.7)
    waves = {"time": instants, "v(vin)": 1.65 + input_volts * tone,
             "v(vout)": 1.65 + output + drift * instants}
    for pin, level in zip(("trk", "hld", "ben"), feedthrough.STATES[state]):
        waves[f"v({pin})"] = np.where(instants < 110e-9, VDD, level * VDD)
    return waves


def write_run(folder, levels, log=GOOD_LOG):
    """Write a fake run with ft_db of each state from levels to folder."""
    (folder / feedthrough.RECORD).write_text(RECORD + "\n")
    (folder / feedthrough.LOG).write_text(log)
    for state in feedthrough.STATES:
        write_raw(folder / feedthrough.RAW.format(state=state), fake_waves(state, levels[state]))
    return folder


def run_main(monkeypatch, capsys, folder):
    """Run main on folder; return its exit code, output and errors."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))

    # Drop the test's own progress lines
    capsys.readouterr()
    code = feedthrough.main()
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def printed(out):
    """Return the values printed as ft_db = number."""
    values = []
    for line in out.splitlines():
        name, _, value = line.partition(" = ")
        assert name == "ft_db", f"unexpected line '{line}'"
        values.append(float(value))
    return values


# Record description

def test_reads_a_good_record(tmp_path):
    print("record line as the deck echoes it")
    path = tmp_path / feedthrough.RECORD
    path.write_text(RECORD + "\n")
    record = feedthrough.read_record(path)
    assert record == RECORD_VALUES
    assert isinstance(record["settle_cycles"], int) and isinstance(record["record_cycles"], int)


@pytest.mark.parametrize("text, message", [
    ("tone_hz 5000000 settle_cycles 3", "missing record_cycles"),
    (RECORD + " stop_time 1.4e-06", "unknown key 'stop_time'"),
    (RECORD + " tone_hz 5000000", "given twice"),
    (RECORD + " tone_hz", "key and value pairs"),
    ("tone_hz 5meg settle_cycles 3 record_cycles 4", "unreadable value '5meg'"),
    ("tone_hz 5000000 settle_cycles 3 record_cycles 4.5", "whole number"),
    ("tone_hz 5000000 settle_cycles 3 record_cycles 0", "positive finite"),
    ("tone_hz inf settle_cycles 3 record_cycles 4", "positive finite"),
    ("", "got 0 words"),
], ids=["missing key", "unknown key", "repeated key", "odd word count", "not a number",
        "fractional cycles", "no cycles", "infinite tone", "empty"])
def test_bad_record_fails(tmp_path, text, message):
    print(f"record '{text}'")
    path = tmp_path / feedthrough.RECORD
    path.write_text(text + "\n")
    with pytest.raises(ValueError, match=message):
        feedthrough.read_record(path)


# Amplitude at the tone

def test_amplitude_of_a_tone_on_an_uneven_grid():
    print("0.37 V tone on an uneven time grid")
    waves = fake_waves("hold", 0.0, input_volts=0.37)
    amplitude = feedthrough.tone_amplitude(waves["time"], waves["v(vin)"], TONE, START, 4)
    assert amplitude == pytest.approx(0.37, rel=1e-3)


def test_drift_of_the_hold_node_is_taken_out():
    print("-120 dB tone on a drift of 3 V/s, which alone would read about -134 dB")
    waves = fake_waves("hold", -120.0, drift=3.0)
    value = feedthrough.state_db(waves, RECORD_VALUES)
    assert value == pytest.approx(-120.0, abs=0.05)


def test_record_past_the_end_fails():
    print("record of 4 cycles from 600 ns in a run that ends at 1.4 us less 1 ns")
    waves = fake_waves("hold", -80.0)
    keep = waves["time"] < STOP - 1e-9
    with pytest.raises(ValueError, match="outside"):
        feedthrough.tone_amplitude(waves["time"][keep], waves["v(vout)"][keep], TONE, START, 4)


@pytest.mark.parametrize("ratio_db", [-59.99, -60.01])
def test_ratio_just_either_side_of_the_row(ratio_db):
    print(f"vout at {ratio_db} dB under vin")
    value = feedthrough.state_db(fake_waves("gap", ratio_db), RECORD_VALUES)
    assert value == pytest.approx(ratio_db, abs=1e-3)
    assert (value <= ROW_MAX) == (ratio_db < ROW_MAX)


@pytest.mark.parametrize("input_volts, passes", [(0.51, True), (0.49, False)])
def test_input_just_either_side_of_the_least(input_volts, passes):
    print(f"vin of {input_volts} V against the least of {feedthrough.LEAST_INPUT} V")
    waves = fake_waves("reset", -80.0, input_volts=input_volts)
    if passes:
        assert feedthrough.state_db(waves, RECORD_VALUES) == pytest.approx(-80.0, abs=1e-3)
    else:
        with pytest.raises(ValueError, match="less than"):
            feedthrough.state_db(waves, RECORD_VALUES)


@pytest.mark.parametrize("output_volts, passes", [(1.1e-12, True), (0.9e-12, False)])
def test_output_just_either_side_of_the_least(output_volts, passes):
    print(f"vout tone of {output_volts} V against the least of {feedthrough.LEAST_OUTPUT} V")
    waves = fake_waves("reset", 20 * np.log10(output_volts))
    waves["v(vout)"] = waves["v(vout)"] - 1.65
    if passes:
        value = feedthrough.state_db(waves, RECORD_VALUES)
        assert value == pytest.approx(20 * np.log10(output_volts), abs=0.01)
    else:
        with pytest.raises(ValueError, match="did not move"):
            feedthrough.state_db(waves, RECORD_VALUES)


# Pins of each state

@pytest.mark.parametrize("offset, passes", [(0.09, True), (0.11, False)])
def test_pin_just_either_side_of_the_tolerance(offset, passes):
    print(f"hld of the gap state {offset} vdd above 0 V in the record")
    waves = fake_waves("gap", -80.0)
    waves["v(hld)"] = waves["v(hld)"] + np.where(waves["time"] >= START, offset * VDD, 0.0)
    if passes:
        feedthrough.check_pins(waves, feedthrough.STATES["gap"], VDD, "gap", START)
    else:
        with pytest.raises(ValueError, match="hld strays"):
            feedthrough.check_pins(waves, feedthrough.STATES["gap"], VDD, "gap", START)


def test_pins_before_the_record_are_not_judged():
    print("trk high in track before the gap state starts")
    waves = fake_waves("gap", -80.0)
    assert waves["v(trk)"][0] == VDD
    feedthrough.check_pins(waves, feedthrough.STATES["gap"], VDD, "gap", START)


def test_swapped_states_fail(tmp_path):
    print("raw files of hold and reset exchanged")
    write_run(tmp_path, dict.fromkeys(feedthrough.STATES, -80.0))
    hold, reset = (tmp_path / feedthrough.RAW.format(state=state) for state in ("hold", "reset"))
    hold_bytes, reset_bytes = hold.read_bytes(), reset.read_bytes()
    hold.write_bytes(reset_bytes)
    reset.write_bytes(hold_bytes)
    with pytest.raises(ValueError, match="state hold: hld strays"):
        feedthrough.figures(tmp_path, VDD)


# ngspice log

@pytest.mark.parametrize("log, message", [
    ("Note: Transient op started\nNote: Transient op finished successfully\n" + GOOD_LOG,
     "fell back"),
    ("Initial Transient Solution\n" * 3, "expected 4 solved transient starts, found 3"),
    ("", "found 0"),
], ids=["fallback", "a start missing", "empty"])
def test_log_without_four_solved_starts_fails(tmp_path, log, message):
    print(f"log of {len(log.splitlines())} lines")
    path = tmp_path / feedthrough.LOG
    path.write_text(log)
    with pytest.raises(ValueError, match=message):
        feedthrough.check_log(path, 4)


def test_missing_log_fails(tmp_path, monkeypatch, capsys):
    print("run without run.log")
    write_run(tmp_path, dict.fromkeys(feedthrough.STATES, -80.0))
    (tmp_path / feedthrough.LOG).unlink()
    code, out, err = run_main(monkeypatch, capsys, tmp_path)
    assert code == 1 and out == ""
    assert "run.log" in err


# Whole run

@pytest.mark.parametrize("order", ["hold first", "reset first"])
def test_every_state_printed_and_the_worst_named(tmp_path, monkeypatch, capsys, order):
    print(f"states at -90 and -65 dB with the worse one {order.split()[0]}")
    levels = {"hold": -90.0, "gap": -100.0, "ben_low": -100.0, "reset": -65.0}
    if order == "hold first":
        levels["hold"], levels["reset"] = levels["reset"], levels["hold"]
    code, out, err = run_main(monkeypatch, capsys, write_run(tmp_path, levels))
    assert code == 0
    values = printed(out)
    assert values == pytest.approx([levels[state] for state in feedthrough.STATES], abs=1e-3)
    worse = "hold" if order == "hold first" else "reset"
    assert f"worst state {worse}, ft_db -65.0000" in err
    assert feedthrough.worst(list(zip(feedthrough.STATES, values)))[0] == worse


def test_worst_of_nothing_fails():
    print("no state")
    with pytest.raises(ValueError, match="no state"):
        feedthrough.worst([])


@pytest.mark.parametrize("damage", ["missing raw", "truncated raw", "missing record",
                                    "missing vector"])
def test_missing_or_garbled_input_fails(tmp_path, monkeypatch, capsys, damage):
    print(f"run with a {damage}")
    write_run(tmp_path, dict.fromkeys(feedthrough.STATES, -80.0))
    raw = tmp_path / feedthrough.RAW.format(state="ben_low")
    if damage == "missing raw":
        raw.unlink()
    elif damage == "truncated raw":
        raw.write_bytes(raw.read_bytes()[:-100])
    elif damage == "missing record":
        (tmp_path / feedthrough.RECORD).unlink()
    else:
        waves = fake_waves("ben_low", -80.0)
        del waves["v(vout)"]
        write_raw(raw, waves)
    code, out, err = run_main(monkeypatch, capsys, tmp_path)
    assert code == 1 and out == ""
    assert err.startswith("feedthrough: ")


def test_unset_environment_fails(monkeypatch, capsys):
    print("SIGNOFF_DIR unset")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert feedthrough.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# Bench deck with ngspice

def run_bench(folder, cells):
    """Run benches/feedthrough.sp at tt and 27 C on the cell files; return ft_db by state."""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be found")
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    with open(os.path.join(ROOT, "benches", "feedthrough.sp")) as handle:
        body = handle.read().splitlines()[1:]
    header = ["feedthrough bench case", f".lib {library} tt", ".temp 27", f".param vdd={VDD}"]
    header += [f".include {path}" for path in cells]
    (folder / "run.sp").write_text("\n".join(header + body) + "\n")

    # Run the deck as signoff does, its output in run.log
    began = time.monotonic()
    with open(folder / feedthrough.LOG, "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       check=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    print(f"ngspice took {time.monotonic() - began:.1f} s")
    return dict(feedthrough.figures(folder, VDD))


def test_switch_that_stays_on_reads_about_zero_db(tmp_path):
    print("bench deck on a tah whose switch gate is tied to vin + vdd")
    cells = [os.path.join(ROOT, "schematic", "tah_hold.spice"),
             os.path.join(HERE, "cases", "feedthrough_stuck_on.spice")]
    results = run_bench(tmp_path, cells)
    print(results)
    assert list(results) == list(feedthrough.STATES)
    for state, value in results.items():
        assert abs(value) < 0.1, f"state {state} reads {value} dB"


def test_gate_pulled_down_only_in_hold_fails_the_other_states(tmp_path):
    print("bench deck on the schematic with the gate pull-down driven by hld, as before DR-16")
    with open(os.path.join(ROOT, "schematic", "tah_switch.spice")) as handle:
        text = handle.read()
    original = "XGD gp off vss vss"
    assert text.count(original) == 1, "the gate pull-down XGD of tah_switch has moved"
    (tmp_path / "tah_switch.spice").write_text(text.replace(original, "XGD gp hld vss vss"))
    cells = [os.path.join(ROOT, "schematic", "tah.spice"), str(tmp_path / "tah_switch.spice"),
             os.path.join(ROOT, "schematic", "tah_hold.spice")]
    results = run_bench(tmp_path, cells)
    print(results)
    assert results["hold"] < ROW_MAX
    for state in ("gap", "ben_low", "reset"):
        assert abs(results[state]) < 0.1, f"state {state} reads {results[state]} dB"
