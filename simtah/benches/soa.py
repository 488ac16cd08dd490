"""Command of the soa bench.

signoff runs it once for each corner, from the project's root. It writes
soa.sp in $SIGNOFF_DIR around benches/soa_bench.spice, runs ngspice on it,
and prints margin_v and forward_v with the worst device, pair and instant
of each, the peaks of the precharge gate and its twin, and the boost at the
first track phase after each restart beside the steady boost.
"""

import os
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from simtah.benches.raw import read_raw
from simtah.checks import soa

# Bench files, from the project's root
BODY = "benches/soa_bench.spice"
CLOCK_LIBRARY = "build/clock/tah_clock.so"
DECK = "soa.sp"
RAW = "soa.raw"
LOG = "soa_ngspice.txt"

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

# Return of run after a stop, into the period before the resume, in ns.
# Every event and pin edge sits between two master clock edges.
RUN_RETURN = 47.0

# Edge time of the reset and run pins, in ns
EDGE = 0.01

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


def stimulus():
    """Return the source lines of vin, rst_a and run_a."""
    points = pin_points()
    return [f"vin vin 0 {pwl(points['vin'])}", f"vrst rst_a 0 {pwl(points['rst_a'])}",
            f"vrun run_a 0 {pwl(points['run_a'])}"]


def write_deck(folder, root, header, netlist, nets):
    """Write soa.sp in folder and return its path."""
    saves = " ".join(f"v({net})" for net in sorted(set(nets) | (set(PINS) - {"0"})))
    lines = [
        "* soa bench of tah, written by python -m simtah.benches.soa",
        f".include {header}",
        f".include {netlist}",
        f'.model tah_clock d_cosim simulation="{os.path.join(root, CLOCK_LIBRARY)}" delay=1p',
        f".include {os.path.join(root, BODY)}",
        "",
        "* Input and clock pins from the table of events",
        *stimulus(),
        "",
        ".control",
        "set num_threads=1",
        f"save {saves}",
        f"tran 10p {stop_time():.4f}n 0 {MAX_STEP}",
        f"write {RAW}",
        ".endc",
        ".end",
    ]
    path = os.path.join(folder, DECK)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def run_ngspice(folder):
    """Run the deck in folder; raise ValueError when the run fails or stops early."""
    log_path = os.path.join(folder, LOG)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment).returncode
    with open(log_path) as log:
        text = log.read()
    if status:
        raise ValueError(f"ngspice exited with status {status}, see {log_path}")
    for message in ("Timestep too small", "simulation(s) aborted", "could not load"):
        if message.lower() in text.lower():
            raise ValueError(f"ngspice reported '{message}', see {log_path}")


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
        back = tuple(state(nodes, pin, event.resume + SETTLE, vdd) for pin in ("trk", "hld", "ben"))
        if back != PHASES["hold"]:
            problems.append(f"{event.name}: trk, hld, ben were {back} after the resume, expected hld first")
    if problems:
        raise ValueError("the clock did not follow the event table: " + "; ".join(problems))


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


def figures(folder, root, header, netlist, vdd):
    """Run the bench in folder and return its printed lines."""
    with open(netlist) as handle:
        flat = soa.flatten(handle.read(), TOP, INSTANCE, PINS)
    nets = [net for device in flat.devices for net in device.nodes.values() if net != "0"]

    # Simulate
    clock = os.path.join(root, CLOCK_LIBRARY)
    if not os.path.isfile(clock):
        raise ValueError(f"the clock library {clock} is missing; run make clock")
    write_deck(folder, root, header, netlist, nets)
    run_ngspice(folder)
    nodes = soa.node_waves(read_raw(os.path.join(folder, RAW)))
    check_events(nodes, vdd)

    # Judge the whole transient and the booster
    margin, forward = soa.judge(flat.devices, nodes)
    booster_figures, booster_notes = booster_lines(nodes, vdd)
    lines = [f"margin_v = {margin.value:.4f}", f"forward_v = {forward.value:.4f}", *booster_figures,
             describe(margin, "least margin"), describe(forward, "largest forward bias"), *booster_notes]

    # Break the figures down by stretch of the transient
    stretches = [("start-up", 0.0, boundary(0))]
    for event in EVENTS:
        stretches.append((event.name, event.time, event.resume + PERIOD))
    for name, start, stop in stretches:
        part_margin, part_forward = soa.judge(flat.devices, window(nodes, start, stop))
        lines.append(f"note: {name}, margin {part_margin.value:.4f} V ({part_margin.device}, "
                     f"{part_margin.pair}), forward {part_forward.value:.4f} V "
                     f"({part_forward.device}, {part_forward.pair})")

    # List what was left out
    for kind, count in sorted(flat.unjudged.items()):
        lines.append(f"note: not judged, {count} of {kind}")
    return lines


def main():
    """Run the bench in $SIGNOFF_DIR and print its figures."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"soa: {', '.join(missing)} must be set", file=sys.stderr)
        return 1
    folder, header, netlist, vdd = (os.environ[name] for name in names)
    print(f"soa: {len(EVENTS)} events, {stop_time():.0f} ns, in {folder}", file=sys.stderr)
    try:
        lines = figures(folder, os.getcwd(), header, netlist, float(vdd))
    except (OSError, ValueError) as error:
        print(f"soa: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
