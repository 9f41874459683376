"""Layout of tp_margin, the enrolment margin mirror and its steering switches."""
from layout import primitives as p

NAME = "tp_margin"

EDGE = 0.5
TAP_HEIGHT = 0.41
COLUMN_WIDTH = p.COLUMN_WIDTH
TRACK_WIDTH = p.TRACK_WIDTH
TRACK_PITCH = 0.5

# mirror row, diode and stack units interleaved between two dummies, gate contacts facing the rail
UNIT_W = 1
UNIT_L = 4
DIODES = 10
UNITS = 5
COPY_W = 1
ROW_BOTTOM = 1.4
ROW_ORDER = (["dummy"] + [name for k in range(UNITS) for name in (f"d{2 * k + 1}", f"d{2 * k + 2}", f"u{k + 1}")]
             + ["dummy"])

# met2 tracks above the mirror row, one net a track
CHANNEL_BOTTOM = 3.9
CHANNEL_NETS = ["chain", "s0", "mgate", "sink", "vss", "vdda"]

# small devices above the channel, each group centred over the gap of one mirror unit
SMALL_W = 0.42
SMALL_L = 0.5
UPPER_BOTTOM = 7.0
GATE_SPACE = {0.15: 0.25, 0.5: p.LICON_GATE_SPACE}
GROUPS = {7: ("xswa", "xswb"), 8: ("xkeep1", "xkeep2"), 9: ("xfoot", "xinvn"), 10: ("xclamp",)}
GATE_TRACKS = {"enrol": 1.45, "enrol_n": 1.95}

# pmos mirror in six w 4 fingers, xpin's two at the ends about xpout1 and xpout2's four
MIRROR_W = 4
MIRROR_L = 2
MIRROR_COLUMNS = ["pcopy", "vdda", "mgate", "vdda", "mgate", "vdda", "pcopy"]
WELL_TAP_SPACE = 0.4


def track(cell, xs, y):
    if len(xs) > 1:
        p.wire(cell, "met2", (min(xs), y), (max(xs), y), TRACK_WIDTH)


def tie_gate(cell, device, column):
    """Gate pad to one of the device's own columns, over the gate contact."""
    x, low, high = column
    y = device.gate[2]
    p.wire(cell, "met1", (x, high - COLUMN_WIDTH / 2), (x, y), COLUMN_WIDTH)
    edge = device.gate[0] if x < device.gate[0] else device.gate[1]
    p.wire(cell, "met1", (x, y), (edge, y), COLUMN_WIDTH)


