"""Input driven before the supply."""

import os
import subprocess

import pytest

from simtah.checks import soa
from simtah.measure.waveform import read_raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["tah", "tah_switch", "tah_hold", "tah_main_switch"]
PINS = ["vin", "vout", "trk", "hld", "ben", "vdd", "0"]

# Row junction_bias, in V
JUNCTION_MAX = 0.4

# Input rise with vdd at 0 V, in ns, and the end of the run
RISE = 5.0
STOP = 10.0


def run_input_first(folder, level):
    """Run the block unpowered at ss and -40 C with vin driven from 0 V to level, and return its waves."""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be found")
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    includes = [f".include {os.path.join(ROOT, 'schematic', cell + '.spice')}" for cell in CELLS]

    # Clock pins at 0 V, as the clock model drives them in reset
    deck = "\n".join([
        "input driven before the supply", f".lib {library} ss", ".temp -40", *includes,
        "xdut vin vout trk hld ben vdd 0 tah", "vdd vdd 0 0", f"vin vin 0 pwl(0 0 {RISE}n {level})",
        "vtrk trk 0 0", "vhld hld 0 0", "vben ben 0 0",
        ".options method=gear reltol=1e-6 abstol=1e-8 chgtol=1e-12 gmin=1e-15",
        ".control", "set num_threads=1", f"tran 10p {STOP}n 0 100p", "write first.raw", ".endc", ".end"])
    (folder / "first.sp").write_text(deck + "\n")

    # Read the kit as signoff does
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    print(f"running ngspice with vin to {level} V and vdd at 0 V")
    result = subprocess.run(["ngspice", "-b", "first.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    assert "transient op started" not in result.stdout.lower()
    return read_raw(folder / "first.raw")


def devices():
    """Return the devices of tah below xdut."""
    text = "".join(open(os.path.join(ROOT, "schematic", cell + ".spice")).read() + "\n" for cell in CELLS)
    return soa.flatten(text, "tah", "xdut", PINS).devices


@pytest.mark.parametrize("level", [
    1.65,
    pytest.param(2.65, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: an input driven to 2.65 V before the supply forward-biases XTG's "
                            "drain into its n-well by 0.48 V at ss and -40 C (doc/soa.md)")),
], ids=["mid-range", "top of the range"])
def test_input_before_the_supply_keeps_junctions_off(tmp_path, level):
    waves = run_input_first(tmp_path, level)
    _, forward = soa.judge(devices(), waves)
    print(f"largest forward bias {forward.value:.4f} V at {forward.device}, {forward.pair}, "
          f"{forward.time * 1e9:.2f} ns")
    assert forward.value <= JUNCTION_MAX
