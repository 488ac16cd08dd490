"""Command of the soa bench.

signoff runs it once for each corner, from the project's root. It writes
soa.sp in $SIGNOFF_DIR around benches/soa_bench.spice and runs ngspice on
it. It then finds the floor levels of the precharge gate and its twin in an
operating point with reset held, and runs a second transient that restarts
from them. It prints margin_v and forward_v over both transients with the
worst device, pair and instant of each, the peaks of the precharge gate and
its twin, the boost at the first track phase after each restart beside the
steady boost, and the samples that the restart from the floors needs.
"""

import math
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

from simtah.benches.ngspice import (CLOCK_LIBRARY, COMMAND_VARIABLES, check_clock_library, run_ngspice,
                                     signoff_environment)
from simtah.checks import soa
from simtah.measure.waveform import read_raw

# Bench files, from the project's root
BODY = "benches/soa_bench.spice"
DECK = "soa.sp"
RAW = "soa.raw"
LOG = "soa_ngspice.txt"
FLOOR_DECK = "soa_floor.sp"
FLOOR_LOG = "soa_floor_ngspice.txt"
RESTART_DECK = "soa_restart.sp"
RESTART_RAW = "soa_restart.raw"
RESTART_LOG = "soa_restart_ngspice.txt"

# Block and the bench nets on its ports
TOP = "tah"
INSTANCE = "xdut"
PINS = ["vin", "vout", "trk", "hld", "ben", "vdd", "0"]

# Clock alignment in ns. Reset is released 9 ns past a whole multiple of
# 100 ns, and ben rises 97.05 ns later at a sample boundary. hld follows one
# tick later, 6.25 ns.
FIRST_RELEASE = 1209.0
RESUME_DELAY = 97.05
PERIOD = 100.0

# Input levels in V, moved early in each hold phase
TOP_LEVEL = 2.65
BOTTOM_LEVEL = 0.65
MIDDLE_LEVEL = 1.65
INPUT_MOVE = 12.0
INPUT_SLEW = 5.0

# Pin states (trk, hld, ben) expected in each phase
PHASES = {"track": (1, 0, 1), "hold": (0, 1, 1), "gap": (0, 0, 1)}

# Time after an event by which every phase and ben are low, in ns
SETTLE = 20.0

# Probe point after ben rises at a restart, inside the tick before hld, in ns
BEN_ONLY = 3.0

# Return of run after a stop, into the period before the resume, in ns.
# Every event and pin edge sits between two master clock edges.
RUN_RETURN = 47.0

# Edge time of the reset and run pins, in ns
EDGE = 0.01

# Supply ramp from 0 V, in ns. SIGNOFF_RAMP_NS sets another.
SUPPLY_RAMP = 50.0

# Start of the supply ramp, in ns. The block starts with every net at 0 V,
# and the input is driven to mid-range over INPUT_SLEW from t = 0 while vdd
# is still 0 V, as when the input's source powers up before the block's.
SUPPLY_START = 10.0

# Relative tolerance of the floor operating point, ngspice's default. The
# body's 1e-6 is for the transients. In the floor state pg, pgb, the top
# plate and vout are held only by leakage and gmin, their Newton iterates
# keep moving by tens of uV, and at 1e-6 ngspice finds no operating point.
FLOOR_RELTOL = "1e-3"

# Pins that the bench drives, which the restart's initial conditions leave out
DRIVEN = [pin for pin in PINS if pin not in ("vout", "0")]

# Restart from the floors. Reset is released at 9 ns, and the run holds
# this many sample periods, of which the last RESTART_TAIL must all have a
# full boost.
RESTART_RELEASE = 9.0
RESTART_PERIODS = 20
RESTART_TAIL = 4

# Largest distance of a full boost from the last boost at the same input, in V
BOOST_SETTLED = 0.010

# Transient settings
MAX_STEP = "400p"

# Precharge gate, its twin, switch gate and switch input
PRECHARGE_GATE = "xdut.xswitch.pg"
PRECHARGE_TWIN = "xdut.xswitch.pgb"
SWITCH_GATE = "xdut.xswitch.gate"
SWITCH_INPUT = "vin"

# Boost sample point, before each fall of trk, in ns
BOOST_LEAD = 1.0


