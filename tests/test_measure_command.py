"""Measurement command-line tests."""

import pathlib
import subprocess
import sys

import numpy as np
import pytest

from cases import make_cases
from simtah.measure import __main__ as command
from simtah.measure import quantizer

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


def test_histogram_of_the_code_test(capsys):
    print("histogram of the lecture's code test")
    code, out, _ = run(capsys, "histogram", str(CASES / "code_test_6bit.txt"))
    assert code == 0
    assert "dnl_max_lsb = -0.705 at code 20" in out
    assert "missing_codes = 0" in out
    assert "19 +0.702 " in out


@pytest.mark.parametrize("kind, extra", [
    ("spectrum", ["--cycles", "331"]), ("histogram", []),
])
def test_plot_writes_a_png(capsys, tmp_path, kind, extra):
    print(f"{kind} plot")
    source = "tone_331_8bit.txt" if kind == "spectrum" else "code_test_6bit.txt"
    out = tmp_path / f"{kind}.png"
    code, text, _ = run(capsys, kind, str(CASES / source), *extra, "--plot", str(out))
    assert code == 0 and f"wrote {out}" in text
    assert out.read_bytes()[:8] == PNG_SIGNATURE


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
