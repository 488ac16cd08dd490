"""Turn-off slope tests."""

import subprocess
import sys

import numpy as np
import pytest

from simtah.benches import edge_plot, turnoff
from test_bench_raw import write_raw
from test_edge_plot import figures

# Fake record in ns. trk falls through half its level every PERIOD_NS from
# FIRST_FALL_NS on, and the window of each fall ends WINDOW_NS after it.
FIRST_FALL_NS = 1.0
PERIOD_NS = 4.0
STEP_NS = 0.002
WINDOW_NS = 2.4

# Levels of the fake edges in V, and the gate fall rate in V/ns
TRK_VOLTS = 3.3
GATE_VOLTS = 5.5
WELL_VOLTS = 2.5
GATE_RATE = 27.5

# Inputs of five edges in V, and the delay at 0 V in ps
INPUTS = [0.65, 1.15, 1.65, 2.15, 2.65]
OFFSET_PS = 400.0


def fake_waves(inputs, delays_ps, stop_ns=None, bottoms=None, drop=None):
    """Return time and the probe vectors of one trk fall per input, in s and V.

    The gate of each edge falls at GATE_RATE and passes vin + 1 V the delay
    after the trk fall. bottoms gives the level the gate of each edge falls
    to, 0 V by default. The record ends 0.1 ns past the last window unless
    stop_ns is given.
    """
    bottoms = bottoms or [0.0] * len(inputs)
    trk, gate, well, vin = [], [], [], []
    for index, (level, delay_ps, bottom) in enumerate(zip(inputs, delays_ps, bottoms)):
        fall = FIRST_FALL_NS + index * PERIOD_NS
        off = fall + delay_ps * 1e-3

        # Place the breakpoints of one edge, all back high 2.5 ns after the trk fall
        top = off - (GATE_VOLTS - level - edge_plot.OVERDRIVE_VOLTS) / GATE_RATE
        trk += [(fall - 0.05, TRK_VOLTS), (fall + 0.05, 0.0),
                (fall + 2.5, 0.0), (fall + 2.6, TRK_VOLTS)]
        gate += [(top, GATE_VOLTS), (top + (GATE_VOLTS - bottom) / GATE_RATE, bottom),
                 (fall + 2.5, bottom), (fall + 2.6, GATE_VOLTS)]
        well += [(off + 0.2, WELL_VOLTS), (off + 0.6, 0.0),
                 (fall + 2.5, 0.0), (fall + 2.6, WELL_VOLTS)]
        vin += [(fall - 0.9, level), (fall + 2.9, level)]

    # Sample the record
    last = FIRST_FALL_NS + (len(inputs) - 1) * PERIOD_NS
    stop_ns = last + WINDOW_NS + 0.1 if stop_ns is None else stop_ns
    time_ns = np.linspace(0.0, stop_ns, round(stop_ns / STEP_NS) + 1)
    waves = {"time": time_ns * 1e-9,
             edge_plot.GATE: np.interp(time_ns, *zip(*gate)),
             edge_plot.WELL: np.interp(time_ns, *zip(*well)),
             edge_plot.VOUT: np.interp(time_ns, *zip(*vin)),
             edge_plot.VIN: np.interp(time_ns, *zip(*vin)),
             edge_plot.TRK: np.interp(time_ns, *zip(*trk))}
    if drop:
        del waves[drop]
    return waves


def linear(inputs, slope):
    """Return delays of OFFSET_PS plus slope times each input, in ps."""
    return [OFFSET_PS + slope * level for level in inputs]


def run(capsys, tmp_path, waves, *options):
    """Write waves to a raw file and run the command on it; return code, output and errors."""
    raw = write_raw(tmp_path / "probe.raw", waves)
    code = turnoff.main([str(raw)] + [str(word) for word in options])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# Slopes

