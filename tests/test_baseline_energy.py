"""Tests of the baseline energy study"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from knit_slice.spice.gate_netlist import read_netlist, read_spef_caps
from knit_slice.spice.kit import kit_files

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "baseline_energy"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


energy = load("baseline_energy", ROOT / "studies" / "baseline_energy.py")
vectors = load("baseline_vectors", ROOT / "flow" / "baseline" / "vectors.py")


def close(value):
    # Compare by relative error alone, since pytest's default absolute margin swamps pJ and fF
    return pytest.approx(value, rel=1e-9, abs=0)


@pytest.fixture(scope="module")
def kit_cells():
    return energy.kit_cells(kit_files().stdcell)


def tiny(name="tiny.v"):
    return read_netlist(CASES / name)


# Power report

def power_text():
    return (CASES / "power_report.txt").read_text()


def test_power_report_reads_the_total_row():
    print("reading the saved report_power of the routed baseline")
    total = energy.parse_power_report(power_text())
    assert total["internal"] == close(4.126097e-04)
    assert total["switching"] == close(5.351578e-04)
    assert total["leakage"] == close(9.835387e-08)
    assert total["total"] == close(9.478658e-04)
    assert energy.annotated_pins(power_text()) == 2153


def test_power_report_fails_when_missing():
    print("reading an empty report, one cut short before its Total row and one without its header")
    with pytest.raises(energy.EnergyError, match="no power table header"):
        energy.parse_power_report("")
    lines = power_text().splitlines()
    without_total = "\n".join(lines[:[line.startswith("Total") for line in lines].index(True)])
    with pytest.raises(energy.EnergyError, match="no row for Total"):
        energy.parse_power_report(without_total)
    without_header = "\n".join(line for line in power_text().splitlines() if not line.startswith("Group"))
    with pytest.raises(energy.EnergyError, match="no power table header"):
        energy.parse_power_report(without_header)
    with pytest.raises(energy.EnergyError, match="no count of annotated"):
        energy.annotated_pins(without_header.replace("Annotated", "Read"))


def test_power_report_fails_when_garbled():
    print("reading reports with a garbled number, a short row, a stray line and a total that is not its sum")
    text = power_text()
    with pytest.raises(energy.EnergyError, match="not a number"):
        energy.parse_power_report(text.replace("Total                4.126097e-04", "Total                4.12609x-04"))
    short = text.replace("9.835387e-08 9.478658e-04 100.0%\n       ", "9.835387e-08 100.0%\n       ")
    with pytest.raises(energy.EnergyError, match="four powers"):
        energy.parse_power_report(short)
    with pytest.raises(energy.EnergyError, match="unparsed line"):
        energy.parse_power_report(text.replace("Clock ", "Clocks "))
    unbalanced = text.replace("Total                4.126097e-04", "Total                5.126097e-04")
    with pytest.raises(energy.EnergyError, match="not the sum of its parts"):
        energy.parse_power_report(unbalanced)
    with pytest.raises(energy.EnergyError, match="appears twice"):
        energy.parse_power_report(text.replace("Macro ", "Pad   "))


# Vector file

def test_vector_reader_takes_both_ends_of_the_range():
    print("reading pairs at -128 and 127")
    assert energy.read_vectors(CASES / "vectors_good.txt") == [(-128, 127), (127, -128), (5, 0)]


@pytest.mark.parametrize("name, message", [
    ("vectors_garbled.txt", "not two signed decimals"),
    ("vectors_three_operands.txt", "not two signed decimals"),
    ("vectors_above_range.txt", "operand 128 is outside"),
    ("vectors_below_range.txt", "operand -129 is outside"),
    ("vectors_empty.txt", "no operand pairs"),
    ("vectors_header_only.txt", "no operand pairs"),
    ("vectors_missing.txt", "missing"),
])
def test_vector_reader_fails(name, message):
    print(f"reading the vector case {name}")
    with pytest.raises(energy.EnergyError, match=message):
        energy.read_vectors(CASES / name)


def test_committed_vectors_are_the_generator_output():
    print("comparing flow/baseline/vectors.txt with its generator")
    path = ROOT / "flow" / "baseline" / "vectors.txt"
    assert path.read_text() == vectors.text()
    pairs = energy.read_vectors(path)
    for corner in [(-128, -128), (-128, 127), (127, 127), (-1, -1), (0, 0), (-1, 1)]:
        assert corner in pairs
    assert len(pairs) > len(vectors.CORNERS)


# Verilog to SPICE

def test_conversion_takes_the_kit_port_order(kit_cells):
    print("converting three kit cells whose pins are out of the kit's order")
    netlist = tiny()
    nodes = energy.node_map(netlist)
    lines = energy.instance_lines(netlist, kit_cells, nodes)
    assert lines == [
        "xu1_nand mid_net a b_1_ vmult vss sg13g2_nand2_1",
        "xu2 n2 mid_net vmult vss sg13g2_inv_1",
        "xu3 y n2 a b_0_ vmult vss sg13g2_a21oi_1",
    ]


def test_pin_count_adds_the_ports_to_the_instance_pins():
    print("counting the pins that read_vcd annotates in the tiny netlist")
    assert energy.pin_count(tiny()) == 9 + 4


def test_conversion_lumps_each_net_capacitance():
    print("writing one capacitor per net of the tiny SPEF, none for the net of 0 pF")
    netlist = tiny()
    caps = read_spef_caps(CASES / "tiny.spef")
    lines = energy.capacitor_lines(netlist, caps, energy.node_map(netlist))
    assert lines == [
        "cnet0 a 0 2e-15",
        "cnet1 b_1_ 0 7.5e-16",
        "cnet2 b_0_ 0 5e-16",
        "cnet3 y 0 1.2e-15",
        "cnet4 mid_net 0 3e-16",
    ]


def test_conversion_fails_on_a_net_without_capacitance(tmp_path):
    print("converting with a SPEF that lacks a net and one that has an extra net")
    netlist = tiny()
    caps = read_spef_caps(CASES / "tiny.spef")
    nodes = energy.node_map(netlist)
    with pytest.raises(energy.EnergyError, match="no capacitance for net n2"):
        energy.capacitor_lines(netlist, {net: value for net, value in caps.items() if net != "n2"}, nodes)
    with pytest.raises(energy.EnergyError, match="does not declare"):
        energy.capacitor_lines(netlist, {**caps, "stray": 1e-15}, nodes)


def test_conversion_fails_on_an_unknown_cell(kit_cells):
    print("converting the unknown cell nosuch")
    netlist = tiny("tiny_unknown_cell.v")
    with pytest.raises(energy.EnergyError, match="cell nosuch of instance u2 is not in the kit"):
        energy.instance_lines(netlist, kit_cells, energy.node_map(netlist))


def test_conversion_fails_on_a_wrong_or_missing_pin(kit_cells):
    print("converting an instance with a pin the cell lacks and one that leaves a pin out")
    netlist = tiny("tiny_unknown_pin.v")
    with pytest.raises(energy.EnergyError, match="has no signal pin C1"):
        energy.instance_lines(netlist, kit_cells, energy.node_map(netlist))
    netlist = tiny("tiny_missing_pin.v")
    with pytest.raises(energy.EnergyError, match="leaves sg13g2_a21oi_1 pin A2 out"):
        energy.instance_lines(netlist, kit_cells, energy.node_map(netlist))


def test_conversion_fails_on_names_that_differ_in_case():
    print("converting nets n2 and N2, which ngspice would merge")
    with pytest.raises(energy.EnergyError, match="nets n2 and N2 would share"):
        energy.node_map(tiny("tiny_case_clash.v"))


def test_conversion_ties_physical_cells_to_the_multiplier_supply(kit_cells):
    print("converting a filler, a decap and an antenna diode")
    netlist = tiny("tiny_physical.v")
    lines = energy.instance_lines(netlist, kit_cells, energy.node_map(netlist))
    assert lines == [
        "xu1 y a vmult vss sg13g2_inv_1",
        "xFILLER_0_0 vmult vss sg13g2_fill_1",
        "xFILLER_0_1 vmult vss sg13g2_decap_4",
        "xANTENNA_u1_A a vmult vss sg13g2_antennanp",
    ]
    assert energy.DIODES in energy.model_lines(netlist)
    assert energy.DIODES not in energy.model_lines(tiny())


def test_kit_cells_are_read_with_the_fillers_empty(kit_cells):
    print("reading the kit's cell netlist, where only the fillers hold no devices")
    assert kit_cells["sg13g2_a21oi_1"].ports == ["Y", "A1", "A2", "B1", "VDD", "VSS"]
    assert [name for name, cell in kit_cells.items() if not cell.devices] == list(energy.FILLERS)


def test_kit_cells_fail_on_a_missing_or_garbled_netlist(tmp_path):
    print("reading a kit cell netlist that is not there and one whose cell carries parameters")
    with pytest.raises(energy.EnergyError, match="the kit cell netlist cannot be read"):
        energy.kit_cells(tmp_path / "nothere.spice")
    with pytest.raises(energy.EnergyError, match="the .subckt line of cell_param carries parameters"):
        energy.kit_cells(CASES / "ports.spice")


def test_multiplier_ports_are_checked():
    print("checking the ports of a netlist that is not the multiplier")
    with pytest.raises(energy.EnergyError, match="does not have the ports of kit_mult8"):
        energy.check_ports(tiny())


# Bench stimulus

def test_driver_source_steps_to_each_complement():
    print("writing the source for bits 1, 0, 0 after a lead holding the last bit")
    source = energy.driver_source([1, 0, 0], 1.2, lead=1e-9, period=5e-9)
    assert source == "pwl(0 1.2 1e-09 1.2 1.001e-09 0 6e-09 0 6.001e-09 1.2)"
    assert energy.driver_source([1, 1], 1.2, lead=1e-9, period=5e-9) == "pwl(0 0)"


def buffer_multiplier(tmp_path):
    """A netlist with the multiplier's ports, each product bit buffered from one operand bit."""
    lines = ["module kit_mult8 (a, b, p);", " input [7:0] a;", " input [7:0] b;", " output [15:0] p;"]
    lines += [f" sg13g2_buf_1 u{index} (.A({'a' if index < 8 else 'b'}[{index % 8}]), .X(p[{index}]));"
              for index in range(16)]
    path = tmp_path / "kit_mult8.v"
    path.write_text("\n".join([*lines, "endmodule", ""]))
    return read_netlist(path)