@dataclass
class Event:
    """A stop (run low) or a reset at an offset into one sample period."""

    pin: str
    period: int
    offset: float
    phase: str

    @property
    def time(self):
        return boundary(self.period) + self.offset

    @property
    def resume(self):
        return boundary(self.period + 3)

    @property
    def level(self):
        return level(self.period)

    @property
    def name(self):
        action = "ben falls" if self.pin == "run" else "reset"
        return f"{action} in {self.phase} at {self.level:.2f} V"


# Stops and resets in every phase, in track at both ends of the range.
# Even periods sit at the top of the range and odd ones at the bottom.
EVENTS = [
    Event("run", 4, 60.0, "track"),
    Event("run", 9, 60.0, "track"),
    Event("run", 14, 28.0, "hold"),
    Event("run", 19, 40.0, "gap"),
    Event("run", 24, 96.5, "gap"),
    Event("rst", 30, 60.0, "track"),
    Event("rst", 35, 60.0, "track"),
    Event("rst", 40, 28.0, "hold"),
    Event("rst", 45, 40.0, "gap"),
    Event("rst", 50, 96.5, "gap"),
]


def boundary(period):
    """Return the start of a sample period, in ns.

    hld rises there in steady sampling. At a restart ben rises there and hld
    one tick later.
    """
    return FIRST_RELEASE + RESUME_DELAY + period * PERIOD


def level(period):
    """Return the input level of a sample period."""
    return TOP_LEVEL if period % 2 == 0 else BOTTOM_LEVEL


def stop_time():
    """Return the end of the transient, two samples after the last resume, in ns."""
    return EVENTS[-1].resume + 2 * PERIOD


def pwl(points):
    """Return a pwl source value from (ns, value) pairs."""
    return "pwl(" + " ".join(f"{time:.4f}n {value}" for time, value in points) + ")"


def release_delay(ramp):
    """Return the delay in ns of the whole schedule after a supply ramp of ramp ns.

    Reset lasts more than 1 us after a ramp of up to 50 ns that starts at
    SUPPLY_START. A longer ramp moves every later point by whole sample
    periods, so that reset still lasts at least 1 us after the ramp and
    every edge keeps its place against the master clock.
    """
    if not ramp > 0:
        raise ValueError(f"the supply ramp of {ramp} ns is not a positive time")
    return PERIOD * math.ceil(max(0.0, ramp - SUPPLY_RAMP) / PERIOD)


def shifted(points, delay):
    """Return (ns, value) points with every point after the first moved by delay ns."""
    return points[:1] + [(time + delay, value) for time, value in points[1:]]


