"""Measurement command-line tests."""

import pathlib
import subprocess
import sys

import numpy as np
import pytest

from cases import make_cases
from simtah.measure import __main__ as command
from simtah.measure import histogram, quantizer, spectrum

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def run(capsys, *argv):
    """Run the command in this process; return its exit code, output and errors."""
    code = command.main(list(argv))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(output):
    """Return the name = number lines of an output as a dict of strings."""
    pairs = (line.split(" = ", 1) for line in output.splitlines() if " = " in line)
    return {name: value for name, value in pairs}


def test_committed_cases_match_their_generator():
    print("regenerating every case file")
    for name in make_cases.CASES:
        assert (CASES / name).read_text() == make_cases.text(name), name


def test_spectrum_of_the_prime_tone(capsys):
    print("spectrum of the 8-bit prime-331 case")
    code, out, _ = run(capsys, "spectrum", str(CASES / "tone_331_8bit.txt"),
                       "--cycles", "331", "--bits", "8")
    assert code == 0
    values = figures(out)
    assert float(values["sndr_db"]) == pytest.approx(49.9, abs=0.15)
    assert values["ideal_sndr_db"] == "49.92"
    assert (values["spur_bin"], values["worst_harmonic"]) == ("1001", "9")
    assert "flag:" not in out


def test_spectrum_record_check_and_its_override(capsys, tmp_path):
    print("fs/4 story: 512 cycles in 2048 samples, with and without the record check")
    phase = 2 * np.pi * 512 * np.arange(2048) / 2048 + 0.3
    path = tmp_path / "quarter.txt"
    path.write_text("\n".join(str(code) for code in quantizer.ideal(np.sin(phase), 8)))
    code, _, err = run(capsys, "spectrum", str(path), "--cycles", "512", "--bits", "8")
    assert code == 2 and "shares the factor 512" in err
    code, out, _ = run(capsys, "spectrum", str(path), "--cycles", "512", "--bits", "8",
                       "--no-record-check")
    assert code == 0 and "flag: SNDR inf dB beats the ideal 49.92 dB" in out
    assert "spur_bin" not in out and "worst_harmonic" not in out


def test_histogram_of_the_code_test(capsys):
    print("histogram of the lecture's code test")
    code, out, _ = run(capsys, "histogram", str(CASES / "code_test_6bit.txt"))
    assert code == 0
    assert "dnl_max_lsb = -0.705 at code 20" in out
    assert "missing_codes = 0" in out
    assert "19 +0.702 " in out


def test_histogram_table_has_its_header(capsys):
    print("histogram of the code test: table header over one row for each of codes 2 to 61")
    code, out, _ = run(capsys, "histogram", str(CASES / "code_test_6bit.txt"))
    lines = out.splitlines()
    assert code == 0
    assert lines[-61] == "code dnl_lsb inl_lsb"
    assert [line.split()[0] for line in lines[-60:]] == [str(kept) for kept in range(2, 62)]


def png_size(path):
    """Return the width and height in pixels of a PNG file, from its header."""
    content = path.read_bytes()
    assert content[:8] == PNG_SIGNATURE and content[12:16] == b"IHDR"
    return int.from_bytes(content[16:20], "big"), int.from_bytes(content[20:24], "big")


@pytest.mark.parametrize("kind, extra, size", [
    ("spectrum", ["--cycles", "331"], (800, 450)), ("histogram", [], (800, 550)),
])
def test_plot_writes_a_png_of_its_size(capsys, tmp_path, kind, extra, size):
    print(f"{kind} plot of {size[0]} by {size[1]} pixels")
    source = "tone_331_8bit.txt" if kind == "spectrum" else "code_test_6bit.txt"
    out = tmp_path / f"{kind}.png"
    code, text, _ = run(capsys, kind, str(CASES / source), *extra, "--plot", str(out))
    assert code == 0 and f"wrote {out}" in text
    assert png_size(out) == size


def prime_tone_spectrum():
    """Return the Spectrum of the prime-331 case and its figure."""
    result = spectrum.analyze(command.read_values(CASES / "tone_331_8bit.txt"), 331)
    return result, command.spectrum_figure(result)


def test_spectrum_plot_limits_and_data():
    print("spectrum plot: levels in dBc from -110 to 10, empty bins at the floor")
    result, figure = prime_tone_spectrum()
    axes = figure.axes[0]
    assert axes.get_ylim() == (-110, 10)

    # Rebuild the drawn levels from the bin powers
    with np.errstate(divide="ignore"):
        level = 10 * np.log10(result.power / result.power[331])
    level = np.maximum(level, -110)
    level[0] = np.nan
    x, y = axes.lines[0].get_data()
    assert np.array_equal(x, np.arange(1025))
    assert np.allclose(y, level, equal_nan=True)
    assert y[331] == 0
    close_figure(figure)


