"""Measurement command line."""

import argparse
import pathlib
import re
import sys

import numpy as np

from simtah.measure import histogram, spectrum

# Lowest level drawn in a spectrum plot
PLOT_FLOOR_DBC = -300

# Plot sizes in inches and resolution, 800 by 450 and 800 by 550 pixels
SPECTRUM_INCHES = (8, 4.5)
HISTOGRAM_INCHES = (8, 5.5)
PLOT_DPI = 100

# One decimal number, with an optional sign, fraction and exponent
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


def read_values(path):
    """Return the numbers of a file with one value a line; lines starting with # are comments."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ValueError(f"cannot read {path}: it is not a text file") from None
    values = []
    for number, line in enumerate(text.rstrip().splitlines(), start=1):
        line = line.strip()
        if line.startswith("#"):
            continue
        if not NUMBER.fullmatch(line):
            raise ValueError(f"{path}, line {number}: cannot read {line!r} as a number")
        values.append(float(line))
    return np.array(values)


def check_plot_path(path):
    """Raise ValueError unless path names a PNG file in a folder that exists."""
    if path is None:
        return
    path = pathlib.Path(path)
    if path.suffix.lower() != ".png":
        raise ValueError(f"plot {path} must end in .png")
    if not path.parent.is_dir():
        raise ValueError(f"plot {path} is in a folder that does not exist")


def format_db(value):
    """Return a figure in dB with two decimals."""
    return f"{value:.2f}"


def spectrum_figure(result):
    """Return a figure of the spectrum in dBc with the harmonics and the largest spur marked."""
    pyplot = import_pyplot()
    power = result.power.copy()
    power[0] = np.nan

    # Draw empty bins at a floor 10 dB under the lowest occupied percentile
    with np.errstate(divide="ignore"):
        level = 10 * np.log10(power / power[result.cycles])
    occupied = level[np.isfinite(level)]
    bottom = max(PLOT_FLOOR_DBC, 10 * np.floor(np.percentile(occupied, 1) / 10) - 10)
    level = np.where(np.isnan(level), np.nan, np.maximum(level, bottom))

    # Spectrum with harmonic orders and the largest spur
    figure, axes = pyplot.subplots(figsize=SPECTRUM_INCHES, dpi=PLOT_DPI)
    axes.plot(np.arange(level.size), level, linewidth=0.8, color="tab:blue")
    for order, index in result.harmonic_bins.items():
        axes.annotate(str(order), (index, level[index]), textcoords="offset points",
                      xytext=(0, 6), ha="center", color="tab:red", fontsize=8)
    if result.spur_bin is not None:
        axes.plot(result.spur_bin, level[result.spur_bin], "v", color="tab:orange",
                  label=f"largest spur, SFDR {format_db(result.sfdr_db)} dB")
        axes.legend(loc="upper right")
    axes.set_ylim(bottom, 10)
    axes.set_xlabel("bin")
    axes.set_ylabel("power (dBc)")
    axes.set_title(f"{result.n} samples, {result.cycles} cycles, "
                   f"SNDR {format_db(result.sndr_db)} dB")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    return figure


def histogram_figure(result):
    """Return a figure of DNL and INL against the code axis."""
    pyplot = import_pyplot()
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=HISTOGRAM_INCHES,
                                            dpi=PLOT_DPI)
    top.step(result.codes, result.dnl, where="mid", color="tab:blue")
    top.axhline(histogram.MISSING_DNL, color="tab:red", linewidth=0.8,
                label="missing-code threshold")
    top.set_ylabel("DNL (LSB)")
    top.legend(loc="lower right")
    bottom.plot(result.codes, result.inl, ".-", color="tab:green")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    figure.tight_layout()
    return figure


def save_figure(figure, out):
    """Write a figure as a PNG of its own size and close it."""
    pyplot = import_pyplot()
    figure.savefig(out, dpi=PLOT_DPI)
    pyplot.close(figure)


def import_pyplot():
    """Return matplotlib's pyplot on a file backend, or raise ValueError when it is missing."""
    try:
        import matplotlib
    except ImportError:
        raise ValueError("--plot needs matplotlib; install simtah[plot]") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def run_spectrum(arguments):
    """Print the spectral figures of one record."""
    check_plot_path(arguments.plot)
    record = read_values(arguments.file)
    print(f"spectrum of {arguments.file}: {record.size} samples, {arguments.cycles} cycles")
    result = spectrum.analyze(record, arguments.cycles, bits=arguments.bits,
                              check=not arguments.no_record_check)
    print(f"sfdr_db = {format_db(result.sfdr_db)}")
    print(f"sndr_db = {format_db(result.sndr_db)}")
    print(f"snr_db = {format_db(result.snr_db)}")
    print(f"thd_db = {format_db(result.thd_db)}")
    print(f"enob = {result.enob:.3f}")
    if result.spur_bin is not None:
        print(f"spur_bin = {result.spur_bin}")
    if result.worst_harmonic is not None:
        print(f"worst_harmonic = {result.worst_harmonic}")
    if arguments.bits is not None:
        print(f"ideal_sndr_db = {format_db(spectrum.ideal_sndr_db(arguments.bits))}")
    for flag in result.flags:
        print(f"flag: {flag}")
    if arguments.plot:
        save_figure(spectrum_figure(result), arguments.plot)
        print(f"wrote {arguments.plot}")