def pin_points():
    """Return the (ns, value) points of vin, rst_a and run_a from the event table.

    Logic levels are written as {vdd}, which ngspice reads from the header.
    """

    # Input stepping between the ends of the range in each hold phase
    last_period = int((stop_time() - boundary(0)) // PERIOD)
    points = [(0.0, MIDDLE_LEVEL)]
    previous = MIDDLE_LEVEL
    for period in range(last_period + 1):
        start = boundary(period) + INPUT_MOVE
        points += [(start, previous), (start + INPUT_SLEW, level(period))]
        previous = level(period)

    # Reset held from power-up, run high
    reset = [(0.0, 0), (FIRST_RELEASE, 0), (FIRST_RELEASE + EDGE, "{vdd}")]
    run = [(0.0, "{vdd}")]

    # Stops resume at the boundary three periods on, resets likewise
    for event in EVENTS:
        if event.pin == "run":
            rise = event.resume - PERIOD + RUN_RETURN
            run += [(event.time, "{vdd}"), (event.time + EDGE, 0), (rise, 0), (rise + EDGE, "{vdd}")]
        else:
            release = event.resume - RESUME_DELAY
            reset += [(event.time, "{vdd}"), (event.time + EDGE, 0), (release, 0), (release + EDGE, "{vdd}")]
    return {"vin": points, "rst_a": reset, "run_a": run}


def supply_line(ramp):
    """Return the source line of vdd, held at 0 V until SUPPLY_START, then ramped over ramp ns."""
    return f"vdd vdd 0 pwl(0 0 {SUPPLY_START:.4f}n 0 {SUPPLY_START + ramp:.4f}n {{vdd}})"


def arrival(points):
    """Return vin's (ns, value) points with the input driven from 0 V at power-up.

    The first point, mid-range at t = 0, becomes a rise from 0 V that ends
    INPUT_SLEW later, before the supply starts to ramp. The operating point
    then has every net at 0 V.
    """
    if not points or points[0] != (0.0, MIDDLE_LEVEL):
        raise ValueError(f"vin does not start at {MIDDLE_LEVEL} V at t = 0")
    if len(points) > 1 and points[1][0] <= INPUT_SLEW:
        raise ValueError(f"vin moves at {points[1][0]:.4f} ns, before its rise at power-up ends")
    return [(0.0, 0.0), (INPUT_SLEW, MIDDLE_LEVEL)] + points[1:]


def stimulus(delay=0.0):
    """Return the source lines of vin, rst_a and run_a, moved by delay ns."""
    points = {pin: shifted(values, delay) for pin, values in pin_points().items()}
    return [f"vin vin 0 {pwl(arrival(points['vin']))}", f"vrst rst_a 0 {pwl(points['rst_a'])}",
            f"vrun run_a 0 {pwl(points['run_a'])}"]


def restart_stimulus():
    """Return the source lines of vin, rst_a and run_a of the restart from the floors.

    The schedule is the first RESTART_PERIODS periods of the main run,
    moved earlier so that reset is released at RESTART_RELEASE.
    """
    delay = RESTART_RELEASE - FIRST_RELEASE
    stop = boundary(RESTART_PERIODS)
    vin = [(time, value) for time, value in pin_points()["vin"] if time < stop]
    reset = [(0.0, 0), (RESTART_RELEASE, 0), (RESTART_RELEASE + EDGE, "{vdd}")]
    return [f"vin vin 0 {pwl(shifted(vin, delay))}", f"vrst rst_a 0 {pwl(reset)}", "vrun run_a 0 dc {vdd}"]


def deck_head(title, root, header, netlist, command="simtah.benches.soa"):
    """Return the first lines of a deck, which include the kit, the netlist, the clock and the body."""
    return [
        f"* {title}, written by python -m {command}",
        f".include {header}",
        f".include {netlist}",
        f'.model tah_clock d_cosim simulation="{os.path.join(root, CLOCK_LIBRARY)}" delay=1p',
        f".include {os.path.join(root, BODY)}",
        "",
    ]


def write_lines(folder, name, lines):
    """Write lines into a deck in folder and return its path."""
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def saved(nets):
    """Return the save list of the MOS nets and the pins."""
    return " ".join(f"v({net})" for net in sorted(set(nets) | (set(PINS) - {"0"})))


def write_deck(folder, root, header, netlist, nets, ramp=SUPPLY_RAMP):
    """Write soa.sp in folder and return its path."""
    delay = release_delay(ramp)
    lines = [
        *deck_head("soa bench of tah", root, header, netlist),
        "* Supply ramped from 0 V once the input is up",
        supply_line(ramp),
        "",
        "* Input from 0 V, then from the table of events, and the clock pins",
        *stimulus(delay),
        "",
        ".control",
        "set num_threads=1",
        f"save {saved(nets)}",
        f"tran 10p {stop_time() + delay:.4f}n 0 {MAX_STEP}",
        f"write {RAW}",
        ".endc",
        ".end",
    ]
    return write_lines(folder, DECK, lines)


def write_floor_deck(folder, root, header, netlist, nets):
    """Write the operating point deck of the floor levels in folder and return its path.

    The supply is up and reset is held, as in a stop that has lasted long
    enough for every leak on the booster's nodes to finish. The deck prints
    the level of every net in nets.
    """
    lines = [
        *deck_head("floor levels of the precharge booster", root, header, netlist),
        "* Tolerance of the operating point, after the body's options",
        f".options reltol={FLOOR_RELTOL}",
        "",
        "* Supply up, input at mid-range, reset held",
        "vdd vdd 0 {vdd}",
        f"vin vin 0 dc {MIDDLE_LEVEL}",
        "vrst rst_a 0 dc 0",
        "vrun run_a 0 dc {vdd}",
        "",
        ".control",
        "set num_threads=1",
        "op",
        *[f'echo "floor {net} = $&v({net})"' for net in sorted(set(nets))],
        ".endc",
        ".end",
    ]
    return write_lines(folder, FLOOR_DECK, lines)


def read_floors(text, nets):
    """Return {net: level in V} of the floor run's log for every net in nets.

    Raises ValueError when a level is missing, given twice or not a number.
    """
    levels = {}
    for net in sorted(set(nets)):
        found = re.findall(rf"^floor {re.escape(net)} = (\S+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"the floor run printed {len(found)} levels of {net}, expected one")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"the floor run printed '{found[0]}' as {net}, not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"the floor run printed '{found[0]}' as {net}, not a number")
        levels[net] = value
    for net in (PRECHARGE_GATE, PRECHARGE_TWIN):
        if net not in levels:
            raise ValueError(f"the floor run has no level of {net}")
    return levels


def initial_conditions(floors):
    """Return the .ic lines that hold every net that the bench does not drive at its floor level."""
    held = [f"v({net})={level:.6g}" for net, level in sorted(floors.items()) if net not in DRIVEN]
    if not held:
        raise ValueError("no floor level of a net that the bench does not drive")
    return [".ic " + held[0]] + [f"+ {entry}" for entry in held[1:]]


def write_restart_deck(folder, root, header, netlist, nets, floors):
    """Write the deck of the restart from the floors in folder and return its path.

    Every net that the bench does not drive starts at its level in the floor
    operating point. Held there by .ic, the operating point converges at the
    body's tolerances, which it does not with pg and pgb alone.
    """
    lines = [
        *deck_head("soa bench of tah, restart from the floors", root, header, netlist),
        "* Supply up, every net on its floor level",
        "vdd vdd 0 {vdd}",
        *initial_conditions(floors),
        "",
        "* Input and clock pins of the first sample periods",
        *restart_stimulus(),
        "",
        ".control",
        "set num_threads=1",
        f"save {saved(nets)}",
        f"tran 10p {boundary(RESTART_PERIODS) + RESTART_RELEASE - FIRST_RELEASE:.4f}n 0 {MAX_STEP}",
        f"write {RESTART_RAW}",
        ".endc",
        ".end",
    ]
    return write_lines(folder, RESTART_DECK, lines)


def state(nodes, net, instant, vdd):
    """Return 1 when a pin is above half of vdd at instant, else 0."""
    return int(np.interp(instant * 1e-9, nodes["time"], nodes[net]) > vdd / 2)


def check_events(nodes, vdd):
    """Raise ValueError unless the pins followed the event table."""
    problems = []
    missing = [pin for pin in ("time", "vin", "trk", "hld", "ben") if pin not in nodes]
    if missing:
        raise ValueError(f"the waveform has no {', '.join(missing)}")
    time = nodes["time"]
    if time[-1] < stop_time() * 1e-9 * (1 - 1e-9):
        raise ValueError(f"the transient ends at {time[-1]:.6g} s, before {stop_time() * 1e-9:.6g} s")

    # Reset held through power-up
    for pin in ("trk", "hld", "ben"):
        if np.any(nodes[pin][time < FIRST_RELEASE * 1e-9] > vdd / 2):
            problems.append(f"{pin} rises before the first reset release")

    for event in EVENTS:

        # Pins and input at the event
        seen = tuple(state(nodes, pin, event.time, vdd) for pin in ("trk", "hld", "ben"))
        if seen != PHASES[event.phase]:
            problems.append(f"{event.name}: trk, hld, ben were {seen}, expected {PHASES[event.phase]}")
        vin = float(np.interp(event.time * 1e-9, time, nodes["vin"]))
        if abs(vin - event.level) > 0.005:
            problems.append(f"{event.name}: vin was {vin:.3f} V")

        # Everything off after it, and hld first when ben returns
        after = tuple(state(nodes, pin, event.time + SETTLE, vdd) for pin in ("trk", "hld", "ben"))
        if after != (0, 0, 0):
            problems.append(f"{event.name}: trk, hld, ben were {after} {SETTLE} ns later")
        problems += [f"{event.name}: {problem}" for problem in restart_problems(nodes, event.resume, vdd)]
    if problems:
        raise ValueError("the clock did not follow the event table: " + "; ".join(problems))


def restart_problems(nodes, resume, vdd):
    """Return what differs from ben alone for one tick after a restart at resume, then hld."""
    problems = []
    alone = tuple(state(nodes, pin, resume + BEN_ONLY, vdd) for pin in ("trk", "hld", "ben"))
    if alone != (0, 0, 1):
        problems.append(f"trk, hld, ben were {alone} {BEN_ONLY} ns after the resume, expected ben alone")
    back = tuple(state(nodes, pin, resume + SETTLE, vdd) for pin in ("trk", "hld", "ben"))
    if back != PHASES["hold"]:
        problems.append(f"trk, hld, ben were {back} after the resume, expected hld first")
    return problems


def check_restart(nodes, vdd):
    """Raise ValueError unless the pins of the restart from the floors went as written.

    The waves are on the main run's time axis, so the first ben rise is at
    boundary(0).
    """
    missing = [pin for pin in ("time", "vin", "trk", "hld", "ben") if pin not in nodes]
    if missing:
        raise ValueError(f"the restart waveform has no {', '.join(missing)}")
    time = nodes["time"]
    end = boundary(RESTART_PERIODS)
    if time[-1] < end * 1e-9 * (1 - 1e-9):
        raise ValueError(f"the restart transient ends {(end * 1e-9 - time[-1]) * 1e9:.3f} ns early")

    # Reset held, then hld first
    problems = [f"{pin} rises before the reset release" for pin in ("trk", "hld", "ben")
                if np.any(nodes[pin][time < FIRST_RELEASE * 1e-9] > vdd / 2)]
    problems += restart_problems(nodes, boundary(0), vdd)
    if problems:
        raise ValueError("the clock did not restart as written: " + "; ".join(problems))


def moved(nodes, delay):
    """Return the waves with time moved delay ns earlier."""
    return dict(nodes, time=nodes["time"] - delay * 1e-9)


def window(nodes, start, stop):
    """Return the waves between start and stop, in ns."""
    inside = (nodes["time"] >= start * 1e-9) & (nodes["time"] <= stop * 1e-9)
    return {name: values[inside] for name, values in nodes.items()}


def describe(worst, what):
    """Return a note line naming the worst device, pair and instant."""
    return (f"note: {what} {worst.value:.4f} V at {worst.device}, {worst.pair} "
            f"{worst.volts:+.4f} V, at {worst.time * 1e6:.6f} us")


def finite_wave(nodes, net):
    """Return the wave of one net.

    Raises ValueError when the net is absent or holds a value that is not a number.
    """
    values = soa.voltage(nodes, net)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"the wave of net '{net}' holds a value that is not a number")
    return values


