"""Switch turn-off against the input."""

import argparse
import pathlib
import sys

import numpy as np

from simtah.benches import edge_plot
from simtah.measure.waveform import crossings, read_raw

# Window around each trk fall, in s
SPAN = 3e-9

# Input at which the fitted delay is given, in V
MIDDLE_VOLTS = 1.65

# Least vin spread over the edges for a slope, in V
LEAST_SPREAD_VOLTS = 0.1


def trk_falls(waves, after):
    """Return the trk falls from after on, in s, split into those whose window fits.

    The first array holds the falls whose window of SPAN ends within the
    record, the second those whose window would run past its last point.
    """
    time, trk = waves["time"], waves[edge_plot.TRK]
    _, falls = crossings(time, trk, float(trk.max()) / 2)
    falls = falls[falls >= after]
    fits = falls + (1 - edge_plot.LEAD) * SPAN <= time[-1]
    return falls[fits], falls[~fits]


def delays(waves, falls):
    """Return vin at each fall in V and the turn-off delay of each in ps.

    Raises ValueError naming the fall when its turn-off cannot be timed.
    """
    inputs, delays_ps = [], []
    for fall in falls:
        try:
            trk_fall, gate_off = edge_plot.turn_off(waves, fall, SPAN)
        except ValueError as error:
            raise ValueError(f"edge at {fall * 1e9:.3f} ns: {error}") from error
        inputs.append(float(np.interp(fall, waves["time"], waves[edge_plot.VIN])))
        delays_ps.append((gate_off - trk_fall) * 1e12)
    return np.array(inputs), np.array(delays_ps)


def figures(inputs, delays_ps):
    """Return the name = number lines of the end edges and the straight-line fit.

    Raises ValueError on fewer than two edges or a vin spread under
    LEAST_SPREAD_VOLTS.
    """
    if inputs.size < 2:
        raise ValueError(f"a slope needs at least 2 measured edges, found {inputs.size}")
    spread = float(inputs.max() - inputs.min())
    if spread < LEAST_SPREAD_VOLTS:
        raise ValueError(f"vin spans {spread:.4g} V over the edges, "
                         f"a slope needs at least {LEAST_SPREAD_VOLTS:g} V")

    # Pick the edges of least and greatest vin
    low, high = int(np.argmin(inputs)), int(np.argmax(inputs))
    end_slope = (delays_ps[high] - delays_ps[low]) / (inputs[high] - inputs[low])

    # Fit a line through every edge
    fit_slope, fit_offset = np.polyfit(inputs, delays_ps, 1)
    return [f"edges = {inputs.size}",
            f"low_vin_v = {inputs[low]:.4f}",
            f"low_delay_ps = {delays_ps[low]:.3f}",
            f"high_vin_v = {inputs[high]:.4f}",
            f"high_delay_ps = {delays_ps[high]:.3f}",
            f"end_slope_ps_per_v = {end_slope:.3f}",
            f"fit_slope_ps_per_v = {fit_slope:.3f}",
            f"fit_delay_ps = {fit_offset + fit_slope * MIDDLE_VOLTS:.3f}"]


def parser():
    """Return the argument parser."""
    command = argparse.ArgumentParser(
        prog="python -m simtah.benches.turnoff",
        description="Time the switch turn-off at every fall of trk in a raw file "
                    "and fit the delay against vin.")
    command.add_argument("raw", help="raw file holding time, v(trk), v(vin) and the switch gate")
    command.add_argument("--after", type=float, default=0.0, metavar="NS",
                         help="skip trk falls before this time, in ns (default 0)")
    return command


def main(argv=None):
    """Print the turn-off figures; return 0, or 1 when they cannot be measured."""
    arguments = parser().parse_args(argv)
    raw = pathlib.Path(arguments.raw)
    try:
        print(f"turnoff: reading {raw}")
        waves = read_raw(raw)
        edge_plot.check_vectors(waves, edge_plot.TURN_OFF_VECTORS)

        # Find the falls whose window fits the record
        falls, late = trk_falls(waves, arguments.after * 1e-9)
        print(f"turnoff: {falls.size + late.size} trk falls after {arguments.after:g} ns")
        for fall in late:
            print(f"turnoff: skipping the trk fall at {fall * 1e9:.3f} ns, whose "
                  f"{SPAN * 1e9:g} ns window runs past the record end at "
                  f"{waves['time'][-1] * 1e9:.3f} ns")

        # Measure each edge and fit
        print(f"turnoff: measuring {falls.size} edges")
        lines = figures(*delays(waves, falls))
    except OSError as error:
        print(f"turnoff: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"turnoff: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
