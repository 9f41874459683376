"""Drawing primitives for the readout cells on sky130A, in um."""
import math
import os
import re

import gdstk

GRID = 0.005

# rule values, from the kit's Magic and KLayout decks
DIFF_WIDTH = 0.15          # difftap.1
DIFF_SPACE = 0.27          # difftap.3
DIFF_POLY_EXTENSION = 0.25  # poly.7
POLY_WIDTH = 0.15          # poly.1a
POLY_SPACE = 0.21          # poly.2
POLY_ENDCAP = 0.13         # poly.8
POLY_DIFF_SPACE = 0.075    # poly.4
LICON_SIZE = 0.17          # licon.1
LICON_SPACE = 0.17         # licon.2
LICON_DIFF_ENCLOSURE = 0.04    # licon.5a
LICON_DIFF_END = 0.06      # licon.5c
LICON_TAP_END = 0.12       # licon.7
LICON_GATE_SPACE = 0.055   # licon.11
LICON_POLY_ENCLOSURE = 0.05    # licon.8
LICON_POLY_END = 0.08      # licon.8a
POLY_CONTACT_PDIFF_SPACE = 0.235  # licon.9 with psdm.5a
NPC_ENCLOSURE = 0.1        # licon.15
LI_WIDTH = 0.17            # li.1
LI_SPACE = 0.17            # li.3
LI_END = 0.08              # li.5
LI_AREA = 0.0561           # li.6
MCON_SIZE = 0.17           # ct.1
MCON_SPACE = 0.19          # ct.2
MET1_WIDTH = 0.14          # m1.1
MET1_SPACE = 0.14          # m1.2
MET1_MCON_ENCLOSURE = 0.03  # m1.4
MET1_MCON_END = 0.06       # m1.5
MET1_AREA = 0.083          # m1.6
VIA_SIZE = 0.15            # via.1a
VIA_SPACE = 0.17           # via.2
MET1_VIA_ENCLOSURE = 0.055  # via.4a
MET1_VIA_END = 0.085       # via.5a
MET2_WIDTH = 0.14          # m2.1
MET2_SPACE = 0.14          # m2.2
MET2_VIA_ENCLOSURE = 0.055  # m2.4
MET2_VIA_END = 0.085       # m2.5
MET2_AREA = 0.0676         # m2.6
VIA2_SIZE = 0.2            # via2.1a
VIA2_SPACE = 0.2           # via2.2
MET2_VIA2_ENCLOSURE = 0.04  # via2.4
MET2_VIA2_END = 0.085      # via2.4a
MET3_WIDTH = 0.3           # m3.1
MET3_SPACE = 0.3           # m3.2
MET3_VIA2_ENCLOSURE = 0.065  # m3.4
MET3_AREA = 0.24           # m3.6
VIA3_SIZE = 0.2            # via3.1
VIA3_SPACE = 0.2           # via3.2
MET3_VIA3_ENCLOSURE = 0.06  # via3.4
MET3_VIA3_END = 0.09       # via3.5
MET4_WIDTH = 0.3           # m4.1
MET4_SPACE = 0.3           # m4.2
MET4_VIA3_ENCLOSURE = 0.065  # m4.3
MET4_AREA = 0.24           # m4.4a
IMPLANT_WIDTH = 0.38       # nsd.1, psd.1
IMPLANT_SPACE = 0.38       # nsd.2, psd.2
IMPLANT_ENCLOSURE = 0.125  # nsd.5a, psd.5a
NWELL_WIDTH = 0.84         # nwell.1
NWELL_SPACE = 1.27         # nwell.2a
NWELL_PDIFF_ENCLOSURE = 0.18   # difftap.8
NWELL_NTAP_ENCLOSURE = 0.18    # difftap.10
NWELL_NDIFF_SPACE = 0.34   # difftap.9
NWELL_PTAP_SPACE = 0.13    # difftap.11
LVTN_WIDTH = 0.38          # lvtn.1a
LVTN_GATE_ENCLOSURE = 0.18  # lvtn.4b
LVT_OTHER_FET_SPACE = 0.36  # lvtn.3a
CAPM_WIDTH = 1.0           # capm.1
CAPM_SPACE = 0.84          # capm.2a
MET3_CAPM_ENCLOSURE = 0.14  # capm.3
CAPM_VIA3_ENCLOSURE = 0.14  # capm.4


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# layer lookup
def _read_layers():
    tech = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech")
    layers = {}
    with open(os.path.join(tech, "sky130A.map")) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 4 and "NET" in fields[1].split(","):
                layers[(fields[0], "drawing")] = (int(fields[2]), int(fields[3]))

    # the map holds only the routing layers, so the rest come from the layer properties beside it
    with open(os.path.join(tech, "sky130A.lyp")) as handle:
        for match in re.finditer(r"<name>\s*(\w+)\.(\w+)\s*-\s*(\d+)/(\d+)\s*</name>", handle.read()):
            layers.setdefault((match[1], match[2]), (int(match[3]), int(match[4])))
    return layers