def peak(nodes, net):
    """Return (greatest voltage, its instant in ns) of one net over the transient."""
    values = finite_wave(nodes, net)
    index = int(np.argmax(values))
    return float(values[index]), float(nodes["time"][index]) * 1e9


def track_phases(nodes, vdd):
    """Return (rise, fall) in ns of every whole track phase, from trk at half vdd."""
    time = nodes["time"] * 1e9
    level = finite_wave(nodes, "trk") - vdd / 2
    high = level > 0

    # Place each crossing between the samples on either side
    crossings = []
    for index in np.flatnonzero(high[1:] != high[:-1]):
        share = level[index] / (level[index] - level[index + 1])
        crossings.append((float(time[index] + share * (time[index + 1] - time[index])), bool(high[index + 1])))

    # Pair each rise with the fall after it
    phases = []
    rise = None
    for instant, rising in crossings:
        if rising:
            rise = instant
        elif rise is not None:
            phases.append((rise, instant))
            rise = None
    return phases


def boost(nodes, phase):
    """Return (gate less vin, its instant in ns) BOOST_LEAD before the end of a track phase."""
    rise, fall = phase
    instant = fall - BOOST_LEAD
    if instant < rise:
        raise ValueError(f"the track phase from {rise * 1e-3:.6f} us lasts {fall - rise:.3f} ns, "
                         f"less than the boost's {BOOST_LEAD} ns lead")
    across = finite_wave(nodes, SWITCH_GATE) - finite_wave(nodes, SWITCH_INPUT)
    return float(np.interp(instant * 1e-9, nodes["time"], across)), instant


