"""Start-up bench command tests."""

import numpy as np
import pytest

from simtah.benches import soa, startup
from test_bench_raw import write_raw
from test_soa_bench import VDD, figure, model_nodes, steady_points

# Samples of the synthetic runs
SAMPLES = 12


def top_nodes(levels, samples=SAMPLES, step=0.25):
    """Return the model's waves of a run with one release and no events, with the top plate added.

    The top plate holds levels[k] through the hold phase of sample k and
    its last level before the first sample.
    """
    nodes = model_nodes(step, steady_points(), 0.0, startup.stop_time(samples))
    time = nodes["time"] * 1e9
    sample = np.clip(np.floor((time - soa.boundary(0)) / soa.PERIOD), 0, len(levels) - 1).astype(int)
    nodes[startup.TOP_PLATE] = np.asarray(levels, dtype=float)[sample]
    nodes[soa.PRECHARGE_GATE] = np.full_like(time, 4.7)
    nodes[soa.PRECHARGE_TWIN] = np.full_like(time, 4.6)
    return nodes


def climbing(errors):
    """Return top plate levels that sit errors[k] below a final 3.27 V, then stay there."""
    return [3.27 - error for error in errors] + [3.27] * (SAMPLES - len(errors))


# Settling

@pytest.mark.parametrize("error, first", [(0.0101, 3), (0.0099, 2)], ids=["10.1 mV", "9.9 mV"])
def test_settle_at_its_limit(error, first):
    levels = climbing([0.8, 0.3, error])
    print(f"third sample {error * 1e3:.1f} mV below the final level")
    assert startup.settle(levels) == (first, pytest.approx(0.0))


@pytest.mark.parametrize("early, late", [(0.2, 0.05), (0.05, 0.2)], ids=["larger first", "larger later"])
def test_settle_counts_the_last_sample_outside(early, late):
    levels = climbing([early, 0.0, 0.0, late])
    print(f"samples 0 and 3 {early} V and {late} V below the final level, the others on it")
    assert startup.settle(levels)[0] == 4


def test_settle_above_the_final_level_counts():
    levels = climbing([0.0, -0.02])
    print("second sample 20 mV above the final level")
    assert startup.settle(levels)[0] == 2


@pytest.mark.parametrize("late, fails", [(0.0101, True), (0.0099, False)], ids=["10.1 mV", "9.9 mV"])
def test_late_movement_at_its_limit(late, fails):
    levels = climbing([0.5, 0.2])
    levels[-3] -= late
    print(f"sample {SAMPLES - 3} of {SAMPLES}, in the last quarter, {late * 1e3:.1f} mV off")
    nodes = top_nodes(levels)
    if fails:
        with pytest.raises(ValueError, match="moves 10.10 mV from its final level"):
            startup.figures(nodes, VDD, SAMPLES)
    else:
        lines = startup.figures(nodes, VDD, SAMPLES)
        print("\n".join(lines))
        assert figure(lines, "late_error_mv") == pytest.approx(9.9, abs=1e-3)


def test_too_few_samples_to_settle_fails():
    print("three samples")
    with pytest.raises(ValueError, match="3 samples, at least 4 needed"):
        startup.settle([3.0, 3.2, 3.27])


# Figures of a synthetic run

def test_figures_of_a_synthetic_run():
    nodes = top_nodes(climbing([1.1, 0.7, 0.4, 0.2, 0.05]))
    print("top plate climbing over five samples")
    lines = startup.figures(nodes, VDD, SAMPLES)
    print("\n".join(lines))
    assert figure(lines, "startup_samples") == 5
    assert figure(lines, "top_first_v") == pytest.approx(2.17)
    assert figure(lines, "top_final_v") == pytest.approx(3.27)
    assert figure(lines, "pg_final_v") == pytest.approx(4.7)
    assert figure(lines, "pgb_final_v") == pytest.approx(4.6)

    # End of the sixth hold phase after the first ben rise
    end = startup.hold_ends(nodes, VDD)[5]
    assert end == pytest.approx(soa.boundary(5) + 6 * 6.25, abs=0.3)
    assert figure(lines, "startup_us") == pytest.approx(round(end * 1e-3, 4))


def test_top_plate_read_before_the_hold_ends():
    nodes = top_nodes(climbing([0.5]), step=0.01)
    end = startup.hold_ends(nodes, VDD)[0]
    print(f"top plate 0.3 V higher from 0.5 ns before the first hold end at {end:.2f} ns")
    nodes[startup.TOP_PLATE][(nodes["time"] >= (end - 0.5) * 1e-9) & (nodes["time"] <= end * 1e-9)] += 0.3
    _, levels = startup.top_samples(nodes, VDD, SAMPLES)
    assert levels[0] == pytest.approx(2.77)


