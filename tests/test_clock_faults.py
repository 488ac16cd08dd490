"""Clock fault tests."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
PATCH = ROOT / "tests" / "faults" / "overlapping_phases.patch"
SUMMARY = re.compile(r"^tah_clock_tb: (\d+) passed, (\d+) failed$", re.MULTILINE)
OVERLAP = re.compile(r"FAIL at .*: trk and hld high together in (\d+) ticks")


class BenchError(Exception):
    """Raised when the bench output has no summary line."""


def copy_rtl(tmp_path):
    """Copy rtl/ into a scratch project and return the project folder."""
    project = tmp_path / "project"
    shutil.copytree(RTL, project / "rtl")
    return project


def apply_patch(project, patch):
    """Apply a fault patch to the scratch project, as signoff does."""
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)],
                   cwd=project, check=True, capture_output=True, text=True)


def run_bench(project):
    """Compile and run the Icarus bench, and return its exit code and output."""
    subprocess.run(["iverilog", "-g2005", "-Wall", "-o", "tah_clock_tb.vvp",
                    "rtl/tah_clock_tb.v", "rtl/tah_clock.v"],
                   cwd=project, check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", "tah_clock_tb.vvp"],
                            cwd=project, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def tally(output):
    """Return the passed and failed counts of the bench summary."""
    found = SUMMARY.findall(output)
    if len(found) != 1:
        raise BenchError(f"expected one summary line, found {len(found)}")
    passed, failed = found[0]
    return int(passed), int(failed)


def test_unpatched_copy_passes(tmp_path):
    print("running the Icarus bench on an unpatched copy of rtl/")
    project = copy_rtl(tmp_path)
    code, output = run_bench(project)
    passed, failed = tally(output)
    print(f"bench exit {code}, {passed} passed, {failed} failed")
    assert code == 0
    assert passed > 0 and failed == 0
    assert "FAIL" not in output


def test_overlapping_phases_fails_the_bench(tmp_path):
    print(f"running the Icarus bench on a copy of rtl/ with {PATCH.name}")
    project = copy_rtl(tmp_path)
    apply_patch(project, PATCH)
    code, output = run_bench(project)
    passed, failed = tally(output)
    print(f"bench exit {code}, {passed} passed, {failed} failed")
    assert code != 0
    assert failed > 0

    # Check the watch saw the overlap
    overlaps = OVERLAP.findall(output)
    assert len(overlaps) == 1 and int(overlaps[0]) > 0


def test_patch_says_it_is_a_deliberate_test_bug():
    print(f"reading the first lines of {PATCH.name}")
    first = PATCH.read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug:")


@pytest.mark.parametrize("output", [
    "",
    "tah_clock_tb: 160 MHz master clock, 16 ticks a sample\n",
    "tah_clock_tb: 3 passed, failed\n",
    "tah_clock_tb: 3 passed, 0 failed\ntah_clock_tb: 3 passed, 0 failed\n",
])
def test_missing_or_garbled_summary_fails(output):
    print(f"reading a bench output of {len(output.splitlines())} lines with no single summary")
    with pytest.raises(BenchError):
        tally(output)


def test_patch_that_does_not_apply_fails(tmp_path):
    print("applying the fault patch twice to one copy")
    project = copy_rtl(tmp_path)
    apply_patch(project, PATCH)
    with pytest.raises(subprocess.CalledProcessError):
        apply_patch(project, PATCH)
