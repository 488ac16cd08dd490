"""soa bench command tests."""

import re

import numpy as np
import pytest

from simtah.benches import soa
from test_bench_raw import write_raw

VDD = 3.3

# Master clock of the bench, rising 0.2 ns before whole multiples of 6.25 ns
TICK = 6.25
EDGE_SHIFT = -0.2

# Least distance of a pin edge from a master clock edge, in ns
CLEARANCE = 0.5

# Kick of the synthetic booster and boost of the synthetic switch gate, in V
KICK = 1.45
BOOST = 3.0


def value_at(points, instant):
    """Return a pin's pwl value at instant in ns."""
    times = [time for time, _ in points]
    values = [VDD if value == "{vdd}" else float(value) for _, value in points]
    return float(np.interp(instant, times, values))


def clock_changes():
    """Return (ns, trk, hld, ben) at each change, from a model of rtl/tah_clock.v.

    The model steps the registers at each master clock edge and clears them
    when reset falls, as the RTL does. hld rises only at an edge that finds
    ben already high, so after a restart it comes one tick after ben.
    """
    points = soa.pin_points()
    stop = soa.stop_time()
    reset = points["rst_a"]
    falls = [reset[index + 1][0] for index in range(len(reset) - 1)
             if reset[index][1] == "{vdd}" and reset[index + 1][1] == 0]
    edges = [TICK * count + EDGE_SHIFT for count in range(1, int(stop / TICK) + 1)]
    tick = stopping = ben = hld = trk = 0
    changes = [(0.0, 0, 0, 0)]
    for instant, kind in sorted([(edge, "edge") for edge in edges] + [(fall, "reset") for fall in falls]):
        if kind == "reset" or value_at(reset, instant) < VDD / 2:
            tick = stopping = ben = hld = trk = 0
        else:
            run = value_at(points["run_a"], instant) > VDD / 2
            ben_next = (not stopping) if ben else (run and tick == 15)
            enable = run and ben_next
            hold_allowed = ben
            tick = (tick + 1) % 16
            stopping = not run
            ben = int(ben_next)
            hld = int(enable and hold_allowed and tick <= 5)
            trk = int(enable and 7 <= tick <= 14)
        if (trk, hld, ben) != changes[-1][1:]:
            changes.append((instant, trk, hld, ben))
    return changes


def model_nodes(step=0.25):
    """Return pin waves of the model on a grid of step ns, as soa.node_waves gives them."""
    grid = np.arange(0.0, soa.stop_time() + step, step)
    changes = clock_changes()
    starts = np.array([change[0] for change in changes])
    index = np.searchsorted(starts, grid, side="right") - 1
    nodes = {"time": grid * 1e-9}
    for column, pin in enumerate(("trk", "hld", "ben"), 1):
        nodes[pin] = VDD * np.array([change[column] for change in changes], dtype=float)[index]
    points = soa.pin_points()["vin"]
    nodes["vin"] = np.interp(grid, [time for time, _ in points], [value for _, value in points])
    return nodes


def model_track_phases():
    """Return (rise, fall) in ns of each track phase of the model."""
    changes = clock_changes()
    rises = [instant for (instant, trk, _, _), (_, before, _, _) in zip(changes[1:], changes) if trk and not before]
    falls = [instant for (instant, trk, _, _), (_, before, _, _) in zip(changes[1:], changes) if before and not trk]
    return list(zip(rises, falls))


def booster_nodes(step=0.25):
    """Return the model's waves with the precharge gate, its twin and the switch gate added.

    pg is kicked by KICK above vdd while hld is high and pgb while ben is
    high and hld low. The switch gate sits BOOST above vin in every track
    phase and at 0 V elsewhere.
    """
    nodes = model_nodes(step)
    hold = nodes["hld"] > VDD / 2
    nodes[soa.PRECHARGE_GATE] = VDD + KICK * hold
    nodes[soa.PRECHARGE_TWIN] = VDD + KICK * ((nodes["ben"] > VDD / 2) & ~hold)
    nodes[soa.SWITCH_GATE] = np.where(nodes["trk"] > VDD / 2, nodes["vin"] + BOOST, 0.0)
    return nodes


