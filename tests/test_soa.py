"""Terminal-voltage check tests."""

import os
import subprocess

import numpy as np
import pytest

from simtah.checks import soa
from simtah.measure.waveform import read_raw
from test_bench_raw import write_raw

HERE = os.path.dirname(__file__)
NMOS = "sky130_fd_pr__nfet_g5v0d10v5"
PMOS = "sky130_fd_pr__pfet_g5v0d10v5"

# Rows that hold the figures
SOA_MIN = 0.0
JUNCTION_MAX = 0.4


def netlist(*lines):
    """Return a top cell holding the element lines, with ports a to d."""
    return "\n".join([".subckt top a b c d", *lines, ".ends top"])


def devices(*lines):
    """Return the devices of the element lines below xdut."""
    return soa.flatten(netlist(*lines), "top", "xdut", ["a", "b", "c", "d"]).devices


def waves(**volts):
    """Return three points of a transient with each net at its voltage in the middle one."""
    result = {"time": np.array([0.0, 1e-9, 2e-9])}
    for net, value in volts.items():
        result[f"v({net})"] = np.array([0.0, value, 0.0])
    return result


# Limits read from names

@pytest.mark.parametrize("model, limits", [
    (NMOS, (5.0, 10.5)), (PMOS, (5.0, 10.5)),
    ("sky130_fd_pr__nfet_01v8", (1.8, 1.8)), ("sky130_fd_pr__pfet_01v8_lvt", (1.8, 1.8)),
])
def test_limits_come_from_the_name(model, limits):
    print(f"{model}: {limits}")
    assert soa.read_limits(model) == limits


@pytest.mark.parametrize("model", [
    "sky130_fd_pr__pfet_g5v0d16v0", "sky130_fd_pr__nfet_05v0_nvt", "sky130_fd_pr__nfet_03v3_nvt",
    "nokit_nmos", "sky130_fd_pr__nfet_g5v0",
])
def test_name_without_a_readable_limit_fails(model):
    print(f"{model} has no readable limit")
    with pytest.raises(ValueError, match="no voltage limit"):
        soa.read_limits(model)


# Terminal pairs just inside and just past each limit

@pytest.mark.parametrize("gate, margin", [(5.01, -0.01), (4.99, 0.01)])
def test_gate_pair_against_five_volts(gate, margin):
    print(f"gate at {gate} V over a grounded source, drain and body")
    worst, _ = soa.judge(devices(f"XM1 a b 0 0 {NMOS} w=1 l=0.5"), waves(a=0.0, b=gate))
    assert worst.value == pytest.approx(margin, abs=1e-9)
    assert (worst.value >= SOA_MIN) == (margin > 0)
    assert worst.device == "xdut.xm1"
    assert worst.pair.startswith("gate to")
    assert worst.time == 1e-9


@pytest.mark.parametrize("drain, margin", [(10.51, -0.01), (10.49, 0.01)])
def test_drain_pair_against_ten_and_a_half_volts(drain, margin):
    print(f"drain at {drain} V over a grounded source and body")

    # Lift the gate limit, since no gate voltage is within 5.0 V of both ends
    found = devices(f"XM1 a b 0 0 {NMOS} w=1 l=0.5")
    found[0].gate_limit = 100.0
    worst, _ = soa.judge(found, waves(a=drain, b=4.0))
    assert worst.value == pytest.approx(margin, abs=1e-9)
    assert (worst.value >= SOA_MIN) == (margin > 0)
    assert worst.pair in ("drain to source", "drain to body")


def test_low_voltage_device_holds_every_pair_to_its_name():
    print("01v8 device with 1.85 V from drain to source")
    worst, _ = soa.judge(devices("XM1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15"),
                         waves(a=1.85, b=0.0))
    assert worst.value == pytest.approx(-0.05, abs=1e-9)


# Forward bias with the sense of each kind

@pytest.mark.parametrize("bias", [0.41, 0.39])
def test_nmos_body_above_its_source_is_forward(bias):
    print(f"NMOS body {bias} V above source and drain")
    _, worst = soa.judge(devices(f"XM1 a b c d {NMOS} w=1 l=0.5"), waves(a=0.0, b=0.0, c=0.0, d=bias))
    assert worst.value == pytest.approx(bias, abs=1e-9)
    assert (worst.value <= JUNCTION_MAX) == (bias < 0.4)
    assert worst.pair.startswith("body to")