@pytest.mark.parametrize("slope", [4.0, -3.0], ids=["4 ps/V", "-3 ps/V"])
def test_slope_of_a_linear_delay_is_found(tmp_path, capsys, slope):
    print(f"five edges, delay {OFFSET_PS:g} ps + {slope:g} ps/V times vin")
    code, out, err = run(capsys, tmp_path, fake_waves(INPUTS, linear(INPUTS, slope)))
    assert code == 0, err
    values = figures(out)
    assert values["edges"] == 5
    assert values["low_vin_v"] == pytest.approx(0.65, abs=1e-4)
    assert values["low_delay_ps"] == pytest.approx(OFFSET_PS + slope * 0.65, abs=2e-3)
    assert values["high_vin_v"] == pytest.approx(2.65, abs=1e-4)
    assert values["high_delay_ps"] == pytest.approx(OFFSET_PS + slope * 2.65, abs=2e-3)
    assert values["end_slope_ps_per_v"] == pytest.approx(slope, abs=2e-3)
    assert values["fit_slope_ps_per_v"] == pytest.approx(slope, abs=2e-3)
    assert values["fit_delay_ps"] == pytest.approx(OFFSET_PS + slope * 1.65, abs=2e-3)


@pytest.mark.parametrize("inputs", [[2.65, 1.65, 0.65], [0.65, 1.65, 2.65], [1.65, 2.65, 0.65]],
                         ids=["highest first", "lowest first", "mixed"])
def test_least_and_greatest_vin_are_picked_in_either_order(tmp_path, capsys, inputs):
    print(f"edges at vin {inputs}")
    code, out, err = run(capsys, tmp_path, fake_waves(inputs, linear(inputs, 4.0)))
    assert code == 0, err
    values = figures(out)
    assert values["low_vin_v"] == pytest.approx(0.65, abs=1e-4)
    assert values["low_delay_ps"] == pytest.approx(402.6, abs=2e-3)
    assert values["high_vin_v"] == pytest.approx(2.65, abs=1e-4)
    assert values["high_delay_ps"] == pytest.approx(410.6, abs=2e-3)


def test_end_slope_and_fit_slope_are_computed_separately(tmp_path, capsys):
    # Work out the fit by hand. Mean vin 1.25 V, mean delay 306 ps, slope 3 / 1.25.
    print("ends 6 ps apart over 1.5 V, least-squares slope 2.4 ps/V")
    inputs = [0.5, 1.0, 1.5, 2.0]
    code, out, err = run(capsys, tmp_path, fake_waves(inputs, [300.0, 312.0, 306.0, 306.0]))
    assert code == 0, err
    values = figures(out)
    assert values["end_slope_ps_per_v"] == pytest.approx(4.0, abs=2e-3)
    assert values["fit_slope_ps_per_v"] == pytest.approx(2.4, abs=2e-3)
    assert values["fit_delay_ps"] == pytest.approx(303.0 + 2.4 * 1.65, abs=2e-3)


# Choice of falls

@pytest.mark.parametrize("after, edges, low", [(4.999, 3, 1.15), (5.001, 2, 1.65)],
                         ids=["just before the second fall", "just past it"])
def test_after_skips_earlier_falls(tmp_path, capsys, after, edges, low):
    print(f"falls at 1, 5, 9 and 13 ns, --after {after}")
    inputs = [0.65, 1.15, 1.65, 2.15]
    code, out, err = run(capsys, tmp_path, fake_waves(inputs, linear(inputs, 4.0)),
                         "--after", after)
    assert code == 0, err
    assert f"turnoff: {edges} trk falls after {after:g} ns" in out
    values = figures(out)
    assert values["edges"] == edges
    assert values["low_vin_v"] == pytest.approx(low, abs=1e-4)


@pytest.mark.parametrize("margin_ns, edges", [(0.001, 3), (-0.001, 2)],
                         ids=["window just inside", "window just past the end"])
def test_fall_too_near_the_record_end_is_skipped(tmp_path, capsys, margin_ns, edges):
    inputs = [0.65, 1.65, 2.65]
    stop_ns = FIRST_FALL_NS + 2 * PERIOD_NS + WINDOW_NS + margin_ns
    print(f"last window ends at {stop_ns - margin_ns:g} ns, record at {stop_ns:g} ns")
    code, out, err = run(capsys, tmp_path, fake_waves(inputs, linear(inputs, 4.0), stop_ns))
    assert code == 0, err
    assert figures(out)["edges"] == edges
    assert ("skipping the trk fall at 9.000 ns" in out) == (edges == 2)


