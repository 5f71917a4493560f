"""Tests of the subcircuit reader"""

from pathlib import Path

import pytest

from knit_slice.spice.errors import SpiceError
from knit_slice.spice.kit import kit_files
from knit_slice.spice.subcircuit import read_subcircuit, read_subcircuits

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "tests" / "cases" / "cell_compare" / "netlists"
EXTRACTED = ROOT / "tests" / "cases" / "characterise" / "netlists"
PORTS = ROOT / "tests" / "cases" / "baseline_energy" / "ports.spice"


def write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


# Good netlists

def test_ports_and_devices_are_read_in_order():
    print("reading sg13g2_xor2_1 from its stand-in netlist")
    found = read_subcircuit(NETLISTS / "sg13g2_xor2_1.spice", "sg13g2_xor2_1")
    assert found.name == "sg13g2_xor2_1"
    assert found.ports == ["X", "A", "B", "VDD", "VSS"]
    assert found.path == NETLISTS / "sg13g2_xor2_1.spice"
    assert found.devices and found.transistors == found.devices


def test_ports_continued_on_a_second_line_are_read():
    print("reading sg13g2_xor2_1 with its .subckt line continued")
    found = read_subcircuit(NETLISTS / "continued_ports.spice", "sg13g2_xor2_1")
    assert found.ports == ["X", "A", "B", "VDD", "VSS"]


def test_upper_case_dot_statements_and_continued_ports_are_read():
    print("reading cell_long, whose .SUBCKT line is continued and whose .ENDS is in upper case")
    found = read_subcircuits(PORTS, ["cell_long"])["cell_long"]
    assert found.ports == ["Z", "A", "B", "C", "VDD", "VSS"]
    assert found.devices == [["M0", "Z", "A", "VSS", "VSS", "nch", "w=1u", "l=0.13u"]]


def test_body_line_without_parameters_is_not_read_as_ports():
    print("reading a tap cell whose one device is a capacitor")
    found = read_subcircuit(EXTRACTED / "bare_body.spice", "ks_tapfill_1")
    assert found.ports == ["VDD", "VSS"]
    assert len(found.devices) == 1 and found.transistors == []


def test_comments_and_dot_statements_are_not_devices(tmp_path):
    print("reading a subcircuit whose body holds a comment, an option and one transistor")
    path = write(tmp_path, ".subckt inv Y A VDD VSS\n* a comment\n.param w=1u\nX0 Y A VSS VSS nmos\n.ends\n")
    assert read_subcircuit(path, "inv").devices == [["X0", "Y", "A", "VSS", "VSS", "nmos"]]


def test_every_subcircuit_is_read_when_no_names_are_given(tmp_path):
    print("reading both subcircuits of a file without naming them")
    path = write(tmp_path, ".subckt one A\nR1 A 0 1k\n.ends\n.subckt two B\nR1 B 0 1k\n.ends\n")
    assert {name: item.ports for name, item in read_subcircuits(path).items()} == {"one": ["A"], "two": ["B"]}


def test_the_kit_cell_netlist_is_read_with_its_fillers_empty():
    print("reading every subcircuit of the kit's cell netlist, the fillers allowed to hold no devices")
    fillers = ("sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_fill_4", "sg13g2_fill_8")
    cells = read_subcircuits(kit_files().stdcell, what="kit cell netlist", empty=fillers)
    assert cells["sg13g2_inv_1"].ports == ["Y", "A", "VDD", "VSS"]
    assert all(cells[name].devices == [] for name in fillers)
    assert all(cells[name].devices for name in cells if name not in fillers)


# Refusals

@pytest.mark.parametrize("case, name, message", [
    ("garbled_no_subckt.spice", "ks_xor2_1", "no .subckt line, so this is not an extracted netlist"),
    ("garbled_no_ends.spice", "ks_xor2_1", "the subcircuit ks_xor2_1 has no .ends"),
    ("ends_of_another.spice", "ks_xor2_1", "the subcircuit ks_xor2_1 has no .ends"),
    ("two_subckts.spice", "ks_xor2_1", "2 subcircuits named ks_xor2_1; the netlist holds one"),
    ("ks_xor2_1.spice", "sg13g2_xor2_1", "0 subcircuits named sg13g2_xor2_1; the netlist holds one"),
    ("parameters.spice", "sg13g2_inv_1", "the .subckt line of sg13g2_inv_1 carries parameters"),
    ("nothere.spice", "ks_xor2_1", "the extracted netlist of ks_xor2_1 cannot be read (No such file or directory)"),
])
def test_a_missing_or_garbled_netlist_fails(case, name, message):
    print(f"reading {name} from {case}, which should fail with {message!r}")
    with pytest.raises(SpiceError) as caught:
        read_subcircuit(NETLISTS / case, name)
    assert str(caught.value).startswith(f"{NETLISTS / case}: {message}")
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("text, message", [
    (".subckt inv Y A VDD VSS\n.ends\n", "inv holds no devices"),
    (".subckt inv Y A VDD VSS\n* only a comment\n.ends\n", "inv holds no devices"),
    (".subckt inv Y A VDD VSS params: w=1u\nX0 Y A VSS VSS nmos\n.ends\n", "carries parameters"),
    (".subckt inv Y A VDD VSS params:\nX0 Y A VSS VSS nmos\n.ends\n", "carries parameters"),
    (".subckt inv Y A\n+ VDD VSS w=1u\nX0 Y A VSS VSS nmos\n.ends\n", "carries parameters"),
    (".subckt\nX0 Y A VSS VSS nmos\n.ends\n", "a .subckt line has no name"),
    (".subckt inv Y A VDD VSS\nX0 Y A VSS VSS nmos\n", "the subcircuit inv has no .ends"),
    (".subckt INV Y A VDD VSS\nX0 Y A VSS VSS nmos\n.ends\n", "0 subcircuits named inv"),
])
def test_a_refused_subcircuit_fails_in_one_line(tmp_path, text, message):
    print(f"reading inv from {text.splitlines()[0]!r}, which should fail with {message!r}")
    path = write(tmp_path, text)
    with pytest.raises(SpiceError, match=message) as caught:
        read_subcircuit(path, "inv")
    assert str(caught.value).startswith(f"{path}: ") and "\n" not in str(caught.value)


def test_an_empty_body_passes_only_when_allowed(tmp_path):
    print("reading an empty inv with and without leave to be empty, and a named other cell left empty")
    path = write(tmp_path, ".subckt inv Y A VDD VSS\n.ends\n.subckt fill VDD VSS\n.ends\n")
    assert read_subcircuit(path, "inv", empty=True).devices == []
    with pytest.raises(SpiceError, match="inv holds no devices"):
        read_subcircuits(path, ["fill", "inv"], empty=("fill",))
    assert set(read_subcircuits(path, ["fill", "inv"], empty=("fill", "inv"))) == {"fill", "inv"}


def test_a_refusal_names_the_kit_netlist(tmp_path):
    print("reading a kit cell netlist that is not there and one without a .subckt line")
    with pytest.raises(SpiceError, match="the kit cell netlist cannot be read"):
        read_subcircuits(tmp_path / "nothere.spice", what="kit cell netlist")
    path = write(tmp_path, "* nothing here\n")
    with pytest.raises(SpiceError, match="so this is not a kit cell netlist$"):
        read_subcircuits(path, what="kit cell netlist")


def test_parameters_on_a_subckt_line_are_refused_rather_than_dropped():
    print("reading cell_param, whose .subckt line carries w=1u")
    with pytest.raises(SpiceError, match="the .subckt line of cell_param carries parameters"):
        read_subcircuits(PORTS, ["cell_param"])
