"""Switch turn-off edge plot."""

import argparse
import math
import pathlib
import sys
from dataclasses import dataclass

import numpy as np

from simtah.measure.waveform import first_fall, read_raw, trk_instants

# Vectors written by the fft_probe deck
GATE = "v(xdut.xswitch.gate)"
WELL = "v(xdut.xswitch.well)"
VOUT = "v(vout)"
VIN = "v(vin)"
TRK = "v(trk)"
VECTORS = ("time", GATE, WELL, VOUT, VIN, TRK)

# Vectors that the turn-off instant alone needs
TURN_OFF_VECTORS = ("time", GATE, VIN, TRK)

# Share of the span drawn before the trk fall
LEAD = 0.2

# Gate above vin at which the switch counts as turning off
OVERDRIVE_VOLTS = 1.0

# Levels of the fall measurements, as shares of the level before trk falls
UPPER = 0.9
LOWER = 0.1

# Advice to the user of this command when an edge is not in the window
SPAN_HINT = "; widen --span"
EDGE_HINT = "; move --edge later or widen --span"


@dataclass(frozen=True)
class Edge:
    """Instants of one turn-off edge, in seconds, and the levels before it.

    start and stop bound the window that was searched. trk_fall is trk through
    half its high level, and before is trk through 90 % of it on the way down,
    where the gate and well levels are taken.
    """

    start: float
    stop: float
    trk_fall: float
    before: float
    gate_level: float
    well_level: float
    gate_upper: float
    gate_lower: float
    well_lower: float
    gate_off: float

    @property
    def gate_fall_ns(self):
        """Gate fall time from 90 % to 10 % of its level."""
        return (self.gate_lower - self.gate_upper) * 1e9

    @property
    def well_low_ns(self):
        """Time from the gate at 10 % to the well at 10 % of its level."""
        return (self.well_lower - self.gate_lower) * 1e9

    @property
    def gate_off_ns(self):
        """Time from the trk fall to the gate through vin plus the overdrive."""
        return (self.gate_off - self.trk_fall) * 1e9


def window(time, edge, span):
    """Return the start and stop of the span around edge, cut to the record, in seconds.

    Raises ValueError when the span is not a positive number or edge lies
    outside the record.
    """
    if not math.isfinite(span) or span <= 0:
        raise ValueError(f"span must be a positive number of ns, got {span * 1e9:g}")
    if not math.isfinite(edge) or not time[0] <= edge <= time[-1]:
        raise ValueError(f"edge at {edge * 1e9:g} ns lies outside the record "
                         f"{time[0] * 1e9:g} to {time[-1] * 1e9:g} ns")
    return max(time[0], edge - LEAD * span), min(time[-1], edge + (1 - LEAD) * span)


def windowed(waves, start, stop, names=VECTORS):
    """Return the vectors of names from start to stop, with both ends interpolated."""
    time = waves["time"]
    inside = (time > start) & (time < stop)
    instants = np.concatenate(([start], time[inside], [stop]))
    return {name: np.interp(instants, time, waves[name]) for name in names}


def check_vectors(waves, names):
    """Raise ValueError naming the vectors of names that waves lacks."""
    missing = [name for name in names if name not in waves]
    if missing:
        raise ValueError(f"the raw file has no vector {', '.join(missing)}")


def turn_off(waves, edge, span):
    """Return the trk fall nearest to edge and the gate's fall through vin plus the overdrive.

    Both are in seconds. Only time, the gate, vin and trk are read, so the
    well may fall as slowly as it likes. Its errors carry no advice on this
    module's command options, since other commands call it.
    """
    check_vectors(waves, TURN_OFF_VECTORS)
    start, stop = window(waves["time"], edge, span)
    cuts = windowed(waves, start, stop, TURN_OFF_VECTORS)
    trk_fall, before = trk_instants(cuts["time"], cuts[TRK], edge, start, stop, UPPER)
    gate_off = first_fall(cuts["time"], cuts[GATE] - cuts[VIN], OVERDRIVE_VOLTS, before,
                          "the gate above vin")
    return trk_fall, gate_off


