"""Slice frame: rails, ties, wells and the checks a slice must pass"""

from . import kit
from .geometry import Layout, Rect, box, centred
from .primitives import contact


class FrameError(Exception):
    pass


def t():
    return kit.template()


def nm(value):
    return kit.to_nm(value)


def site_width():
    return nm(t()["site"]["width"])


def height():
    return nm(t()["site"]["height"])


def new_slice(name, sites, pmos=True):
    """Start a slice of the given number of sites with its rails, ties and wells."""
    if isinstance(sites, bool) or not isinstance(sites, int) or sites < 1:
        raise FrameError(f"{name}: a slice is a whole number of sites, not {sites!r}")
    layout = Layout(name)
    layout.sites = sites
    width = sites * site_width()
    top = height()
    rails, ties, well = t()["rails"], t()["ties"], t()["nwell"]

    # Draw the supply rails
    half = nm(rails["width"]) // 2
    layout.pin("VSS", box(0, nm(rails["vss_y"]) - half, width, nm(rails["vss_y"]) + half))
    layout.pin("VDD", box(0, nm(rails["vdd_y"]) - half, width, nm(rails["vdd_y"]) + half))

    # Tie the substrate and the well under each rail
    for low, high in (ties["ptap_active"], ties["ntap_active"]):
        layout.rect("Activ.drawing", 0, nm(low), width, nm(high))
    grow = nm(ties["psd_past_side"])
    psd_low, psd_high = ties["psd_y"]
    layout.rect("pSD.drawing", -grow, nm(psd_low), width + grow, nm(psd_high))
    for k in range(sites):
        x = k * site_width() + nm(ties["contact_x_in_site"])
        for y in ties["contact_y"]:
            contact(layout, x, nm(y))

    # Draw the NWell and the pMOS implant
    past = nm(well["past_side"])
    layout.rect("NWell.drawing", -past, nm(well["bottom"]), width + past, top + nm(well["above_top_edge"]))
    if pmos:
        region = t()["pmos_region"]
        grow = nm(region["psd_past_side"])
        layout.rect("pSD.drawing", -grow, nm(region["psd_y"][0]), width + grow, nm(region["psd_y"][1]))

    layout.add(t()["boundary"]["layer"], box(0, 0, width, top))
    return layout


def shared_width(schematic, names):
    """The one width, in nm, of the named devices, which share a strip."""
    widths = {schematic.device(name).w for name in names}
    if len(widths) != 1:
        raise FrameError(f"{schematic.path}: {', '.join(names)} share a strip and must share one width")
    return kit.to_nm(widths.pop() * 1e6)


def shared_length(schematic):
    """The one gate length, in nm, of every device of a slice."""
    lengths = {device.l for device in schematic.devices}
    if len(lengths) != 1:
        raise FrameError(f"{schematic.path}: all devices must share one length")
    return kit.to_nm(lengths.pop() * 1e6)


def metal2_tracks(layout):
    tracks = t()["tracks"]
    pitch, offset = nm(tracks["metal2_pitch"]), nm(tracks["metal2_offset"])
    width = layout.sites * site_width()
    return [x for x in range(offset, width + 1, pitch) if 0 < x < width]


def metal1_tracks():
    return [nm(y) for y in t()["tracks"]["metal1_usable"]]


def landings(layout, rect):
    """Via1 landings on the pin grid that a Metal1 pin rectangle holds."""
    pins = t()["pins"]
    across, along = nm(pins["landing_across"]), nm(pins["landing_along"])
    found = []
    for x in metal2_tracks(layout):
        for y in metal1_tracks():
            for w, h in ((across, along), (along, across)):
                if rect.contains(centred(x, y, w, h)):
                    found.append((x, y))
                    break
    return found


def subtract(rect, cut):
    """The parts of rect that lie outside cut, as rectangles."""
    if not rect.overlaps(cut):
        return [rect]
    parts = []
    if rect.x0 < cut.x0:
        parts.append(Rect(rect.x0, rect.y0, cut.x0, rect.y1))
    if cut.x1 < rect.x1:
        parts.append(Rect(cut.x1, rect.y0, rect.x1, rect.y1))
    x0, x1 = max(rect.x0, cut.x0), min(rect.x1, cut.x1)
    if rect.y0 < cut.y0:
        parts.append(Rect(x0, rect.y0, x1, cut.y0))
    if cut.y1 < rect.y1:
        parts.append(Rect(x0, cut.y1, x1, rect.y1))
    return parts


def uncovered(rect, regions):
    parts = [rect]
    for region in regions:
        parts = [piece for part in parts for piece in subtract(part, region)]
    return parts


