"""Edge plot tests."""

import math
import subprocess
import sys

import numpy as np
import pytest

from simtah.benches import edge_plot
from simtah.measure import waveform
from test_bench_raw import write_raw

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

# Record of the fake edge, in ns, on a 1 ps grid
START_NS = 0.9
STOP_NS = 3.0

# Breakpoints of the fake edge, in ns and V. trk falls through half its level
# at 1.05 ns, the gate falls from 1.2 to 1.6 ns and the well from 1.6 to 2.6 ns.
TRK = [(0.9, 3.3), (1.0, 3.3), (1.1, 0.0), (3.0, 0.0)]
GATE = [(0.9, 5.5), (1.2, 5.5), (1.6, 0.0), (3.0, 0.0)]
WELL = [(0.9, 2.5), (1.6, 2.5), (2.6, 0.0), (3.0, 0.0)]
VIN_VOLTS = 2.5

# Times of the fake edge worked out from the breakpoints, in ns
TRK_FALL_NS = 1.05
GATE_FALL_NS = 0.32
WELL_LOW_NS = 2.5 - 1.56


def fake_waves(gate=GATE, well=WELL, vin=VIN_VOLTS, drop=None):
    """Return time and the probe vectors of one fake turn-off edge, in s and V."""
    time_ns = np.linspace(START_NS, STOP_NS, 2101)
    waves = {"time": time_ns * 1e-9,
             edge_plot.GATE: np.interp(time_ns, *zip(*gate)),
             edge_plot.WELL: np.interp(time_ns, *zip(*well)),
             edge_plot.VOUT: np.full(time_ns.size, vin),
             edge_plot.VIN: np.full(time_ns.size, vin),
             edge_plot.TRK: np.interp(time_ns, *zip(*TRK))}
    if drop:
        del waves[drop]
    return waves


