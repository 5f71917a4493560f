"""Tests of the slice frame"""

import pytest

from knit_slice.layout import frame, kit
from knit_slice.layout.frame import FrameError, new_slice
from knit_slice.layout.geometry import Label, Rect, centred

SITES = 2
STEP = 5


def slice_with(layer=None, rect=None):
    layout = new_slice("ks_case_1", SITES)
    if layer:
        layout.add(layer, rect)
    return layout


def landing(x, y):
    pins = kit.template()["pins"]
    return centred(x, y, kit.to_nm(pins["landing_across"]), kit.to_nm(pins["landing_along"]))


def moved(rect, dx, dy):
    return Rect(rect.x0 + dx, rect.y0 + dy, rect.x1 + dx, rect.y1 + dy)


def problems_with(layer, rect):
    return frame.check(slice_with(layer, rect), [])


def test_empty_slice_passes():
    print("checking a bare two-site slice")
    layout = slice_with()
    assert frame.check(layout, []) == []
    assert frame.metal2_tracks(layout) == [480]
    assert frame.metal1_tracks()[0] == 840


# Pin landing

def test_pin_landing_just_inside_and_just_outside():
    print("a pin of one landing on the grid, grown by 5 nm and moved 5 nm past each edge")
    layout = slice_with()
    x, y = frame.metal2_tracks(layout)[0], frame.metal1_tracks()[0]
    exact = landing(x, y)
    assert frame.landings(layout, exact) == [(x, y)]
    grown = Rect(exact.x0 - STEP, exact.y0 - STEP, exact.x1 + STEP, exact.y1 + STEP)
    assert frame.landings(layout, grown) == [(x, y)]
    turned = centred(x, y, exact.height, exact.width)
    assert frame.landings(layout, turned) == [(x, y)]
    for dx, dy in ((-STEP, 0), (STEP, 0), (0, -STEP), (0, STEP)):
        assert frame.landings(layout, moved(exact, dx, dy)) == [], (dx, dy)


def test_pin_check_uses_the_landing():
    print("frame check of pin A on the landing and 5 nm off it")
    x, y = 480, 840
    good = slice_with()
    good.pin("A", landing(x, y))
    assert frame.check(good, ["A"]) == []
    bad = slice_with()
    bad.pin("A", moved(landing(x, y), STEP, 0))
    assert frame.check(bad, ["A"]) == ["pin A holds no Via1 landing on a Metal2 and a usable Metal1 track"]


def test_pin_on_an_edge_track_does_not_count():
    print("landings on the Metal2 tracks at both slice edges")
    layout = slice_with()
    width = SITES * frame.site_width()
    for x in (0, width):
        assert frame.landings(layout, landing(x, 840)) == []
    edge = slice_with()
    edge.pin("A", Rect(width - 200, 695, width, 985))
    assert "pin A holds no Via1 landing on a Metal2 and a usable Metal1 track" in frame.check(edge, ["A"])


def test_pin_on_a_track_beside_a_rail_does_not_count():
    print("landing on the Metal1 track next to each rail")
    layout = slice_with()
    for y in (420, 3360):
        assert frame.landings(layout, landing(480, y)) == []


def test_missing_pin_is_rejected():
    print("frame check of a signal pin that is not drawn")
    assert frame.check(slice_with(), ["A"]) == ["pin A is not drawn on Metal1"]


# Metal1 beside the rails

def test_metal1_spacing_to_the_rails():
    print("Metal1 at M1.b from each rail and one grid step closer")
    half, space = kit.to_nm(kit.template()["rails"]["width"]) // 2, kit.rule("M1_b")
    top = frame.height()
    low = half + space
    high = top - half - space
    assert frame.check(slice_with("Metal1.drawing", Rect(400, low, 560, 1000)), []) == []
    assert frame.check(slice_with("Metal1.drawing", Rect(400, 2800, 560, high)), []) == []
    for rect in (Rect(400, low - STEP, 560, 1000), Rect(400, 2800, 560, high + STEP)):
        assert problems_with("Metal1.drawing", rect) == [f"Metal1 {rect} is closer to a rail than M1.b"]


# Outline

