"""Tests of the LEF and Verilog views"""

import re
import shutil
import subprocess
from pathlib import Path

import gdstk
import pytest

from knit_slice.layout import kit, schematic
from knit_slice.views import build, lef as views
from knit_slice.layout.geometry import Layout, Rect

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "tests" / "cases" / "verilog" / "ks_xor2_1_tb.v"
STATE = re.compile(r"state ([01])([01])([01])([01]) Y ([01xz]) Y_N ([01xz])")


def drawn(name):
    outputs = build.draw_cell(name)
    return outputs[Path("build/gds") / f"{name}.gds"].layouts[0], outputs[Path("build/lef") / f"{name}.lef"]


def nm(text):
    return int(round(float(text) * 1000))


def lef_metal1(text):
    """Pin order and the Metal1 rectangles of each PIN and of the OBS, in nm."""
    order, shapes = [], {}
    section, layer = None, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "PIN":
            section = words[1]
            order.append(section)
            shapes[section] = []
        elif words[0] == "OBS":
            section = "OBS"
            shapes[section] = []
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            assert section, f"RECT outside a PIN or OBS: {line}"
            assert words[-1] == ";" and len(words) == 6, f"unread RECT: {line}"
            if layer == "Metal1":
                shapes[section].append(Rect(*(nm(value) for value in words[1:5])))
        elif words[0] == "END" and (words[1:] == [section] or section == "OBS" and len(words) == 1):
            section, layer = None, None
    return order, shapes


def polygons(rects):
    return [gdstk.rectangle((r.x0, r.y0), (r.x1, r.y1)) for r in rects]


# LEF

def test_xor2_lef_header_and_pin_order():
    print("writing the LEF of ks_xor2_1")
    _, lef = drawn("ks_xor2_1")
    circuit = schematic.read(ROOT / "cells" / "ks_xor2_1" / "ks_xor2_1.cdl")
    lines = [line.strip() for line in lef.splitlines()]
    assert "CLASS CORE ;" in lines
    assert "SIZE 3.84 BY 3.78 ;" in lines
    assert "SITE CoreSite ;" in lines
    order, _ = lef_metal1(lef)
    assert order == circuit.ports


def test_xor2_lef_covers_every_metal1_shape():
    print("comparing the LEF's PIN and OBS Metal1 with the drawn Metal1 of ks_xor2_1")
    layout, lef = drawn("ks_xor2_1")
    _, shapes = lef_metal1(lef)
    written = [rect for rects in shapes.values() for rect in rects]
    drawn_metal = layout.shapes["Metal1.drawing"]
    difference = gdstk.boolean(polygons(written), polygons(drawn_metal), "xor", precision=1)
    assert sum(polygon.area() for polygon in difference) == 0
    assert all(shapes[net] for net in ("A", "A_N", "B", "B_N", "Y", "Y_N", "VDD", "VSS"))


def test_tapfill_lef_is_a_spacer():
    print("writing the LEF of ks_tapfill_1")
    _, lef = drawn("ks_tapfill_1")
    lines = [line.strip() for line in lef.splitlines()]
    assert "CLASS CORE SPACER ;" in lines
    assert "SIZE 0.96 BY 3.78 ;" in lines
    assert lef_metal1(lef)[0] == ["VDD", "VSS"]


def test_metal_by_pin_refuses_a_shared_shape():
    print("two pins on one Metal1 shape, on abutting shapes and on separate shapes")
    shared = Layout("ks_case_1")
    shared.rect("Metal1.drawing", 0, 0, 1000, 160)
    shared.pin("A", Rect(0, 0, 160, 160))
    shared.pin("Y", Rect(840, 0, 1000, 160))
    with pytest.raises(ValueError, match="ks_case_1: pins A, Y share one Metal1 shape"):
        views.metal_by_pin(shared)

    abutting = Layout("ks_case_1")
    abutting.pin("A", Rect(0, 0, 500, 160))
    abutting.pin("Y", Rect(500, 0, 1000, 160))
    with pytest.raises(ValueError, match="pins A, Y share one Metal1 shape"):
        views.metal_by_pin(abutting)

    apart = Layout("ks_case_1")
    apart.pin("A", Rect(0, 0, 500, 160))
    apart.pin("Y", Rect(505, 0, 1000, 160))
    apart.rect("Metal1.drawing", 2000, 0, 2160, 160)
    pins, obstructions = views.metal_by_pin(apart)
    assert sorted(pins) == ["A", "Y"]
    assert obstructions == [Rect(2000, 0, 2160, 160)]


