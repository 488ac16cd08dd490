"""soa bench command tests."""

import math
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

# Floor levels of the booster's nodes, in V
FLOORS = {"xdut.xswitch.pg": 1.98, "xdut.xswitch.pgb": 1.99}

# Start of the restart from the floors on the main run's time axis, in ns
RESTART_START = soa.FIRST_RELEASE - soa.RESTART_RELEASE

# Kick of the synthetic booster and boost of the synthetic switch gate, in V
KICK = 1.45
BOOST = 3.0


def value_at(points, instant):
    """Return a pin's pwl value at instant in ns."""
    times = [time for time, _ in points]
    values = [VDD if value == "{vdd}" else float(value) for _, value in points]
    return float(np.interp(instant, times, values))


def steady_points():
    """Return the pin points of a run with one reset release and no events, on the main run's axis."""
    reset = [(0.0, 0), (soa.FIRST_RELEASE, 0), (soa.FIRST_RELEASE + soa.EDGE, "{vdd}")]
    return {"vin": soa.pin_points()["vin"], "rst_a": reset, "run_a": [(0.0, "{vdd}")]}


def clock_changes(points=None, stop=None):
    """Return (ns, trk, hld, ben) at each change, from a model of rtl/tah_clock.v.

    The model steps the registers at each master clock edge and clears them
    when reset falls, as the RTL does. hld rises only at an edge that finds
    ben already high, so after a restart it comes one tick after ben. The
    points and stop are those of the main run unless given.
    """
    points = points or soa.pin_points()
    stop = stop or soa.stop_time()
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


def model_nodes(step=0.25, points=None, start=0.0, stop=None):
    """Return pin waves of the model on a grid of step ns, as soa.node_waves gives them."""
    points = points or soa.pin_points()
    stop = stop or soa.stop_time()
    grid = np.arange(start, stop + step, step)
    changes = clock_changes(points, stop)
    starts = np.array([change[0] for change in changes])
    index = np.searchsorted(starts, grid, side="right") - 1
    nodes = {"time": grid * 1e-9}
    for column, pin in enumerate(("trk", "hld", "ben"), 1):
        nodes[pin] = VDD * np.array([change[column] for change in changes], dtype=float)[index]
    points = points["vin"]
    nodes["vin"] = np.interp(grid, [time for time, _ in points], [value for _, value in points])
    return nodes


def model_track_phases():
    """Return (rise, fall) in ns of each track phase of the model."""
    changes = clock_changes()
    rises = [instant for (instant, trk, _, _), (_, before, _, _) in zip(changes[1:], changes) if trk and not before]
    falls = [instant for (instant, trk, _, _), (_, before, _, _) in zip(changes[1:], changes) if before and not trk]
    return list(zip(rises, falls))


def booster_nodes(step=0.25, points=None, start=0.0, stop=None):
    """Return the model's waves with the precharge gate, its twin and the switch gate added.

    pg is kicked by KICK above vdd while hld is high and pgb while ben is
    high and hld low. The switch gate sits BOOST above vin in every track
    phase and at 0 V elsewhere.
    """
    nodes = model_nodes(step, points, start, stop)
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


# Each event as pin, period, offset and phase, with the instants in ns at
# which its pin starts to fall and starts to come back
EVENT_TABLE = [
    ("run", 4, 60.0, "track", 1766.05, 1953.05),
    ("run", 9, 60.0, "track", 2266.05, 2453.05),
    ("run", 14, 28.0, "hold", 2734.05, 2953.05),
    ("run", 19, 40.0, "gap", 3246.05, 3453.05),
    ("run", 24, 96.5, "gap", 3802.55, 3953.05),
    ("rst", 30, 60.0, "track", 4366.05, 4509.0),
    ("rst", 35, 60.0, "track", 4866.05, 5009.0),
    ("rst", 40, 28.0, "hold", 5334.05, 5509.0),
    ("rst", 45, 40.0, "gap", 5846.05, 6009.0),
    ("rst", 50, 96.5, "gap", 6402.55, 6509.0),
]


