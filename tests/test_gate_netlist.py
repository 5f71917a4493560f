"""Tests of the gate-level netlist and SPEF readers"""

from pathlib import Path

import pytest

from knit_slice.spice import gate_netlist
from knit_slice.spice.gate_netlist import NetlistError, read_netlist, read_spef_caps

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "baseline_energy"


def close(value):
    # Compare by relative error alone, since pytest's default absolute margin swamps fF
    return pytest.approx(value, rel=1e-9, abs=0)


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# Structural Verilog

def test_netlist_reader_takes_escaped_names_and_buses():
    print("reading escaped net and instance names and bus bits")
    netlist = read_netlist(CASES / "tiny.v")
    assert netlist.name == "tiny" and netlist.path == CASES / "tiny.v"
    assert netlist.ports == {"a": "input", "b[1]": "input", "b[0]": "input", "y": "output"}
    assert netlist.nets == ["a", "b[1]", "b[0]", "y", "mid.net", "n2"]
    assert [instance.name for instance in netlist.instances] == ["u1/nand", "u2", "u3"]
    assert netlist.instances[0].pins == {"B": "b[1]", "Y": "mid.net", "A": "a"}
    assert [instance.line for instance in netlist.instances] == [13, 16, 18]


def test_netlist_reader_takes_instances_without_pins():
    print("reading a filler, a decap and an antenna diode beside an inverter")
    netlist = read_netlist(CASES / "tiny_physical.v")
    assert [(instance.cell, instance.pins) for instance in netlist.instances] == [
        ("sg13g2_inv_1", {"A": "a", "Y": "y"}),
        ("sg13g2_fill_1", {}),
        ("sg13g2_decap_4", {}),
        ("sg13g2_antennanp", {"A": "a"}),
    ]


@pytest.mark.parametrize("name, message", [
    ("tiny_unconnected.v", "pin Y of instance u2 is unconnected"),
    ("tiny_constant.v", "tied to \"1'b0\", which is not read"),
    ("tiny_assign.v", "assign statements are not supported"),
    ("tiny_missing.v", "the netlist is missing"),
])
def test_netlist_reader_fails(name, message):
    print(f"reading the netlist case {name}")
    with pytest.raises(NetlistError, match=message):
        read_netlist(CASES / name)


MODULE = "module m (a, y);\n input a;\n output y;\n{body}endmodule\n{tail}"


@pytest.mark.parametrize("body, tail, message", [
    (" wire n;\n wire n;\n", "", r":5: net n is declared twice"),
    (" inv u1 (.A(a), .Y(y));\n inv u1 (.A(a), .Y(y));\n", "", "instance u1 appears twice"),
    (" inv u1 (.A(a), .A(y));\n", "", "pin A of instance u1 is connected twice"),
    (" inv u1 (a, y);\n", "", "instance u1 has a positional connection"),
    (" inv u1 (.A(b), .Y(y));\n", "", "net b of instance u1 is not declared"),
    (" inv u1 (.A(a), .Y(y));\n", "module n;\n", "text after endmodule"),
    (" inv u1 (.A(a), .Y(y)) #\n", "", r"unparsed text '#"),
])
def test_netlist_reader_fails_on_a_garbled_module(tmp_path, body, tail, message):
    print(f"reading a module that should fail with {message!r}")
    path = write(tmp_path, "m.v", MODULE.format(body=body, tail=tail))
    with pytest.raises(NetlistError, match=message):
        read_netlist(path)


def test_netlist_reader_fails_without_endmodule_or_direction(tmp_path):
    print("reading a module cut off before endmodule and one whose port has no direction")
    with pytest.raises(NetlistError, match="no endmodule"):
        read_netlist(write(tmp_path, "cut.v", "module m (a);\n input a;\n"))
    with pytest.raises(NetlistError, match="port y has no direction"):
        read_netlist(write(tmp_path, "bare.v", "module m (a, y);\n input a;\nendmodule\n"))


def test_netlist_reader_takes_a_port_declared_again_as_a_wire(tmp_path):
    print("reading a module that declares its input a again as a wire")
    netlist = read_netlist(write(tmp_path, "m.v", MODULE.format(body=" wire a;\n", tail="")))
    assert netlist.nets == ["a", "y"] and netlist.ports == {"a": "input", "y": "output"}


