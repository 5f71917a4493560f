# Floorplan, tracks and fill shared by every design under flow/

export PLATFORM = ihp-sg13g2

# Put the core on the 0.48 um site grid and the 0.42 um Metal1 grid, 24 um inside the die
export DIE_AREA = 0 0 148.8 147.42
export CORE_AREA = 24.0 22.68 124.8 124.74

# Lay Metal2 tracks on the site grid and Metal1 and Metal3 tracks on the pin rows
export MAKE_TRACKS = $(KNIT_ROOT)/flow/make_tracks.tcl

# Fill with plain fill cells, since the kit's decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export PLACE_DENSITY = 0.60
export OR_SEED = 1