def pulses(points):
    """Return (fall, return) in ns of each low pulse of a pin that starts high."""
    edges = [(start, "fall" if before == "{vdd}" else "rise")
             for (start, before), (_, after) in zip(points, points[1:]) if before != after]
    falls = [instant for instant, kind in edges if kind == "fall"]
    rises = [instant for instant, kind in edges if kind == "rise" and instant > min(falls, default=math.inf)]
    return list(zip(falls, rises))


def test_event_table_and_its_pulses():
    print(f"{len(EVENT_TABLE)} events against the written table")
    assert [(event.pin, event.period, event.offset, event.phase) for event in soa.EVENTS] == \
        [row[:4] for row in EVENT_TABLE]
    points = soa.pin_points()
    for pin, name in (("run", "run_a"), ("rst", "rst_a")):
        expected = [row[4:] for row in EVENT_TABLE if row[0] == pin]
        found = pulses(points[name])
        print(f"{name} low pulses {found}")
        assert len(found) == len(expected)
        for pulse, row in zip(found, expected):
            assert pulse == pytest.approx(row, abs=1e-9)


def test_each_event_pulls_its_own_pin_low():
    points = soa.pin_points()
    for event in soa.EVENTS:
        own, other = ("run_a", "rst_a") if event.pin == "run" else ("rst_a", "run_a")
        print(f"{event.name}: {own} low and {other} high just after {event.time:.2f} ns")
        assert value_at(points[own], event.time + 2 * soa.EDGE) == 0.0
        assert value_at(points[other], event.time + 2 * soa.EDGE) == VDD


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


@pytest.mark.parametrize("lead, fails", [(3.5, True), (2.5, False)], ids=["hld 3.5 ns early", "hld 2.5 ns early"])
def test_hold_with_ben_after_a_resume_fails(lead, fails):
    nodes = model_nodes(step=0.05)
    event = soa.EVENTS[2]
    rise = event.resume + TICK
    print(f"hld rising {lead} ns after the resume of {event.name}, {TICK - lead:.2f} ns before its tick")
    nodes["hld"][(nodes["time"] >= (rise - lead) * 1e-9) & (nodes["time"] < rise * 1e-9)] = VDD
    if fails:
        with pytest.raises(ValueError, match="expected ben alone"):
            soa.check_events(nodes, VDD)
    else:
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

TAH = """.subckt tah_switch vdd vss
XK pg vdd pgb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends tah_switch
.subckt tah vin vout trk hld ben vdd vss
XM1 vout trk vin vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xswitch vdd vss tah_switch
.ends tah
"""

# Nets of TAH below the bench
TAH_NETS = ["vin", "vout", "trk", "vdd", "xdut.xswitch.pg", "xdut.xswitch.pgb"]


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
    monkeypatch.setattr(soa, "run_ngspice", lambda folder, *names: None)
    print("ngspice stood in by a step that writes nothing")
    with pytest.raises(OSError):
        run_figures(folder, root)


def test_run_that_writes_a_truncated_waveform_fails(tmp_path, monkeypatch):
    folder, root = prepared(tmp_path)
    waves = {"time": np.array([0.0, 1e-9, 2e-9])}
    waves.update({f"v({net})": np.zeros(3) for net in ("vin", "vout", "trk", "vdd")})
    path = write_raw(folder / soa.RAW, waves)
    path.write_bytes(path.read_bytes()[:-20])
    monkeypatch.setattr(soa, "run_ngspice", lambda folder, *names: None)
    print("ngspice stood in by a step that leaves a cut waveform")
    with pytest.raises(ValueError, match="data block holds"):
        run_figures(folder, root)


def test_run_that_ends_early_fails(tmp_path, monkeypatch):
    folder, root = prepared(tmp_path)
    waves = {"time": np.array([0.0, 1e-9, 2e-9])}
    waves.update({f"v({net})": np.zeros(3) for net in ("vin", "vout", "trk", "hld", "ben", "vdd")})
    write_raw(folder / soa.RAW, waves)
    monkeypatch.setattr(soa, "run_ngspice", lambda folder, *names: None)
    print("ngspice stood in by a step that stops at 2 ns")
    with pytest.raises(ValueError, match="the transient ends at"):
        run_figures(folder, root)


