"""Tests of the device primitives"""

import math
import tomllib
from pathlib import Path

import pytest

from knit_slice.layout import kit, primitive_cells, primitives
from knit_slice.layout.geometry import Layout, Rect
from knit_slice.layout.primitives import PrimitiveError

ROOT = Path(__file__).resolve().parent.parent
STEP = 5


def diffusion_table():
    with open(ROOT / "knit_slice" / "template.toml", "rb") as stream:
        return tomllib.load(stream)["diffusion"]


def strip(width, length=None):
    layout = Layout("ks_case_1")
    primitives.device_strip(layout, "n", 500, 500, width, ["S", "D"], ["G"], length)
    return layout


# Contacts

def test_contact_count_at_the_contacted_minimum():
    print("contacts in 0.295, 0.300, 0.635 and 0.640 um")
    assert primitives.smallest_width() == 300
    assert primitives.contact_count(300 - STEP) == 0
    assert primitives.contact_count(300) == 1
    two = 2 * kit.rule("Cnt_a") + kit.rule("Cnt_b") + 2 * kit.rule("Cnt_c")
    assert two == 640
    assert primitives.contact_count(two - STEP) == 1
    assert primitives.contact_count(two) == 2


# Device strip

def test_strip_below_the_contacted_minimum_raises():
    print("device strips 0.295 and 0.300 um wide")
    with pytest.raises(PrimitiveError, match="width 0.295 um is below the contacted minimum 0.300 um"):
        strip(300 - STEP)
    layout = strip(300)
    assert [rect.height for rect in layout.shapes["Activ.drawing"]] == [300]
    assert len(layout.shapes["Cont.drawing"]) == 2


def test_gate_shorter_than_gat_a_raises():
    print("gates one grid step shorter than Gat.a and at Gat.a")
    least = kit.rule("Gat_a")
    with pytest.raises(PrimitiveError, match="gate length 0.125 um is below Gat.a"):
        strip(300, least - STEP)
    layout = strip(300, least)
    assert [rect.width for rect in layout.shapes["GatPoly.drawing"]] == [least]


# Catalogue

def test_catalogue_draws_the_smallest_and_largest_widths():
    print("primitive catalogue against the template's diffusion table")
    table = diffusion_table()
    largest = {"n": kit.to_nm(table["nmos_max_width"]), "p": kit.to_nm(table["pmos_max_width"])}
    widths = {"n": set(), "p": set()}
    for name, (kind, finger, fingers, large_tap, stacked) in primitive_cells.catalogue().items():
        layout, netlist = primitive_cells.mos(name, kind, finger, fingers, large_tap, stacked)
        strips = [rect for rect in layout.shapes["Activ.drawing"] if rect.height == finger]
        assert len(strips) == 1, name
        assert f" w={finger * fingers / kit.NM:.2f}u " in netlist, name
        assert f" ng={fingers}\n" in netlist, name
        widths[kind].add(finger)
    assert widths == {"n": {300, largest["n"]}, "p": {300, largest["p"]}}
    assert largest == {"n": 740, "p": 1120}


# Implant

def test_implant_meets_psd_k():
    print("pSD around a diffusion whose grown area is at pSD.k and just below it")
    least = kit.rule("pSD_k") * kit.NM
    side = math.isqrt(least)
    assert side * side == least
    grow = kit.rule("pSD_c1")

    at_limit = Layout("ks_case_1")
    edge = side - 2 * grow
    assert primitives.implant(at_limit, 0, 0, edge, edge, grow) == Rect(-grow, -grow, edge + grow, edge + grow)

    below = Layout("ks_case_1")
    assert (side - STEP) * side < least
    rect = primitives.implant(below, 0, 0, edge - STEP, edge, grow)
    assert rect == Rect(-grow - STEP, -grow - STEP, edge + grow, edge + grow + STEP)
    assert rect.width * rect.height >= least
    assert below.shapes["pSD.drawing"] == [rect]
