"""ks_ppg_1 placement"""

from knit_slice.layout import frame, kit
from knit_slice.layout.frame import FrameError, new_slice
from knit_slice.layout.geometry import box, centred
from knit_slice.layout.primitives import contact, device_strip, gate_pitch

# Diffusion rows, in nm
NMOS_BOTTOM = 820
INVERTER_NMOS_TOP = 1440
ZERO_PMOS_BOTTOM = 2595
REGEN_PMOS_BOTTOM = 2480
INVERTER_PMOS_BOTTOM = 2180

# First column of each group, in nm: the selection, the first REGEN pair, the negation and the inverter
SELECT_COLUMN = 705
REGEN_COLUMN = 4275
NEGATE_COLUMN = 5805
INVERTER_COLUMN = 8355

# Heights of the inner wires, in nm
SELECT_CONTACT_Y = 2100
M_N_WIRE_Y = 2505
M_N_POLY_Y = 1780
M_WIRE_Y = 2250
Q_WIRE_Y = 2240
Q_JOG_Y = 1745

# Metal2 track of each pin, in nm, and its usable Metal1 track
PIN_TRACKS = {"A": 480, "X": 960, "X2": 1440, "B": 1920, "B_N": 2880, "A_N": 3840, "NEG": 6240, "NEG_N": 7200,
              "PP": 9600}
PIN_ROWS = {"A": 1, "X": 3, "X2": 3, "B": 1, "B_N": 1, "A_N": 1, "NEG": 1, "NEG_N": 1, "PP": 4}