def run_histogram(arguments):
    """Print DNL, INL and missing codes of one record of codes."""
    check_plot_path(arguments.plot)
    record = read_values(arguments.file)
    print(f"histogram of {arguments.file}: {record.size} codes, trim {arguments.trim}")
    result = histogram.sine_histogram(record, trim=arguments.trim)
    dnl_code, dnl = histogram.largest(result.codes, result.dnl)
    inl_code, inl = histogram.largest(result.codes, result.inl)
    print(f"codes = {result.codes[0]} to {result.codes[-1]}")
    print(f"dnl_max_lsb = {dnl:.3f} at code {dnl_code}")
    print(f"inl_max_lsb = {inl:.3f} at code {inl_code}")
    print(f"missing_codes = {result.missing.size}")
    for code in result.missing:
        print(f"missing: code {code}")
    print("code dnl_lsb inl_lsb")
    for code, dnl, inl in zip(result.codes, result.dnl, result.inl):
        print(f"{code} {dnl:+.3f} {inl:+.3f}")
    if arguments.plot:
        save_figure(histogram_figure(result), arguments.plot)
        print(f"wrote {arguments.plot}")


def parser():
    """Return the argument parser of both commands."""
    top = argparse.ArgumentParser(prog="python -m simtah.measure",
                                  description="Figures of a record, one value a line.")
    commands = top.add_subparsers(dest="command", required=True)

    # Spectrum
    spectral = commands.add_parser("spectrum", help="SFDR, SNDR, SNR, THD and ENOB")
    spectral.add_argument("file")
    spectral.add_argument("--cycles", type=int, required=True,
                          help="periods of the tone in the record")
    spectral.add_argument("--bits", type=int, help="resolution, for the better-than-ideal flag")
    spectral.add_argument("--no-record-check", action="store_true",
                          help="analyse a record whose cycles share a factor with its length")
    spectral.add_argument("--plot", metavar="OUT.png", help="write the spectrum")
    spectral.set_defaults(run=run_spectrum)

    # Histogram
    codes = commands.add_parser("histogram", help="sine-histogram DNL, INL and missing codes")
    codes.add_argument("file")
    codes.add_argument("--trim", type=int, default=2, help="codes left out at each end")
    codes.add_argument("--plot", metavar="OUT.png", help="write DNL and INL")
    codes.set_defaults(run=run_histogram)
    return top


def main(argv=None):
    """Run one command; return 0, or 2 when the input cannot be judged."""
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
