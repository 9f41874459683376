"""Layout of tp_colmux, the pass pair under one array column, as wide as the tile."""
from layout import primitives as p
from layout import tile

NAME = "tp_colmux"

W = 0.42
L = 0.5
COLUMN_WIDTH = p.COLUMN_WIDTH
LINE_WIDTH = 0.26
TAP_HEIGHT = 0.41

# everything but the column lines keeps this far below the tile, so the nwell clears the tile's
# ndiff and taps by the well rules whatever the tile draws at its lower edge
WELL_TOP_SPACE = 0.41
DIFF_TOP_SPACE = WELL_TOP_SPACE + (p.NWELL_WIDTH - W) / 2

# horizontal lines, as depths below the top edge
GATE_DEPTH = DIFF_TOP_SPACE + W + p.POLY_CONTACT_PDIFF_SPACE + p.LICON_SIZE / 2
VDDA_DEPTH = GATE_DEPTH + 0.545
OUTA_DEPTH = VDDA_DEPTH + 0.455
OUTB_DEPTH = OUTA_DEPTH + 0.5
HEIGHT = p.snap(OUTB_DEPTH + 0.34)

# line places in the cell, origin at its lower left
VDDA_Y = p.snap(HEIGHT - VDDA_DEPTH)
OUTA_Y = p.snap(HEIGHT - OUTA_DEPTH)
OUTB_Y = p.snap(HEIGHT - OUTB_DEPTH)
GATE_Y = p.snap(HEIGHT - GATE_DEPTH)
LINES_Y = {"vdda": VDDA_Y, "outa": OUTA_Y, "outb": OUTB_Y}
VDDA_WIDTH = 0.3
COL_SEL_X = p.snap(tile.WIDTH / 2)


def source_drain_x(bitline_x, inward):
    """x of the diffusion's left edge for a device whose outer column sits on bitline_x."""
    offset = p.LICON_DIFF_END + p.LICON_SIZE / 2
    if inward:
        return p.snap(bitline_x - offset)
    return p.snap(bitline_x + offset - p.mosfet_length(L))


def draw(library):
    cell = library.new_cell(NAME)
    width = tile.WIDTH
    diff_top = HEIGHT - DIFF_TOP_SPACE

    # pass pair, the column line on the outer contact, gates facing down
    left = p.mosfet(cell, "pfet_01v8", W, L, x=source_drain_x(tile.BLA_X, True), y=diff_top, flip=True)
    right = p.mosfet(cell, "pfet_01v8", W, L, x=source_drain_x(tile.BLB_X, False), y=diff_top, flip=True)
    gap = right.diff[0] - left.diff[2]
    if left.diff[0] < p.DIFF_SPACE / 2 or right.diff[2] > width - p.DIFF_SPACE / 2 or gap < p.DIFF_SPACE:
        raise ValueError(f"column lines at {tile.BLA_X} and {tile.BLB_X} leave no room for the pass pair")
    bla_column, outa_column = left.source[0], left.drain[0]
    outb_column, blb_column = right.source[0], right.drain[0]

    # one well the full width, joined by abutment
    tap_top = p.snap(VDDA_Y + TAP_HEIGHT / 2)
    tap_bottom = p.snap(VDDA_Y - TAP_HEIGHT / 2)
    p.rect(cell, "nwell", 0, tap_bottom - p.NWELL_NTAP_ENCLOSURE, width, HEIGHT - WELL_TOP_SPACE)
    p.tap(cell, "ntap", p.NWELL_NTAP_ENCLOSURE, tap_bottom, width - p.NWELL_NTAP_ENCLOSURE, tap_top)
    p.rect(cell, "nsdm", 0, tap_bottom - p.IMPLANT_ENCLOSURE, width, tap_top + p.IMPLANT_ENCLOSURE)

    # horizontal lines
    p.rect(cell, "met1", 0, VDDA_Y - VDDA_WIDTH / 2, width, VDDA_Y + VDDA_WIDTH / 2)
    for y in (OUTA_Y, OUTB_Y):
        p.rect(cell, "met1", 0, y - LINE_WIDTH / 2, width, y + LINE_WIDTH / 2)

    # column lines from the top edge onto the outer contacts
    for bitline_x, column in ((tile.BLA_X, bla_column), (tile.BLB_X, blb_column)):
        middle = (column[1] + column[2]) / 2
        p.rect(cell, "met2", bitline_x - tile.LINE_WIDTH / 2, middle, bitline_x + tile.LINE_WIDTH / 2, HEIGHT)
        p.via(cell, "met1", bitline_x, middle, horizontal=False)

    # inner contacts down to outa and outb
    for column, y in ((outa_column, OUTA_Y), (outb_column, OUTB_Y)):
        x, low, high = column
        middle = (low + high) / 2
        p.via(cell, "met1", x, middle, horizontal=False)
        p.wire(cell, "met2", (x, middle), (x, y), p.TRACK_WIDTH)
        p.via(cell, "met1", x, y)

    # both gates on one strip, and the select down to the bottom edge
    p.wire(cell, "met1", (left.gate[0], left.gate[2]), (right.gate[1], right.gate[2]), COLUMN_WIDTH)
    p.via(cell, "met1", COL_SEL_X, GATE_Y, horizontal=False)
    p.rect(cell, "met2", COL_SEL_X - p.TRACK_WIDTH / 2, 0, COL_SEL_X + p.TRACK_WIDTH / 2, GATE_Y)

    # ports
    p.label(cell, "met2", "bla", tile.BLA_X, HEIGHT - 0.1)
    p.label(cell, "met2", "blb", tile.BLB_X, HEIGHT - 0.1)
    p.label(cell, "met2", "col_sel_n", COL_SEL_X, 0.1)
    p.label(cell, "met1", "vdda", 0.2, VDDA_Y)
    p.label(cell, "met1", "outa", 0.2, OUTA_Y)
    p.label(cell, "met1", "outb", 0.2, OUTB_Y)
    return cell