def figure(lines, name):
    """Return the value of one printed figure."""
    found = [float(line.split("=")[1]) for line in lines if line.startswith(f"{name} = ")]
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return found[0]


def printed(nodes):
    """Return the booster's printed lines for nodes, showing them as the test runs."""
    figure_lines, notes = soa.booster_lines(nodes, VDD)
    print("\n".join(figure_lines + notes))
    return figure_lines + notes


# Event table

def test_model_puts_trk_falls_where_the_fft_bench_has_them():
    print("first trk fall after the first reset release")
    falls = [instant for (instant, trk, _, _), (_, before, _, _) in zip(clock_changes()[1:], clock_changes())
             if before == 1 and trk == 0]
    assert falls[0] == pytest.approx(1399.8)


def test_model_holds_one_tick_after_ben_rises():
    changes = clock_changes()
    rises = {pin: [instant for (instant, *now), (_, *before) in zip(changes[1:], changes)
                   if now[column] and not before[column]] for column, pin in enumerate(("trk", "hld", "ben"))}
    falls = [instant for (instant, _, hld, _), (_, _, before, _) in zip(changes[1:], changes) if before and not hld]
    for restart in [soa.boundary(0)] + [event.resume for event in soa.EVENTS]:
        ben = min(instant for instant in rises["ben"] if instant >= restart - TICK)
        hld = min(instant for instant in rises["hld"] if instant >= ben)
        end = min(instant for instant in falls if instant > hld)
        print(f"restart at {restart:.2f} ns, hld from {hld - ben:.2f} to {end - ben:.2f} ns after ben")
        assert (ben, hld - ben, end - ben) == pytest.approx((restart, TICK, 6 * TICK))
    print("hld of a later sample from its boundary")
    assert soa.boundary(1) in rises["hld"]
    assert min(instant for instant in falls if instant > soa.boundary(1)) == pytest.approx(soa.boundary(1) + 6 * TICK)


def test_pin_edges_sit_between_master_clock_edges():
    points = soa.pin_points()
    for pin in ("rst_a", "run_a"):
        for instant, _ in points[pin][1:]:
            distance = abs((instant - EDGE_SHIFT + TICK / 2) % TICK - TICK / 2)
            print(f"{pin} edge at {instant:.2f} ns, {distance:.2f} ns from a clock edge")
            assert distance >= CLEARANCE


def test_input_points_rise_in_time():
    times = [time for time, _ in soa.pin_points()["vin"]]
    print(f"{len(times)} input points")
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_events_cover_every_phase_and_both_ends_of_track():
    cases = {(event.pin, event.phase, event.level if event.phase == "track" else None) for event in soa.EVENTS}
    print(f"{len(cases)} kinds of event")
    for pin in ("run", "rst"):
        assert {(pin, "hold", None), (pin, "gap", None), (pin, "track", 2.65), (pin, "track", 0.65)} <= cases
    assert soa.FIRST_RELEASE >= 1000.0


# Event check on the model's waves and on waves that went otherwise

def test_model_waves_pass_the_event_check():
    print("checking the model's waves")
    soa.check_events(model_nodes(), VDD)


def test_phase_left_high_after_a_stop_fails():
    nodes = model_nodes()
    event = soa.EVENTS[0]
    print(f"holding trk high for 30 ns after {event.name}")
    late = (nodes["time"] >= event.time * 1e-9) & (nodes["time"] <= (event.time + 30) * 1e-9)
    nodes["trk"][late] = VDD
    with pytest.raises(ValueError, match="20.0 ns later"):
        soa.check_events(nodes, VDD)


def test_input_at_the_other_end_fails():
    nodes = model_nodes()
    print("input turned over about the common mode")
    nodes["vin"] = 2 * soa.MIDDLE_LEVEL - nodes["vin"]
    with pytest.raises(ValueError, match="vin was"):
        soa.check_events(nodes, VDD)


def test_ben_before_the_first_release_fails():
    nodes = model_nodes()
    print("ben high from 500 ns")
    nodes["ben"][(nodes["time"] > 500e-9) & (nodes["time"] < 600e-9)] = VDD
    with pytest.raises(ValueError, match="ben rises before the first reset release"):
        soa.check_events(nodes, VDD)


