"""ks_regen_1 placement"""

from knit_slice.layout import frame, kit
from knit_slice.layout.frame import FrameError, new_slice
from knit_slice.layout.geometry import box, centred
from knit_slice.layout.primitives import contact, device_strip, gate_pitch

# First strip column, in nm
FIRST_COLUMN = 460

# Metal2 track of each pin, counted from the left, and its usable Metal1 track
PIN_TRACKS = {"A": 0, "Y_N": 6, "Y": 8}
PIN_ROWS = {"A": 2, "Y_N": 4, "Y": 4}


def draw(schematic, cell):
    r = kit.rule
    layout = new_slice(schematic.name, cell.sites)
    top = frame.height()
    width = cell.sites * frame.site_width()
    ties, pmos_region = kit.template()["ties"], kit.template()["pmos_region"]
    rail = kit.to_nm(kit.template()["rails"]["width"]) // 2
    ptap_top, ntap_bottom = kit.to_nm(ties["ptap_active"][1]), kit.to_nm(ties["ntap_active"][0])
    well_bottom = kit.to_nm(kit.template()["nwell"]["bottom"])
    tie_implant_top = kit.to_nm(ties["psd_y"][1])
    p_implant = [kit.to_nm(y) for y in pmos_region["psd_y"]]
    tracks = frame.metal2_tracks(layout)
    rows = frame.metal1_tracks()
    pins = kit.template()["pins"]
    landing_across, landing_along = kit.to_nm(pins["landing_across"]), kit.to_nm(pins["landing_along"])
    size, cap, cont_poly = r("Cnt_a"), r("M1_c1"), r("Cnt_d")
    gate_cap, poly_space, poly_active = r("Gat_c"), r("Gat_b"), r("Gat_d")
    metal_space, metal_width = r("M1_b"), r("M1_a")
    pad = size + 2 * cont_poly
    half_contact_metal = size // 2 + cap

    # Read the device sizes
    def width_of(*names):
        return frame.shared_width(schematic, names)

    length = frame.shared_length(schematic)
    in_n, in_p = width_of("MN0"), width_of("MP0")
    pull_down, regen = width_of("MN1", "MN2"), width_of("MP1", "MP2")
    out_n, out_p = width_of("MN3", "MN4"), width_of("MP3", "MP4")
    pitch = gate_pitch(length)

    # Stack the rows and poly levels
    # Hold every nMOS gate pSD.j off the tie implant and every pMOS gate pSD.i inside its implant, which is
    # further than Gat.d and NW.c alone would place the diffusion.
    under_bar = (ptap_top + poly_active, ptap_top + poly_active + length)
    n_bottom = max(under_bar[1] + poly_active, tie_implant_top + r("pSD_j"))
    n_top = n_bottom + pull_down
    a_i_bar = (n_top + gate_cap + poly_space, n_top + gate_cap + poly_space + length)
    a_i_contact_y = a_i_bar[1] - pad // 2
    q_n_pad_bottom = a_i_bar[1] + poly_space
    q_n_contact_y = max(q_n_pad_bottom + pad // 2, a_i_contact_y + 2 * half_contact_metal + metal_space)
    q_n_bar = (q_n_pad_bottom, q_n_pad_bottom + length)
    p_bottom = q_n_bar[1] + poly_space + gate_cap
    p_top = p_bottom + regen
    q_bar = (ntap_bottom - poly_active - length, ntap_bottom - poly_active)
    q_contact_y = top - rail - metal_space - half_contact_metal
    p_limit = p_implant[1] - r("pSD_i")
    out_p_top = min(q_bar[0] - poly_active, p_limit)
    out_p_bottom = out_p_top - out_p
    pin_y = {pin: rows[index] for pin, index in PIN_ROWS.items()}

    # Refuse widths that the stack cannot hold
    least_p_bottom = max(well_bottom + r("NW_c"), p_implant[0] + r("pSD_i"))
    if n_bottom + max(in_n, pull_down, out_n) > min(well_bottom - r("NW_d"), p_implant[0] - r("pSD_j")):
        raise FrameError(f"{schematic.path}: an nMOS width exceeds the row under the NWell")
    if n_bottom + in_n + poly_active > a_i_contact_y - pad // 2:
        raise FrameError(f"{schematic.path}: MN0 width {in_n / 1000} um leaves no room for the A_I contact")
    if p_bottom < least_p_bottom or p_top + gate_cap + poly_space > q_bar[0] or p_top > p_limit:
        raise FrameError(f"{schematic.path}: the REGEN width {regen / 1000} um does not fit under the Q bar")
    if p_bottom + in_p > p_limit:
        raise FrameError(f"{schematic.path}: MP0 width {in_p / 1000} um does not fit in the pMOS implant")
    if out_p_bottom < least_p_bottom:
        raise FrameError(f"{schematic.path}: output pMOS width {out_p / 1000} um exceeds the "
                         f"{(out_p_top - least_p_bottom) / 1000} um that the pMOS row holds")
    if pin_y["A"] - pad // 2 < n_bottom + in_n + poly_active or pin_y["A"] + pad // 2 > p_bottom - poly_active:
        raise FrameError(f"{schematic.path}: the A contact does not fit between the input inverter's rows")

    # Place the columns
    # Widen the gap before the output pair so that Q_N can change from poly to Metal1 between Y_N's bypass and
    # the Q gate, since it must pass under the one and over the other.
    c0, c1, c2, c3, c4 = (FIRST_COLUMN + k * pitch for k in range(5))
    bypass_x = c4 + size // 2 + metal_space + metal_width // 2
    q_n_via_x = bypass_x + metal_width // 2 + metal_space + size // 2
    c5 = q_n_via_x + pad // 2 + poly_space + length // 2 - pitch // 2
    c6, c7 = c5 + pitch, c5 + 2 * pitch
    edge = size // 2 + r("Cnt_c") + r("Act_b")
    if c0 < edge or c7 > width - edge:
        raise FrameError(f"{schematic.path}: the strips need more than {cell.sites} sites")

    # Draw the input inverter: VSS/VDD | A | A_I
    mn0 = device_strip(layout, "n", c0, n_bottom, in_n, ["VSS", "A_I"], ["A"], length,
                       [(n_bottom - under_bar[0], p_bottom - n_bottom - in_n)])
    mp0 = device_strip(layout, "p", c0, p_bottom, in_p, ["VDD", "A_I"], ["A"], length, [(gate_cap, gate_cap)])
    g0 = mn0.gates[0]

    # Draw the pull-downs: Q_N | A | VSS | A_I | Q
    pulls = device_strip(layout, "n", c2, n_bottom, pull_down, ["Q_N", "VSS", "Q"], ["A", "A_I"], length,
                         [(n_bottom - under_bar[0], gate_cap), (gate_cap, a_i_bar[1] - n_top)])
    g2, g3 = pulls.gates

    # Draw MP1: VDD | Q_N | Q
    mp1 = device_strip(layout, "p", c3, p_bottom, regen, ["VDD", "Q"], ["Q_N"], length,
                       [(p_bottom - q_n_bar[0], gate_cap)])

    # Draw MP2 as its own strip over MP1's VDD column: Q_N | Q | VDD
    device_strip(layout, "p", c2, p_bottom, regen, ["Q_N", "VDD"], ["Q"], length, [(gate_cap, q_bar[1] - p_top)])

    # Draw the output pair: Y_N | Q | VSS/VDD | Q_N | Y
    out_n_strip = device_strip(layout, "n", c5, n_bottom, out_n, ["Y_N", "VSS", "Y"], ["Q", "Q_N"], length,
                               [(gate_cap, out_p_bottom - n_bottom - out_n)] * 2)
    out_p_strip = device_strip(layout, "p", c5, out_p_bottom, out_p, ["Y_N", "VDD", "Y"], ["Q", "Q_N"], length,
                               [(gate_cap, q_bar[1] - out_p_top), (gate_cap, gate_cap)])
    g5, g6 = out_n_strip.gates

    # Check the Q_N wire clearance
    q_n_metal = (q_n_contact_y - half_contact_metal - metal_space, q_n_contact_y + half_contact_metal + metal_space)
    if out_n_strip.straps[0].y1 > q_n_metal[0] or out_p_strip.straps[0].y0 < q_n_metal[1]:
        raise FrameError(f"{schematic.path}: the output straps leave no room for the Q_N wire between the rows")

    # Join the A gates under the nMOS row
    layout.rect("GatPoly.drawing", g0 - length // 2, under_bar[0], g2 + length // 2, under_bar[1])

    # Contact the A gate
    a_x = c1 - size // 2 - metal_space - size // 2
    layout.add("GatPoly.drawing", centred(a_x, pin_y["A"], pad, pad))
    contact(layout, a_x, pin_y["A"])

    # Route A_I over the A gate's end
    a_i_x = g0 + length // 2 + poly_space + pad // 2
    layout.rect("GatPoly.drawing", a_i_x - pad // 2, a_i_bar[1] - pad, a_i_x + pad // 2, a_i_bar[1])
    layout.rect("GatPoly.drawing", a_i_x, a_i_bar[0], g3 + length // 2, a_i_bar[1])
    contact(layout, a_i_x, a_i_contact_y)
    layout.rect("Metal1.drawing", c1 - size // 2, a_i_contact_y - half_contact_metal,
                a_i_x + size // 2, a_i_contact_y + half_contact_metal)

    # Route Q_N to the MP1 and output gates
    q_n_x = g2 - length // 2 - poly_space - pad // 2
    layout.rect("GatPoly.drawing", q_n_x - pad // 2, q_n_pad_bottom, q_n_via_x + pad // 2, q_n_bar[1])
    for x in (q_n_x, q_n_via_x):
        layout.rect("GatPoly.drawing", x - pad // 2, q_n_pad_bottom, x + pad // 2, q_n_contact_y + pad // 2)
        contact(layout, x, q_n_contact_y)
    q_n_gate_x = c7 - size // 2 - metal_space - size // 2
    layout.add("GatPoly.drawing", centred(q_n_gate_x, q_n_contact_y, pad, pad))
    contact(layout, q_n_gate_x, q_n_contact_y)
    layout.rect("Metal1.drawing", q_n_x - size // 2, q_n_contact_y - half_contact_metal,
                c2 + size // 2, q_n_contact_y + half_contact_metal)
    layout.rect("Metal1.drawing", q_n_via_x - size // 2, q_n_contact_y - half_contact_metal,
                q_n_via_x + size // 2, q_n_contact_y + half_contact_metal)
    layout.rect("Metal1.drawing", q_n_via_x, q_n_contact_y - metal_width // 2,
                q_n_gate_x, q_n_contact_y + metal_width // 2)
    layout.rect("Metal1.drawing", q_n_gate_x - size // 2, q_n_contact_y - half_contact_metal,
                q_n_gate_x + size // 2, q_n_contact_y + half_contact_metal)

    # Route Q over the REGEN pair
    layout.rect("GatPoly.drawing", g2 - length // 2, q_bar[0], g5 + length // 2, q_bar[1])
    q_x = g3 + length // 2 + poly_space + pad // 2
    layout.rect("GatPoly.drawing", q_x - pad // 2, q_contact_y - pad // 2, q_x + pad // 2, q_bar[1])
    contact(layout, q_x, q_contact_y)
    layout.rect("Metal1.drawing", c4 - size // 2, mp1.straps[1].y1, c4 + size // 2, q_contact_y + half_contact_metal)
    layout.rect("Metal1.drawing", c4, q_contact_y - half_contact_metal,
                q_x + size // 2, q_contact_y + half_contact_metal)

    # Join the drain columns across the gap
    # Take the Q_N column's upper end from MP1's straps, which lie level with MP2's.
    for x, n_strap, p_strap in ((c1, mn0.straps[1], mp0.straps[1]), (c2, pulls.straps[0], mp1.straps[0]),
                                (c4, pulls.straps[2], mp1.straps[1]), (c7, out_n_strip.straps[2],
                                                                      out_p_strip.straps[2])):
        layout.rect("Metal1.drawing", x - size // 2, n_strap.y1 - size, x + size // 2, p_strap.y0 + size)

    # Bypass Y_N around the Q_N crossing
    n_end, p_end = out_n_strip.straps[0].y1, out_p_strip.straps[0].y0
    layout.rect("Metal1.drawing", bypass_x - metal_width // 2, n_end - metal_width, c5 + size // 2, n_end)
    layout.rect("Metal1.drawing", bypass_x - metal_width // 2, n_end - metal_width,
                bypass_x + metal_width // 2, p_end + metal_width)
    layout.rect("Metal1.drawing", bypass_x - metal_width // 2, p_end, c5 + size // 2, p_end + metal_width)

    # Tie the source columns to the rails
    for x, n_strap, p_strap in ((c0, mn0.straps[0], mp0.straps[0]), (c3, pulls.straps[1], mp1.straps[0]),
                                (c6, out_n_strip.straps[1], out_p_strip.straps[1])):
        layout.rect("Metal1.drawing", x - size // 2, 0, x + size // 2, n_strap.y1)
        layout.rect("Metal1.drawing", x - size // 2, p_strap.y0, x + size // 2, top)

    # Draw the pins on their Metal2 tracks
    track = {pin: tracks[index] for pin, index in PIN_TRACKS.items()}
    layout.pin("A", box(track["A"] - landing_across // 2, pin_y["A"] - landing_along // 2,
                        a_x + size // 2, pin_y["A"] + landing_along // 2))
    for pin, x in (("Y_N", c5), ("Y", c7)):
        layout.pin(pin, box(min(x - size // 2, track[pin] - landing_across // 2), pin_y[pin] - landing_along // 2,
                            max(x + size // 2, track[pin] + landing_across // 2), pin_y[pin] + landing_along // 2))
    return layout
