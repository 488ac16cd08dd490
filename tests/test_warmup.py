"""fft warm-up command tests."""

import numpy as np
import pytest

from simtah.benches import startup, warmup
from test_bench_raw import write_raw
from test_soa_bench import VDD, figure

# Record of the CI fft deck
RECORD = {"samples": 64, "cycles": 31, "first_sample": 1e-6, "period": 1e-7, "read_offset": 4.9e-8}

# Hold phase of the fft bench in each 100 ns period, in ns
HOLD_START = 6.05
HOLD_END = 43.55

# Index of the hold phase before the record's first sample
FIRST_HOLD = 8


def probe_nodes(levels, stop=7360.0, step=0.25):
    """Return hld and the top plate of an fft probe run.

    hld is high in every period from the second on, and the top plate holds
    levels[k] through hold phase k, then the last level.
    """
    time = np.arange(0.0, stop + step, step)
    period = np.floor(time / 100.0)
    offset = time - 100.0 * period
    hold = (period >= 1) & (offset >= HOLD_START) & (offset < HOLD_END)
    phase = np.clip(period - 1, 0, len(levels) - 1).astype(int)
    return {"time": time * 1e-9, "hld": VDD * hold,
            startup.TOP_PLATE: np.asarray(levels, dtype=float)[phase]}


def levels_settling_at(index, final=3.28):
    """Return top plate levels 50 mV short up to index, then on the final level."""
    return [final - 0.05] * index + [final]


def test_record_after_the_start_up_passes():
    print("top plate full from hold phase 4, record from hold phase 8")
    lines = warmup.figures(probe_nodes(levels_settling_at(4)), VDD, RECORD)
    print("\n".join(lines))
    assert figure(lines, "warmup_settled_hold") == 4
    assert figure(lines, "record_first_hold") == FIRST_HOLD
    assert figure(lines, "record_first_top_v") == pytest.approx(3.28)
    assert figure(lines, "record_drift_mv") == pytest.approx(0.0)


@pytest.mark.parametrize("settled, fails", [(FIRST_HOLD, False), (FIRST_HOLD + 1, True)],
                         ids=["full at the record's hold", "full one hold later"])
def test_start_up_into_the_record_fails(settled, fails):
    nodes = probe_nodes(levels_settling_at(settled))
    print(f"top plate full from hold phase {settled}")
    if fails:
        with pytest.raises(ValueError, match=f"full swing in hold phase {settled}, after hold phase {FIRST_HOLD}"):
            warmup.figures(nodes, VDD, RECORD)
    else:
        assert figure(warmup.figures(nodes, VDD, RECORD), "warmup_settled_hold") == FIRST_HOLD


@pytest.mark.parametrize("drift, fails", [(0.0101, True), (0.0099, False)], ids=["10.1 mV", "9.9 mV"])
def test_drift_over_the_record_at_its_limit(drift, fails):
    levels = levels_settling_at(3) + [3.28] * 60
    levels[-1] = 3.28 - drift
    print(f"top plate before the last sample {drift * 1e3:.1f} mV below the rest")
    nodes = probe_nodes(levels)
    if fails:
        with pytest.raises(ValueError, match="10.10 mV from its last level"):
            warmup.figures(nodes, VDD, RECORD)
    else:
        assert figure(warmup.figures(nodes, VDD, RECORD), "record_drift_mv") == pytest.approx(9.9, abs=1e-3)


def test_waves_that_end_before_the_last_sample_fail():
    print("waves cut at 7 us")
    with pytest.raises(ValueError, match="before the record's last sample"):
        warmup.figures(probe_nodes(levels_settling_at(3), stop=7000.0), VDD, RECORD)


def test_record_with_no_hold_phase_before_it_fails():
    record = dict(RECORD, first_sample=1.2e-7)
    print("record starting at 120 ns")
    with pytest.raises(ValueError, match="no hold phase ends before the record's first sample"):
        warmup.figures(probe_nodes(levels_settling_at(3)), VDD, record)


def test_top_plate_missing_or_not_a_number_fails():
    nodes = probe_nodes(levels_settling_at(3))
    nodes[startup.TOP_PLATE][500] = np.nan
    print("top plate with one point not a number")
    with pytest.raises(ValueError, match="not a number"):
        warmup.figures(nodes, VDD, RECORD)
    del nodes[startup.TOP_PLATE]
    print("no top plate")
    with pytest.raises(ValueError, match="xdut.xswitch.top"):
        warmup.figures(nodes, VDD, RECORD)


# Command

def write_run(folder, record_text="samples 64 cycles 31 first_sample 1E-06 period 1E-07 read_offset 4.9E-08\n"):
    """Write the probe waveform and the record description of a run into folder."""
    nodes = probe_nodes(levels_settling_at(4))
    write_raw(folder / warmup.PROBE_RAW, {name if name == "time" else f"v({name})": values
                                          for name, values in nodes.items()})
    (folder / warmup.RECORD).write_text(record_text)


def test_command_prints_the_figures(tmp_path, capsys):
    write_run(tmp_path)
    print("running the command on a synthetic run folder")
    assert warmup.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "warmup_settled_hold = 4" in out.splitlines()


@pytest.mark.parametrize("record_text, message", [
    ("samples 64 cycles 31 first_sample 1E-06 period 1E-07\n", "missing read_offset"),
    ("samples 64 cycles 31 first_sample 1E-O6 period 1E-07 read_offset 4.9E-08\n", "unreadable value"),
], ids=["missing key", "garbled value"])
def test_command_with_a_bad_record_fails(tmp_path, capsys, record_text, message):
    write_run(tmp_path, record_text)
    print(f"record description {record_text.strip()!r}")
    assert warmup.main([str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_command_with_a_cut_waveform_fails(tmp_path, capsys):
    write_run(tmp_path)
    path = tmp_path / warmup.PROBE_RAW
    path.write_bytes(path.read_bytes()[:-24])
    print("probe waveform cut short")
    assert warmup.main([str(tmp_path)]) == 1
    assert "data block holds" in capsys.readouterr().err


def test_command_on_a_missing_folder_fails(tmp_path, capsys):
    print("folder that does not exist")
    assert warmup.main([str(tmp_path / "none")]) == 1
    assert "fft_record.txt" in capsys.readouterr().err
