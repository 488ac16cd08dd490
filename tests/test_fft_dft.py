"""Direct DFT cross-check of the fft bench."""

import pathlib
import re

import numpy as np
import pytest

from cases import make_fft_samples
from simtah.measure import spectrum
from test_bench_raw import write_raw

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "fft_tt_samples.txt"

# Record of the fft bench at CI length
SAMPLES = 64
CYCLES = 31
HARMONICS = range(2, 10)

# Folded bins of harmonics 2 to 9 of bin 31 in 64, worked out by hand
FOLDED = {2: 2, 3: 29, 4: 4, 5: 27, 6: 6, 7: 25, 8: 8, 9: 23}

# Agreement asked of the direct sum and analyze
TOLERANCE_DB = 0.01

# Rounding of the figures the bench prints with four decimals
PRINTED_DB = 1e-4


def load(path, count=SAMPLES):
    """Return the comment lines and the samples of a case file.

    Raises ValueError on a line that is not a number or a count other than count.
    """
    comments, values = [], []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        if line.startswith("#"):
            comments.append(line)
            continue
        try:
            values.append(float(line))
        except ValueError:
            raise ValueError(f"{path}, line {number}: cannot read {line!r}") from None
    if len(values) != count:
        raise ValueError(f"{path}: {len(values)} samples, expected {count}")
    return comments, np.array(values)


