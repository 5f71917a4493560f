"""Tests of the routed block's gate-level check"""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "block" / "check_netlist.py"
CASES = ROOT / "tests" / "cases" / "block_netlist"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


checker = load("check_netlist", SCRIPT)


def run_check(netlist, folder, **extra):
    return subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(netlist), "--run", str(folder / "run")],
                          capture_output=True, text=True, env=dict(os.environ, **extra), timeout=120)


# Netlists


def test_good_netlist_passes(tmp_path):
    print("checking a ks_block netlist with escaped names that is right on every value of x")
    result = run_check(CASES / "good.v", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == f"check_netlist: reading {CASES / 'good.v'}"
    assert lines[1] == ("check_netlist: 16 instances, 3 of them library cells with a legal expression "
                        "and 1 with unpaired gate inputs alone, which need none")
    assert lines[-1] == ("check_netlist: passed: 16 values of x, parity and parity_n right on each, "
                         "and 3 library instances on legal rail states throughout")
    bench = (tmp_path / "run" / "ks_block_check.v").read_text()
    assert "(~(dut.\\chain/ppg0 .X & dut.\\chain/ppg0 .X2))" in bench
    assert "(dut.\\chain/ppg0 .NEG ^ dut.\\chain/ppg0 .NEG_N)" in bench
    assert "regen0" not in bench


# Faulty netlists, each made from good.v by replacing one piece of text
OUTPUT5 = " sg13g2_buf_1 output5 (.A(p),\n"
STAGE2_A_N = "    .A_N(\\x_false[3] ),\n"
PPG_LEGAL = "!(X & X2) & (A ^ A_N) & (B ^ B_N) & (NEG ^ NEG_N)"
FAULTS = {
    "illegal_rail": ([("    .A_N(\\x_false[2] ),", "    .A_N(\\x_false[1] ),")],
                     "x=0010: instance stage1 (ks_xor2_1) sees A=0 A_N=0 B=1 B_N=0, "
                     "which its legal expression (A ^ A_N) & (B ^ B_N) does not allow"),
    "floating_rail": ([(" wire p;\n", " wire p;\n wire open;\n"),
                       ("    .A_N(\\x_false[1] ),", "    .A_N(open),")],
                      "x=0000: instance chain/ppg0 (ks_ppg_1) sees X=1 X2=0 A=0 A_N=z B=0 B_N=1 NEG=0 NEG_N=1, "
                      f"which its legal expression {PPG_LEGAL} does not allow"),
    "both_selects_high": ([("    .X2(low));", "    .X2(high));")],
                          "x=0000: instance chain/ppg0 (ks_ppg_1) sees X=1 X2=1 A=0 A_N=1 B=0 B_N=1 NEG=0 NEG_N=1, "
                          f"which its legal expression {PPG_LEGAL} does not allow"),
    "wrong_output": ([(" sg13g2_buf_1 output6 (.A(p_n),", " sg13g2_buf_1 output6 (.A(p),")],
                     "x=0000: parity_n is 0, not 1"),
    "contended_output": ([(" wire p;\n", " wire p;\n wire clash;\n"),
                          (OUTPUT5, " sg13g2_inv_1 clash0 (.A(x[0]),\n    .Y(clash));\n"
                                    " sg13g2_buf_1 clash1 (.A(x[0]),\n    .X(clash));\n"
                                    " sg13g2_buf_1 output5 (.A(clash),\n")],
                         "x=0000: parity is x, not 0"),
    "undriven_output": ([(" wire p;\n", " wire p;\n wire open;\n"),
                         (OUTPUT5, " sg13g2_buf_1 output5 (.A(open),\n")],
                        "x=0000: parity is z, not 0"),
    "unconnected_rail": ([(STAGE2_A_N, "")], "{path}: instance stage2 leaves pin A_N unconnected"),
    "unknown_pin": ([(STAGE2_A_N, STAGE2_A_N + "    .C(net4),\n")],
                    "{path}: instance stage2 connects C, which ks_xor2_1 does not have"),
    "garbled": ([("    .A_N(\\x_false[2] ),", None)], "{path}: the file ends inside instance stage1"),
}


def faulty(name, folder):
    """good.v with the fault's replacements, or cut short before the first one when its new text is None."""
    text = (CASES / "good.v").read_text()
    for old, new in FAULTS[name][0]:
        assert text.count(old) == 1, (name, old)
        text = text[:text.index(old)] if new is None else text.replace(old, new)
    path = folder / f"{name}.v"
    path.write_text(text)
    return path


@pytest.mark.parametrize("name", list(FAULTS))
def test_faulty_netlist_fails_with_its_message(tmp_path, name):
    path = faulty(name, tmp_path)
    message = FAULTS[name][1].format(path=path)
    print(f"checking {name}, which should fail with {message!r}")
    result = run_check(path, tmp_path)
    assert result.returncode == 1
    assert result.stderr == f"check_netlist: {message}\n"


def test_missing_netlist_fails(tmp_path):
    path = tmp_path / "missing.v"
    print(f"checking {path}, which does not exist")
    result = run_check(path, tmp_path)
    assert result.returncode == 1
    assert result.stderr == f"check_netlist: {path}: the netlist is missing\n"


def test_check_fails_without_icarus(tmp_path):
    print("checking the good netlist with no iverilog on PATH")
    result = run_check(CASES / "good.v", tmp_path, PATH=str(tmp_path))
    assert result.returncode == 1
    assert result.stderr == "check_netlist: iverilog is not on PATH\n"


def test_a_run_folder_under_a_file_fails_in_one_line(tmp_path):
    print("checking the good netlist with its run folder under a regular file")
    (tmp_path / "file").write_text("not a folder\n")
    run = tmp_path / "file" / "run"
    result = subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(CASES / "good.v"), "--run", str(run)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert result.stderr == f"check_netlist: {run}: cannot make the run folder (Not a directory)\n"


def test_the_check_imports_nothing_from_the_studies():
    print("reading the imports of flow/block/check_netlist.py")
    imports = [line for line in SCRIPT.read_text().splitlines() if line.startswith(("import ", "from "))]
    assert imports and not [line for line in imports if "studies" in line]


def test_check_fails_without_the_kit(tmp_path):
    print("checking the good netlist with PDK_ROOT naming no kit")
    result = run_check(CASES / "good.v", tmp_path, PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode == 1
    assert result.stderr == (f"check_netlist: {tmp_path / 'nokit' / 'ihp-sg13g2'}: the kit is not installed; "
                             "set PDK_ROOT to the folder that holds ihp-sg13g2\n")


# Library and instances


def library(legal="(A ^ A_N) & (B ^ B_N)", regen_legal=None, regen_needs_legal=False):
    pins = ["A", "A_N", "B", "B_N", "Y", "Y_N"]
    return {"ks_xor2_1": {"pins": pins, "inputs": pins[:4], "needs_legal": True, "legal": legal, "model": None},
            "ks_regen_1": {"pins": ["A", "Y", "Y_N"], "inputs": ["A"], "needs_legal": regen_needs_legal,
                           "legal": regen_legal, "model": None}}


def test_library_reads_the_legal_expression_and_inputs():
    print("reading the library cells from the sign-off configuration")
    cells = checker.read_library()
    assert cells["ks_xor2_1"]["legal"] == "(A ^ A_N) & (B ^ B_N)"
    assert cells["ks_xor2_1"]["inputs"] == ["A", "A_N", "B", "B_N"]
    assert cells["ks_xor2_1"]["needs_legal"]
    assert cells["ks_ppg_1"]["legal"] == PPG_LEGAL
    assert cells["ks_ppg_1"]["needs_legal"]
    assert cells["ks_regen_1"]["inputs"] == ["A"]
    assert not cells["ks_regen_1"]["needs_legal"]
    assert cells["ks_tapfill_1"]["inputs"] == []


def case_library(folder, pins, pairs):
    """A sign-off configuration of one cell, ks_case_1, with the given pins and pairs."""
    (folder / "cells" / "ks_case_1").mkdir(parents=True)
    lines = [f"pairs = {pairs!r}".replace("'", '"'), "", "[pins]"]
    lines += [f'{pin} = "{kind}"' for pin, kind in pins.items()]
    (folder / "cells" / "ks_case_1" / "cell.toml").write_text("\n".join(lines) + "\n")
    signoff = folder / "knit_slice.toml"
    signoff.write_text('[library]\ncells = ["ks_case_1"]\nverilog = "verilog/{cell}.v"\n')
    return signoff


@pytest.mark.parametrize("pins, pairs, needed", [
    ({"A": "gate input", "Y": "driven output", "Y_N": "driven output"}, [["Y", "Y_N"]], False),
    ({"A": "gate input", "A_N": "gate input", "Y": "driven output"}, [["A", "A_N"]], True),
    ({"A": "pass input", "Y": "driven output"}, [], True),
])
def test_library_needs_a_legal_expression_for_pass_or_paired_inputs(tmp_path, monkeypatch, pins, pairs, needed):
    print(f"reading a cell with pins {pins} and pairs {pairs}, which {'needs' if needed else 'needs no'} "
          "legal expression")
    signoff = case_library(tmp_path, pins, pairs)
    monkeypatch.setattr(checker, "ROOT", tmp_path)
    assert checker.read_library(signoff)["ks_case_1"]["needs_legal"] is needed


@pytest.mark.parametrize("pairs", ["A A_N", [["A"]], [["A", "A_N", "Y"]], [["A", "B"]]])
def test_library_fails_on_garbled_pairs(tmp_path, monkeypatch, pairs):
    print(f"reading a cell with pairs {pairs!r}, which should fail")
    signoff = case_library(tmp_path, {"A": "gate input", "A_N": "gate input", "Y": "driven output"}, pairs)
    monkeypatch.setattr(checker, "ROOT", tmp_path)
    with pytest.raises(checker.CheckError, match="pairs is not a list of two pins each"):
        checker.read_library(signoff)


@pytest.mark.parametrize("text, message", [
    (None, "the sign-off configuration is missing"),
    ("[library\n", "cannot read the sign-off configuration"),
    ("name = 'knit_slice'\n", "names no library cells or Verilog models"),
])
def test_library_fails_on_a_missing_or_garbled_configuration(tmp_path, text, message):
    print(f"reading a sign-off configuration that should fail with {message!r}")
    path = tmp_path / "knit_slice.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(checker.CheckError, match=re.escape(message)):
        checker.read_library(path)


@pytest.mark.parametrize("legal, message", [
    (None, "ks_xor2_1 has pass or dual-rail inputs but no legal expression"),
    ("(A ^ A_N) & (B ^ Y)", "the legal expression of ks_xor2_1 names Y, which is not one of its inputs"),
    ("(A ^ A_N) & (B ^", "a missing operand"),
])
def test_instances_fail_on_a_wrong_legal_expression(legal, message):
    print(f"taking the instances of the good netlist with the legal expression {legal!r}")
    netlist = checker.read_netlist(CASES / "good.v")
    with pytest.raises(checker.CheckError, match=re.escape(message)):
        checker.checked_instances(netlist, library(legal))


def test_instances_leave_out_a_cell_of_unpaired_gate_inputs_without_a_legal_expression():
    print("taking the instances of the good netlist, where ks_regen_1 has no legal expression")
    netlist = checker.read_netlist(CASES / "good.v")
    checked = checker.checked_instances(netlist, library())
    assert [instance.name for instance in checked] == ["stage1", "stage2"]


def test_instances_check_a_cell_of_unpaired_gate_inputs_that_has_a_legal_expression():
    print("taking the instances of the good netlist, with a legal expression given to ks_regen_1")
    netlist = checker.read_netlist(CASES / "good.v")
    checked = checker.checked_instances(netlist, library(regen_legal="A | !A"))
    assert [instance.name for instance in checked] == ["chain/regen0", "stage1", "stage2"]


def test_instances_fail_on_a_paired_gate_input_without_a_legal_expression():
    print("taking the instances of the good netlist, with ks_regen_1 marked as needing a legal expression")
    netlist = checker.read_netlist(CASES / "good.v")
    with pytest.raises(checker.CheckError, match="ks_regen_1 has pass or dual-rail inputs but no legal expression"):
        checker.checked_instances(netlist, library(regen_needs_legal=True))


def test_instances_fail_on_a_netlist_without_library_cells():
    print("taking the instances of a netlist of kit cells alone")
    netlist = checker.read_netlist(ROOT / "tests" / "cases" / "baseline_energy" / "tiny.v")
    with pytest.raises(checker.CheckError, match="holds no library cell with inputs, so nothing can be checked"):
        checker.checked_instances(netlist, library())


# Simulation output


def instances():
    legal = checker.Expression("(A ^ A_N) & (B ^ B_N)", "case")
    return [checker.Checked("stage0", "ks_xor2_1", legal, legal.names)]


def simulation(values=range(16), legal="1", levels="0101", parity=None):
    lines = []
    for value in values:
        expected = bin(value).count("1") % 2 if parity is None else parity
        lines.append(f"vector {value} {expected} {1 - expected}")
        lines.append(f"legal {value} 0 {legal} {levels}")
    lines.append("ks_block_check.v:20: $finish called at 16000 (1ps)")
    return "\n".join(lines) + "\n"


def test_simulation_reader_counts_every_value():
    print("reading a simulation output that is right on all 16 values")
    assert checker.parse_simulation(simulation(), instances()) == 16


@pytest.mark.parametrize("text, message", [
    (simulation(values=range(15)), "simulation: vector 15 was not printed"),
    (simulation().replace("vector 3 0 1", "vector 3 0 1\nvector 3 0 1"), "simulation: vector 3 is printed twice"),
    (simulation().replace("$finish called", "finish"), "simulation: unparsed line"),
    ("\n".join(simulation().splitlines()[:-1]), "simulation: the testbench did not finish"),
    (simulation().replace("legal 7 0 1 0101\n", ""), "simulation: vector 7 has no state of instance stage0"),
    (simulation().replace("legal 2 0 1 0101", "legal 2 0 1 010"), "vector 2 gives 3 pin levels of instance stage0"),
    (simulation().replace("legal 9 0 1 0101", "legal 9 0 x 0x01"), "x=1001: instance stage0 (ks_xor2_1) sees A=0 A_N=x"),
    (simulation().replace("vector 1 1 0", "vector 1 0 1"), "x=0001: parity is 0, not 1"),
    (simulation().replace("vector 14 1 0", "vector 14 1 1"), "x=1110: parity_n is 1, not 0"),
])
def test_simulation_reader_fails_on_a_wrong_or_garbled_output(text, message):
    print(f"reading a simulation output that should fail with {message!r}")
    with pytest.raises(checker.CheckError, match=re.escape(message)):
        checker.parse_simulation(text, instances())


# Make target


def test_block_target_checks_the_netlist_after_the_flow():
    print("checking that make block runs the netlist check after the flow and keeps the failure")
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    result = subprocess.run(["make", "--no-print-directory", "-n", "block"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    recipe = result.stdout[result.stdout.index("start=$(date +%s)"):]
    assert "flow/run.sh block && \\\n.venv/bin/python flow/block/check_netlist.py; \\\nstatus=$?;" in recipe
    assert recipe.rstrip().endswith('echo "block: took $(( $(date +%s) - start )) s"; \\\nexit $status')