def restarts():
    """Return (name, start, end) in ns of power-up and of each event's restart.

    A restart starts where ben rises and ends at the next event or at the end
    of the transient.
    """
    starts = [("power-up", boundary(0))] + [(event.name, event.resume) for event in EVENTS]
    ends = [event.time for event in EVENTS] + [stop_time()]
    return [(name, start, end) for (name, start), end in zip(starts, ends)]


def booster_lines(nodes, vdd):
    """Return the figure lines and note lines of the booster's peaks and of the boost.

    Raises ValueError when a wave is missing or when the steady phase or the
    first track phase after a restart is not in the transient.
    """
    phases = track_phases(nodes, vdd)

    # Peaks of the precharge gate and its twin
    pg_peak, pg_time = peak(nodes, PRECHARGE_GATE)
    pgb_peak, pgb_time = peak(nodes, PRECHARGE_TWIN)

    # Last track phase before the first event
    before = [phase for phase in phases if phase[1] <= EVENTS[0].time]
    if not before:
        raise ValueError(f"no whole track phase ends before the first event, {EVENTS[0].name}")
    steady, steady_time = boost(nodes, before[-1])

    # First track phase after each restart
    firsts = []
    for name, start, end in restarts():
        after = [phase for phase in phases if start <= phase[0] < end]
        if not after:
            raise ValueError(f"no whole track phase follows {name} between {start * 1e-3:.6f} us "
                             f"and {end * 1e-3:.6f} us")
        firsts.append((name, *boost(nodes, after[0])))
    least = min(value for _, value, _ in firsts)

    # Figures, then notes with the instant of each
    figure_lines = [f"pg_peak_v = {pg_peak:.4f}", f"pgb_peak_v = {pgb_peak:.4f}",
                    f"boost_steady_v = {steady:.4f}", f"boost_first_v = {least:.4f}"]
    notes = [f"note: pg peak {pg_peak:.4f} V at {pg_time * 1e-3:.6f} us",
             f"note: pgb peak {pgb_peak:.4f} V at {pgb_time * 1e-3:.6f} us",
             f"note: steady boost {steady:.4f} V at {steady_time * 1e-3:.6f} us, "
             f"in the last track phase before the first event"]
    notes += [f"note: first track after {name}, boost {value:.4f} V at {instant * 1e-3:.6f} us"
              for name, value, instant in firsts]
    return figure_lines, notes