def test_shape_outside_the_outline():
    print("poly and Metal2 at the slice edge and 5 nm past it")
    width = SITES * frame.site_width()
    inside = Rect(width - 130, 1000, width, 1500)
    assert problems_with("GatPoly.drawing", inside) == []
    outside = moved(inside, STEP, 0)
    assert problems_with("GatPoly.drawing", outside) == [f"GatPoly.drawing shape {outside} leaves the slice outline"]
    on_edge = Rect(400, 0, 600, 600)
    assert problems_with("Metal2.drawing", on_edge) == []
    below = moved(on_edge, 0, -STEP)
    assert problems_with("Metal2.drawing", below) == [f"Metal2.drawing shape {below} leaves the slice outline"]


@pytest.mark.parametrize("layer", ["Activ.drawing", "Via1.drawing", "Metal3.drawing", "pSD.drawing",
                                   "NWell.drawing", "Cont.drawing"])
def test_every_layer_is_held_to_the_outline(layer):
    print(f"{layer} at the right edge and 5 nm past it, at mid height")
    width = SITES * frame.site_width()
    inside = Rect(width - 300, 1000, width, 1300)
    assert problems_with(layer, inside) == []
    outside = moved(inside, STEP, 0)
    assert problems_with(layer, outside) == [f"{layer} shape {outside} leaves the slice outline"]


def test_template_regions_past_the_outline():
    print("the rails, ties, well and implants at their template extents and one step past")
    width = SITES * frame.site_width()
    top = frame.height()
    template = kit.template()
    half = kit.to_nm(template["rails"]["width"]) // 2
    ties, well, region = template["ties"], template["nwell"], template["pmos_region"]
    grow, past = kit.to_nm(ties["psd_past_side"]), kit.to_nm(well["past_side"])
    low, high = (kit.to_nm(v) for v in ties["ptap_active"])
    cases = [
        ("Metal1.drawing", Rect(0, -half, width, half), Rect(0, -half - STEP, width, half)),
        ("Metal1.drawing", Rect(0, top - half, width, top + half), Rect(0, top - half, width, top + half + STEP)),
        ("Activ.drawing", Rect(0, low, width, high), Rect(0, low - STEP, width, high)),
        ("Cont.drawing", Rect(400, low, 560, low + 160), Rect(400, low - STEP, 560, low + 160)),
        ("pSD.drawing", Rect(-grow, kit.to_nm(ties["psd_y"][0]), width + grow, kit.to_nm(ties["psd_y"][1])),
         Rect(-grow - STEP, kit.to_nm(ties["psd_y"][0]), width + grow, kit.to_nm(ties["psd_y"][1]))),
        ("pSD.drawing", Rect(0, kit.to_nm(region["psd_y"][0]), width + kit.to_nm(region["psd_past_side"]), 2000),
         Rect(0, kit.to_nm(region["psd_y"][0]), width + kit.to_nm(region["psd_past_side"]) + STEP, 2000)),
        ("NWell.drawing", Rect(-past, 2000, width + past, top + kit.to_nm(well["above_top_edge"])),
         Rect(-past, 2000, width + past, top + kit.to_nm(well["above_top_edge"]) + STEP)),
    ]
    for layer, at_limit, past_limit in cases:
        assert problems_with(layer, at_limit) == [], (layer, at_limit)
        assert problems_with(layer, past_limit) == [f"{layer} shape {past_limit} leaves the slice outline"]


def test_rail_region_is_only_for_its_own_layers():
    print("Metal2 and Via1 in the VSS rail's band below the outline")
    half = kit.to_nm(kit.template()["rails"]["width"]) // 2
    for layer in ("Metal2.drawing", "Via1.drawing"):
        rect = Rect(300, -half, 500, 0)
        assert problems_with(layer, rect) == [f"{layer} shape {rect} leaves the slice outline"]
    assert problems_with("Metal1.drawing", Rect(300, -half, 500, 0)) == []


def test_label_outside_the_outline():
    print("a Metal1 label inside the slice and one past its right edge")
    width = SITES * frame.site_width()
    layout = slice_with()
    layout.labels.append(Label("A", "Metal1.text", width - 10, 1000))
    assert frame.check(layout, []) == []
    layout.labels.append(Label("B", "Metal1.text", width + 10, 1000))
    assert frame.check(layout, []) == [f"label B at ({width + 10}, 1000) leaves the slice outline"]


def test_pin_of_a_net_that_is_not_a_port():
    print("pins A and Z on landings, with A the only signal port")
    layout = slice_with()
    layout.pin("A", landing(480, 840))
    layout.pin("Z", landing(480, 1680))
    assert frame.check(layout, ["A"]) == ["pin Z is not a port of the schematic"]
    assert frame.check(layout, ["A", "Z"]) == []


# NWell edge

