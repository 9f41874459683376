"""Pitch and line places of the array tile, shared by the tile and the leaves that abut it, in um."""

# tile outline, origin at its lower left
WIDTH = 4.2
HEIGHT = 4.8

# column lines, met2, the tile's full height
LINE_WIDTH = 0.2
BLA_X = 0.5
BLB_X = WIDTH - BLA_X

# row lines, met1, the tile's full width
VSS_Y = 0.3
RB_Y = 1.6
RS_Y = 3.6
VSS_WIDTH = 0.3
ROW_LINE_WIDTH = 0.2