def test_track_first_after_a_resume_fails():
    nodes = model_nodes()
    event = soa.EVENTS[-1]
    print(f"trk in place of hld after {event.name}")
    after = (nodes["time"] >= event.resume * 1e-9) & (nodes["time"] <= (event.resume + 37.5) * 1e-9)
    nodes["trk"][after], nodes["hld"][after] = nodes["hld"][after], nodes["trk"][after].copy()
    with pytest.raises(ValueError, match="expected hld first"):
        soa.check_events(nodes, VDD)


def test_transient_that_ends_early_fails():
    nodes = model_nodes()
    print("transient cut 1 ns short")
    keep = nodes["time"] <= (soa.stop_time() - 1) * 1e-9
    with pytest.raises(ValueError, match="the transient ends at"):
        soa.check_events({name: values[keep] for name, values in nodes.items()}, VDD)


def test_waveform_without_a_pin_fails():
    nodes = model_nodes()
    del nodes["hld"]
    print("waveform without hld")
    with pytest.raises(ValueError, match="the waveform has no hld"):
        soa.check_events(nodes, VDD)


# Booster peaks and boost on the model's waves

def test_model_booster_figures():
    print("booster figures of the model's waves")
    lines = printed(booster_nodes())
    assert figure(lines, "pg_peak_v") == pytest.approx(VDD + KICK)
    assert figure(lines, "pgb_peak_v") == pytest.approx(VDD + KICK)
    assert figure(lines, "boost_steady_v") == pytest.approx(BOOST)
    assert figure(lines, "boost_first_v") == pytest.approx(BOOST)
    assert sum(line.startswith("note: first track after ") for line in lines) == len(soa.EVENTS) + 1
    assert "note: first track after power-up, boost 3.0000 V at 1.398875 us" in lines


@pytest.mark.parametrize("pg, pgb", [(4.90, 4.80), (4.80, 4.90)], ids=["pg larger", "pgb larger"])
def test_peaks_of_pg_and_pgb(pg, pgb):
    nodes = booster_nodes()
    print(f"pg peaking at {pg} V at 2 us, pgb at {pgb} V at 3 us")
    nodes[soa.PRECHARGE_GATE][np.argmin(np.abs(nodes["time"] - 2e-6))] = pg
    nodes[soa.PRECHARGE_TWIN][np.argmin(np.abs(nodes["time"] - 3e-6))] = pgb
    lines = printed(nodes)
    assert figure(lines, "pg_peak_v") == pytest.approx(pg)
    assert figure(lines, "pgb_peak_v") == pytest.approx(pgb)
    assert f"note: pg peak {pg:.4f} V at 2.000000 us" in lines
    assert f"note: pgb peak {pgb:.4f} V at 3.000000 us" in lines


@pytest.mark.parametrize("power_up, last", [(2.1, 2.4), (2.4, 2.1)], ids=["power-up least", "last restart least"])
def test_least_first_track_boost(power_up, last):
    nodes = booster_nodes()
    phases = model_track_phases()
    event = soa.EVENTS[-1]
    print(f"boost {power_up} V after power-up and {last} V after {event.name}")
    for start, value in ((soa.boundary(0), power_up), (event.resume, last)):
        rise, fall = next(phase for phase in phases if phase[0] >= start)
        inside = (nodes["time"] >= rise * 1e-9) & (nodes["time"] < fall * 1e-9)
        nodes[soa.SWITCH_GATE][inside] = nodes["vin"][inside] + value
    lines = printed(nodes)
    assert figure(lines, "boost_first_v") == pytest.approx(2.1)
    assert figure(lines, "boost_steady_v") == pytest.approx(BOOST)
    assert any(line.startswith(f"note: first track after power-up, boost {power_up:.4f} V") for line in lines)
    assert any(line.startswith(f"note: first track after {event.name}, boost {last:.4f} V") for line in lines)


@pytest.mark.parametrize("offset, expected", [(-0.03, BOOST + 0.5), (0.03, BOOST)],
                         ids=["step before the sample", "step after the sample"])