def test_netlist_reader_takes_a_whole_bus_only_by_bit(tmp_path):
    print("reading an instance pin tied to a whole bus")
    path = write(tmp_path, "bus.v", "module m (b);\n input [1:0] b;\n inv u1 (.A(b));\nendmodule\n")
    with pytest.raises(NetlistError, match="takes the whole bus b"):
        read_netlist(path)


# Parasitics

def test_spef_reader_takes_each_net_total():
    print("reading the tiny SPEF in pF through its name map")
    caps = read_spef_caps(CASES / "tiny.spef")
    assert caps["mid.net"] == close(0.3e-15)
    assert caps["b[1]"] == close(0.75e-15)
    assert caps["a"] == close(2e-15)
    assert caps["n2"] == 0


def test_spef_reader_takes_a_zero_and_refuses_a_negative_total(tmp_path):
    print("reading a net of 0 pF, then one just below 0 pF")
    text = (CASES / "tiny.spef").read_text()
    assert read_spef_caps(write(tmp_path, "zero.spef", text))["n2"] == 0
    with pytest.raises(NetlistError, match="net n2 has a negative capacitance"):
        read_spef_caps(write(tmp_path, "negative.spef", text.replace("*D_NET *6 0", "*D_NET *6 -1e-9")))


def test_spef_reader_scales_by_the_unit(tmp_path):
    print("reading the tiny SPEF with its unit in fF")
    text = (CASES / "tiny.spef").read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    assert read_spef_caps(write(tmp_path, "femto.spef", text))["a"] == close(0.002e-15)


def test_spef_reader_fails_when_garbled(tmp_path):
    print("reading a SPEF with a garbled total, one without a unit and an empty one")
    text = (CASES / "tiny.spef").read_text()
    cases = {
        "garbled.spef": (text.replace("*D_NET *5 0.0003", "*D_NET *5 0.000x3"), "not a number"),
        "no_unit.spef": (text.replace("*C_UNIT 1 PF\n", ""), "before \\*C_UNIT"),
        "unmapped.spef": (text.replace("*D_NET *6 0", "*D_NET *9 0"), "not in the name map"),
        "twice.spef": (text.replace("*D_NET *6 0", "*D_NET *5 0"), "net mid.net appears twice"),
        "unit.spef": (text.replace("*C_UNIT 1 PF", "*C_UNIT 1 KF"), "cannot read the capacitance unit"),
        "empty.spef": ("", "no \\*D_NET"),
    }
    for name, (content, message) in cases.items():
        with pytest.raises(NetlistError, match=message):
            read_spef_caps(write(tmp_path, name, content))
    with pytest.raises(NetlistError, match="the SPEF is missing"):
        read_spef_caps(tmp_path / "nothere.spef")


# Kit models for Icarus

def test_ifnone_edge_paths_are_dropped():
    print("dropping ifnone edge paths from a specify block and keeping the rest")
    block = (
        "if ((B == 1'b0))\n\t\t\t(posedge A => (X : A)) = (0.0,0.0);\n"
        "\t\tifnone \n\t\t\t(negedge A => (X:A)) = (0.0,0.0);\n"
        "\t\t(A => Y) = (0.0,0.0);\n"
    )
    text, dropped = gate_netlist.IFNONE_EDGE.subn("", block)
    assert dropped == 1
    assert "ifnone" not in text and "posedge A" in text and "(A => Y)" in text


def test_icarus_models_are_copied_without_ifnone_edges(tmp_path):
    print("copying stand-in kit models with one ifnone edge path")
    kit = tmp_path / "verilog"
    kit.mkdir()
    (kit / "sg13g2_stdcell.v").write_text("ifnone (posedge A => (X:A)) = (0.0,0.0);\n(A => Y) = (0.0,0.0);\n")
    (kit / "sg13g2_udp.v").write_text("// primitives\n")
    (tmp_path / "run").mkdir()
    models, dropped = gate_netlist.icarus_models(kit, tmp_path / "run")
    assert dropped == 1
    assert models == [tmp_path / "run" / "sg13g2_stdcell_icarus.v", kit / "sg13g2_udp.v"]
    assert models[0].read_text() == "\n(A => Y) = (0.0,0.0);\n"


def test_icarus_models_fail_without_the_kit_primitives(tmp_path):
    print("copying kit models from a folder without sg13g2_udp.v")
    (tmp_path / "sg13g2_stdcell.v").write_text("// models\n")
    with pytest.raises(NetlistError, match="sg13g2_udp.v: the kit's Verilog model is missing"):
        gate_netlist.icarus_models(tmp_path, tmp_path)
