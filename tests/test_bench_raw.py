"""Raw file reader tests."""

import subprocess
import time

import numpy as np
import pytest

from simtah.measure.waveform import check_time, read_raw

# Variable type of each vector kind, as ngspice names it
KINDS = {"time": "time", "v": "voltage", "i": "current"}


def raw_bytes(waves, flags="real"):
    """Return an ngspice binary raw file of one plot holding the arrays of waves."""
    names = list(waves)
    data = np.column_stack([np.asarray(waves[name], dtype=float) for name in names])

    # Write the header as ngspice does
    lines = ["Title: simtah test plot", f"Date: {time.asctime()}",
             "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    for index, name in enumerate(names):
        kind = KINDS[name if name == "time" else name[0]]
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")

    # Append the values point by point
    return ("\n".join(lines) + "\n").encode("ascii") + data.astype("<f8").tobytes()


def write_raw(path, waves):
    """Write waves to path as an ngspice binary raw file and return the path."""
    path.write_bytes(raw_bytes(waves))
    return path


def ramp_waves(points=5):
    """Return time, a voltage ramp and its resistor current over points samples."""
    instants = np.linspace(0.0, 1e-6, points)
    return {"time": instants, "v(a)": instants * 1e6, "i(vsrc)": -instants * 1e3}


# Good files

def test_reads_every_vector_of_a_good_file(tmp_path):
    waves = ramp_waves()
    result = read_raw(write_raw(tmp_path / "good.raw", waves))
    assert list(result) == ["time", "v(a)", "i(vsrc)"]
    for name, values in waves.items():
        np.testing.assert_array_equal(result[name], values)


def test_reads_a_file_written_by_ngspice(tmp_path):
    # Run a ramp of 1 V per us into 1 kohm
    deck = ("ramp into a resistor\n"
            "vsrc a 0 pwl(0 0 1u 1)\n"
            "r1 a 0 1k\n"
            ".control\n"
            "tran 10n 1u\n"
            "write out.raw v(a) i(vsrc)\n"
            ".endc\n"
            ".end\n")
    (tmp_path / "ramp.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "ramp.cir"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    result = read_raw(tmp_path / "out.raw")

    # Check names, lengths and the known waveform
    assert list(result) == ["time", "v(a)", "i(vsrc)"]
    assert len({values.size for values in result.values()}) == 1
    assert result["time"].size >= 101
    assert result["time"][0] == 0.0
    assert result["time"][-1] == pytest.approx(1e-6, rel=1e-9)
    np.testing.assert_allclose(result["v(a)"], result["time"] * 1e6, rtol=0, atol=1e-9)

    # Expect a negative branch current, since the source delivers it
    np.testing.assert_allclose(result["i(vsrc)"], -result["v(a)"] / 1e3, rtol=0, atol=1e-12)


# Garbled files

def test_file_without_binary_marker_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(raw_bytes(ramp_waves()).replace(b"Binary:\n", b""))
    with pytest.raises(ValueError, match="no binary data block"):
        read_raw(path)


def test_marker_at_the_start_of_the_file_fails_on_the_header(tmp_path):
    print("binary marker as the first line, then 32 zero bytes")
    path = tmp_path / "bad.raw"
    path.write_bytes(b"Binary:\n" + bytes(32))
    with pytest.raises(ValueError, match="header has no 'Flags' line"):
        read_raw(path)


def test_file_without_points_line_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(raw_bytes(ramp_waves()).replace(b"No. Points: 5\n", b""))
    with pytest.raises(ValueError, match="'No. Points'"):
        read_raw(path)


def test_complex_plot_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(raw_bytes(ramp_waves(), flags="complex"))
    with pytest.raises(ValueError, match="not real"):
        read_raw(path)


def test_fewer_variable_lines_than_declared_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(raw_bytes(ramp_waves()).replace(b"\t2\ti(vsrc)\tcurrent\n", b""))
    with pytest.raises(ValueError, match="lists 2 variables, expected 3"):
        read_raw(path)


def test_data_block_one_value_short_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(raw_bytes(ramp_waves())[:-8])
    with pytest.raises(ValueError, match="holds 112 bytes, expected 120"):
        read_raw(path)


def test_nan_in_data_fails(tmp_path):
    waves = ramp_waves()
    waves["v(a)"][2] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        read_raw(write_raw(tmp_path / "bad.raw", waves))


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(ValueError, match="no binary data block"):
        read_raw(path)


@pytest.mark.parametrize("instants, message", [
    ([0.0, 2e-7, 1e-7, 3e-7, 4e-7], "from point 1 .* to point 2"),
    ([0.0, 1e-7, 1e-7, 3e-7, 4e-7], "from point 1 .* to point 2"),
    ([4e-7, 3e-7, 2e-7, 1e-7, 0.0], "from point 0 .* to point 1"),
], ids=["step back", "repeated point", "reversed"])
def test_time_that_does_not_increase_fails(tmp_path, instants, message):
    print(f"time axis {instants}")
    waves = ramp_waves()
    waves["time"] = np.array(instants)
    path = write_raw(tmp_path / "bad.raw", waves)
    with pytest.raises(ValueError, match="time does not increase " + message):
        read_raw(path)


@pytest.mark.parametrize("instants", [[0.0], [[0.0, 1.0], [2.0, 3.0]]],
                         ids=["one point", "two rows"])
def test_time_axis_of_wrong_shape_fails(instants):
    print(f"time axis {instants}")
    with pytest.raises(ValueError, match="at least 2 points"):
        check_time(instants)


def test_rising_time_axis_passes():
    print("time axis rising by one femtosecond")
    check_time([0.0, 1e-15, 2e-15])

