"""Layout of tp_margin, the enrolment margin mirror and its steering switches."""
from layout import primitives as p

NAME = "tp_margin"

EDGE = 0.5
TAP_HEIGHT = 0.41
COLUMN_WIDTH = p.MCON_SIZE + 2 * p.MET1_MCON_ENCLOSURE
TRACK_WIDTH = p.TRACK_WIDTH

# mirror row, its gate contacts facing the rail
UNITS = 24
UNIT_W = 1
UNIT_L = 4
ROW_BOTTOM = 1.4

# small devices: the foot in the mirror row, the keepers and switches in a row above
SMALL_W = 0.42
SMALL_L = 0.5
UPPER_BOTTOM = 4.0
PAIR_GAP = 1.0
PORT_RISE = 0.45

# met2 tracks between the rows: s0 and sink on the lower one, enrol along the upper one
LOWER_TRACK = 2.9
UPPER_TRACK = 3.4


def gate_centre(device):
    return p.snap((device.gate[0] + device.gate[1]) / 2)


def stub(cell, x, start, end):
    """met1 from start to end at x, with a via onto met2 at end."""
    p.wire(cell, "met1", (x, start), (x, end), COLUMN_WIDTH)
    p.via(cell, "met1", x, end, horizontal=False)


def bridge(cell, left, right):
    """met1 across the diffusion gap between two neighbouring columns."""
    x0, low, high = left
    x1 = right[0]
    middle = (low + high) / 2
    p.rect(cell, "met1", x0, middle - COLUMN_WIDTH / 2, x1, middle + COLUMN_WIDTH / 2)


def diode(cell, device):
    """Gate to the left column, over the gate contact."""
    x, low, high = device.source[0]
    p.wire(cell, "met1", (x, high - COLUMN_WIDTH / 2), (x, device.gate[2]), COLUMN_WIDTH)
    p.wire(cell, "met1", (x, device.gate[2]), (gate_centre(device), device.gate[2]), COLUMN_WIDTH)