def test_boost_sample_point(offset, expected):
    nodes = booster_nodes(step=0.01)
    fall = [fall for _, fall in model_track_phases() if fall <= soa.EVENTS[0].time][-1]
    step = fall - soa.BOOST_LEAD + offset
    print(f"gate 0.5 V higher from {step:.2f} ns to the trk fall at {fall:.2f} ns")
    later = (nodes["time"] >= step * 1e-9) & (nodes["time"] < fall * 1e-9)
    nodes[soa.SWITCH_GATE][later] += 0.5
    assert figure(printed(nodes), "boost_steady_v") == pytest.approx(expected)


@pytest.mark.parametrize("net", [soa.PRECHARGE_GATE, soa.PRECHARGE_TWIN, soa.SWITCH_GATE])
def test_missing_booster_wave_fails(net):
    nodes = booster_nodes()
    del nodes[net]
    print(f"waveform without {net}")
    with pytest.raises(ValueError, match=re.escape(f"no voltage of net '{net}'")):
        soa.booster_lines(nodes, VDD)


def test_booster_wave_that_is_not_a_number_fails():
    nodes = booster_nodes()
    nodes[soa.SWITCH_GATE][1000] = np.nan
    print("switch gate with one point not a number")
    with pytest.raises(ValueError, match="not a number"):
        soa.booster_lines(nodes, VDD)


@pytest.mark.parametrize("index", [4, len(soa.EVENTS) - 1], ids=["before the next event", "before the end"])
def test_restart_without_a_track_phase_fails(index):
    nodes = booster_nodes()
    event = soa.EVENTS[index]
    end = soa.EVENTS[index + 1].time if index + 1 < len(soa.EVENTS) else soa.stop_time()
    print(f"trk held low from the restart after {event.name} to {end:.2f} ns")
    nodes["trk"][(nodes["time"] >= event.resume * 1e-9) & (nodes["time"] <= end * 1e-9)] = 0.0
    with pytest.raises(ValueError, match=f"no whole track phase follows {re.escape(event.name)}"):
        soa.booster_lines(nodes, VDD)


@pytest.mark.parametrize("length, fails", [(0.9, True), (1.1, False)], ids=["0.9 ns", "1.1 ns"])
def test_track_phase_shorter_than_the_boost_lead_fails(length, fails):
    nodes = booster_nodes(step=0.01)
    rise, fall = [phase for phase in model_track_phases() if phase[1] <= soa.EVENTS[0].time][-1]
    print(f"last track phase before the first event cut to {length} ns")
    nodes["trk"][(nodes["time"] >= (rise + length) * 1e-9) & (nodes["time"] <= fall * 1e-9)] = 0.0
    if fails:
        with pytest.raises(ValueError, match="less than the boost's 1.0 ns lead"):
            soa.booster_lines(nodes, VDD)
    else:
        assert figure(printed(nodes), "boost_steady_v") == pytest.approx(BOOST)


def test_no_track_phase_before_the_first_event_fails():
    nodes = booster_nodes()
    print("trk held low until the first event")
    nodes["trk"][nodes["time"] <= soa.EVENTS[0].time * 1e-9] = 0.0
    with pytest.raises(ValueError, match="no whole track phase ends before the first event"):
        soa.booster_lines(nodes, VDD)


# Command

def test_command_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    print("running the command with no SIGNOFF variables")
    assert soa.main() == 1
    assert "must be set" in capsys.readouterr().err


def test_command_with_a_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    print("running the command on a netlist that does not exist")
    assert soa.main() == 1
    assert "cells.spice" in capsys.readouterr().err


def test_deck_includes_the_header_netlist_and_body(tmp_path):
    print("writing a deck")
    path = soa.write_deck(str(tmp_path), "/project", "/run/header.spice", "/run/cells.spice",
                          ["xdut.xswitch.gate", "vin"])
    text = open(path).read()
    for line in (".include /run/header.spice", ".include /run/cells.spice",
                 ".include /project/benches/soa_bench.spice", "set num_threads=1", "write soa.raw"):
        assert line in text
    assert "v(xdut.xswitch.gate)" in text and "v(0)" not in text


# Runs that fail on the way