def measure(waves, edge, span):
    """Return the Edge of the trk fall nearest to edge within span, all in seconds."""
    check_vectors(waves, VECTORS)
    start, stop = window(waves["time"], edge, span)
    cuts = windowed(waves, start, stop)
    time = cuts["time"]

    # Find the trk fall and the instant just before it
    trk_fall, before = trk_instants(time, cuts[TRK], edge, start, stop, UPPER, EDGE_HINT)

    # Take the levels just before trk falls
    gate_level = float(np.interp(before, time, cuts[GATE]))
    well_level = float(np.interp(before, time, cuts[WELL]))
    if gate_level <= 0:
        raise ValueError(f"the gate is at {gate_level:.3g} V before trk falls, not high")
    if well_level <= 0:
        raise ValueError(f"the well is at {well_level:.3g} V before trk falls, not above vss")

    # Time the falls of gate and well
    gate_upper = first_fall(time, cuts[GATE], UPPER * gate_level, before, "the gate", SPAN_HINT)
    gate_lower = first_fall(time, cuts[GATE], LOWER * gate_level, gate_upper, "the gate", SPAN_HINT)
    well_lower = first_fall(time, cuts[WELL], LOWER * well_level, before, "the well", SPAN_HINT)
    gate_off = first_fall(time, cuts[GATE] - cuts[VIN], OVERDRIVE_VOLTS, before,
                          "the gate above vin", SPAN_HINT)
    return Edge(start=start, stop=stop, trk_fall=trk_fall, before=before,
                gate_level=gate_level, well_level=well_level, gate_upper=gate_upper,
                gate_lower=gate_lower, well_lower=well_lower, gate_off=gate_off)


def check_png_path(path):
    """Raise ValueError unless path names a PNG file in a folder that exists."""
    if path.suffix.lower() != ".png":
        raise ValueError(f"plot {path} must end in .png")
    if not path.parent.is_dir():
        raise ValueError(f"plot {path} is in a folder that does not exist")


def plot(waves, result, path, raw_name):
    """Write gate, well, vout, vin and trk over the window of result to a PNG file.

    raw_name names the raw file and its run folder in the title.
    """
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    # Cut the window, time counted from the trk fall
    cuts = windowed(waves, result.start, result.stop)
    relative = (cuts["time"] - result.trk_fall) * 1e9
    figure = Figure(figsize=(8, 6.5))
    FigureCanvasAgg(figure)
    axes, detail = figure.subplots(2, 1, sharex=True, height_ratios=(2, 1))

    # Draw the waves
    labels = {GATE: "switch gate", WELL: "p-well", VOUT: "vout", VIN: "vin", TRK: "trk"}
    for name, label in labels.items():
        axes.plot(relative, cuts[name], label=label, linewidth=1.0)

    # Mark the measured instants
    marks = [(result.gate_upper, GATE, "gate 90 %"), (result.gate_lower, GATE, "gate 10 %"),
             (result.well_lower, WELL, "well 10 %"),
             (result.gate_off, GATE, f"gate at vin + {OVERDRIVE_VOLTS:g} V")]
    for instant, name, label in marks:
        level = float(np.interp(instant, waves["time"], waves[name]))
        axes.plot((instant - result.trk_fall) * 1e9, level, "o", markersize=4, color="black")
        axes.annotate(label, ((instant - result.trk_fall) * 1e9, level),
                      textcoords="offset points", xytext=(6, 4), fontsize=8)

    # Draw vin and vout from their values at the trk fall, so the stop of vout shows
    for name, label in ((VIN, "vin"), (VOUT, "vout")):
        start = float(np.interp(result.trk_fall, waves["time"], waves[name]))
        detail.plot(relative, (cuts[name] - start) * 1e3, label=label, linewidth=1.0)
    detail.set_ylabel("change from the trk fall (mV)")
    detail.set_xlabel("time from the trk fall (ns)")
    detail.grid(True, alpha=0.3)
    detail.legend(loc="upper left", fontsize=8)

    # Label the plot
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"{raw_name}, switch turn-off at the trk fall at "
                   f"{result.trk_fall * 1e9:.3f} ns")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)


def parser():
    """Return the argument parser."""
    command = argparse.ArgumentParser(
        prog="python -m simtah.benches.edge_plot",
        description="Plot and time the switch turn-off around one fall of trk, "
                    "from a raw file of the fft_probe deck.")
    command.add_argument("raw", help="fft_probe.raw of one run")
    command.add_argument("png", help="plot to write")
    command.add_argument("--edge", type=float, required=True, metavar="TIME_NS",
                         help="time near the trk fall, in ns")
    command.add_argument("--span", type=float, default=3.0, metavar="NS",
                         help="width of the window, in ns (default 3)")
    return command


def main(argv=None):
    """Plot one edge and print its times; return 0, or 1 when it cannot be measured."""
    arguments = parser().parse_args(argv)
    raw, png = pathlib.Path(arguments.raw), pathlib.Path(arguments.png)
    try:
        check_png_path(png)
        print(f"edge_plot: reading {raw}")
        waves = read_raw(raw)
        result = measure(waves, arguments.edge * 1e-9, arguments.span * 1e-9)
        print(f"trk_fall_ns = {result.trk_fall * 1e9:.4f}")
        print(f"gate_fall_ns = {result.gate_fall_ns:.4f}")
        print(f"well_low_ns = {result.well_low_ns:.4f}")
        print(f"gate_off_ns = {result.gate_off_ns:.4f}")
        plot(waves, result, png, f"{raw.resolve().parent.name}/{raw.name}")
        print(f"edge_plot: wrote {png}")
    except OSError as error:
        print(f"edge_plot: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"edge_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
