"""ks_badpin_1 placement"""

from knit_slice.layout import kit
from knit_slice.layout.frame import metal1_tracks, metal2_tracks, new_slice
from knit_slice.layout.geometry import centred

OFFSET = 100


def draw(schematic, cell):
    layout = new_slice(schematic.name, cell.sites)
    pins = kit.template()["pins"]
    across, along = kit.to_nm(pins["landing_across"]), kit.to_nm(pins["landing_along"])

    # Draw pin A as one landing, moved 0.1 um right of the only inner Metal2 track
    track = metal2_tracks(layout)[0]
    layout.pin("A", centred(track + OFFSET, metal1_tracks()[0], across, along))
    return layout