# Failures

def test_module_fails_on_a_missing_file(tmp_path):
    print("python -m simtah.benches.turnoff on a missing file")
    result = subprocess.run([sys.executable, "-m", "simtah.benches.turnoff",
                             str(tmp_path / "none.raw")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert result.stderr.startswith("turnoff: ")
    assert "none.raw" in result.stderr


def test_garbled_file_fails(tmp_path, capsys):
    print("turnoff on a file that is not a raw file")
    raw = tmp_path / "garbled.raw"
    raw.write_bytes(b"Title: nothing\nthis is not a raw file\n")
    code = turnoff.main([str(raw)])
    err = capsys.readouterr().err
    assert code == 1
    assert err.startswith("turnoff: ")
    assert "no binary data block" in err


@pytest.mark.parametrize("name", edge_plot.TURN_OFF_VECTORS)
def test_missing_vector_fails(tmp_path, capsys, name):
    print(f"raw file without {name}")
    waves = fake_waves(INPUTS, linear(INPUTS, 4.0), drop=name)
    code, _, err = run(capsys, tmp_path, waves)
    assert code == 1
    assert f"turnoff: the raw file has no vector {name}" in err


def test_one_edge_fails(tmp_path, capsys):
    print("one trk fall")
    code, _, err = run(capsys, tmp_path, fake_waves([1.65], [400.0]))
    assert code == 1
    assert "turnoff: a slope needs at least 2 measured edges, found 1" in err


@pytest.mark.parametrize("inputs, passes", [
    ([1.0, 1.1], True), ([1.0, 1.099], False), ([1.65, 1.65, 1.65], False),
], ids=["spread 0.1 V", "spread 0.099 V", "all at one vin"])
def test_vin_spread_must_reach_a_tenth_of_a_volt(tmp_path, capsys, inputs, passes):
    print(f"edges at vin {inputs}")
    code, out, err = run(capsys, tmp_path, fake_waves(inputs, linear(inputs, 4.0)))
    if passes:
        assert code == 0, err
        assert figures(out)["edges"] == len(inputs)
    else:
        assert code == 1
        assert "turnoff: vin spans" in err
        assert "a slope needs at least 0.1 V" in err


@pytest.mark.parametrize("bottom, passes", [(2.6, True), (2.7, False)],
                         ids=["gate falls to vin + 0.95 V", "gate stops at vin + 1.05 V"])
def test_gate_that_stays_above_vin_plus_one_volt_fails(tmp_path, capsys, bottom, passes):
    # Stop the middle gate of three edges just either side of vin + 1 V
    inputs = [0.65, 1.65, 2.65]
    print(f"middle gate of edges at vin {inputs} stops at {bottom} V")
    waves = fake_waves(inputs, linear(inputs, 4.0), bottoms=[0.0, bottom, 0.0])
    code, out, err = run(capsys, tmp_path, waves)
    if passes:
        assert code == 0, err
        assert figures(out)["edges"] == 3
    else:
        assert code == 1
        assert err.startswith(f"turnoff: edge at {FIRST_FALL_NS + PERIOD_NS:.3f} ns: "
                              "the gate above vin does not fall through 1 V")
        assert "--span" not in err


def test_slow_well_does_not_stop_the_measurement(tmp_path, capsys):
    # Hold the well up through every window, as after a reset at 0.65 V
    print("well held high through the record")
    waves = fake_waves(INPUTS, linear(INPUTS, 4.0))
    waves[edge_plot.WELL] = np.full(waves["time"].size, WELL_VOLTS)
    code, out, err = run(capsys, tmp_path, waves)
    assert code == 0, err
    assert figures(out)["fit_slope_ps_per_v"] == pytest.approx(4.0, abs=2e-3)