def settled_from(boosts, levels):
    """Return the index of the first track phase from which every boost is full.

    A boost is full when it is within BOOST_SETTLED of the last boost at the
    same input level.
    """
    last = {level: value for level, value in zip(levels, boosts)}
    outside = [index for index, (level, value) in enumerate(zip(levels, boosts))
               if abs(value - last[level]) > BOOST_SETTLED]
    return outside[-1] + 1 if outside else 0


def restart_lines(nodes, vdd, floors):
    """Return the figure lines and note lines of the restart from the floors.

    The waves are on the main run's time axis. Raises ValueError when the
    run does not hold one track phase in each sample period or when the
    boost is not full in the last RESTART_TAIL track phases.
    """
    phases = [phase for phase in track_phases(nodes, vdd) if phase[0] >= boundary(0)]
    if len(phases) != RESTART_PERIODS:
        raise ValueError(f"the restart from the floors holds {len(phases)} whole track phases, "
                         f"expected {RESTART_PERIODS}")
    boosts = []
    for period, phase in enumerate(phases):
        if not boundary(period) <= phase[0] < boundary(period + 1):
            raise ValueError(f"track phase {period} of the restart from the floors starts at "
                             f"{phase[0] * 1e-3:.6f} us, outside its sample period")
        boosts.append(boost(nodes, phase)[0])
    levels = [level(period) for period in range(RESTART_PERIODS)]

    # Track phases until the boost is full
    first = settled_from(boosts, levels)
    if first > RESTART_PERIODS - RESTART_TAIL:
        raise ValueError(f"the boost after the restart from the floors is full only from track phase "
                         f"{first} of {RESTART_PERIODS}, later than {RESTART_PERIODS - RESTART_TAIL}")
    figure_lines = [f"boost_restart_first_v = {boosts[0]:.4f}", f"restart_samples = {first}",
                    f"boost_full_v = {boosts[-1]:.4f}"]
    notes = [f"note: restart from the floors, pg {floors[PRECHARGE_GATE]:.4f} V and pgb "
             f"{floors[PRECHARGE_TWIN]:.4f} V, boost full from sample {first}",
             "note: restart boosts " + " ".join(f"{value:.4f}" for value in boosts)]
    return figure_lines, notes