LAYERS = _read_layers()
ALIASES = {"licon": "licon1", "li": "li1"}


def layer(name, purpose="drawing"):
    return LAYERS[(ALIASES.get(name, name), purpose)]


def rect(cell, name, x0, y0, x1, y1, purpose="drawing"):
    number, datatype = layer(name, purpose)
    shape = gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                            layer=number, datatype=datatype)
    cell.add(shape)
    return shape


def box(cell, name, x, y, width, height):
    return rect(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


# straight wires and vias
WIRE_WIDTH = {"li": LI_WIDTH, "met1": MET1_WIDTH, "met2": MET2_WIDTH, "met3": MET3_WIDTH, "met4": MET4_WIDTH}
UPPER = {"li": "met1", "met1": "met2", "met2": "met3", "met3": "met4"}
CUT = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}
CUT_SIZE = {"li": MCON_SIZE, "met1": VIA_SIZE, "met2": VIA2_SIZE, "met3": VIA3_SIZE}
CUT_SPACE = {"li": MCON_SPACE, "met1": VIA_SPACE, "met2": VIA2_SPACE, "met3": VIA3_SPACE}

# enclosure of the cut by the lower and upper layer, (all sides, one direction)
LOWER_ENCLOSURE = {"li": (0.0, 0.0), "met1": (MET1_VIA_ENCLOSURE, MET1_VIA_END),
                   "met2": (MET2_VIA2_ENCLOSURE, MET2_VIA2_END), "met3": (MET3_VIA3_ENCLOSURE, MET3_VIA3_END)}
UPPER_ENCLOSURE = {"li": (MET1_MCON_ENCLOSURE, MET1_MCON_END), "met1": (MET2_VIA_ENCLOSURE, MET2_VIA_END),
                   "met2": (MET3_VIA2_ENCLOSURE, MET3_VIA2_ENCLOSURE),
                   "met3": (MET4_VIA3_ENCLOSURE, MET4_VIA3_ENCLOSURE)}
MIN_AREA = {"li": LI_AREA, "met1": MET1_AREA, "met2": MET2_AREA, "met3": MET3_AREA, "met4": MET4_AREA}