@pytest.mark.parametrize("bias", [0.41, 0.39])
def test_pmos_source_above_its_body_is_forward(bias):
    print(f"PMOS source {bias} V above its body")
    _, worst = soa.judge(devices(f"XM1 a b c d {PMOS} w=1 l=0.5"), waves(a=0.0, b=0.0, c=bias, d=0.0))
    assert worst.value == pytest.approx(bias, abs=1e-9)
    assert worst.pair == "body to source"


@pytest.mark.parametrize("model", [NMOS, PMOS])
def test_reverse_bias_is_not_forward(model):
    print(f"{model}: junctions reversed by 0.41 V")
    sense = 1.0 if "nfet" in model else -1.0
    _, worst = soa.judge(devices(f"XM1 a b c d {model} w=1 l=0.5"),
                         waves(a=0.41 * sense, b=0.0, c=0.41 * sense, d=0.0))
    assert worst.value == pytest.approx(0.0, abs=1e-9)


# Worst of two devices in both orders

# Each case gives XM2 the worse figure: the gate pair for the margin and a
# PMOS source over its body for the forward bias
WORSE_OF_TWO = {
    "margin": ({"XM1": f"XM1 a b 0 0 {NMOS} w=1 l=0.5", "XM2": f"XM2 c d 0 0 {NMOS} w=1 l=0.5"},
               {"a": 1.0, "b": 4.2, "c": 1.0, "d": 4.6}, 0, 0.4),
    "forward": ({"XM1": f"XM1 0 0 0 a {NMOS} w=1 l=0.5", "XM2": f"XM2 0 0 b c {PMOS} w=1 l=0.5"},
                {"a": 0.2, "b": 0.3, "c": 0.0}, 1, 0.3),
}


@pytest.mark.parametrize("figure", sorted(WORSE_OF_TWO))
@pytest.mark.parametrize("order", [("XM1", "XM2"), ("XM2", "XM1")])
def test_worse_device_wins_in_either_order(figure, order):
    print(f"{figure} of devices in the order {order}")
    lines, volts, index, expected = WORSE_OF_TWO[figure]
    worst = soa.judge(devices(*(lines[name] for name in order)), waves(**volts))[index]
    assert worst.device == "xdut.xm2"
    assert worst.value == pytest.approx(expected, abs=1e-9)


# Netlist reading

def test_hierarchy_names_nets_as_ngspice_does():
    print("two levels of subcircuits")
    text = "\n".join([
        ".subckt inner p q", f"XM1 p q inside 0 {NMOS}", "+ w=1 l=0.5", ".ends inner",
        ".subckt top a b", "xsub a b inner", ".ends top"])
    flat = soa.flatten(text, "top", "xdut", ["in", "out"])
    assert [device.name for device in flat.devices] == ["xdut.xsub.xm1"]
    assert flat.devices[0].nodes == {"d": "in", "g": "out", "s": "xdut.xsub.inside", "b": "0"}


def test_capacitors_and_extracted_elements_are_listed_not_judged():
    print("MIM, well diode, R and C beside one MOS")
    flat = soa.flatten(netlist(
        f"XM1 a b c d {NMOS} w=1 l=0.5", "XC1 a b sky130_fd_pr__cap_mim_m3_1 w=4 l=4",
        "XD1 a b sky130_fd_pr__model__parasitic__diode_pw2dn area=1", "R1 a b 10", "C1 a b 1f"),
        "top", "xdut", ["a", "b", "c", "d"])
    assert len(flat.devices) == 1
    assert flat.unjudged == {"sky130_fd_pr__cap_mim_m3_1": 1,
                             "sky130_fd_pr__model__parasitic__diode_pw2dn": 1,
                             "extracted resistor": 1, "extracted capacitor": 1}


def test_kit_diode_element_is_listed_not_judged():
    print("D element of a well diode model beside one MOS")
    flat = soa.flatten(netlist(
        f"XM1 a b c d {NMOS} w=1 l=0.5", "D1 0 a sky130_fd_pr__model__parasitic__diode_ps2nw area=1"),
        "top", "xdut", ["a", "b", "c", "d"])
    assert [device.name for device in flat.devices] == ["xdut.xm1"]
    assert flat.unjudged == {"sky130_fd_pr__model__parasitic__diode_ps2nw": 1}


