"""res_high_po_0p35 bodies drawn from the kit's layers as the kit's Magic generator draws them, in um.

Magic reads the body as POLYRES less 0.08 um at each end and adds the 0.16 um back, so a body drawn
l long extracts as l.
"""
from layout import primitives as p

WIDTH = 0.35
SPACE = 0.48
CONTACT_LENGTH = 2.0       # licon.1c
CONTACT_WIDTH = 0.19       # licon.1b
CONTACT_END = 0.08         # poly and li beyond the licon
IMPLANT_ENCLOSURE = 0.11
NPC_ENCLOSURE = 0.095
RPM_ENCLOSURE = 0.2
METAL_WIDTH = 0.25


class Strip:
    """Terminal centres of one drawn body: left and right as (x, y), and the met1 half length along x."""

    def __init__(self, left, right, half):
        self.left = left
        self.right = right
        self.half = half


def head_length():
    """Poly beyond each end of the body."""
    return CONTACT_LENGTH + CONTACT_END


def _terminal(cell, x0, x1, y):
    """licon, li, mcon and met1 on the poly from x0 to x1, centred on y."""
    p.rect(cell, "licon", x0, y - CONTACT_WIDTH / 2, x1, y + CONTACT_WIDTH / 2)
    p.rect(cell, "li", x0 - CONTACT_END, y - WIDTH / 2, x1 + CONTACT_END, y + WIDTH / 2)
    mcons = int((CONTACT_LENGTH - p.MCON_SIZE) / (p.MCON_SIZE + p.MCON_SPACE) + 1e-9) + 1
    span = p.MCON_SIZE + (mcons - 1) * (p.MCON_SIZE + p.MCON_SPACE)
    centre = (x0 + x1) / 2
    for k in range(mcons):
        p.box(cell, "mcon", centre - span / 2 + p.MCON_SIZE / 2 + k * (p.MCON_SIZE + p.MCON_SPACE), y,
              p.MCON_SIZE, p.MCON_SIZE)
    half = p.snap(span / 2 + p.MET1_MCON_END)
    p.rect(cell, "met1", centre - half, y - METAL_WIDTH / 2, centre + half, y + METAL_WIDTH / 2)
    return (p.snap(centre), p.snap(y)), half


def strips(cell, x, y, length, count):
    """count horizontal bodies of length, stacked upwards at WIDTH + SPACE.

    x: left end of every body, y: centre of the lowest. Returns a Strip for each, lowest first.
    """
    pitch = WIDTH + SPACE
    head = head_length()
    drawn = []
    for k in range(count):
        centre = y + k * pitch
        p.rect(cell, "poly", x - head, centre - WIDTH / 2, x + length + head, centre + WIDTH / 2)
        p.rect(cell, "poly", x, centre - WIDTH / 2, x + length, centre + WIDTH / 2, purpose="res")
        left, half = _terminal(cell, x - CONTACT_LENGTH, x, centre)
        right, _ = _terminal(cell, x + length, x + length + CONTACT_LENGTH, centre)
        drawn.append(Strip(left, right, half))

    low = y - WIDTH / 2
    high = y + (count - 1) * pitch + WIDTH / 2
    for name, grow in (("psdm", IMPLANT_ENCLOSURE), ("npc", NPC_ENCLOSURE), ("rpm", RPM_ENCLOSURE)):
        p.rect(cell, name, x - head - grow, low - grow, x + length + head + grow, high + grow)
    return drawn


def join(cell, lower, upper, half):
    """met1 and li over two terminals at the same end of neighbouring bodies."""
    (x, y0), (_, y1) = lower, upper
    li_half = CONTACT_LENGTH / 2 + CONTACT_END
    p.rect(cell, "li", x - li_half, y0 - WIDTH / 2, x + li_half, y1 + WIDTH / 2)
    p.rect(cell, "met1", x - half, y0 - METAL_WIDTH / 2, x + half, y1 + METAL_WIDTH / 2)