def wire(cell, name, start, end, width=None):
    """Straight wire from start to end, extended by half its width at both ends."""
    width = width or WIRE_WIDTH[name]
    (x0, y0), (x1, y1) = start, end
    if abs(x0 - x1) > 1e-9 and abs(y0 - y1) > 1e-9:
        raise ValueError(f"{name} wire {start} to {end} is not straight")
    half = width / 2
    return rect(cell, name, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def _pad(cell, name, x, y, width, height):
    area = MIN_AREA.get(name, 0)
    if width * height < area:
        if width >= height:
            width = snap(math.ceil(area / height / GRID / 2) * GRID * 2 + 2 * GRID)
        else:
            height = snap(math.ceil(area / width / GRID / 2) * GRID * 2 + 2 * GRID)
    return box(cell, name, x, y, width, height)


def via(cell, lower, x, y, columns=1, rows=1, horizontal=True):
    """Cut array from lower to the next layer up, centred on x, y, with both pads.

    horizontal: the one-direction enclosures lie along x, otherwise along y.
    """
    upper = UPPER[lower]
    size, space = CUT_SIZE[lower], CUT_SPACE[lower]
    pitch = size + space
    span_x = size + (columns - 1) * pitch
    span_y = size + (rows - 1) * pitch
    for column in range(columns):
        for row in range(rows):
            box(cell, CUT[lower], x - span_x / 2 + size / 2 + column * pitch,
                y - span_y / 2 + size / 2 + row * pitch, size, size)
    for name, (side, end) in ((lower, LOWER_ENCLOSURE[lower]), (upper, UPPER_ENCLOSURE[lower])):
        if name == "li":
            if horizontal:
                width, height = span_x + 2 * LI_END, span_y
            else:
                width, height = span_x, span_y + 2 * LI_END
        elif horizontal:
            width, height = span_x + 2 * end, span_y + 2 * side
        else:
            width, height = span_x + 2 * side, span_y + 2 * end
        width = max(width, WIRE_WIDTH[name])
        height = max(height, WIRE_WIDTH[name])
        _pad(cell, name, x, y, width, height)


def via_stack(cell, lower, upper, x, y, horizontal=True):
    """Single vias from lower up to upper, all on x, y."""
    order = ["li", "met1", "met2", "met3", "met4"]
    for name in order[order.index(lower):order.index(upper)]:
        via(cell, name, x, y, horizontal=horizontal)


def label(cell, name, text, x, y):
    """Port label on a metal layer, placed over that metal."""
    number, datatype = layer(name, "label")
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


# transistors
class Mosfet:
    """Terminal places of a drawn transistor, in the parent's coordinates.

    source and drain: lists of (x, y_low, y_high) of each contact column's met1 strip,
    gate: (x_low, x_high, y) of the gate's met1 strip, diff: (x0, y0, x1, y1) of the diffusion,
    bbox: outline of everything drawn.
    """

    def __init__(self, source, drain, gate, diff, bbox):
        self.source = source
        self.drain = drain
        self.gate = gate
        self.diff = diff
        self.bbox = bbox


def _count(length, size, space, end):
    return max(1, int((length - 2 * end - size) / (size + space) + 1e-9) + 1)


def _contact_column(cell, x, y0, y1):
    """licon, li, mcon and met1 on a diffusion column from y0 to y1."""
    licons = _count(y1 - y0, LICON_SIZE, LICON_SPACE, LICON_DIFF_END)
    span = LICON_SIZE + (licons - 1) * (LICON_SIZE + LICON_SPACE)
    centre = (y0 + y1) / 2
    for k in range(licons):
        box(cell, "licon", x, centre - span / 2 + LICON_SIZE / 2 + k * (LICON_SIZE + LICON_SPACE),
            LICON_SIZE, LICON_SIZE)
    li_length = max(span + 2 * LI_END, LI_AREA / LI_WIDTH + 0.01)
    box(cell, "li", x, centre, LI_WIDTH, li_length)
    mcons = _count(span, MCON_SIZE, MCON_SPACE, 0.0)
    mcon_span = MCON_SIZE + (mcons - 1) * (MCON_SIZE + MCON_SPACE)
    for k in range(mcons):
        box(cell, "mcon", x, centre - mcon_span / 2 + MCON_SIZE / 2 + k * (MCON_SIZE + MCON_SPACE),
            MCON_SIZE, MCON_SIZE)
    width = MCON_SIZE + 2 * MET1_MCON_ENCLOSURE
    length = snap(max(mcon_span + 2 * MET1_MCON_END, MET1_AREA / width + 0.01))
    box(cell, "met1", x, centre, width, length)
    return (x, snap(centre - length / 2), snap(centre + length / 2))


def mosfet(cell, model, w, l, fingers=1, x=0.0, y=0.0, flip=False, gate_space=LICON_GATE_SPACE):
    """A transistor of fingers parallel copies, each w by l, with its diffusion's lower left at x, y.

    model: nfet_01v8, pfet_01v8 or pfet_01v8_lvt. Columns alternate source, drain, source ...
    from the left. The gate contact strip lies above the diffusion, or below it when flip is set.
    gate_space: contact to gate spacing, raised above the minimum to widen the source-drain pitch.
    """
    local = gdstk.Cell("device")
    pitch = l + 2 * gate_space + LICON_SIZE
    end = gate_space + LICON_SIZE + LICON_DIFF_END
    length = 2 * end + fingers * l + (fingers - 1) * (2 * gate_space + LICON_SIZE)
    rect(local, "diff", 0, 0, length, w)

    # source and drain columns
    columns = []
    for k in range(fingers + 1):
        cx = LICON_DIFF_END + LICON_SIZE / 2 + k * pitch
        columns.append(_contact_column(local, cx, 0, w))
    source = columns[0::2]
    drain = columns[1::2]

    # gates and their contact strip
    gates = [end + k * pitch for k in range(fingers)]
    contact_y = w + POLY_CONTACT_PDIFF_SPACE + LICON_SIZE / 2
    for gx in gates:
        rect(local, "poly", gx, -POLY_ENDCAP, gx + l, contact_y)
    strip_x0 = min(gates[0], gates[0] + l / 2 - LICON_SIZE / 2 - LICON_POLY_END)
    strip_x1 = max(gates[-1] + l, gates[-1] + l / 2 + LICON_SIZE / 2 + LICON_POLY_END)
    rect(local, "poly", strip_x0, contact_y - LICON_SIZE / 2 - LICON_POLY_ENCLOSURE,
         strip_x1, contact_y + LICON_SIZE / 2 + LICON_POLY_ENCLOSURE)
    centres = [gx + l / 2 for gx in gates]
    if fingers > 1:
        licons = _count(centres[-1] - centres[0] + LICON_SIZE, LICON_SIZE, LICON_SPACE, 0.0)
        step = (centres[-1] - centres[0]) / max(licons - 1, 1)
        centres = [centres[0] + k * step for k in range(licons)]
    for cx in centres:
        box(local, "licon", cx, contact_y, LICON_SIZE, LICON_SIZE)
    rect(local, "npc", centres[0] - LICON_SIZE / 2 - NPC_ENCLOSURE, contact_y - LICON_SIZE / 2 - NPC_ENCLOSURE,
         centres[-1] + LICON_SIZE / 2 + NPC_ENCLOSURE, contact_y + LICON_SIZE / 2 + NPC_ENCLOSURE)
    li_x0 = centres[0] - LICON_SIZE / 2 - LI_END
    li_x1 = centres[-1] + LICON_SIZE / 2 + LI_END
    rect(local, "li", li_x0, contact_y - LI_WIDTH / 2, li_x1, contact_y + LI_WIDTH / 2)
    mcons = _count(li_x1 - li_x0, MCON_SIZE, MCON_SPACE, LI_END)
    mid = (centres[0] + centres[-1]) / 2
    mcon_span = MCON_SIZE + (mcons - 1) * (MCON_SIZE + MCON_SPACE)
    for k in range(mcons):
        box(local, "mcon", mid - mcon_span / 2 + MCON_SIZE / 2 + k * (MCON_SIZE + MCON_SPACE), contact_y,
            MCON_SIZE, MCON_SIZE)
    # a lone contact gets a narrow pad reaching away from the diffusion, so that
    # source and drain strips can pass beside it
    if mcons == 1:
        gate_half = MCON_SIZE / 2 + MET1_MCON_ENCLOSURE
        pad_low = contact_y - MCON_SIZE / 2 - MET1_MCON_END
        pad_high = pad_low + snap(MET1_AREA / (2 * gate_half) + 0.01)
    else:
        gate_half = mcon_span / 2 + MET1_MCON_END
        pad_low = contact_y - MCON_SIZE / 2 - MET1_MCON_ENCLOSURE
        pad_high = contact_y + MCON_SIZE / 2 + MET1_MCON_ENCLOSURE
    rect(local, "met1", mid - gate_half, pad_low, mid + gate_half, pad_high)
    gate = (snap(mid - gate_half), snap(mid + gate_half), contact_y)

    # implants and wells
    pmos = model.startswith("pfet")
    implant = "psdm" if pmos else "nsdm"
    rect(local, implant, -IMPLANT_ENCLOSURE, -IMPLANT_ENCLOSURE, length + IMPLANT_ENCLOSURE, w + IMPLANT_ENCLOSURE)
    if pmos:
        grow = max(NWELL_PDIFF_ENCLOSURE, (NWELL_WIDTH - w) / 2)
        rect(local, "nwell", -NWELL_PDIFF_ENCLOSURE, -grow, length + NWELL_PDIFF_ENCLOSURE, w + grow)
    if model.endswith("lvt"):
        rect(local, "lvtn", -LVTN_GATE_ENCLOSURE, -LVTN_GATE_ENCLOSURE,
             length + LVTN_GATE_ENCLOSURE, w + LVTN_GATE_ENCLOSURE)

    # place into the parent
    def place(px, py):
        return (snap(x + px), snap(y + (-py if flip else py)))

    for polygon in local.polygons:
        moved = polygon.copy()
        if flip:
            moved.mirror((0, 0), (1, 0))
        moved.translate(x, y)
        cell.add(moved)

    def column(entry):
        cx, low, high = entry
        a, b = place(cx, low)[1], place(cx, high)[1]
        return (snap(x + cx), min(a, b), max(a, b))

    (bx0, by0), (bx1, by1) = local.bounding_box()
    corner0, corner1 = place(bx0, by0), place(bx1, by1)
    diff0, diff1 = place(0, 0), place(length, w)
    return Mosfet(
        source=[column(entry) for entry in source],
        drain=[column(entry) for entry in drain],
        gate=(snap(x + gate[0]), snap(x + gate[1]), place(0, contact_y)[1]),
        diff=(diff0[0], min(diff0[1], diff1[1]), diff1[0], max(diff0[1], diff1[1])),
        bbox=(corner0[0], min(corner0[1], corner1[1]), corner1[0], max(corner0[1], corner1[1])),
    )


def mosfet_length(l, fingers=1, gate_space=LICON_GATE_SPACE):
    """Diffusion length along x of mosfet(..., l, fingers)."""
    end = gate_space + LICON_SIZE + LICON_DIFF_END
    return snap(2 * end + fingers * l + (fingers - 1) * (2 * gate_space + LICON_SIZE))


# substrate and well taps
def tap(cell, kind, x0, y0, x1, y1):
    """ptap or ntap diffusion from x0, y0 to x1, y1 with licon, li, mcon and a met1 strip along it."""
    rect(cell, "tap", x0, y0, x1, y1)
    horizontal = (x1 - x0) >= (y1 - y0)
    along = (x1 - x0) if horizontal else (y1 - y0)
    licons = _count(along, LICON_SIZE, LICON_SPACE, LICON_TAP_END)
    span = LICON_SIZE + (licons - 1) * (LICON_SIZE + LICON_SPACE)
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    for k in range(licons):
        offset = -span / 2 + LICON_SIZE / 2 + k * (LICON_SIZE + LICON_SPACE)
        box(cell, "licon", cx + offset if horizontal else cx, cy if horizontal else cy + offset,
            LICON_SIZE, LICON_SIZE)
    li_length = span + 2 * LI_END
    mcons = _count(span, MCON_SIZE, MCON_SPACE, 0.0)
    mcon_span = MCON_SIZE + (mcons - 1) * (MCON_SIZE + MCON_SPACE)
    for k in range(mcons):
        offset = -mcon_span / 2 + MCON_SIZE / 2 + k * (MCON_SIZE + MCON_SPACE)
        box(cell, "mcon", cx + offset if horizontal else cx, cy if horizontal else cy + offset,
            MCON_SIZE, MCON_SIZE)
    met1_length = mcon_span + 2 * MET1_MCON_END
    met1_width = MCON_SIZE + 2 * MET1_MCON_ENCLOSURE
    if horizontal:
        box(cell, "li", cx, cy, li_length, LI_WIDTH)
        box(cell, "met1", cx, cy, met1_length, met1_width)
    else:
        box(cell, "li", cx, cy, LI_WIDTH, li_length)
        box(cell, "met1", cx, cy, met1_width, met1_length)
    implant = "psdm" if kind == "ptap" else "nsdm"
    rect(cell, implant, x0 - IMPLANT_ENCLOSURE, y0 - IMPLANT_ENCLOSURE, x1 + IMPLANT_ENCLOSURE, y1 + IMPLANT_ENCLOSURE)
    if kind == "ntap":
        rect(cell, "nwell", x0 - NWELL_NTAP_ENCLOSURE, y0 - NWELL_NTAP_ENCLOSURE,
             x1 + NWELL_NTAP_ENCLOSURE, y1 + NWELL_NTAP_ENCLOSURE)
    if horizontal:
        return (snap(cx - met1_length / 2), snap(cx + met1_length / 2), snap(cy))
    return (snap(cx), snap(cy - met1_length / 2), snap(cy + met1_length / 2))


# capacitor
def mim(cell, w, l, x=0.0, y=0.0):
    """cap_mim_m3_1 of w by l with its capm's lower left at x, y.

    Returns the met3 bottom plate and the met4 top plate as (x0, y0, x1, y1).
    """
    rect(cell, "capm", x, y, x + w, y + l)
    bottom = (snap(x - MET3_CAPM_ENCLOSURE), snap(y - MET3_CAPM_ENCLOSURE),
              snap(x + w + MET3_CAPM_ENCLOSURE), snap(y + l + MET3_CAPM_ENCLOSURE))
    rect(cell, "met3", *bottom)
    pitch = VIA3_SIZE + VIA3_SPACE
    columns = _count(w, VIA3_SIZE, VIA3_SPACE, CAPM_VIA3_ENCLOSURE)
    rows = _count(l, VIA3_SIZE, VIA3_SPACE, CAPM_VIA3_ENCLOSURE)
    span_x = VIA3_SIZE + (columns - 1) * pitch
    span_y = VIA3_SIZE + (rows - 1) * pitch
    for column in range(columns):
        for row in range(rows):
            box(cell, "via3", x + w / 2 - span_x / 2 + VIA3_SIZE / 2 + column * pitch,
                y + l / 2 - span_y / 2 + VIA3_SIZE / 2 + row * pitch, VIA3_SIZE, VIA3_SIZE)
    top = (snap(x), snap(y), snap(x + w), snap(y + l))
    rect(cell, "met4", *top)
    return bottom, top


# spines: one vertical met1 line a net at a cell's left, reached by horizontal met2 tracks
SPINE_PITCH = 0.42
SPINE_WIDTH = 0.26
TRACK_WIDTH = 0.2


class Spines:
    def __init__(self, cell, nets):
        self.cell = cell
        self.spine_x = {net: 0.5 + k * SPINE_PITCH for k, net in enumerate(nets)}
        self.left = self.spine_x[nets[-1]] + 0.8
        self.spine_y = {net: [] for net in nets}

    def to_spine(self, net, x, y):
        """met2 from x, y to the net's spine line, with the via onto the spine."""
        spine = self.spine_x[net]
        wire(self.cell, "met2", (spine, y), (x, y), TRACK_WIDTH)
        via(self.cell, "met1", spine, y, horizontal=False)
        self.spine_y[net].append(y)

    def spines(self):
        for net, ys in self.spine_y.items():
            if ys:
                x = self.spine_x[net]
                wire(self.cell, "met1", (x, min(ys)), (x, max(ys)), SPINE_WIDTH)


# contact columns and gate pads
COLUMN_WIDTH = MCON_SIZE + 2 * MET1_MCON_ENCLOSURE


def gate_centre(device):
    return snap((device.gate[0] + device.gate[1]) / 2)


def stub(cell, x, start, end):
    """met1 from start to end at x, with a via onto met2 at end."""
    wire(cell, "met1", (x, start), (x, end), COLUMN_WIDTH)
    via(cell, "met1", x, end, horizontal=False)
