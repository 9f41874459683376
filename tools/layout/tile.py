"""Pitch and line places of the array tile, shared by the tile and the leaves that abut it, in um."""

# tile outline, origin at its lower left
WIDTH = 3.6
HEIGHT = 4.0

# column lines, met2, the tile's full height
LINE_WIDTH = 0.26
BLA_X = 0.5
BLB_X = WIDTH - BLA_X

# row lines, met1, the tile's full width
VSS_Y = 0.27
RB_Y = 1.38
RS_Y = 3.16
VSS_WIDTH = 0.3
ROW_LINE_WIDTH = 0.26

# the tile's nsdm and psdm reach its sides, psdm below IMPLANT_Y and nsdm above it; every other
# shape but the lines keeps at least half its own spacing rule from the outline
IMPLANT_Y = 0.55