TAH = """.subckt tah vin vout trk hld ben vdd vss
XM1 vout trk vin vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends tah
"""


def prepared(tmp_path):
    """Return a run folder and a project root with a netlist and a clock library."""
    folder = tmp_path / "run"
    root = tmp_path / "project"
    folder.mkdir()
    (root / "build" / "clock").mkdir(parents=True)
    (root / "build" / "clock" / "tah_clock.so").write_bytes(b"")
    (folder / "cells.spice").write_text(TAH)
    return folder, root


def run_figures(folder, root):
    return soa.figures(str(folder), str(root), str(folder / "header.spice"),
                       str(folder / "cells.spice"), VDD)


def test_run_that_writes_no_waveform_fails(tmp_path, monkeypatch):
    folder, root = prepared(tmp_path)
    monkeypatch.setattr(soa, "run_ngspice", lambda folder: None)
    print("ngspice stood in by a step that writes nothing")
    with pytest.raises(OSError):
        run_figures(folder, root)


def test_run_that_writes_a_truncated_waveform_fails(tmp_path, monkeypatch):
    folder, root = prepared(tmp_path)
    waves = {"time": np.array([0.0, 1e-9, 2e-9])}
    waves.update({f"v({net})": np.zeros(3) for net in ("vin", "vout", "trk", "vdd")})
    path = write_raw(folder / soa.RAW, waves)
    path.write_bytes(path.read_bytes()[:-20])
    monkeypatch.setattr(soa, "run_ngspice", lambda folder: None)
    print("ngspice stood in by a step that leaves a cut waveform")
    with pytest.raises(ValueError, match="data block holds"):
        run_figures(folder, root)


def test_run_that_ends_early_fails(tmp_path, monkeypatch):
    folder, root = prepared(tmp_path)
    waves = {"time": np.array([0.0, 1e-9, 2e-9])}
    waves.update({f"v({net})": np.zeros(3) for net in ("vin", "vout", "trk", "hld", "ben", "vdd")})
    write_raw(folder / soa.RAW, waves)
    monkeypatch.setattr(soa, "run_ngspice", lambda folder: None)
    print("ngspice stood in by a step that stops at 2 ns")
    with pytest.raises(ValueError, match="the transient ends at"):
        run_figures(folder, root)


def test_missing_clock_library_fails(tmp_path):
    folder, root = prepared(tmp_path)
    (root / "build" / "clock" / "tah_clock.so").unlink()
    print("no clock library")
    with pytest.raises(ValueError, match="clock library"):
        run_figures(folder, root)


@pytest.mark.parametrize("control, message", [
    ("echo Timestep too small", "Timestep too small"),
    ("quit 3", "status 3"),
], ids=["stalled", "exit status"])
def test_ngspice_failure_is_reported(tmp_path, control, message):
    print(f"deck whose control section runs '{control}'")
    (tmp_path / soa.DECK).write_text(f"failing deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n{control}\n.endc\n.end\n")
    with pytest.raises(ValueError, match=message):
        soa.run_ngspice(str(tmp_path))


def test_command_prints_every_figure_of_a_synthetic_run(tmp_path, monkeypatch, capsys):
    folder, root = prepared(tmp_path)
    nodes = booster_nodes()
    nodes["vout"] = nodes["vin"]
    nodes["vdd"] = np.full_like(nodes["time"], VDD)
    write_raw(folder / soa.RAW, {name if name == "time" else f"v({name})": values for name, values in nodes.items()})
    monkeypatch.setattr(soa, "run_ngspice", lambda folder: None)
    monkeypatch.chdir(root)
    for name, value in (("DIR", folder), ("HEADER", folder / "header.spice"),
                        ("NETLIST", folder / "cells.spice"), ("VDD", VDD)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert soa.main() == 0
    lines = capsys.readouterr().out.splitlines()
    print("ngspice stood in by the model's waves, one MOS in the netlist, printed")
    print("\n".join(lines))
    names = [line.split(" = ")[0] for line in lines if " = " in line]
    assert names == ["margin_v", "forward_v", "pg_peak_v", "pgb_peak_v", "boost_steady_v", "boost_first_v"]
    assert all(line.startswith("note: ") for line in lines[len(names):])