def test_spectrum_plot_marks_each_harmonic_and_the_spur():
    print("spectrum plot: orders 2 to 9 at their folded bins, the spur at bin 1001")
    result, figure = prime_tone_spectrum()
    axes = figure.axes[0]
    marks = {text.get_text(): text.xy for text in axes.texts}
    assert list(marks) == ["2", "3", "4", "5", "6", "7", "8", "9"]
    bins = {order: xy[0] for order, xy in marks.items()}
    assert bins == {"2": 662, "3": 993, "4": 724, "5": 393, "6": 62, "7": 269, "8": 600,
                    "9": 931}
    assert marks["3"][1] == pytest.approx(10 * np.log10(result.power[993] / result.power[331]))
    spur_x, spur_y = axes.lines[1].get_data()
    assert list(spur_x) == [1001] and spur_y[0] == pytest.approx(-67.714, abs=0.001)
    assert axes.get_legend().get_texts()[0].get_text() == "largest spur, SFDR 67.71 dB"
    assert axes.get_title() == "2048 samples, 331 cycles, SNDR 49.82 dB"
    close_figure(figure)


def test_histogram_plot_data():
    print("histogram plot: DNL steps over the threshold line, INL below")
    result = histogram.sine_histogram(command.read_values(CASES / "code_test_6bit.txt"))
    figure = command.histogram_figure(result)
    top, bottom = figure.axes
    x, y = top.lines[0].get_data()
    assert np.array_equal(x, np.arange(2, 62)) and np.array_equal(y, result.dnl)
    assert list(top.lines[1].get_ydata()) == [-0.9, -0.9]
    x, y = bottom.lines[0].get_data()
    assert np.array_equal(x, np.arange(2, 62)) and np.array_equal(y, result.inl)
    assert (top.get_ylabel(), bottom.get_ylabel()) == ("DNL (LSB)", "INL (LSB)")
    close_figure(figure)


def close_figure(figure):
    """Close a figure made by a test."""
    command.import_pyplot().close(figure)


@pytest.mark.parametrize("content, message", [
    ("1\n2\nthree\n4\n", "line 3: cannot read 'three'"),
    ("1\n2\n\n4\n", "line 3: cannot read ''"),
    ("1 2\n", "line 1: cannot read '1 2'"),
    ("1_000\n", "line 1: cannot read '1_000'"),
    ("nan\n", "line 1: cannot read 'nan'"),
    ("", "empty"),
    ("# only a comment\n", "empty"),
])
def test_garbled_file_fails(capsys, tmp_path, content, message):
    print(f"file {content!r}")
    path = tmp_path / "record.txt"
    path.write_text(content)
    for argv in (["spectrum", str(path), "--cycles", "3"], ["histogram", str(path)]):
        code, _, err = run(capsys, *argv)
        assert code == 2 and message in err


def test_binary_file_fails(capsys, tmp_path):
    print("a file that is not text")
    path = tmp_path / "record.bin"
    path.write_bytes(PNG_SIGNATURE * 4)
    code, _, err = run(capsys, "histogram", str(path))
    assert code == 2 and "not a text file" in err


@pytest.mark.parametrize("name", ["absent/plot.png", "plot.xyz"])
def test_bad_plot_path_fails_before_any_figure(capsys, tmp_path, name):
    print(f"--plot {name}")
    code, out, err = run(capsys, "spectrum", str(CASES / "tone_331_8bit.txt"),
                         "--cycles", "331", "--plot", str(tmp_path / name))
    assert code == 2 and "plot" in err
    assert "sfdr_db" not in out


def test_missing_file_fails(capsys, tmp_path):
    print("a file that does not exist")
    code, _, err = run(capsys, "histogram", str(tmp_path / "absent.txt"))
    assert code == 2 and "cannot read" in err


def test_module_entry_point():
    print("python -m simtah.measure spectrum, as a user runs it")
    process = subprocess.run(
        [sys.executable, "-m", "simtah.measure", "spectrum", str(CASES / "tone_331_8bit.txt"),
         "--cycles", "331"], capture_output=True, text=True, check=False)
    assert process.returncode == 0, process.stderr
    assert "sndr_db = 49.82" in process.stdout