def draw(library):
    cell = library.new_cell(NAME)
    nfet, pfet = "nfet_01v8", "pfet_01v8"
    unit_length = p.mosfet_length(UNIT_L)
    pitch = unit_length + p.DIFF_SPACE
    row_top = ROW_BOTTOM + UNIT_W
    channel = {net: CHANNEL_BOTTOM + k * TRACK_PITCH for k, net in enumerate(CHANNEL_NETS)}
    reach = {net: [] for net in CHANNEL_NETS}

    def rise(column, net):
        x, _, high = column
        p.stub(cell, x, high - COLUMN_WIDTH / 2, channel[net])
        reach[net].append(x)

    def drop(column, net):
        x, low, _ = column
        p.stub(cell, x, low + COLUMN_WIDTH / 2, channel[net])
        reach[net].append(x)

    # mirror row, with the tune copy beside its right dummy
    slots = [EDGE + k * pitch for k in range(len(ROW_ORDER) + 1)]
    row = {}
    dummies = []
    for name, x in zip(ROW_ORDER, slots):
        device = p.mosfet(cell, nfet, UNIT_W, UNIT_L, x=x, y=row_top, flip=True)
        if name == "dummy":
            dummies.append(device)
        else:
            row[name] = device
    copy = p.mosfet(cell, nfet, COPY_W, UNIT_L, x=slots[-1], y=ROW_BOTTOM + COPY_W, flip=True)
    right = copy.diff[2]
    p.rect(cell, "nsdm", EDGE - p.IMPLANT_ENCLOSURE, ROW_BOTTOM - p.IMPLANT_ENCLOSURE,
           right + p.IMPLANT_ENCLOSURE, row_top + p.IMPLANT_ENCLOSURE)

    # substrate rail, the dummies on it
    rail = p.tap(cell, "ptap", EDGE, 0, right, TAP_HEIGHT)[2]
    bus_y = row["d1"].gate[2]
    for device in dummies:
        for x, _, high in (device.source[0], device.drain[0]):
            p.wire(cell, "met1", (x, high - COLUMN_WIDTH / 2), (x, rail), COLUMN_WIDTH)
        p.wire(cell, "met1", (p.gate_centre(device), bus_y), (p.gate_centre(device), rail), COLUMN_WIDTH)
    rise(dummies[0].source[0], "vss")

    # mgate bus under the row, the diode drains dropping onto it
    units = [row[name] for name in ROW_ORDER if name != "dummy"]
    for device in units:
        p.via(cell, "met1", p.gate_centre(device), bus_y)
    p.wire(cell, "met2", (p.gate_centre(units[0]), bus_y), (p.gate_centre(units[-1]), bus_y), TRACK_WIDTH)
    for k in range(1, DIODES + 1):
        diode = row[f"d{k}"]
        x, low, _ = diode.drain[0]
        p.wire(cell, "met1", (x, low + COLUMN_WIDTH / 2), (x, bus_y), COLUMN_WIDTH)
        p.via(cell, "met1", x, bus_y, horizontal=False)
        rise(diode.source[0], "s0")
    rise(row[f"d{DIODES}"].drain[0], "mgate")

    # stack from s0 up to sink, s1 to s4 as short pieces of one track
    stack = [row[f"u{k}"] for k in range(1, UNITS + 1)]
    rise(stack[0].source[0], "s0")
    for lower, upper in zip(stack, stack[1:]):
        start, end = lower.drain[0], upper.source[0]
        for column in (start, end):
            p.stub(cell, column[0], column[2] - COLUMN_WIDTH / 2, channel["chain"])
        p.wire(cell, "met2", (start[0], channel["chain"]), (end[0], channel["chain"]), TRACK_WIDTH)
    rise(stack[-1].drain[0], "sink")
    rise(copy.source[0], "s0")

    # small nmos devices over the unit gaps
    small = {}
    for slot, names in GROUPS.items():
        lengths = [p.mosfet_length(0.15 if name == "xinvn" else SMALL_L,
                                   gate_space=GATE_SPACE[0.15 if name == "xinvn" else SMALL_L]) for name in names]
        width = sum(lengths) + p.DIFF_SPACE * (len(names) - 1)
        x = p.snap(slots[slot] + unit_length / 2 - width / 2)
        for name, length in zip(names, lengths):
            l = 0.15 if name == "xinvn" else SMALL_L
            small[name] = p.mosfet(cell, nfet, SMALL_W, l, x=x, y=UPPER_BOTTOM, gate_space=GATE_SPACE[l])
            x += length + p.DIFF_SPACE
        first, last = small[names[0]], small[names[-1]]
        p.rect(cell, "nsdm", first.diff[0] - p.IMPLANT_ENCLOSURE, first.diff[1] - p.IMPLANT_ENCLOSURE,
               last.diff[2] + p.IMPLANT_ENCLOSURE, last.diff[3] + p.IMPLANT_ENCLOSURE)
    gate_y = {net: UPPER_BOTTOM + offset for net, offset in GATE_TRACKS.items()}
    gate_reach = {net: [] for net in GATE_TRACKS}

    def to_gate_track(x, start, net):
        p.stub(cell, x, start, gate_y[net])
        gate_reach[net].append(x)

    # foot, inverter and clamp
    foot, invn, clamp = small["xfoot"], small["xinvn"], small["xclamp"]
    drop(foot.source[0], "vss")
    drop(foot.drain[0], "s0")
    drop(invn.source[0], "vss")
    drop(clamp.source[0], "vss")
    drop(clamp.drain[0], "mgate")
    to_gate_track(p.gate_centre(foot), foot.gate[2], "enrol")
    to_gate_track(p.gate_centre(invn), invn.gate[2], "enrol")
    x, _, high = invn.drain[0]
    to_gate_track(x, high - COLUMN_WIDTH / 2, "enrol_n")
    to_gate_track(p.gate_centre(clamp), clamp.gate[2], "enrol_n")

    # keepers, keep between the two diodes
    keep1, keep2 = small["xkeep1"], small["xkeep2"]
    tie_gate(cell, keep1, keep1.source[0])
    tie_gate(cell, keep2, keep2.source[0])
    x0, low, high = keep1.drain[0]
    middle = (low + high) / 2
    p.rect(cell, "met1", x0, middle - COLUMN_WIDTH / 2, keep2.source[0][0], middle + COLUMN_WIDTH / 2)
    to_gate_track(p.gate_centre(keep1), keep1.gate[2], "enrol")
    drop(keep2.drain[0], "sink")

    # switch pair about its shared sink
    switch_a, switch_b = small["xswa"], small["xswb"]
    x0, low, high = switch_a.drain[0]
    x1 = switch_b.source[0][0]
    p.rect(cell, "met1", x0 - COLUMN_WIDTH / 2, low, x1 + COLUMN_WIDTH / 2, high)
    drop((p.snap((x0 + x1) / 2), low, high), "sink")

    # inverter pmos and the mirror pair in one well, the well tap on the right
    pair_x = p.snap(copy.drain[0][0] - (len(MIRROR_COLUMNS) - 1) * (MIRROR_L + 2 * p.LICON_GATE_SPACE
                                                                     + p.LICON_SIZE)
                    - (p.LICON_DIFF_END + p.LICON_SIZE / 2))
    pair = p.mosfet(cell, pfet, MIRROR_W, MIRROR_L, fingers=len(MIRROR_COLUMNS) - 1, x=pair_x, y=UPPER_BOTTOM)
    invp_length = p.mosfet_length(0.15, gate_space=GATE_SPACE[0.15])
    invp = p.mosfet(cell, pfet, SMALL_W, 0.15, x=pair_x - p.DIFF_SPACE - invp_length, y=UPPER_BOTTOM,
                    gate_space=GATE_SPACE[0.15])
    p.rect(cell, "psdm", invp.diff[0] - p.IMPLANT_ENCLOSURE, invp.diff[1] - p.IMPLANT_ENCLOSURE,
           pair.diff[2] + p.IMPLANT_ENCLOSURE, invp.diff[3] + p.IMPLANT_ENCLOSURE)
    # a tap at each end of the well, because the six-finger pair puts the inverter more than 15 um
    # from the right one
    tap_x = pair.diff[2] + WELL_TAP_SPACE
    well_tap = p.tap(cell, "ntap", tap_x, UPPER_BOTTOM, tap_x + TAP_HEIGHT, UPPER_BOTTOM + MIRROR_W)
    left_x = invp.diff[0] - WELL_TAP_SPACE - TAP_HEIGHT
    left_tap = p.tap(cell, "ntap", left_x, UPPER_BOTTOM, left_x + TAP_HEIGHT, UPPER_BOTTOM + MIRROR_W)
    p.rect(cell, "nwell", left_x - p.NWELL_NTAP_ENCLOSURE, UPPER_BOTTOM - p.NWELL_PDIFF_ENCLOSURE,
           tap_x + TAP_HEIGHT + p.NWELL_NTAP_ENCLOSURE, UPPER_BOTTOM + MIRROR_W + p.NWELL_PDIFF_ENCLOSURE)
    drop(invp.source[0], "vdda")
    x, _, high = invp.drain[0]
    to_gate_track(x, high - COLUMN_WIDTH / 2, "enrol_n")
    to_gate_track(p.gate_centre(invp), invp.gate[2], "enrol")
    for x, low, _ in (well_tap, left_tap):
        p.stub(cell, x, low + COLUMN_WIDTH / 2, channel["vdda"])
        reach["vdda"].append(x)

    # pair columns, pcopy at both ends tied to the shared gate
    columns = sorted(pair.source + pair.drain)
    for column, net in zip(columns, MIRROR_COLUMNS):
        if net == "pcopy":
            tie_gate(cell, pair, column)
        else:
            drop(column, net)

    # pcopy straight down to the copy's drain, under the pair's right column
    x, low, _ = columns[-1]
    copy_drain = copy.drain[0]
    p.wire(cell, "met1", (x, copy_drain[2] - COLUMN_WIDTH / 2), (x, low + COLUMN_WIDTH / 2), COLUMN_WIDTH)

    # tracks
    for net, xs in reach.items():
        if net != "chain":
            track(cell, xs, channel[net])
    for net, xs in gate_reach.items():
        track(cell, xs, gate_y[net])

    # ports
    p.label(cell, "met1", "vss", EDGE + 1.0, rail)
    p.label(cell, "met1", "vdda", well_tap[0], (well_tap[1] + well_tap[2]) / 2)
    p.label(cell, "met2", "enrol", min(gate_reach["enrol"]), gate_y["enrol"])
    p.label(cell, "met1", "itune", p.gate_centre(copy), copy.gate[2])
    p.label(cell, "met1", "margin_a", p.gate_centre(switch_a), switch_a.gate[2])
    p.label(cell, "met1", "margin_b", p.gate_centre(switch_b), switch_b.gate[2])
    p.label(cell, "met1", "ina", switch_a.source[0][0], (switch_a.source[0][1] + switch_a.source[0][2]) / 2)
    p.label(cell, "met1", "inb", switch_b.drain[0][0], (switch_b.drain[0][1] + switch_b.drain[0][2]) / 2)
    return cell