def direct_power(samples):
    """Return the one-sided power of bins 0 to n/2 by a direct sum, with no FFT.

    Each bin is the sum of x[n] exp(-2j pi k n / N) over the record, so a sine
    of amplitude A reads A**2 / 2 in its bin.
    """
    n = samples.size
    bins = np.arange(n // 2 + 1)[:, np.newaxis]
    basis = np.exp(-2j * np.pi * bins * np.arange(n)[np.newaxis, :] / n)
    power = np.abs(basis @ samples) ** 2 / n**2
    power[1:] *= 2
    if n % 2 == 0:
        power[-1] /= 2
    return power


def direct_figures(samples, cycles=CYCLES):
    """Return signal, harmonic and outside powers and SFDR and SNDR from the direct sum."""
    power = direct_power(samples)
    signal = power[cycles]
    others = np.delete(power, [0, cycles])
    harmonics = {order: power[FOLDED[order]] for order in HARMONICS}
    return {"signal": signal, "harmonics": harmonics, "outside": others.sum(),
            "sfdr_db": 10 * np.log10(signal / others.max()),
            "sndr_db": 10 * np.log10(signal / others.sum())}


def tone(amplitude=0.8, spurs=()):
    """Return a coherent tone at bin 31 of 64 about 1.65 V plus (bin, amplitude) spurs."""
    index = np.arange(SAMPLES)
    record = 1.65 + amplitude * np.sin(2 * np.pi * CYCLES * index / SAMPLES + 0.3)
    for spur_bin, spur_amplitude in spurs:
        record += spur_amplitude * np.sin(2 * np.pi * spur_bin * index / SAMPLES + 0.7)
    return record


# Direct sum on known records

def test_folded_bins_match_the_fold_of_each_order():
    print("harmonics 2 to 9 of bin 31 in 64")
    for order, folded in FOLDED.items():
        index = order * CYCLES % SAMPLES
        assert folded == min(index, SAMPLES - index), order


def test_direct_sum_reads_a_known_tone():
    print("0.8 V tone with a -60 dBc second harmonic")
    result = direct_figures(tone(spurs=[(FOLDED[2], 0.8e-3)]))
    assert result["signal"] == pytest.approx(0.32, rel=1e-12)
    assert result["harmonics"][2] == pytest.approx(0.32e-6, rel=1e-9)
    assert result["sfdr_db"] == pytest.approx(60.0, abs=1e-9)
    assert result["sndr_db"] == pytest.approx(60.0, abs=1e-9)


@pytest.mark.parametrize("spurs, sfdr_db", [
    ([(5, 0.8e-3), (17, 0.08e-3)], 60.0), ([(5, 0.08e-3), (17, 0.8e-3)], 60.0),
    ([(17, 0.08e-3), (5, 0.8e-3)], 60.0),
], ids=["larger first", "larger second", "listed in reverse"])
def test_direct_sfdr_follows_the_larger_spur(spurs, sfdr_db):
    print(f"spurs {spurs}")
    result = direct_figures(tone(spurs=spurs))
    assert result["sfdr_db"] == pytest.approx(sfdr_db, abs=1e-9)
    assert result["sndr_db"] == pytest.approx(-10 * np.log10(1e-6 + 1e-8), abs=1e-9)


# Bench samples

def test_bench_samples_agree_with_analyze():
    comments, samples = load(CASE)
    print(comments[1])
    direct = direct_figures(samples)
    result = spectrum.analyze(samples, CYCLES)
    print(f"direct sum SFDR {direct['sfdr_db']:.4f} dB, SNDR {direct['sndr_db']:.4f} dB")
    print(f"analyze    SFDR {result.sfdr_db:.4f} dB, SNDR {result.sndr_db:.4f} dB")
    assert abs(direct["sfdr_db"] - result.sfdr_db) < TOLERANCE_DB
    assert abs(direct["sndr_db"] - result.sndr_db) < TOLERANCE_DB
    assert sorted(result.harmonic_bins.values()) == sorted(FOLDED.values())


def test_bench_samples_give_the_printed_figures():
    comments, samples = load(CASE)
    printed = dict(re.findall(r"(\w+) = (\S+)", next(line for line in comments
                                                      if line.startswith("# bench printed"))))
    print(f"bench printed {printed}")
    result = spectrum.analyze(samples, CYCLES)
    assert abs(result.sfdr_db - float(printed["sfdr_db"])) <= PRINTED_DB
    assert abs(result.sndr_db - float(printed["sndr_db"])) <= PRINTED_DB


def test_case_names_its_command_and_commit():
    comments, _ = load(CASE)
    print(comments[1])
    assert re.fullmatch(r"# made by signoff sim signoff/tah\.toml fft .* at commit [0-9a-f]{7,}.*",
                        comments[1])


# Case file reading

@pytest.mark.parametrize("body, message", [
    ("1.0\n" * 63, "63 samples, expected 64"), ("1.0\n" * 65, "65 samples, expected 64"),
    ("1.0\n" * 63 + "1.0 V\n", "cannot read '1.0 V'"),
], ids=["one short", "one over", "unit on a line"])
def test_garbled_case_fails(tmp_path, body, message):
    print(message)
    path = tmp_path / "case.txt"
    path.write_text("# header\n" + body)
    with pytest.raises(ValueError, match=message):
        load(path)


def test_missing_case_fails(tmp_path):
    print("case file that does not exist")
    with pytest.raises(OSError):
        load(tmp_path / "none.txt")


# Case writer

def fake_run(folder, post="sfdr_db = 60.0000\nsndr_db = 59.9000\n"):
    """Write a fake fft run with a coherent tone on every read instant to folder."""
    folder.mkdir()
    (folder / "fft_record.txt").write_text(
        "samples 64 cycles 31 first_sample 1E-06 period 1E-07 read_offset 4.9E-08\n")
    reads = 1e-6 + np.arange(SAMPLES) * 1e-7 + 4.9e-8
    time = np.concatenate(([0.0], reads, [8e-6]))
    vout = np.interp(time, reads, tone())
    write_raw(folder / "fft.raw", {"time": time, "v(vout)": vout})
    (folder / "post.log").write_text(post)
    return folder


def test_case_writer_saves_the_held_samples(tmp_path):
    print("case writer on a fake run")
    folder = fake_run(tmp_path / "tt_temp_27")
    output = tmp_path / "samples.txt"
    assert make_fft_samples.main([str(folder), "--command", "signoff sim x", "--output",
                                  str(output)]) == 0
    comments, samples = load(output)
    np.testing.assert_array_equal(samples, tone())
    assert comments[0] == "# 64 held samples of v(vout) in V, fft bench point tt_temp_27"
    assert comments[1].startswith("# made by signoff sim x at commit ")
    assert comments[3] == "# bench printed sfdr_db = 60.0000 sndr_db = 59.9000"


@pytest.mark.parametrize("post, message", [
    ("sfdr_db = 60.0000\n", "no sndr_db"), (None, "post.log"),
], ids=["figure missing", "no post log"])
def test_case_writer_fails_on_an_incomplete_run(tmp_path, capsys, post, message):
    print(f"case writer, {message}")
    folder = fake_run(tmp_path / "run", post=post or "")
    if post is None:
        (folder / "post.log").unlink()
    output = tmp_path / "samples.txt"
    assert make_fft_samples.main([str(folder), "--command", "x", "--output", str(output)]) == 1
    assert message in capsys.readouterr().err
    assert not output.exists()
