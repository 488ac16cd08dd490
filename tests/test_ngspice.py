"""Bench run helper tests."""

import pytest

from simtah.benches import ngspice

# Deck and log names of the runs below
DECK = "run.sp"
LOG = "run_ngspice.txt"


@pytest.mark.parametrize("control, message", [
    ("echo Timestep too small", "Timestep too small"),
    ("quit 3", "status 3"),
], ids=["stalled", "exit status"])
def test_ngspice_failure_is_reported(tmp_path, control, message):
    print(f"deck whose control section runs '{control}'")
    (tmp_path / DECK).write_text(f"failing deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n{control}\n.endc\n.end\n")
    with pytest.raises(ValueError, match=message):
        ngspice.run_ngspice(str(tmp_path), DECK, LOG)


def test_ngspice_run_that_completes_passes(tmp_path):
    print("deck with one resistor and an operating point")
    (tmp_path / DECK).write_text("good deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    ngspice.run_ngspice(str(tmp_path), DECK, LOG)
    assert (tmp_path / LOG).is_file()


@pytest.mark.parametrize("log, fails", [
    ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
     "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n", False),
    ("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n",
     True),
], ids=["converged by gmin stepping", "transient op"])
def test_operating_point_from_the_transient_fallback_fails(log, fails):
    print(f"log:\n{log}")
    if fails:
        with pytest.raises(ValueError, match="transient operating point"):
            ngspice.check_operating_point(log, LOG)
    else:
        ngspice.check_operating_point(log, LOG)


def test_ngspice_run_that_falls_back_to_the_transient_op_fails(tmp_path):
    print("deck whose operating point skips every method but the transient one")
    (tmp_path / DECK).write_text("fallback deck\nr1 a 0 1k\nv1 a 0 1\n"
                                 ".options noopiter gminsteps=0 srcsteps=0\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ValueError, match="transient operating point"):
        ngspice.run_ngspice(str(tmp_path), DECK, LOG)


@pytest.mark.parametrize("unset", [["SIGNOFF_VDD"], ["SIGNOFF_DIR", "SIGNOFF_VDD"]], ids=["one", "both"])
def test_unset_variables_are_named(monkeypatch, tmp_path, unset):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    for name in unset:
        monkeypatch.delenv(name)
    print(f"unset {unset}")
    with pytest.raises(ValueError, match=f"^{', '.join(unset)} must be set$"):
        ngspice.signoff_environment(ngspice.POST_VARIABLES)


def test_variables_come_back_in_their_order(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    print("both variables set")
    assert ngspice.signoff_environment(ngspice.POST_VARIABLES) == (str(tmp_path), "3.0")
    assert ngspice.signoff_environment(("SIGNOFF_VDD", "SIGNOFF_DIR")) == ("3.0", str(tmp_path))


def test_missing_clock_library_fails(tmp_path):
    print("project root with no clock library")
    with pytest.raises(ValueError, match="clock library .* is missing"):
        ngspice.check_clock_library(str(tmp_path))
    (tmp_path / "build" / "clock").mkdir(parents=True)
    (tmp_path / "build" / "clock" / "tah_clock.so").write_bytes(b"")
    print("and with one")
    ngspice.check_clock_library(str(tmp_path))
