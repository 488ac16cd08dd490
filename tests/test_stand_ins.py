"""Stand-in probe copy tests."""

import shutil

import pytest

from simtah.benches import stand_ins
from simtah.benches.stand_ins import StandInError

SWITCH = "tah_switch.spice"


def copy_schematics(tmp_path):
    """Copy the committed schematics into a scratch folder and return it."""
    folder = tmp_path / "schematic"
    shutil.copytree(stand_ins.SCHEMATICS, folder)
    return folder


def write_stand_ins(tmp_path, text):
    """Write a stand-in file into the scratch folder and return its path."""
    path = tmp_path / "stand_ins.spice"
    path.write_text(text)
    return path


def test_stand_ins_sit_inside_the_switch_and_other_cells_are_unchanged(tmp_path):
    print("writing the probe copy of the committed schematics")
    out = tmp_path / "probe"
    stand_ins.write_probe(out)
    sources = sorted(stand_ins.SCHEMATICS.glob("*.spice"))
    assert sorted(path.name for path in out.glob("*.spice")) == [path.name for path in sources]

    # Find each stand-in between .subckt and .ends of tah_switch
    lines = (out / SWITCH).read_text().splitlines()
    assert lines[0] == stand_ins.MARKER
    opening = next(index for index, line in enumerate(lines) if line.startswith(".subckt tah_switch "))
    closing = lines.index(".ends tah_switch")
    _, capacitors = stand_ins.read_stand_ins(stand_ins.STAND_INS)
    for name, *_ in capacitors:
        where = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
        assert len(where) == 1 and opening < where[0] < closing

    # Compare the rest of each file with its source
    inserted = stand_ins.STAND_INS.read_text().splitlines()
    for source in sources:
        print(f"comparing {source.name} with its source")
        written = (out / source.name).read_text().splitlines()
        body = written[written.index("*") + 1:]
        expected = source.read_text().splitlines()
        if source.name == SWITCH:
            index = expected.index(".ends tah_switch")
            expected = expected[:index] + inserted + expected[index:]
        assert body == expected


def test_a_switch_with_no_ends_line_fails(tmp_path):
    print("removing .ends tah_switch")
    schematics = copy_schematics(tmp_path)
    path = schematics / SWITCH
    path.write_text(path.read_text().replace(".ends tah_switch", ".ends"))
    with pytest.raises(StandInError, match="0 lines of .ends tah_switch"):
        stand_ins.write_probe(tmp_path / "probe", schematics)
    assert not (tmp_path / "probe").exists()


def test_a_switch_with_two_ends_lines_fails(tmp_path):
    print("doubling .ends tah_switch")
    schematics = copy_schematics(tmp_path)
    path = schematics / SWITCH
    path.write_text(path.read_text() + ".ends tah_switch\n")
    with pytest.raises(StandInError, match="2 lines of .ends tah_switch"):
        stand_ins.write_probe(tmp_path / "probe", schematics)


@pytest.mark.parametrize("line", [
    "CTOP top vss",
    "CTOP top vss 6x",
    "CTOP top vss 6f m=2",
    "RTOP top vss 6k",
    "CTOP top vss 0f",
])
def test_a_garbled_stand_in_fails(tmp_path, line):
    print(f"reading the stand-in line {line!r}")
    path = write_stand_ins(tmp_path, f"* Stand-ins\nCPG pg vss 5f\n{line}\n")
    with pytest.raises(StandInError, match="stand_ins.spice:3"):
        stand_ins.write_probe(tmp_path / "probe", stand_ins.SCHEMATICS, path)


def test_the_least_positive_value_is_taken(tmp_path):
    print("reading 0.001 fF, just past the zero that fails")
    path = write_stand_ins(tmp_path, "* Stand-ins\nCPG pg vss 0.001f\n")
    _, capacitors = stand_ins.read_stand_ins(path)
    assert capacitors == [("CPG", "pg", "vss")]


def test_a_name_given_twice_fails(tmp_path):
    print("naming CPG twice, the second time in lower case")
    path = write_stand_ins(tmp_path, "* Stand-ins\nCPG pg vss 5f\ncpg pgb vss 5f\n")
    with pytest.raises(StandInError, match="named twice"):
        stand_ins.read_stand_ins(path)


def test_a_stand_in_on_an_unknown_net_fails(tmp_path):
    print("naming net pgx, which tah_switch does not have")
    path = write_stand_ins(tmp_path, "* Stand-ins\nCPG pg vss 5f\nCPGX pgx vss 5f\n")
    with pytest.raises(StandInError, match="CPGX names net pgx"):
        stand_ins.write_probe(tmp_path / "probe", stand_ins.SCHEMATICS, path)


def test_a_stand_in_file_with_no_capacitor_fails(tmp_path):
    print("reading a stand-in file of comments only")
    path = write_stand_ins(tmp_path, "* Stand-ins\n")
    with pytest.raises(StandInError, match="holds no capacitor"):
        stand_ins.write_probe(tmp_path / "probe", stand_ins.SCHEMATICS, path)


def test_a_file_the_generator_did_not_write_is_kept(tmp_path):
    print("writing into a folder that holds a hand-written netlist")
    out = tmp_path / "probe"
    out.mkdir()
    (out / "own.spice").write_text("* hand-written\n")
    with pytest.raises(StandInError, match="was not written by"):
        stand_ins.write_probe(out)
    assert (out / "own.spice").read_text() == "* hand-written\n"


def test_the_command_reports_a_failure(tmp_path, capsys):
    print("running the command on a missing stand-in file")
    missing = tmp_path / "missing.spice"
    assert stand_ins.main([str(tmp_path / "probe"), "--stand-ins", str(missing)]) == 1
    assert "missing.spice" in capsys.readouterr().err