def allowed(width):
    """Per layer, the regions past the outline that the template itself draws: rails, ties, well and implants."""
    top = height()
    rails, ties, well, region = t()["rails"], t()["ties"], t()["nwell"], t()["pmos_region"]
    half = nm(rails["width"]) // 2
    rail_rects = [Rect(0, nm(rails[key]) - half, width, nm(rails[key]) + half) for key in ("vss_y", "vdd_y")]
    tie_rows = [Rect(0, nm(low), width, nm(high)) for low, high in (ties["ptap_active"], ties["ntap_active"])]
    grow, region_grow = nm(ties["psd_past_side"]), nm(region["psd_past_side"])
    past = nm(well["past_side"])
    return {
        "Metal1.drawing": rail_rects,
        "Metal1.pin": rail_rects,
        "Activ.drawing": tie_rows,
        "Cont.drawing": tie_rows,
        "pSD.drawing": [Rect(-grow, nm(ties["psd_y"][0]), width + grow, nm(ties["psd_y"][1])),
                        Rect(-region_grow, nm(region["psd_y"][0]), width + region_grow, nm(region["psd_y"][1]))],
        "NWell.drawing": [Rect(-past, nm(well["bottom"]), width + past, top + nm(well["above_top_edge"]))],
    }


def check(layout, signal_pins, supplies=("VDD", "VSS")):
    """Return the frame's objections to a slice; an empty list means it fits."""
    problems = []
    width = layout.sites * site_width()
    top = height()
    outline = Rect(0, 0, width, top)
    well = t()["nwell"]
    rules = kit.rule

    # Put every edge on the manufacturing grid
    grid = rules("grid")
    for layer, rects in layout.shapes.items():
        for rect in rects:
            if any(value % grid for value in (rect.x0, rect.y0, rect.x1, rect.y1)):
                problems.append(f"{layer} shape {rect} is off the {grid} nm grid")

    # Keep every shape and label inside the outline, but for what the template draws past it
    extra = allowed(width)
    for layer, rects in layout.shapes.items():
        for rect in rects:
            if uncovered(rect, [outline] + extra.get(layer, [])):
                problems.append(f"{layer} shape {rect} leaves the slice outline")
    for label in layout.labels:
        spot = Rect(label.x, label.y, label.x + 1, label.y + 1)
        if uncovered(spot, [outline] + extra.get(label.layer.replace(".text", ".pin"), [])):
            problems.append(f"label {label.text} at ({label.x}, {label.y}) leaves the slice outline")

    # Draw pins for ports only
    for net in layout.pins:
        if net not in signal_pins and net not in supplies:
            problems.append(f"pin {net} is not a port of the schematic")

    # Keep inner Metal1 off the rails' spacing zone and off the cell sides
    half = nm(t()["rails"]["width"]) // 2
    space, wide_space, run = rules("M1_b"), rules("M1_e"), rules("M1_e_cr")
    for rect in layout.shapes.get("Metal1.drawing", []):
        touches_rail = rect.y0 <= half or rect.y1 >= top - half
        if touches_rail:
            continue
        if rect.y0 < half + space or rect.y1 > top - half - space:
            problems.append(f"Metal1 {rect} is closer to a rail than M1.b")
        elif rect.width > run and (rect.y0 < half + wide_space or rect.y1 > top - half - wide_space):
            problems.append(f"Metal1 {rect} runs beside a rail for more than {run / kit.NM} um closer than M1.e")
        if rect.x0 < space // 2 or rect.x1 > width - space // 2:
            problems.append(f"Metal1 {rect} is closer to the slice side than half of M1.b")

    # Keep nMOS diffusion out of the well and pMOS diffusion inside it; tie fingers touch a tie row
    bottom = nm(well["bottom"])
    ties = [nm(v) for v in t()["ties"]["ptap_active"] + t()["ties"]["ntap_active"]]
    implant = layout.shapes.get("pSD.drawing", [])
    for rect in layout.shapes.get("Activ.drawing", []):
        if rect.y0 <= ties[1] or rect.y1 >= ties[2]:
            continue
        if rect.y1 > bottom - rules("NW_d") and rect.y0 < bottom + rules("NW_c"):
            problems.append(f"diffusion {rect} straddles the NWell edge at {bottom / kit.NM} um")
        elif any(rect.overlaps(region) for region in implant) and rect.y1 <= bottom:
            problems.append(f"pMOS diffusion {rect} lies outside the NWell")
        elif not any(rect.overlaps(region) for region in implant) and rect.y0 >= bottom:
            problems.append(f"nMOS diffusion {rect} lies inside the NWell")

    # Put every signal pin on the pin grid
    for net in signal_pins:
        shapes = [rect for layer, rect in layout.pins.get(net, []) if layer == "Metal1"]
        if not shapes:
            problems.append(f"pin {net} is not drawn on Metal1")
        elif not any(landings(layout, rect) for rect in shapes):
            problems.append(f"pin {net} holds no Via1 landing on a Metal2 and a usable Metal1 track")
    return problems