def draw(library):
    cell = library.new_cell(NAME)
    nfet = "nfet_01v8"
    unit_length = p.mosfet_length(UNIT_L)
    small_length = p.mosfet_length(SMALL_L)
    row_top = ROW_BOTTOM + UNIT_W

    # enable foot at the left end, gate contact facing the channel
    foot = p.mosfet(cell, nfet, SMALL_W, SMALL_L, x=EDGE, y=ROW_BOTTOM)

    # mirror row, u1 to u24 from the left between two dummies
    start = foot.diff[2] + p.DIFF_SPACE
    pitch = unit_length + p.DIFF_SPACE
    row = [p.mosfet(cell, nfet, UNIT_W, UNIT_L, x=start + k * pitch, y=row_top, flip=True)
           for k in range(UNITS + 2)]
    dummies, units = (row[0], row[-1]), row[1:-1]
    right = row[-1].diff[2]
    p.rect(cell, "nsdm", EDGE - p.IMPLANT_ENCLOSURE, ROW_BOTTOM - p.IMPLANT_ENCLOSURE,
           right + p.IMPLANT_ENCLOSURE, row_top + p.IMPLANT_ENCLOSURE)

    # substrate rail
    vss = p.tap(cell, "ptap", EDGE, 0, right, TAP_HEIGHT)
    rail = vss[2]

    # foot source and the dummies onto the rail
    x, low, _ = foot.source[0]
    p.wire(cell, "met1", (x, low + COLUMN_WIDTH / 2), (x, rail), COLUMN_WIDTH)
    bus_y = units[0].gate[2]
    for device in dummies:
        for x, _, high in (device.source[0], device.drain[0]):
            p.wire(cell, "met1", (x, high - COLUMN_WIDTH / 2), (x, rail), COLUMN_WIDTH)
        p.wire(cell, "met1", (gate_centre(device), bus_y), (gate_centre(device), rail), COLUMN_WIDTH)

    # unit gates on one met2 bus, each unit's drain to the next one's source
    for device in units:
        p.via(cell, "met1", gate_centre(device), bus_y)
    p.wire(cell, "met2", (gate_centre(units[0]), bus_y), (gate_centre(units[-1]), bus_y), TRACK_WIDTH)
    for lower, upper in zip(units, units[1:]):
        bridge(cell, lower.drain[0], upper.source[0])

    # s0, from the foot's drain to u1's source
    foot_drain = foot.drain[0]
    first = units[0].source[0]
    stub(cell, foot_drain[0], foot_drain[2] - COLUMN_WIDTH / 2, LOWER_TRACK)
    stub(cell, first[0], first[2] - COLUMN_WIDTH / 2, LOWER_TRACK)
    p.wire(cell, "met2", (foot_drain[0], LOWER_TRACK), (first[0], LOWER_TRACK), TRACK_WIDTH)

    # upper row at the right end: the two keepers, then the switch pair about its shared drain
    x_switch_b = right - small_length
    x_switch_a = x_switch_b - p.DIFF_SPACE - small_length
    x_keep2 = x_switch_a - PAIR_GAP - small_length
    x_keep1 = x_keep2 - p.DIFF_SPACE - small_length
    keep1, keep2, switch_a, switch_b = (p.mosfet(cell, nfet, SMALL_W, SMALL_L, x=x, y=UPPER_BOTTOM)
                                        for x in (x_keep1, x_keep2, x_switch_a, x_switch_b))
    p.rect(cell, "nsdm", x_keep1 - p.IMPLANT_ENCLOSURE, UPPER_BOTTOM - p.IMPLANT_ENCLOSURE,
           right + p.IMPLANT_ENCLOSURE, UPPER_BOTTOM + SMALL_W + p.IMPLANT_ENCLOSURE)

    # keep, between the two diodes
    diode(cell, keep1)
    diode(cell, keep2)
    bridge(cell, keep1.drain[0], keep2.source[0])

    # sink: u24's drain, the lower keeper and the switches' shared drain
    last = units[-1].drain[0]
    stub(cell, last[0], last[2] - COLUMN_WIDTH / 2, LOWER_TRACK)
    x, low, _ = keep2.drain[0]
    stub(cell, x, low + COLUMN_WIDTH / 2, LOWER_TRACK)
    x0, low, high = switch_a.drain[0]
    x1 = switch_b.source[0][0]
    p.rect(cell, "met1", x0 - COLUMN_WIDTH / 2, low, x1 + COLUMN_WIDTH / 2, high)
    shared = p.snap((x0 + x1) / 2)
    stub(cell, shared, low + COLUMN_WIDTH / 2, LOWER_TRACK)
    p.wire(cell, "met2", (last[0], LOWER_TRACK), (shared, LOWER_TRACK), TRACK_WIDTH)

    # enrol, from the foot's gate to the upper keeper's drain
    stub(cell, gate_centre(foot), foot.gate[2], UPPER_TRACK)
    x, low, _ = keep1.source[0]
    stub(cell, x, low + COLUMN_WIDTH / 2, UPPER_TRACK)
    p.wire(cell, "met2", (gate_centre(foot), UPPER_TRACK), (x, UPPER_TRACK), TRACK_WIDTH)

    # inputs rise beside the switch gates
    port_y = switch_a.gate[2] + PORT_RISE
    for column in (switch_a.source[0], switch_b.drain[0]):
        x, _, high = column
        p.wire(cell, "met1", (x, high - COLUMN_WIDTH / 2), (x, port_y), COLUMN_WIDTH)

    # ports
    p.label(cell, "met1", "vss", EDGE + 1.0, rail)
    p.label(cell, "met2", "itune", gate_centre(units[0]), bus_y)
    p.label(cell, "met2", "enrol", gate_centre(foot), UPPER_TRACK)
    p.label(cell, "met1", "margin_a", gate_centre(switch_a), switch_a.gate[2])
    p.label(cell, "met1", "margin_b", gate_centre(switch_b), switch_b.gate[2])
    p.label(cell, "met1", "ina", switch_a.source[0][0], port_y)
    p.label(cell, "met1", "inb", switch_b.drain[0][0], port_y)
    return cell