def test_bench_deck_lets_every_measurement_take_either_sign(tmp_path, kit_cells):
    print("writing the ngspice deck of a buffer netlist with the multiplier's ports for two vectors")
    netlist = buffer_multiplier(tmp_path)
    caps = {net: 1e-15 for net in netlist.nets}
    spice_deck = energy.bench_deck(netlist, kit_cells, caps, [(1, 2), (-128, 127)])
    assert len(spice_deck.measures) == 1 + 2 * 16
    assert spice_deck.any_sign == frozenset(spice_deck.measures)
    lines = spice_deck.text.splitlines()
    assert lines[lines.index("* Supplies") + 1:lines.index("* Supplies") + 4] == [
        "vmult vmult 0 1.2", "vdd vdd 0 1.2", "vss vss 0 0"]
    assert ".meas tran supply_charge integ i(vmult) from=5e-10 to=1.05e-08" in lines
    assert ".meas tran out_1_15 find v(p_15_) at=1.049e-08" in lines


def test_spice_products_need_settled_levels():
    print("checking output levels at and just past the settled limits")
    pairs = [(-1, 1)]
    ones = {f"out_0_{index}": 1.2 for index in range(16)}
    assert energy.check_spice_products(ones, pairs, 1.2) == 1
    assert energy.check_spice_products({**ones, "out_0_3": 1.08}, pairs, 1.2) == 1
    with pytest.raises(energy.EnergyError, match="not settled"):
        energy.check_spice_products({**ones, "out_0_3": 1.0799}, pairs, 1.2)
    with pytest.raises(energy.EnergyError, match="p\\[3\\] is 0"):
        energy.check_spice_products({**ones, "out_0_3": 0.12}, pairs, 1.2)
    with pytest.raises(energy.EnergyError, match="not settled"):
        energy.check_spice_products({**ones, "out_0_3": 0.1201}, pairs, 1.2)