# Verilog

def test_xor_verilog_illegal_rails(tmp_path):
    print("running verilog/ks_xor2_1.v in Icarus over all 16 rail states")
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    simulation = tmp_path / "ks_xor2_1_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(simulation), str(TESTBENCH),
                               str(ROOT / "verilog" / "ks_xor2_1.v")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    assert compiled.stdout == "" and compiled.stderr == ""
    run = subprocess.run(["vvp", "-n", str(simulation)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""

    seen = set()
    for line in run.stdout.splitlines():
        match = STATE.fullmatch(line)
        assert match, f"unread simulator line {line!r}"
        a, a_n, b, b_n = (int(bit) for bit in match.group(1, 2, 3, 4))
        y, y_n = match.group(5, 6)
        if a != a_n and b != b_n:
            assert (y, y_n) == (str(a ^ b), str(1 - (a ^ b))), line
        else:
            assert (y, y_n) == ("x", "x"), line
        seen.add((a, a_n, b, b_n))
    assert len(seen) == 16


def test_antenna_areas_match_a_hand_calculation():
    print("antenna areas of ks_xor2_1 against the strip geometry worked by hand")
    rule = kit.rule
    n_width, p_width, length = 600, 400, rule("Gat_a")
    inner = rule("Cnt_a") + 2 * rule("Cnt_f")
    end = rule("Cnt_c") + rule("Cnt_a") + rule("Cnt_f")
    expected_gate = {"B": 2 * n_width * length, "B_N": 2 * n_width * length,
                     "Y": p_width * length, "Y_N": p_width * length}
    expected_diffusion = {"A": inner * n_width, "A_N": inner * n_width,
                          "Y": 2 * end * n_width + end * p_width, "Y_N": inner * n_width + end * p_width}
    layout = build.draw_cell("ks_xor2_1")[Path("build/gds/ks_xor2_1.gds")].layouts[0]
    assert layout.gate_area == expected_gate
    assert {net: area for net, area in layout.diffusion_area.items() if net in expected_diffusion} == \
        expected_diffusion
    text = build.draw_cell("ks_xor2_1")[Path("build/lef/ks_xor2_1.lef")]
    assert "ANTENNAGATEAREA 0.1560 LAYER Metal1" in text
    assert "ANTENNADIFFAREA 0.5440 LAYER Metal1" in text


PPG_TESTBENCH = """\
`timescale 1ns / 1ps
module ks_ppg_1_tb;
  reg [7:0] inputs;
  wire pp;
  integer value;
  ks_ppg_1 dut (.A(inputs[0]), .A_N(inputs[1]), .B(inputs[2]), .B_N(inputs[3]), .X(inputs[4]), .X2(inputs[5]),
                .NEG(inputs[6]), .NEG_N(inputs[7]), .PP(pp));
  initial begin
    for (value = 0; value < 256; value = value + 1) begin
      inputs = value;
      #1 $display("%b %b", inputs, pp);
    end
  end
endmodule
"""


def test_ppg_verilog_gives_x_outside_its_legal_states(tmp_path):
    print("running cells/ks_ppg_1/ks_ppg_1.v in Icarus over all 256 input states")
    bench = tmp_path / "ks_ppg_1_tb.v"
    bench.write_text(PPG_TESTBENCH)
    simulation = tmp_path / "ks_ppg_1_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(simulation), str(bench),
                               str(ROOT / "cells" / "ks_ppg_1" / "ks_ppg_1.v")], capture_output=True, text=True)
    assert compiled.returncode == 0 and compiled.stderr == "", compiled.stderr
    run = subprocess.run(["vvp", "-n", str(simulation)], capture_output=True, text=True)
    assert run.returncode == 0 and run.stderr == "", run.stderr
    lines = run.stdout.splitlines()
    assert len(lines) == 256
    legal = 0
    for line in lines:
        bits, pp = line.split()
        a, a_n, b, b_n, x, x2, neg, neg_n = (int(bit) for bit in reversed(bits))
        if not (x and x2) and a != a_n and b != b_n and neg != neg_n:
            legal += 1
            assert pp == str(neg ^ ((x & a) | (x2 & b))), line
        else:
            assert pp == "x", line
    print(f"{legal} legal states gave the product and the other {256 - legal} gave x")
    assert legal == 24