def draw(schematic, cell):
    r = kit.rule
    layout = new_slice(schematic.name, cell.sites)
    top = frame.height()
    rail = kit.to_nm(kit.template()["rails"]["width"]) // 2
    pins = kit.template()["pins"]
    across, along = kit.to_nm(pins["landing_across"]), kit.to_nm(pins["landing_along"])
    rows = frame.metal1_tracks()
    size, cap, cont_poly = r("Cnt_a"), r("M1_c1"), r("Cnt_d")
    gate_cap, poly_space = r("Gat_c"), r("Gat_b")
    pad = size + 2 * cont_poly
    half_metal = size // 2 + cap

    # Read the device sizes
    def width_of(*names):
        return frame.shared_width(schematic, names)

    length = frame.shared_length(schematic)
    select, zero, hold = width_of("MN0", "MN1", "MN2", "MN3"), width_of("MP2", "MP3"), width_of("MN4")
    regen, negate, regen_out = width_of("MP0", "MP1"), width_of("MN5", "MN6", "MN7", "MN8"), width_of("MP4", "MP5")
    out_n, out_p = (width_of(name) // schematic.device(name).ng for name in ("MN9", "MP6"))
    pitch = gate_pitch(length)
    half = length // 2

    # Refuse widths that the rows cannot hold
    n_limit = INVERTER_NMOS_TOP
    p_limit = kit.to_nm(kit.template()["pmos_region"]["psd_y"][1]) - r("pSD_i")
    if NMOS_BOTTOM + max(select, hold, negate) > n_limit or out_n > n_limit - NMOS_BOTTOM + 120:
        raise FrameError(f"{schematic.path}: an nMOS width exceeds the row under the NWell")
    if ZERO_PMOS_BOTTOM + zero > p_limit or INVERTER_PMOS_BOTTOM + out_p > p_limit:
        raise FrameError(f"{schematic.path}: a pMOS width exceeds the pMOS implant")
    if REGEN_PMOS_BOTTOM + max(regen, regen_out) + 2 * gate_cap + length + pad // 2 > top - rail:
        raise FrameError(f"{schematic.path}: a REGEN width leaves no room for its cross-coupling")

    def poly(x0, y0, x1, y1):
        layout.rect("GatPoly.drawing", x0, y0, x1, y1)

    def metal(x0, y0, x1, y1):
        layout.rect("Metal1.drawing", x0, y0, x1, y1)

    def poly_contact(x, y, along_x=True):
        layout.add("GatPoly.drawing", centred(x, y, pad, pad))
        contact(layout, x, y)
        if along_x:
            layout.add("Metal1.drawing", centred(x, y, size + 2 * cap, size))
        else:
            layout.add("Metal1.drawing", centred(x, y, size, size + 2 * cap))

    def column_pin(net, x, strap):
        track, row = PIN_TRACKS[net], rows[PIN_ROWS[net]]
        layout.pin(net, box(min(x - size // 2, track - across // 2), min(strap.y0, row - along // 2),
                            max(x + size // 2, track + across // 2), max(strap.y1, row + along // 2)))

    # Place the selection: A | X | M | X2 | B and B_N | X2 | M_N | X | A_N, with the zero-digit pMOS over the first
    # Leave a pitch between the two strips, so that the B and B_N pins are M1.b apart.
    s = [SELECT_COLUMN + k * pitch for k in (0, 1, 2, 4, 5, 6)]
    n_top = NMOS_BOTTOM + select
    under_bar = (NMOS_BOTTOM - gate_cap - poly_space - length, NMOS_BOTTOM - gate_cap - poly_space)
    select_bar = (n_top + r("Gat_d"), n_top + r("Gat_d") + length)
    first = device_strip(layout, "n", s[0], NMOS_BOTTOM, select, ["A", "M", "B"], ["X", "X2"], length,
                         [(NMOS_BOTTOM - under_bar[0], ZERO_PMOS_BOTTOM - n_top),
                          (gate_cap, ZERO_PMOS_BOTTOM - n_top)])
    second = device_strip(layout, "n", s[3], NMOS_BOTTOM, select, ["B_N", "M_N", "A_N"], ["X2", "X"], length,
                          [(gate_cap, select_bar[1] - n_top), (NMOS_BOTTOM - under_bar[0], gate_cap)])
    zero_strip = device_strip(layout, "p", s[0], ZERO_PMOS_BOTTOM, zero, ["VDD", "Z", "M_N"], ["X", "X2"], length)
    x_gate, x2_gate = first.gates
    x2_other, x_other = second.gates

    # Join the X gates under the nMOS row and the X2 gates over it, and contact both for their pins
    poly(x_gate - half, under_bar[0], x_other + half, under_bar[1])
    poly(x2_gate - half, select_bar[0], x2_other + half, select_bar[1])
    # Reach down from each landing until the pad meets M1.d's least area
    least = -(-r("M1_d") * kit.NM // (across * r("grid"))) * r("grid")
    for net, x in (("X", x_gate), ("X2", x2_gate)):
        poly_contact(x, SELECT_CONTACT_Y, along_x=False)
        row = rows[PIN_ROWS[net]]
        layout.pin(net, box(min(x - size // 2, PIN_TRACKS[net] - across // 2), row + along // 2 - least,
                            max(x + size // 2, PIN_TRACKS[net] + across // 2), row + along // 2))

    # Draw the selection pins on their columns
    for net, strip, index in (("A", first, 0), ("B", first, 2), ("B_N", second, 0), ("A_N", second, 2)):
        column_pin(net, strip.columns[index], strip.straps[index])

    # Tie the zero-digit pMOS's source to VDD
    # Widen the series node's strap, which joins nothing, to M1.d's least area
    metal(s[0] - size // 2, zero_strip.straps[0].y0, s[0] + size // 2, top)
    series = zero_strip.straps[1]
    metal(s[1] - size // 2 - cap, series.y0 - cap, s[1] + size // 2 + cap, series.y1 + cap)

    # Wire M_N of the selection: both drains to a wire over the gap, then down onto poly that runs to the REGEN pair
    m_n_wire = (M_N_WIRE_Y - size // 2, M_N_WIRE_Y + size // 2)
    m_n_via = (x_other + s[5]) // 2 - (x_other + s[5]) // 2 % r("grid")
    metal(s[2] - size // 2, m_n_wire[0], s[2] + size // 2, zero_strip.straps[2].y1)
    metal(s[4] - size // 2, second.straps[1].y0, s[4] + size // 2, m_n_wire[1])
    metal(s[2] - size // 2, m_n_wire[0], m_n_via + size // 2, m_n_wire[1])
    poly_contact(m_n_via, M_N_WIRE_Y)
    m_n_poly = (M_N_POLY_Y, M_N_POLY_Y + length)
    poly(m_n_via - half, m_n_poly[0], m_n_via + half, M_N_WIRE_Y)

    # Run M of the selection under the nMOS row to the REGEN pair
    m_band = (rail + r("M1_e"), rail + r("M1_e") + r("M1_a"))
    metal(s[1] - size // 2, m_band[0], s[1] + size // 2, first.straps[1].y1)

    # Place the first REGEN pair, M | M_N | VDD | M | M_N, with MN4 under it, M | M_N | VSS
    g = [REGEN_COLUMN + k * pitch for k in range(3)]
    regen_top = REGEN_PMOS_BOTTOM + regen
    cross_bar = (regen_top + gate_cap + poly_space, regen_top + gate_cap + poly_space + length)
    cross_contact_y = top - rail - r("M1_b") - size // 2
    m_pad = (M_WIRE_Y - pad // 2, M_WIRE_Y + pad // 2)
    holder = device_strip(layout, "n", g[0], NMOS_BOTTOM, hold, ["M", "VSS"], ["M_N"], length,
                          [(gate_cap, REGEN_PMOS_BOTTOM - NMOS_BOTTOM - hold)])
    pair = device_strip(layout, "p", g[0], REGEN_PMOS_BOTTOM, regen, ["M", "VDD", "M_N"], ["M_N", "M"], length,
                        [(gate_cap, cross_bar[1] - regen_top), (REGEN_PMOS_BOTTOM - m_pad[0], gate_cap)])
    m_n_gate, m_gate = pair.gates
    if m_pad[0] - poly_space < m_n_poly[1]:
        raise FrameError(f"{schematic.path}: the M contact under the REGEN pair meets the M_N poly")

    # Bring M_N's poly to the REGEN gate and on to the negation's gates, under every strap it crosses
    # Cross-couple M_N over the pair to its drain
    poly(m_n_via - half, m_n_poly[0], m_n_gate + half, m_n_poly[1])
    poly(m_n_gate - half, cross_bar[0], m_gate + half + poly_space + pad, cross_bar[1])
    # Set the contact past the M gate's end by Gat.b, as ks_xor2_1 sets its h1 contact
    cross_x = m_gate + half + poly_space + size // 2 + cont_poly
    layout.add("GatPoly.drawing", centred(cross_x, cross_contact_y, pad, pad))
    contact(layout, cross_x, cross_contact_y)
    layout.add("Metal1.drawing", centred(cross_x, cross_contact_y, size + 2 * cap, size))
    metal(g[2] - size // 2, pair.straps[2].y0, g[2] + size // 2, cross_contact_y + size // 2)

    # Join M's drains through the gap, to the band under the row and to the M gate's contact
    metal(g[0] - size // 2, m_band[0], g[0] + size // 2, pair.straps[0].y1)
    metal(s[1] - size // 2, m_band[0], g[0] + size // 2, m_band[1])
    poly_contact(m_gate, M_WIRE_Y)
    # Keep the drop's bottom contact M1.b from the VSS strap
    m_drop = g[1] + size // 2 + r("M1_b") + half_metal
    metal(g[0] - size // 2, M_WIRE_Y - size // 2, m_drop + size // 2, M_WIRE_Y + size // 2)

    # Tie the sources
    metal(g[1] - size // 2, 0, g[1] + size // 2, holder.straps[1].y1)
    metal(g[1] - size // 2, pair.straps[1].y0, g[1] + size // 2, top)

    # Place the negation after ks_xor2_1: Q | M | NEG | M_N | Q_N | M | NEG_N | M_N | Q, with its REGEN pair above
    c = [NEGATE_COLUMN + k * pitch for k in range(5)]
    negate_top = NMOS_BOTTOM + negate
    negate_n_bar = (m_n_poly[0], m_n_poly[1])
    if negate_n_bar[0] < negate_top + gate_cap + poly_space:
        raise FrameError(f"{schematic.path}: the M_N poly does not clear the negation's M gates")
    m_contact_y = rail + r("M1_b") + size // 2
    m_bar = (m_contact_y - size // 2 - cont_poly, m_contact_y - size // 2 - cont_poly + length)
    low_cap = NMOS_BOTTOM - m_bar[1] - poly_space
    strip = device_strip(layout, "n", c[0], NMOS_BOTTOM, negate, ["Q", "NEG", "Q_N", "NEG_N", "Q"],
                         ["M", "M_N", "M", "M_N"], length,
                         [(NMOS_BOTTOM - m_bar[0], gate_cap), (low_cap, negate_n_bar[1] - negate_top)] * 2)
    n1, n2, n3, n4 = strip.gates

    # Take M down beside the REGEN pair to the bar under the negation
    layout.add("GatPoly.drawing", centred(m_drop, m_contact_y, pad, pad))
    contact(layout, m_drop, m_contact_y)
    layout.add("Metal1.drawing", centred(m_drop, m_contact_y, size + 2 * cap, size))
    metal(m_drop - size // 2, m_contact_y - size // 2, m_drop + size // 2, M_WIRE_Y + size // 2)
    poly(m_drop, m_bar[0], n3 + half, m_bar[1])

    # Extend M_N's poly over the negation strip to its last M_N gate
    poly(m_n_gate, negate_n_bar[0], n4 + half, negate_n_bar[1])

    # Draw the negation's REGEN pair as in ks_xor2_1: Q | gate Q_N | VDD | gate Q | Q_N
    out_top = REGEN_PMOS_BOTTOM + regen_out
    h2_pad_y = negate_n_bar[1] + poly_space + size // 2 + cont_poly
    out_bar = (out_top + gate_cap + poly_space, out_top + gate_cap + poly_space + length)
    h1_pad_x = n2 + half + poly_space + size // 2 + cont_poly
    regen2 = device_strip(layout, "p", c[0], REGEN_PMOS_BOTTOM, regen_out, ["Q", "VDD", "Q_N"], ["Q_N", "Q"], length,
                          [(gate_cap, out_bar[1] - out_top), (REGEN_PMOS_BOTTOM - h2_pad_y, gate_cap)])
    h1, h2 = regen2.gates
    poly(h1 - half, out_bar[0], h1_pad_x, out_bar[1])
    layout.add("GatPoly.drawing", centred(h1_pad_x, cross_contact_y, pad, pad))
    contact(layout, h1_pad_x, cross_contact_y)
    layout.add("Metal1.drawing", centred(h1_pad_x, cross_contact_y, size + 2 * cap, size))
    h2_contact_x = h2 + half - size // 2 - cont_poly
    layout.add("GatPoly.drawing", centred(h2_contact_x, h2_pad_y, pad, pad))
    contact(layout, h2_contact_x, h2_pad_y)
    layout.add("Metal1.drawing", centred(h2_contact_x, h2_pad_y, size, size + 2 * cap))

    # Wire Q: both strip ends through a loop under the strip, up to its pMOS drain and the h2 gate
    loop = (rail + r("M1_e"), rail + r("M1_e") + r("M1_a"))
    metal(c[0] - size // 2, loop[0], c[4] + size // 2, loop[1])
    metal(c[0] - size // 2, loop[0], c[0] + size // 2, regen2.straps[0].y1)
    metal(c[4] - size // 2, loop[0], c[4] + size // 2, Q_WIRE_Y + size // 2)
    metal(c[0] - size // 2, h2_pad_y - size // 2, h2_contact_x + size // 2, h2_pad_y + size // 2)

    # Wire Q_N: the middle column up through its pMOS drain to the h1 gate contact
    metal(c[2] - size // 2, strip.straps[2].y0, c[2] + size // 2, cross_contact_y + size // 2)

    # Tie the negation's REGEN source to VDD
    metal(regen2.columns[1] - size // 2, regen2.straps[1].y0, regen2.columns[1] + size // 2, top)

    # Draw the NEG and NEG_N pins on their columns
    column_pin("NEG", c[1], strip.straps[1])
    column_pin("NEG_N", c[3], strip.straps[3])

    # Place the inverter in two fingers, PP | Q | rails | Q | PP, and bring Q to its gates on poly under the PP strap
    i = [INVERTER_COLUMN + k * pitch for k in range(3)]
    out_n_bottom = INVERTER_NMOS_TOP - out_n
    out_n_strip = device_strip(layout, "n", i[0], out_n_bottom, out_n, ["PP", "VSS", "PP"], ["Q", "Q"], length,
                               [(gate_cap, INVERTER_PMOS_BOTTOM - INVERTER_NMOS_TOP)] * 2)
    out_p_strip = device_strip(layout, "p", i[0], INVERTER_PMOS_BOTTOM, out_p, ["PP", "VDD", "PP"], ["Q", "Q"],
                               length)
    q_gate = out_n_strip.gates[1]
    # Keep the contact clear of the M_N poly's end beside it and of the PP strap, and drop to the jog under PP
    q_via = n4 + half + poly_space + length // 2
    if q_via + half_metal + r("M1_b") > i[0] - size // 2:
        raise FrameError(f"{schematic.path}: the Q contact does not fit between the negation and the PP strap")
    poly_contact(q_via, Q_WIRE_Y)
    poly(q_via - half, Q_JOG_Y, q_via + half, Q_WIRE_Y)
    poly(q_via - half, Q_JOG_Y, q_gate + half, Q_JOG_Y + length)
    metal(c[4] - size // 2, Q_WIRE_Y - size // 2, q_via, Q_WIRE_Y + size // 2)

    # Join PP's drains across the gap and tie the sources
    for x in (i[0], i[2]):
        metal(x - size // 2, out_n_strip.straps[0].y0, x + size // 2, out_p_strip.straps[0].y1)
    pp_wire = out_n_strip.straps[0].y1 + r("M1_b")
    metal(i[0] - size // 2, pp_wire, i[2] + size // 2, pp_wire + size)
    metal(i[1] - size // 2, 0, i[1] + size // 2, out_n_strip.straps[1].y1)
    metal(i[1] - size // 2, out_p_strip.straps[1].y0, i[1] + size // 2, top)
    column_pin("PP", i[2], out_p_strip.straps[2])
    return layout