# Gate-level simulation output

def simulation(products, mismatches=0, finished=15000):
    lines = ["VCD info: dumpfile window.vcd opened for output."]
    lines += [f"product {a} {b} {p}" for a, b, p in products]
    lines += [f"mismatches {mismatches}", f"/work/tb.v:43: $finish called at {finished} (1ps)"]
    return "\n".join(lines)


def test_simulation_output_is_held_to_the_signed_products():
    print("reading the testbench output for two vectors, then with a wrong product, an SDF warning and a stray line")
    pairs = [(-128, 127), (-1, -1)]
    assert energy.parse_simulation(simulation([(-128, 127, -16256), (-1, -1, 1)]), pairs) == 2
    with pytest.raises(energy.EnergyError, match="gave 16256"):
        energy.parse_simulation(simulation([(-128, 127, 16256), (-1, -1, 1)]), pairs)
    with pytest.raises(energy.EnergyError, match="1 products for 2 vectors"):
        energy.parse_simulation(simulation([(-128, 127, -16256)]), pairs)
    with pytest.raises(energy.EnergyError, match="counted 1 mismatches"):
        energy.parse_simulation(simulation([(-128, 127, -16256), (-1, -1, 1)], mismatches=1), pairs)
    with pytest.raises(energy.EnergyError, match="not at the window's end"):
        energy.parse_simulation(simulation([(-128, 127, -16256), (-1, -1, 1)], finished=10000), pairs)
    good = simulation([(-128, 127, -16256), (-1, -1, 1)])
    warned = "SDF WARNING: kit_mult8.sdf:9: Chosen value not defined.\n" + good
    with pytest.raises(energy.EnergyError, match="SDF WARNING"):
        energy.parse_simulation(warned, pairs)
    with pytest.raises(energy.EnergyError, match="unparsed line"):
        energy.parse_simulation("VCD warning: no file\n" + good, pairs)