def test_missing_clock_library_fails(tmp_path):
    folder, root = prepared(tmp_path)
    (root / "build" / "clock" / "tah_clock.so").unlink()
    print("no clock library")
    with pytest.raises(ValueError, match="clock library"):
        run_figures(folder, root)


def raw_waves(nodes, delay=0.0):
    """Return nodes as raw file vectors, with time moved delay ns later."""
    waves = {name if name == "time" else f"v({name})": values for name, values in nodes.items()}
    waves["time"] = nodes["time"] + delay * 1e-9
    return waves


def restart_nodes(step=0.25):
    """Return the model's waves of the restart from the floors, on the main run's time axis."""
    return booster_nodes(step, steady_points(), RESTART_START, soa.boundary(soa.RESTART_PERIODS))


def floor_log(levels):
    """Return the lines that the floor deck prints for {net: level}."""
    return "".join(f"floor {net} = {level}\n" for net, level in levels.items())


def synthetic_run(folder, main_nodes=None, restart=None, floors=(1.98, 1.99)):
    """Write the main waveform, the floor log and the restart waveform that ngspice would leave."""
    main_nodes = main_nodes or booster_nodes()
    restart = restart or restart_nodes()
    for nodes in (main_nodes, restart):
        nodes.setdefault("vout", nodes["vin"].copy())
        nodes.setdefault("vdd", np.full_like(nodes["time"], VDD))
    write_raw(folder / soa.RAW, raw_waves(main_nodes))
    levels = {"vin": 1.65, "vout": 0.1, "trk": 0.0, "vdd": VDD, "xdut.xswitch.pg": floors[0],
              "xdut.xswitch.pgb": floors[1]}
    (folder / soa.FLOOR_LOG).write_text(floor_log(levels))
    write_raw(folder / soa.RESTART_RAW, raw_waves(restart, -RESTART_START))


def run_command(folder, root, monkeypatch, capsys):
    """Run the command with ngspice stood in by nothing and return (status, printed lines)."""
    monkeypatch.setattr(soa, "run_ngspice", lambda folder, *names: None)
    monkeypatch.chdir(root)
    for name, value in (("DIR", folder), ("HEADER", folder / "header.spice"),
                        ("NETLIST", folder / "cells.spice"), ("VDD", VDD)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))

    # Set the test's own lines aside, then run
    earlier = capsys.readouterr().out
    status = soa.main()
    captured = capsys.readouterr()
    print(earlier + captured.err)
    lines = captured.out.splitlines()
    print("\n".join(lines))
    return status, lines


def test_command_prints_every_figure_of_a_synthetic_run(tmp_path, monkeypatch, capsys):
    folder, root = prepared(tmp_path)
    synthetic_run(folder)
    print("ngspice stood in by the model's waves, one MOS in the netlist")
    status, lines = run_command(folder, root, monkeypatch, capsys)
    assert status == 0
    names = [line.split(" = ")[0] for line in lines if " = " in line]
    assert names == ["margin_v", "forward_v", "pg_peak_v", "pgb_peak_v", "boost_steady_v", "boost_first_v",
                     "boost_restart_first_v", "restart_samples", "boost_full_v"]
    assert all(line.startswith("note: ") for line in lines[len(names):])
    assert figure(lines, "restart_samples") == 0
    assert ("note: input to 1.65 V in 5 ns with vdd at 0 V, supply ramp 50 ns from 10 ns, first reset release "
            "at 1.2090 us") in lines
    assert any(line.startswith("note: restart from the floors, pg 1.9800 V and pgb 1.9900 V") for line in lines)


