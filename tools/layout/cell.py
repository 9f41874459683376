"""Layout of tp_cell, the array tile: the entropy pair under the select pair, mirrored about the tile's middle."""
from layout import primitives as p
from layout import tile

NAME = "tp_cell"

ENTROPY_W = 0.42
ENTROPY_L = 0.45
SELECT_W = 1
SELECT_L = 0.5

# places across the tile, as distances from its middle
DIFF_INNER = p.DIFF_SPACE / 2
COLUMN_INNER = DIFF_INNER + p.LICON_DIFF_END + p.LICON_SIZE / 2
GATE_INNER = COLUMN_INNER + p.LICON_SIZE / 2 + p.LICON_GATE_SPACE
DUMMY_OUTER = tile.WIDTH / 2 - p.POLY_SPACE / 2

# places up the tile
POLY_CONTACT_DIFF_SPACE = 0.19  # licon.14, nfet only
TAP_HEIGHT = p.LICON_SIZE + 2 * p.LICON_DIFF_END
GATE_CONTACT_RISE = POLY_CONTACT_DIFF_SPACE + p.LICON_SIZE / 2
ENTROPY_Y = tile.VSS_Y + TAP_HEIGHT / 2 + p.DIFF_SPACE
SELECT_Y = (ENTROPY_Y + ENTROPY_W + GATE_CONTACT_RISE + p.LICON_SIZE / 2 + p.LICON_POLY_END
            + p.POLY_SPACE + p.POLY_ENDCAP)


class Half:
    """One side of the tile, drawn in distances from the middle: the bla side at the left, blb mirrored."""

    def __init__(self, cell, x, y, side):
        self.cell = cell
        self.x0 = x + tile.WIDTH / 2
        self.y0 = y
        self.sign = -1 if side == "a" else 1

    def x(self, distance):
        return p.snap(self.x0 + self.sign * distance)

    def rect(self, name, d0, y0, d1, y1):
        p.rect(self.cell, name, self.x(d0), self.y0 + y0, self.x(d1), self.y0 + y1)

    def span(self, name, x0, y0, x1, y1):
        """A rectangle from x0 to x1 given in the cell's own x, with y up the half as in rect."""
        p.rect(self.cell, name, x0, self.y0 + y0, x1, self.y0 + y1)

    def box(self, name, d, y, width, height):
        p.box(self.cell, name, self.x(d), self.y0 + y, width, height)


def licon_column(half, d, y, w):
    """Diffusion contacts up a column of a w tall diffusion at y, with li over them; returns the li's ends."""
    count = p._count(w, p.LICON_SIZE, p.LICON_SPACE, p.LICON_DIFF_END)
    span = p.LICON_SIZE + (count - 1) * (p.LICON_SIZE + p.LICON_SPACE)
    low = y + w / 2 - span / 2
    for k in range(count):
        half.box("licon", d, low + p.LICON_SIZE / 2 + k * (p.LICON_SIZE + p.LICON_SPACE), p.LICON_SIZE, p.LICON_SIZE)
    ends = p.snap(low - p.LI_END), p.snap(low + span + p.LI_END)
    half.rect("li", d - p.LI_WIDTH / 2, ends[0], d + p.LI_WIDTH / 2, ends[1])
    return ends


def device(half, w, l, y):
    """A transistor of one row with its gate contact above and field poly dummy outside.

    Returns the inner column's li ends, the outer column's place and li ends, and the gate contact's y.
    """
    gate_outer = GATE_INNER + l
    outer = gate_outer + p.LICON_GATE_SPACE + p.LICON_SIZE / 2
    diff_outer = outer + p.LICON_SIZE / 2 + p.LICON_DIFF_END
    half.rect("diff", DIFF_INNER, y, diff_outer, y + w)
    inner_li = licon_column(half, COLUMN_INNER, y, w)
    outer_li = licon_column(half, outer, y, w)

    # gate and its contact
    contact_y = y + w + GATE_CONTACT_RISE
    centre = GATE_INNER + l / 2
    top = contact_y + p.LICON_SIZE / 2 + p.LICON_POLY_END
    half.rect("poly", GATE_INNER, y - p.POLY_ENDCAP, gate_outer, top)
    half.box("licon", centre, contact_y, p.LICON_SIZE, p.LICON_SIZE)
    half.box("npc", centre, contact_y, p.LICON_SIZE + 2 * p.NPC_ENCLOSURE, p.LICON_SIZE + 2 * p.NPC_ENCLOSURE)
    half.box("li", centre, contact_y, p.LI_WIDTH, 2 * p.LICON_SIZE)
    half.box("mcon", centre, contact_y, p.MCON_SIZE, p.MCON_SIZE)

    # field poly at the outer end, contacted onto the gate's row line
    # a floating dummy is a node that only 1e15 ohm holds, and 256 of them stall every transient
    dummy = diff_outer + p.POLY_DIFF_SPACE
    dummy_centre = (dummy + DUMMY_OUTER) / 2
    half.rect("poly", dummy, y - p.POLY_ENDCAP, DUMMY_OUTER, top)
    half.box("licon", dummy_centre, contact_y, p.LICON_SIZE, p.LICON_SIZE)
    # npc runs to the tile's side, where it merges with the next tile's; its inner edge is set from
    # the contact's centre as drawn (on the grid), since rounding the edge on its own can leave 0.095 um
    npc_half = p.LICON_SIZE / 2 + p.NPC_ENCLOSURE
    half.span("npc", half.x(dummy_centre) - half.sign * npc_half, contact_y - npc_half,
              half.x(tile.WIDTH / 2), contact_y + npc_half)
    half.box("li", dummy_centre, contact_y, p.LI_WIDTH, 2 * p.LICON_SIZE)
    half.box("mcon", dummy_centre, contact_y, p.MCON_SIZE, p.MCON_SIZE)
    return {"inner": inner_li, "outer": outer, "outer_li": outer_li, "gate_y": contact_y}