def test_run_with_too_few_hold_phases_fails():
    nodes = top_nodes(climbing([0.5]), samples=SAMPLES - 1)
    print(f"{SAMPLES - 1} samples in the waves, {SAMPLES} asked for")
    with pytest.raises(ValueError, match=f"{SAMPLES - 1} hold phases end after the first ben rise, expected {SAMPLES}"):
        startup.figures(nodes, VDD, SAMPLES)


@pytest.mark.parametrize("net", [startup.TOP_PLATE, "hld", soa.PRECHARGE_TWIN])
def test_missing_net_fails(net):
    nodes = top_nodes(climbing([0.5]))
    del nodes[net]
    print(f"waves without {net}")
    with pytest.raises(ValueError, match=f"net '{net}'"):
        startup.figures(nodes, VDD, SAMPLES)


def test_top_plate_that_is_not_a_number_fails():
    nodes = top_nodes(climbing([0.5]))
    nodes[startup.TOP_PLATE][3000] = np.nan
    print("top plate with one point not a number")
    with pytest.raises(ValueError, match="not a number"):
        startup.figures(nodes, VDD, SAMPLES)


# Deck and command

def test_deck_ramps_the_supply_and_releases_reset_once(tmp_path):
    print("writing a deck of 200 samples")
    text = open(startup.write_deck(str(tmp_path), "/project", "/run/header.spice", "/run/cells.spice", 200)).read()
    lines = text.splitlines()
    for line in (".include /run/header.spice", ".include /run/cells.spice",
                 ".include /project/benches/soa_bench.spice", "vdd vdd 0 pwl(0 0 10.0000n 0 60.0000n {vdd})",
                 "vin vin 0 pwl(0.0000n 0 5.0000n 1.65)",
                 "vrst rst_a 0 pwl(0.0000n 0 1209.0000n 0 1209.0100n {vdd})",
                 "vrun run_a 0 dc {vdd}", ".options reltol=1e-4", "set num_threads=1",
                 f"tran 10p {soa.boundary(200):.4f}n 0 1n", "write startup.raw"):
        assert line in lines
    assert "v(xdut.xswitch.top)" in text


def environment(monkeypatch, folder):
    """Set the variables that signoff gives the command."""
    for name, value in (("DIR", folder), ("HEADER", folder / "header.spice"),
                        ("NETLIST", folder / "cells.spice"), ("VDD", VDD)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))


def test_command_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    print("running the command with no SIGNOFF variables")
    assert startup.main() == 1
    assert "must be set" in capsys.readouterr().err


@pytest.mark.parametrize("samples, message", [("3", "3 samples, at least 4 needed"), ("many", "'many'")])
def test_command_with_a_bad_sample_count_fails(tmp_path, monkeypatch, capsys, samples, message):
    environment(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_STARTUP_SAMPLES", samples)
    print(f"sample count '{samples}'")
    assert startup.main() == 1
    assert message in capsys.readouterr().err


def prepared(tmp_path, monkeypatch, samples=SAMPLES):
    """Return a run folder beside a project root with a clock library, ngspice stood in by nothing."""
    folder = tmp_path / "run"
    root = tmp_path / "project"
    folder.mkdir()
    (root / "build" / "clock").mkdir(parents=True)
    (root / "build" / "clock" / "tah_clock.so").write_bytes(b"")
    environment(monkeypatch, folder)
    monkeypatch.setenv("SIGNOFF_STARTUP_SAMPLES", str(samples))
    monkeypatch.setattr(startup, "run_ngspice", lambda folder, *names: None)
    monkeypatch.chdir(root)
    return folder


def test_command_prints_the_figures_of_a_synthetic_run(tmp_path, monkeypatch, capsys):
    folder = prepared(tmp_path, monkeypatch)
    nodes = top_nodes(climbing([1.1, 0.7, 0.4]))
    write_raw(folder / startup.RAW, {name if name == "time" else f"v({name})": values
                                     for name, values in nodes.items()})
    print("ngspice stood in by the model's waves")
    status = startup.main()
    captured = capsys.readouterr()
    print(captured.err + captured.out)
    assert status == 0
    assert "startup_samples = 3" in captured.out.splitlines()


def test_command_with_a_garbled_waveform_fails(tmp_path, monkeypatch, capsys):
    folder = prepared(tmp_path, monkeypatch)
    nodes = top_nodes(climbing([1.1, 0.7, 0.4]))
    path = write_raw(folder / startup.RAW, {name if name == "time" else f"v({name})": values
                                            for name, values in nodes.items()})
    path.write_bytes(path.read_bytes()[:-40])
    print("ngspice stood in by a step that leaves a cut waveform")
    assert startup.main() == 1
    assert "data block holds" in capsys.readouterr().err


def test_command_without_a_waveform_fails(tmp_path, monkeypatch, capsys):
    prepared(tmp_path, monkeypatch)
    print("ngspice stood in by a step that writes nothing")
    assert startup.main() == 1
    assert "startup.raw" in capsys.readouterr().err