def run(capsys, *argv):
    """Run the command in this process; return its exit code, output and errors."""
    code = edge_plot.main([str(word) for word in argv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(output):
    """Return the name = number lines of an output as a dict of floats."""
    pairs = (line.split(" = ", 1) for line in output.splitlines() if " = " in line)
    return {name: float(value) for name, value in pairs}


# Times of a good edge

def test_times_of_a_fake_edge():
    print("fake edge: trk at 1.05 ns, gate 1.2 to 1.6 ns, well 1.6 to 2.6 ns")
    result = edge_plot.measure(fake_waves(), 1.0e-9, 3e-9)
    assert result.trk_fall * 1e9 == pytest.approx(TRK_FALL_NS, abs=1e-9)
    assert result.gate_level == pytest.approx(5.5)
    assert result.well_level == pytest.approx(2.5)
    assert result.gate_fall_ns == pytest.approx(GATE_FALL_NS, abs=1e-9)
    assert result.well_low_ns == pytest.approx(WELL_LOW_NS, abs=1e-9)


@pytest.mark.parametrize("vin", [2.5, 1.0], ids=["vin 2.5 V", "vin 1 V"])
def test_gate_off_is_timed_against_vin(vin):
    print(f"gate through {vin} V + 1 V")
    result = edge_plot.measure(fake_waves(vin=vin), 1.0e-9, 3e-9)
    crossing_ns = 1.2 + 0.4 * (5.5 - vin - 1.0) / 5.5
    assert result.gate_off_ns == pytest.approx(crossing_ns - TRK_FALL_NS, abs=1e-9)


def test_well_falling_before_the_gate_reads_negative():
    print("well at 10 % before the gate")
    well = [(0.9, 2.5), (1.1, 2.5), (1.2, 0.0), (3.0, 0.0)]
    result = edge_plot.measure(fake_waves(well=well), 1.0e-9, 3e-9)
    assert result.well_low_ns == pytest.approx(1.19 - 1.56, abs=1e-9)


@pytest.mark.parametrize("instants, edge, expected", [
    ([1.0, 2.0], 1.4, 1.0), ([1.0, 2.0], 1.6, 2.0),
    ([2.0, 1.0], 1.4, 1.0), ([2.0, 1.0], 1.6, 2.0),
], ids=["first nearer", "second nearer", "reversed, second nearer", "reversed, first nearer"])
def test_nearest_fall_is_picked(instants, edge, expected):
    print(f"falls at {instants}, edge at {edge}")
    assert waveform.nearest(np.array(instants), edge) == expected


# Command

def test_command_prints_times_and_writes_a_png(tmp_path, capsys):
    print("edge_plot on a fake raw file")
    raw = write_raw(tmp_path / "probe.raw", fake_waves())
    code, out, err = run(capsys, raw, tmp_path / "edge.png", "--edge", 1.0)
    assert code == 0, err
    values = figures(out)
    assert values["trk_fall_ns"] == pytest.approx(TRK_FALL_NS, abs=1e-4)
    assert values["gate_fall_ns"] == pytest.approx(GATE_FALL_NS, abs=1e-4)
    assert values["well_low_ns"] == pytest.approx(WELL_LOW_NS, abs=1e-4)
    assert "gate_off_ns" in values
    assert (tmp_path / "edge.png").read_bytes().startswith(PNG_SIGNATURE)


def test_module_fails_on_a_missing_file(tmp_path):
    print("python -m simtah.benches.edge_plot on a missing file")
    result = subprocess.run([sys.executable, "-m", "simtah.benches.edge_plot",
                             str(tmp_path / "none.raw"), str(tmp_path / "edge.png"),
                             "--edge", "1"], capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "none.raw" in result.stderr
    assert not (tmp_path / "edge.png").exists()


def test_garbled_file_fails(tmp_path, capsys):
    print("edge_plot on a file that is not a raw file")
    raw = tmp_path / "garbled.raw"
    raw.write_bytes(b"Title: nothing\nthis is not a raw file\n")
    code, _, err = run(capsys, raw, tmp_path / "edge.png", "--edge", 1.0)
    assert code == 1
    assert "no binary data block" in err


@pytest.mark.parametrize("name", edge_plot.VECTORS)
def test_missing_vector_fails(tmp_path, capsys, name):
    print(f"raw file without {name}")
    raw = write_raw(tmp_path / "probe.raw", fake_waves(drop=name))
    code, _, err = run(capsys, raw, tmp_path / "edge.png", "--edge", 1.0)
    assert code == 1
    assert f"no vector {name}" in err


@pytest.mark.parametrize("edge", [START_NS - 0.001, STOP_NS + 0.001],
                         ids=["just before the start", "just past the end"])
def test_edge_outside_the_record_fails(tmp_path, capsys, edge):
    print(f"edge at {edge} ns in a record of {START_NS} to {STOP_NS} ns")
    raw = write_raw(tmp_path / "probe.raw", fake_waves())
    code, _, err = run(capsys, raw, tmp_path / "edge.png", "--edge", edge)
    assert code == 1
    assert "outside the record" in err
    assert not (tmp_path / "edge.png").exists()


def test_edge_at_the_start_of_the_record_is_measured():
    print(f"edge at the record start, {START_NS} ns")
    result = edge_plot.measure(fake_waves(), START_NS * 1e-9, 3e-9)
    assert result.trk_fall * 1e9 == pytest.approx(TRK_FALL_NS, abs=1e-9)
    assert result.start * 1e9 == pytest.approx(START_NS)


@pytest.mark.parametrize("span_ns, passes", [(1.88, True), (1.87, False)],
                         ids=["window past the well fall", "window just short of it"])
def test_span_must_reach_the_well_fall(span_ns, passes):
    # Edge at 1 ns puts the window end at 1 + 0.8 span, past 2.5 ns from 1.875 ns on
    print(f"span {span_ns} ns")
    if passes:
        assert edge_plot.measure(fake_waves(), 1.0e-9, span_ns * 1e-9).well_lower > 0
    else:
        with pytest.raises(ValueError, match="the well does not fall.*widen --span"):
            edge_plot.measure(fake_waves(), 1.0e-9, span_ns * 1e-9)


@pytest.mark.parametrize("span_ns", [0.0, -1.0, math.nan], ids=["zero", "negative", "nan"])
def test_unusable_span_fails(span_ns):
    print(f"span {span_ns} ns")
    with pytest.raises(ValueError, match="span must be a positive number"):
        edge_plot.measure(fake_waves(), 1.0e-9, span_ns * 1e-9)


def test_window_without_a_trk_fall_fails():
    print("window from 2.4 to 2.9 ns, trk low throughout")
    with pytest.raises(ValueError, match="trk does not fall"):
        edge_plot.measure(fake_waves(), 2.5e-9, 0.5e-9)


def test_gate_low_before_trk_falls_fails():
    print("gate at 0 V throughout")
    with pytest.raises(ValueError, match="the gate is at 0 V before trk falls"):
        edge_plot.measure(fake_waves(gate=[(0.9, 0.0), (3.0, 0.0)]), 1.0e-9, 3e-9)


@pytest.mark.parametrize("level, measured", [(0.8, True), (0.0, False)], ids=["well at 0.8 V", "well at 0 V"])
def test_well_level_before_trk_falls(level, measured):
    print(f"well at {level} V until 1.6 ns")
    well = [(0.9, level), (1.6, level), (2.6, 0.0), (3.0, 0.0)]
    if measured:
        result = edge_plot.measure(fake_waves(well=well), 1.0e-9, 3e-9)
        assert result.well_level == pytest.approx(level)
        assert result.well_low_ns == pytest.approx(WELL_LOW_NS, abs=1e-9)
    else:
        with pytest.raises(ValueError, match="the well is at 0 V before trk falls"):
            edge_plot.measure(fake_waves(well=well), 1.0e-9, 3e-9)


def test_plot_labels_its_axes(tmp_path, monkeypatch):
    from matplotlib.figure import Figure

    # Keep each figure that the plot saves
    saved = []
    save = Figure.savefig

    def keep(figure, *args, **kwargs):
        saved.append(figure)
        return save(figure, *args, **kwargs)

    monkeypatch.setattr(Figure, "savefig", keep)
    print("plotting the fake edge")
    waves = fake_waves()
    edge_plot.plot(waves, edge_plot.measure(waves, 1.0e-9, 3e-9), tmp_path / "edge.png", "run/probe.raw")
    assert len(saved) == 1
    axes, detail = saved[0].axes
    assert axes.get_ylabel() == "voltage (V)"
    assert detail.get_ylabel() == "change from the trk fall (mV)"
    assert detail.get_xlabel() == "time from the trk fall (ns)"
    assert axes.get_title() == "run/probe.raw, switch turn-off at the trk fall at 1.050 ns"


@pytest.mark.parametrize("name", ["edge.jpg", "missing/edge.png"],
                         ids=["not a png", "missing folder"])
def test_unusable_plot_path_fails(tmp_path, capsys, name):
    print(f"plot to {name}")
    raw = write_raw(tmp_path / "probe.raw", fake_waves())
    code, _, err = run(capsys, raw, tmp_path / name, "--edge", 1.0)
    assert code == 1
    assert "plot" in err