def substrate_tap(cell, x0, x1, y):
    """ptap from x0 to x1 centred on y, kept half a diffusion space inside both ends, with li and mcons along it."""
    tap_x0, tap_x1 = x0 + DIFF_INNER, x1 - DIFF_INNER
    middle = (x0 + x1) / 2
    p.rect(cell, "tap", tap_x0, y - TAP_HEIGHT / 2, tap_x1, y + TAP_HEIGHT / 2)
    pitch = p.LICON_SIZE + p.LICON_SPACE
    count = p._count(tap_x1 - tap_x0, p.LICON_SIZE, p.LICON_SPACE, p.LICON_TAP_END)
    span = p.LICON_SIZE + (count - 1) * pitch
    for k in range(count):
        p.box(cell, "licon", middle - span / 2 + p.LICON_SIZE / 2 + k * pitch, y, p.LICON_SIZE, p.LICON_SIZE)
    p.rect(cell, "li", middle - span / 2 - p.LI_END, y - p.LI_WIDTH / 2, middle + span / 2 + p.LI_END, y + p.LI_WIDTH / 2)
    mcon_pitch = p.MCON_SIZE + p.MCON_SPACE
    mcons = p._count(span, p.MCON_SIZE, p.MCON_SPACE, 0.0)
    mcon_span = p.MCON_SIZE + (mcons - 1) * mcon_pitch
    for k in range(mcons):
        p.box(cell, "mcon", middle - mcon_span / 2 + p.MCON_SIZE / 2 + k * mcon_pitch, y, p.MCON_SIZE, p.MCON_SIZE)


def body(cell, x=0.0, y=0.0):
    """Devices, dummies, substrate tap and row lines of one tile with its lower left at x, y.

    Returns, by side, the half and the places of its select device.
    """
    width, height = tile.WIDTH, tile.HEIGHT

    # implants, psdm under the tap and nsdm over the devices
    p.rect(cell, "psdm", x, y, x + width, y + tile.IMPLANT_Y)
    p.rect(cell, "nsdm", x, y + tile.IMPLANT_Y, x + width, y + height)

    substrate_tap(cell, x, x + width, y + tile.VSS_Y)

    halves = {}
    for side in "ab":
        half = Half(cell, x, y, side)
        entropy = device(half, ENTROPY_W, ENTROPY_L, ENTROPY_Y)
        select = device(half, SELECT_W, SELECT_L, SELECT_Y)
        if abs(entropy["gate_y"] - tile.RB_Y) > 1e-6 or abs(select["gate_y"] - tile.RS_Y) > 1e-6:
            raise ValueError("row lines of tile.py are off the gate contacts")

        # drain of the entropy device straight up to the select device's source
        half.rect("li", COLUMN_INNER - p.LI_WIDTH / 2, entropy["inner"][0],
                  COLUMN_INNER + p.LI_WIDTH / 2, select["inner"][1])

        # entropy source down onto the tap
        half.rect("li", entropy["outer"] - p.LI_WIDTH / 2, tile.VSS_Y,
                  entropy["outer"] + p.LI_WIDTH / 2, entropy["outer_li"][1])
        halves[side] = (half, select)

    # row lines
    p.rect(cell, "met1", x, y + tile.VSS_Y - tile.VSS_WIDTH / 2, x + width, y + tile.VSS_Y + tile.VSS_WIDTH / 2)
    for line_y in (tile.RB_Y, tile.RS_Y):
        p.rect(cell, "met1", x, y + line_y - tile.ROW_LINE_WIDTH / 2, x + width, y + line_y + tile.ROW_LINE_WIDTH / 2)
    return halves


def select_drain(half, select):
    """mcon on the select device's outer column, at the middle of its diffusion; returns its x, y."""
    d = select["outer"]
    y = p.snap(SELECT_Y + SELECT_W / 2)
    half.box("mcon", d, y, p.MCON_SIZE, p.MCON_SIZE)
    return half.x(d), half.y0 + y


def draw(library):
    cell = library.new_cell(NAME)
    halves = body(cell)

    # column lines, each reached from its select drain by a met1 jog outward
    for side, line_x in (("a", tile.BLA_X), ("b", tile.BLB_X)):
        half, select = halves[side]
        x, y = select_drain(half, select)
        pad_height = p.MCON_SIZE + 2 * (p.MET1_MCON_END + 0.04)
        pad_width = p.VIA_SIZE + 2 * p.MET1_VIA_ENCLOSURE
        p.rect(cell, "met1", min(x, line_x) - pad_width / 2, y - pad_height / 2,
               max(x, line_x) + pad_width / 2, y + pad_height / 2)
        p.via(cell, "met1", line_x, y, horizontal=False)
        p.rect(cell, "met2", line_x - tile.LINE_WIDTH / 2, 0, line_x + tile.LINE_WIDTH / 2, tile.HEIGHT)

    # ports
    p.label(cell, "met2", "bla", tile.BLA_X, tile.HEIGHT / 2)
    p.label(cell, "met2", "blb", tile.BLB_X, tile.HEIGHT / 2)
    p.label(cell, "met1", "vss", tile.WIDTH / 2, tile.VSS_Y)
    p.label(cell, "met1", "rb", tile.WIDTH / 2, tile.RB_Y)
    p.label(cell, "met1", "rs", tile.WIDTH / 2, tile.RS_Y)
    return cell