def figures(folder, root, header, netlist, vdd, ramp=SUPPLY_RAMP):
    """Run the bench in folder and return its printed lines."""
    with open(netlist) as handle:
        flat = soa.flatten(handle.read(), TOP, INSTANCE, PINS)
    nets = [net for device in flat.devices for net in device.nodes.values() if net != "0"]
    check_clock_library(root)

    # Simulate from a dead supply
    delay = release_delay(ramp)
    write_deck(folder, root, header, netlist, nets, ramp)
    run_ngspice(folder, DECK, LOG)
    whole = soa.node_waves(read_raw(os.path.join(folder, RAW)))
    nodes = moved(whole, delay)
    check_events(nodes, vdd)

    # Find the floors, then restart from them
    print("soa: floor operating point, then the restart from the floors", file=sys.stderr)
    write_floor_deck(folder, root, header, netlist, nets)
    run_ngspice(folder, FLOOR_DECK, FLOOR_LOG)
    with open(os.path.join(folder, FLOOR_LOG)) as handle:
        floors = read_floors(handle.read(), nets)
    write_restart_deck(folder, root, header, netlist, nets, floors)
    run_ngspice(folder, RESTART_DECK, RESTART_LOG)
    restart_whole = soa.node_waves(read_raw(os.path.join(folder, RESTART_RAW)))
    restart = moved(restart_whole, RESTART_RELEASE - FIRST_RELEASE)
    check_restart(restart, vdd)

    # Judge both transients, then the booster
    margin, forward = soa.judge(flat.devices, whole)
    restart_margin, restart_forward = soa.judge(flat.devices, restart_whole)
    margin_run = "from a dead supply" if margin.value <= restart_margin.value else "from the floors"
    forward_run = "from a dead supply" if forward.value >= restart_forward.value else "from the floors"
    margin = min(margin, restart_margin, key=lambda worst: worst.value)
    forward = max(forward, restart_forward, key=lambda worst: worst.value)
    booster_figures, booster_notes = booster_lines(nodes, vdd)
    restart_figures, restart_notes = restart_lines(restart, vdd, floors)
    lines = [f"margin_v = {margin.value:.4f}", f"forward_v = {forward.value:.4f}", *booster_figures,
             *restart_figures, describe(margin, "least margin") + f", in the run {margin_run}",
             describe(forward, "largest forward bias") + f", in the run {forward_run}",
             f"note: input to {MIDDLE_LEVEL} V in {INPUT_SLEW:g} ns with vdd at 0 V, supply ramp {ramp:g} ns "
             f"from {SUPPLY_START:g} ns, first reset release at {(FIRST_RELEASE + delay) * 1e-3:.4f} us",
             *booster_notes, *restart_notes]

    # Break the figures down by stretch of the transient
    stretches = [("start-up", -delay, boundary(0))]
    for event in EVENTS:
        stretches.append((event.name, event.time, event.resume + PERIOD))
    parts = [(name, soa.judge(flat.devices, window(nodes, start, stop))) for name, start, stop in stretches]
    parts.append(("restart from the floors", (restart_margin, restart_forward)))
    for name, (part_margin, part_forward) in parts:
        lines.append(f"note: {name}, margin {part_margin.value:.4f} V ({part_margin.device}, "
                     f"{part_margin.pair}), forward {part_forward.value:.4f} V "
                     f"({part_forward.device}, {part_forward.pair})")

    # List what was left out
    for kind, count in sorted(flat.unjudged.items()):
        lines.append(f"note: not judged, {count} of {kind}")
    return lines


def main():
    """Run the bench in $SIGNOFF_DIR and print its figures."""
    try:
        folder, header, netlist, vdd = signoff_environment(COMMAND_VARIABLES)
        ramp = float(os.environ.get("SIGNOFF_RAMP_NS", SUPPLY_RAMP))
        print(f"soa: {len(EVENTS)} events, {stop_time() + release_delay(ramp):.0f} ns, supply ramp "
              f"{ramp:g} ns, then a restart from the floors, in {folder}", file=sys.stderr)
        lines = figures(folder, os.getcwd(), header, netlist, float(vdd), ramp)
    except (OSError, ValueError) as error:
        print(f"soa: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