def test_diffusion_straddling_the_nwell_edge():
    print("diffusion at NW.d below and NW.c above the well edge, and one step closer")
    bottom = kit.to_nm(kit.template()["nwell"]["bottom"])
    below, above = bottom - kit.rule("NW_d"), bottom + kit.rule("NW_c")
    nmos = Rect(300, 820, 600, below)
    pmos = Rect(300, above, 600, 2800)
    assert problems_with("Activ.drawing", nmos) == []
    assert problems_with("Activ.drawing", pmos) == []
    for rect in (Rect(300, 820, 600, below + STEP), Rect(300, above - STEP, 600, 2800),
                 Rect(300, bottom - 200, 600, bottom + 200)):
        assert problems_with("Activ.drawing", rect) == \
            [f"diffusion {rect} straddles the NWell edge at {bottom / kit.NM} um"]


# Site count

@pytest.mark.parametrize("sites", [0, 1.5, -1, True])
def test_new_slice_needs_whole_sites(sites):
    print(f"starting a slice of {sites} sites")
    with pytest.raises(FrameError, match=f"ks_case_1: a slice is a whole number of sites, not {sites}"):
        new_slice("ks_case_1", sites)


# Rail run

def test_long_metal1_beside_a_rail_keeps_m1e():
    print("Metal1 longer than M1.e's run at M1.e and at M1.b from the VSS rail")
    half = kit.to_nm(kit.template()["rails"]["width"]) // 2
    run = kit.rule("M1_e_cr")
    low = half + kit.rule("M1_e")

    def problems(rect):
        layout = new_slice("ks_case_1", 4)
        layout.add("Metal1.drawing", rect)
        return frame.check(layout, [])

    assert problems(Rect(100, low, 100 + run + STEP, low + 160)) == []
    close = Rect(100, low - STEP, 100 + run + STEP, low - STEP + 160)
    assert problems(close) == [f"Metal1 {close} runs beside a rail for more than {run / kit.NM} um closer than M1.e"]
    assert problems(Rect(100, low - STEP, 100 + run, low - STEP + 160)) == []


# Device side of the well

def test_device_diffusion_on_the_wrong_side_of_the_well():
    print("pMOS diffusion below the well and nMOS diffusion inside it")
    bottom = kit.to_nm(kit.template()["nwell"]["bottom"])
    pmos = Rect(300, 600, 600, 1000)
    layout = slice_with("Activ.drawing", pmos)
    layout.add("pSD.drawing", Rect(100, 400, 800, 1200))
    assert frame.check(layout, []) == [f"pMOS diffusion {pmos} lies outside the NWell"]
    nmos = Rect(300, bottom + kit.rule("NW_c"), 600, 2600)
    layout = new_slice("ks_case_1", SITES, pmos=False)
    layout.add("Activ.drawing", nmos)
    assert frame.check(layout, []) == [f"nMOS diffusion {nmos} lies inside the NWell"]


# Grid

def test_shape_off_the_grid():
    print("Metal1 on the 5 nm grid and 1 nm off it")
    on = Rect(400, 1000, 560, 1400)
    assert problems_with("Metal1.drawing", on) == []
    off = Rect(400, 1000, 560, 1401)
    assert problems_with("Metal1.drawing", off) == [f"Metal1.drawing shape {off} is off the {kit.rule('grid')} nm grid"]


def test_shared_width_and_length_of_a_schematic():
    from pathlib import Path
    from knit_slice.layout import schematic
    circuit = schematic.read(Path(__file__).resolve().parent / "cases" / "cdl" / "good.cdl")
    print("reading the shared widths and length of the case schematic good.cdl")
    assert frame.shared_width(circuit, ["MN0"]) == 600 and frame.shared_width(circuit, ["MP0"]) == 400
    assert frame.shared_length(circuit) == 130
    with pytest.raises(FrameError, match="MN0, MP0 share a strip and must share one width$"):
        frame.shared_width(circuit, ["MN0", "MP0"])


def test_two_gate_lengths_fail(tmp_path):
    from pathlib import Path
    from knit_slice.layout import schematic
    text = (Path(__file__).resolve().parent / "cases" / "cdl" / "good.cdl").read_text()
    case = tmp_path / "ks_case_1.cdl"
    case.write_text(text.replace("w=400.00n l=130.00n", "w=400.00n l=150.00n"))
    print("reading a schematic whose pMOS is 150 nm long and its nMOS 130 nm")
    with pytest.raises(FrameError, match="all devices must share one length$"):
        frame.shared_length(schematic.read(case))