@pytest.mark.parametrize("main_gate, restart_gate, main_dip, restart_dip", [
    (4.0, 4.2, 0.30, 0.35), (4.2, 4.0, 0.35, 0.30),
], ids=["restart worse", "power-up worse"])
def test_figures_take_the_worse_of_both_runs(tmp_path, monkeypatch, capsys, main_gate, restart_gate, main_dip,
                                             restart_dip):
    folder, root = prepared(tmp_path)
    main_nodes, restart = booster_nodes(), restart_nodes()
    print(f"trk at {main_gate} V and vout dipping to -{main_dip} V from a dead supply, "
          f"{restart_gate} V and -{restart_dip} V from the floors")
    for nodes, gate, dip in ((main_nodes, main_gate, main_dip), (restart, restart_gate, restart_dip)):
        nodes["trk"] = np.where(nodes["trk"] > VDD / 2, gate, 0.0)
        nodes["vout"] = nodes["vin"].copy()
        low = np.flatnonzero(nodes["trk"] < VDD / 2)
        nodes["vout"][low[len(low) // 2]] = -dip
    synthetic_run(folder, main_nodes, restart)
    status, lines = run_command(folder, root, monkeypatch, capsys)
    assert status == 0

    # XM1 gate trk over its body at vss, body over vout
    assert figure(lines, "margin_v") == pytest.approx(5.0 - 4.2, abs=1e-4)
    assert figure(lines, "forward_v") == pytest.approx(0.35, abs=1e-4)
    worse = "from the floors" if restart_gate > main_gate else "from a dead supply"
    assert any(line.startswith("note: least margin") and line.endswith(f"in the run {worse}") for line in lines)
    assert any(line.startswith("note: largest forward bias") and line.endswith(f"in the run {worse}")
               for line in lines)


def test_stretch_of_an_event_reaches_the_period_after_its_restart(tmp_path, monkeypatch, capsys):
    folder, root = prepared(tmp_path)
    nodes = booster_nodes()
    event, later = soa.EVENTS[2], soa.EVENTS[3]

    # Lift trk to 4.2 V at one point of the track phase in the period after the restart
    spike = event.resume + 70.0
    index = int(np.argmin(np.abs(nodes["time"] - spike * 1e-9)))
    assert nodes["trk"][index] == VDD
    nodes["trk"][index] = 4.2
    print(f"trk at 4.2 V at {spike:.2f} ns, {spike - event.resume:.0f} ns after the restart of {event.name}")
    synthetic_run(folder, nodes)
    status, lines = run_command(folder, root, monkeypatch, capsys)
    assert status == 0

    # XM1 gate trk over its body at vss, in this event's stretch and not the next one
    for name, margin in ((event.name, 0.8), (later.name, 1.7)):
        note = f"note: {name}, margin {margin:.4f} V (xdut.xm1, gate to body)"
        assert any(line.startswith(note) for line in lines), note


@pytest.mark.parametrize("drop, repeat, message", [
    ("xdut.xswitch.pgb", None, "0 levels of xdut.xswitch.pgb"),
    (None, "vout", "2 levels of vout"),
], ids=["pgb missing", "vout twice"])
def test_command_with_a_bad_floor_log_fails(tmp_path, monkeypatch, capsys, drop, repeat, message):
    folder, root = prepared(tmp_path)
    synthetic_run(folder)
    levels = {net: 1.0 for net in TAH_NETS if net != drop}
    text = floor_log(levels) + (f"floor {repeat} = 1.0\n" if repeat else "")
    (folder / soa.FLOOR_LOG).write_text(text)
    print(f"floor log {text!r}")
    monkeypatch.setattr(soa, "run_ngspice", lambda folder, *names: None)
    with pytest.raises(ValueError, match=message):
        run_figures(folder, root)


def test_command_without_a_restart_waveform_fails(tmp_path, monkeypatch):
    folder, root = prepared(tmp_path)
    synthetic_run(folder)
    (folder / soa.RESTART_RAW).unlink()
    monkeypatch.setattr(soa, "run_ngspice", lambda folder, *names: None)
    print("no waveform of the restart from the floors")
    with pytest.raises(OSError):
        run_figures(folder, root)


@pytest.mark.parametrize("ramp", ["slow", "0", "-5"])
def test_command_with_a_bad_ramp_fails(tmp_path, monkeypatch, capsys, ramp):
    folder, root = prepared(tmp_path)
    synthetic_run(folder)
    monkeypatch.setenv("SIGNOFF_RAMP_NS", ramp)
    print(f"supply ramp '{ramp}'")
    status, _ = run_command(folder, root, monkeypatch, capsys)
    assert status == 1


# Supply ramps

@pytest.mark.parametrize("ramp, delay", [
    (10, 0), (50, 0), (50.01, 100), (150, 100), (150.01, 200), (1000, 1000), (20000, 20000),
])
def test_release_delay_keeps_reset_a_microsecond_past_the_ramp(ramp, delay):
    moved_by = soa.release_delay(ramp)
    release = soa.FIRST_RELEASE + moved_by
    end = soa.SUPPLY_START + ramp
    print(f"ramp {ramp} ns, schedule moved {moved_by:g} ns, reset released {release - end:.2f} ns after the ramp")
    assert moved_by == pytest.approx(delay)
    assert release - end >= 1000.0
    assert moved_by % soa.PERIOD == 0


@pytest.mark.parametrize("ramp", [0.0, -10.0])
def test_ramp_that_is_not_positive_fails(ramp):
    print(f"ramp {ramp} ns")
    with pytest.raises(ValueError, match="not a positive time"):
        soa.release_delay(ramp)


def test_ramp_deck_moves_the_schedule(tmp_path):
    print("writing the deck of a 1 us ramp")
    text = open(soa.write_deck(str(tmp_path), "/project", "/run/header.spice", "/run/cells.spice",
                               ["vin"], ramp=1000.0)).read()
    assert "vdd vdd 0 pwl(0 0 10.0000n 0 1010.0000n {vdd})" in text
    assert f"tran 10p {soa.stop_time() + 1000:.4f}n 0 400p" in text
    reset = next(line for line in text.splitlines() if line.startswith("vrst "))
    assert reset.startswith(f"vrst rst_a 0 pwl(0.0000n 0 {soa.FIRST_RELEASE + 1000:.4f}n 0 ")
    vin = next(line for line in text.splitlines() if line.startswith("vin "))
    first_move = soa.boundary(0) + soa.INPUT_MOVE + 1000
    assert f"{first_move:.4f}n {soa.MIDDLE_LEVEL}" in vin


# Floor levels

def test_floor_deck_holds_reset_with_the_supply_up(tmp_path):
    print("writing the floor deck")
    text = open(soa.write_floor_deck(str(tmp_path), "/project", "/run/header.spice", "/run/cells.spice",
                                     TAH_NETS)).read()
    for line in ("vdd vdd 0 {vdd}", "vrst rst_a 0 dc 0", "op", ".include /project/benches/soa_bench.spice",
                 'echo "floor xdut.xswitch.pg = $&v(xdut.xswitch.pg)"'):
        assert line in text.splitlines()
    assert "tran" not in text


# Restart from the floors

def test_restart_deck_starts_on_the_floors(tmp_path):
    print("writing the restart deck")
    floors = {"vin": 1.65, "vout": 0.0972, "xdut.xswitch.pg": 2.3391812, "xdut.xswitch.pgb": 2.3392}
    text = open(soa.write_restart_deck(str(tmp_path), "/project", "/run/header.spice", "/run/cells.spice",
                                       list(floors), floors)).read()
    lines = text.splitlines()
    assert ".ic v(vout)=0.0972" in lines
    assert "+ v(xdut.xswitch.pg)=2.33918" in lines
    assert "+ v(xdut.xswitch.pgb)=2.3392" in lines
    assert "vdd vdd 0 {vdd}" in lines
    assert "vrst rst_a 0 pwl(0.0000n 0 9.0000n 0 9.0100n {vdd})" in lines
    assert "vrun run_a 0 dc {vdd}" in lines
    assert "tran 10p 2106.0500n 0 400p" in lines
    assert "write soa_restart.raw" in lines


def test_restart_input_follows_the_main_run_moved_earlier():
    vin = next(line for line in soa.restart_stimulus() if line.startswith("vin "))
    points = soa.pin_points()["vin"]
    moved_by = soa.RESTART_RELEASE - soa.FIRST_RELEASE
    last = max(time for time, _ in points if time < soa.boundary(soa.RESTART_PERIODS))
    print(f"restart input ends with the point at {last + moved_by:.4f} ns")
    assert f"{points[1][0] + moved_by:.4f}n {points[1][1]}" in vin
    assert vin.endswith(f"{last + moved_by:.4f}n {soa.level(soa.RESTART_PERIODS - 1)})")


def test_model_restart_passes_its_check_and_is_full_at_once():
    nodes = restart_nodes()
    print("checking the model's restart")
    soa.check_restart(nodes, VDD)
    figure_lines, notes = soa.restart_lines(nodes, VDD, FLOORS)
    print("\n".join(figure_lines + notes))
    assert figure(figure_lines, "restart_samples") == 0
    assert figure(figure_lines, "boost_restart_first_v") == pytest.approx(BOOST)
    assert figure(figure_lines, "boost_full_v") == pytest.approx(BOOST)


def set_restart_boosts(nodes, boosts):
    """Set the switch gate of each restart track phase to vin plus its boost."""
    phases = [phase for phase in model_track_phases_of(steady_points(), soa.boundary(soa.RESTART_PERIODS))
              if phase[0] >= soa.boundary(0)]
    for (rise, fall), value in zip(phases, boosts):
        inside = (nodes["time"] >= rise * 1e-9) & (nodes["time"] < fall * 1e-9)
        nodes[soa.SWITCH_GATE][inside] = nodes["vin"][inside] + value


def model_track_phases_of(points, stop):
    """Return (rise, fall) in ns of each track phase of the model for the given points."""
    changes = clock_changes(points, stop)
    rises = [instant for (instant, trk, _, _), (_, before, _, _) in zip(changes[1:], changes) if trk and not before]
    falls = [instant for (instant, trk, _, _), (_, before, _, _) in zip(changes[1:], changes) if before and not trk]
    return list(zip(rises, falls))


@pytest.mark.parametrize("short, fails", [(16, False), (17, True)], ids=["full from 16", "full from 17"])
def test_restart_full_late_fails(short, fails):
    nodes = restart_nodes()
    boosts = [BOOST - 0.2] * short + [BOOST] * (soa.RESTART_PERIODS - short)
    print(f"boost 0.2 V short in the first {short} track phases of the restart")
    set_restart_boosts(nodes, boosts)
    if fails:
        with pytest.raises(ValueError, match="full only from track phase 17 of 20, later than 16"):
            soa.restart_lines(nodes, VDD, FLOORS)
    else:
        figure_lines, notes = soa.restart_lines(nodes, VDD, FLOORS)
        print("\n".join(figure_lines + notes))
        assert figure(figure_lines, "restart_samples") == 16
        assert figure(figure_lines, "boost_restart_first_v") == pytest.approx(BOOST - 0.2)


def test_restart_with_a_missing_track_phase_fails():
    nodes = restart_nodes()
    print("trk held low through sample period 5 of the restart")
    nodes["trk"][(nodes["time"] >= soa.boundary(5) * 1e-9) & (nodes["time"] < soa.boundary(6) * 1e-9)] = 0.0
    with pytest.raises(ValueError, match="holds 19 whole track phases, expected 20"):
        soa.restart_lines(nodes, VDD, FLOORS)


@pytest.mark.parametrize("deviation, first", [(0.0101, 3), (0.0099, 0)], ids=["10.1 mV", "9.9 mV"])
def test_settled_from_at_its_limit(deviation, first):
    levels = [soa.level(period) for period in range(8)]
    boosts = [2.9, 2.8] * 4
    boosts[2] += deviation
    print(f"third boost {deviation * 1e3:.1f} mV from the last at its input level")
    assert soa.settled_from(boosts, levels) == first


@pytest.mark.parametrize("early, late", [(0.05, 0.02), (0.02, 0.05)], ids=["larger first", "larger last"])
def test_settled_from_counts_the_last_short_boost_at_either_level(early, late):
    levels = [soa.level(period) for period in range(10)]
    boosts = [2.9, 2.8] * 5
    boosts[2] -= early
    boosts[5] -= late
    print(f"boost {early} V short in phase 2 at the top level and {late} V short in phase 5 at the bottom")
    assert soa.settled_from(boosts, levels) == 6
    assert soa.settled_from(list(reversed(boosts)), list(reversed(levels))) == 8


def test_restart_check_passes_the_model():
    print("checking the model's restart pins")
    soa.check_restart(restart_nodes(), VDD)


def test_restart_without_a_pin_fails():
    nodes = restart_nodes()
    del nodes["ben"]
    print("restart waveform without ben")
    with pytest.raises(ValueError, match="the restart waveform has no ben"):
        soa.check_restart(nodes, VDD)


def test_restart_that_ends_early_fails():
    nodes = restart_nodes()
    keep = nodes["time"] <= (soa.boundary(soa.RESTART_PERIODS) - 1) * 1e-9
    print("restart cut 1 ns short, to the grid point 1.05 ns before its end")
    with pytest.raises(ValueError, match="ends 1.050 ns early"):
        soa.check_restart({name: values[keep] for name, values in nodes.items()}, VDD)


def test_restart_with_trk_before_the_release_fails():
    nodes = restart_nodes()
    print("trk high from 1205 to 1207 ns, before the release at 1209 ns")
    nodes["trk"][(nodes["time"] >= 1205e-9) & (nodes["time"] <= 1207e-9)] = VDD
    with pytest.raises(ValueError, match="trk rises before the reset release"):
        soa.check_restart(nodes, VDD)


def test_restart_with_hold_and_ben_together_fails():
    nodes = restart_nodes()
    start = soa.boundary(0)
    print("hld rising with ben at the restart")
    nodes["hld"][(nodes["time"] >= start * 1e-9) & (nodes["time"] < (start + TICK) * 1e-9)] = VDD
    with pytest.raises(ValueError, match="expected ben alone"):
        soa.check_restart(nodes, VDD)


def test_restart_with_track_first_fails():
    nodes = restart_nodes()
    start = soa.boundary(0)
    print("trk in place of hld after the restart")
    after = (nodes["time"] >= start * 1e-9) & (nodes["time"] <= (start + 37.5) * 1e-9)
    nodes["trk"][after], nodes["hld"][after] = nodes["hld"][after], nodes["trk"][after].copy()
    with pytest.raises(ValueError, match="expected hld first"):
        soa.check_restart(nodes, VDD)


# Start from a dead block and the floor operating point

FLOOR_NETS = ["vin", "vout", "xdut.xswitch.pg", "xdut.xswitch.pgb", "xdut.xswitch.top"]
FLOOR_LOG = """floor vin = 1.65
floor vout = 0.0971929
floor xdut.xswitch.pg = 2.33918
floor xdut.xswitch.pgb = 2.3392
floor xdut.xswitch.top = 1.86134
"""


def pwl_points(line):
    """Return the (ns, value) points of a pwl source line."""
    fields = line.split("pwl(")[1].rstrip(")").split()
    return [(float(time.rstrip("n")), value) for time, value in zip(fields[::2], fields[1::2])]


def test_input_is_up_before_the_supply_moves():
    supply = pwl_points(soa.supply_line(soa.SUPPLY_RAMP))
    vin = pwl_points(soa.stimulus()[0])
    print(f"supply {supply}, input starts {vin[:3]}")
    assert supply == [(0.0, "0"), (soa.SUPPLY_START, "0"), (soa.SUPPLY_START + soa.SUPPLY_RAMP, "{vdd}")]
    assert vin[0] == (0.0, "0.0") and vin[1] == (soa.INPUT_SLEW, str(soa.MIDDLE_LEVEL))
    assert soa.INPUT_SLEW < soa.SUPPLY_START
    assert vin[2][0] > soa.SUPPLY_START + soa.SUPPLY_RAMP


@pytest.mark.parametrize("second, fails", [(soa.INPUT_SLEW, True), (soa.INPUT_SLEW + 0.01, False)],
                         ids=["at the end of the rise", "just after it"])
def test_input_that_moves_during_its_rise_fails(second, fails):
    points = [(0.0, soa.MIDDLE_LEVEL), (second, soa.MIDDLE_LEVEL), (second + 5.0, soa.TOP_LEVEL)]
    print(f"vin moving again at {second} ns")
    if fails:
        with pytest.raises(ValueError, match="before its rise"):
            soa.arrival(points)
    else:
        assert soa.arrival(points)[:2] == [(0.0, 0.0), (soa.INPUT_SLEW, soa.MIDDLE_LEVEL)]


@pytest.mark.parametrize("points", [[], [(0.0, soa.TOP_LEVEL)], [(1.0, soa.MIDDLE_LEVEL)]],
                         ids=["no point", "other level", "late start"])
def test_input_that_does_not_start_at_mid_range_fails(points):
    print(f"vin points {points}")
    with pytest.raises(ValueError, match="does not start"):
        soa.arrival(points)


def test_floor_deck_prints_every_net_at_the_operating_point_tolerance(tmp_path):
    print("writing a floor deck")
    text = open(soa.write_floor_deck(str(tmp_path), "/project", "/run/header.spice", "/run/cells.spice",
                                     FLOOR_NETS + ["vout"])).read()
    lines = text.splitlines()
    body = lines.index(".include /project/benches/soa_bench.spice")
    assert lines.index(f".options reltol={soa.FLOOR_RELTOL}") > body
    for net in FLOOR_NETS:
        assert lines.count(f'echo "floor {net} = $&v({net})"') == 1


def test_floor_levels_are_read_for_every_net():
    floors = soa.read_floors(FLOOR_LOG, FLOOR_NETS)
    print(floors)
    assert floors == {"vin": 1.65, "vout": 0.0971929, "xdut.xswitch.pg": 2.33918, "xdut.xswitch.pgb": 2.3392,
                      "xdut.xswitch.top": 1.86134}


@pytest.mark.parametrize("log, message", [
    (FLOOR_LOG.replace("floor vout = 0.0971929\n", ""), "0 levels of vout"),
    (FLOOR_LOG + "floor vout = 0.0971929\n", "2 levels of vout"),
    (FLOOR_LOG.replace("= 2.33918", "= 2.33.918"), "not a number"),
    (FLOOR_LOG.replace("= 2.3392", "= nan"), "not a number"),
    ("", "0 levels"),
], ids=["missing", "twice", "garbled", "nan", "empty log"])
def test_floor_log_that_is_missing_or_garbled_fails(log, message):
    print(f"floor log:\n{log}")
    with pytest.raises(ValueError, match=message):
        soa.read_floors(log, FLOOR_NETS)


def test_floor_nets_without_the_precharge_gate_fail():
    print("floor levels of vin and vout only")
    with pytest.raises(ValueError, match="no level of xdut.xswitch.pg"):
        soa.read_floors(FLOOR_LOG, ["vin", "vout"])


def test_restart_starts_every_undriven_net_on_its_floor(tmp_path):
    floors = soa.read_floors(FLOOR_LOG, FLOOR_NETS)
    text = open(soa.write_restart_deck(str(tmp_path), "/project", "/run/header.spice", "/run/cells.spice",
                                       FLOOR_NETS, floors)).read()
    start = text.index(".ic ")
    conditions = text[start:text.index("\n\n", start)]
    print(conditions)
    for net in ("vout", "xdut.xswitch.pg", "xdut.xswitch.pgb", "xdut.xswitch.top"):
        assert f"v({net})={floors[net]:.6g}" in conditions
    assert "v(vin)" not in conditions and "v(vdd)" not in conditions
    assert all(line.startswith("+ ") for line in conditions.splitlines()[1:])


def test_floors_of_driven_pins_alone_fail():
    print("floor levels of vin and vdd only")
    with pytest.raises(ValueError, match="does not drive"):
        soa.initial_conditions({"vin": 1.65, "vdd": 3.3})