@pytest.mark.parametrize("line, message", [
    (f"XM1 a b c {NMOS} w=1 l=0.5", "needs 4 nets"),
    ("XM1 a b c d sky130_fd_pr__nfet_05v0_nvt w=1 l=0.5", "no voltage limit"),
    ("XM1 a b c d unknown_cell", "no voltage limit"),
    ("V1 a 0 dc 1", "no voltage limit"),
    ("D1 a b sky130_fd_pr__diode_pw2nd_05v5", "no voltage limit"),
    ("XM1 a", "too few words"),
    ("M1 a a a a", "too few words for a MOS"),
    ("D1 a 0", "too few words for a diode"),
], ids=["three nets", "unreadable name", "unknown cell", "source", "diffusion diode", "garbled",
        "garbled mos", "garbled diode"])
def test_element_without_a_limit_fails(line, message):
    print(f"element line: {line}")
    with pytest.raises(ValueError, match=message):
        devices(f"XM9 a b c d {NMOS} w=1 l=0.5", line)


@pytest.mark.parametrize("text, message", [
    ("", "'tah' is not in the netlist"),
    (".subckt tah a b\n", "has no .ends"),
    (".ends tah\n", "without a .subckt"),
    (".subckt tah a\nXC1 a 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4\n.ends tah\n", "no MOS"),
    ("+ w=1\n", "continuation before any element"),
], ids=["empty", "unterminated", "stray ends", "no mos", "stray continuation"])
def test_garbled_netlist_fails(text, message):
    print(f"netlist: {text!r}")
    with pytest.raises(ValueError, match=message):
        soa.flatten(text, "tah", "xdut", ["a"])


def test_wrong_port_count_fails():
    print("three nets for four ports")
    with pytest.raises(ValueError, match="gives 3 nets to the 4 ports"):
        soa.flatten(netlist(f"XM1 a b c d {NMOS}"), "top", "xdut", ["a", "b", "c"])


# Waveform reading

def test_judging_no_device_fails():
    print("empty device list over a two-point transient")
    with pytest.raises(ValueError, match="no device to judge"):
        soa.judge([], {"time": [0.0, 1e-9]})


def test_missing_net_in_the_waveform_fails():
    print("waveform without net d")
    with pytest.raises(ValueError, match="no voltage of net 'd'"):
        soa.judge(devices(f"XM1 a b c d {NMOS}"), waves(a=1.0, b=1.0, c=1.0))


def test_waveform_without_time_fails():
    print("waveform without time")
    data = waves(a=1.0, b=1.0, c=1.0, d=1.0)
    del data["time"]
    with pytest.raises(ValueError, match="no time vector"):
        soa.judge(devices(f"XM1 a b c d {NMOS}"), data)


def test_missing_waveform_file_fails(tmp_path):
    print("reading a waveform that was never written")
    with pytest.raises(OSError):
        read_raw(tmp_path / "soa.raw")


def test_truncated_waveform_file_fails(tmp_path):
    print("reading a waveform cut short")
    path = write_raw(tmp_path / "soa.raw", waves(a=1.0, b=1.0))
    path.write_bytes(path.read_bytes()[:-12])
    with pytest.raises(ValueError, match="data block holds"):
        read_raw(path)


# Hand deck: one NMOS and one PMOS at known voltages

def test_known_voltages_give_the_figures_worked_by_hand(tmp_path):
    case = os.path.join(HERE, "cases", "soa_known.spice")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be found")
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    deck = "\n".join([
        "soa check case at known voltages", f".lib {library} tt", f".include {case}",
        "xdut nd ng nb pd pg ps pb 0 known",
        "vnd nd 0 1.0", "vng ng 0 4.0", "vnb nb 0 0.3",
        "vpd pd 0 0.5", "vpg pg 0 0", "vps ps 0 3.0", "vpb pb 0 2.55",
        ".control", "set num_threads=1", "tran 1n 10n", "write known.raw", ".endc", ".end"])
    (tmp_path / "known.sp").write_text(deck + "\n")
    print("running ngspice on the hand deck")
    subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, check=True, capture_output=True)

    # NMOS gate 4.0 V over its source leaves 1.0 V; PMOS source 0.45 V over its body
    with open(case) as handle:
        flat = soa.flatten(handle.read(), "known", "xdut", ["nd", "ng", "nb", "pd", "pg", "ps", "pb", "0"])
    margin, forward = soa.judge(flat.devices, read_raw(tmp_path / "known.raw"))
    print(f"margin {margin}, forward {forward}")
    assert margin.value == pytest.approx(1.0, abs=1e-6)
    assert (margin.device, margin.pair) == ("xdut.xn", "gate to source")
    assert forward.value == pytest.approx(0.45, abs=1e-6)
    assert (forward.device, forward.pair) == ("xdut.xp", "body to source")
    assert flat.unjudged == {"sky130_fd_pr__cap_mim_m3_1": 1}