def test_vcd_span_reads_first_and_last_time(tmp_path):
    print("reading the window of a small VCD and failing on another timescale")
    text = "$timescale\n\t1ps\n$end\n$enddefinitions $end\n#5000\n$dumpvars\n0!\n$end\n#5100\n1!\n#45000\n"
    path = tmp_path / "window.vcd"
    path.write_text(text)
    assert energy.vcd_span(path) == (5000, 45000)
    path.write_text(text.replace("1ps", "1ns"))
    with pytest.raises(energy.EnergyError, match="timescale"):
        energy.vcd_span(path)


# Figures

def test_ratio_band_edges():
    print("checking ratios at and just past each edge of the band")
    low, high = energy.RATIO_BAND
    assert high / low < 4 and low > 0.5 and high < 2
    assert energy.check_ratio(low) == low
    assert energy.check_ratio(high) == high
    for ratio in (low * (1 - 1e-6), high * (1 + 1e-6), float("nan")):
        with pytest.raises(energy.EnergyError, match="outside the band"):
            energy.check_ratio(ratio)


def test_energy_arithmetic_matches_a_hand_calculation():
    print("0.9478658 mW for 5 ns, and 27.6595 pC from 1.2 V over 8 vectors")
    assert energy.sta_energy(9.478658e-4, 5e-9) == close(4.739329e-12)
    assert energy.spice_energy(-2.76595e-11, 1.2, 8) == close(4.148925e-12)
    with pytest.raises(energy.EnergyError, match="delivered no energy"):
        energy.spice_energy(2.76595e-11, 1.2, 8)
    with pytest.raises(energy.EnergyError, match="delivered no energy"):
        energy.spice_energy(0.0, 1.2, 8)


def test_window_and_samples_follow_the_lead():
    print("placing the window and the end-of-vector samples after a 0.5 ns lead")
    assert energy.window(3, 0.5e-9, 5e-9) == (0.5e-9, pytest.approx(15.5e-9, rel=1e-12, abs=0))
    assert energy.sample_time(0, 0.5e-9, 5e-9) == pytest.approx(5.49e-9, rel=1e-12, abs=0)
    assert energy.sample_time(2, 0.5e-9, 5e-9) == pytest.approx(15.49e-9, rel=1e-12, abs=0)


# Run folder and report

def test_run_folder_is_made_afresh_by_its_full_path(tmp_path, monkeypatch):
    print("making a relative run folder that holds a file from an earlier run")
    monkeypatch.chdir(tmp_path)
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "old.log").write_text("earlier\n")
    folder = energy.empty_folder("run", "run folder")
    assert folder == tmp_path / "run" and folder.is_absolute()
    assert list(folder.iterdir()) == []


def test_run_folder_under_a_file_fails_in_one_line(tmp_path):
    print("making a run folder under a regular file")
    (tmp_path / "file").write_text("not a folder\n")
    with pytest.raises(energy.EnergyError) as caught:
        energy.empty_folder(tmp_path / "file" / "run", "run folder")
    assert str(caught.value) == f"{tmp_path / 'file' / 'run'}: cannot make the run folder (Not a directory)"


def test_a_failed_write_ends_in_one_line(tmp_path):
    print("the study with --out under a regular file, run as a script")
    (tmp_path / "file").write_text("not a folder\n")
    out = tmp_path / "file" / "baseline" / "energy.json"
    command = [sys.executable, str(ROOT / "studies" / "baseline_energy.py"), "--results", str(tmp_path),
               "--out", str(out), "--run-dir", str(tmp_path / "run")]
    process = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert process.returncode == 1
    assert process.stderr == f"energy: FAIL: {out}: cannot write the report (Not a directory)\n"
    assert not (tmp_path / "run").exists()
