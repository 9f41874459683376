"""Layout of tp_pseudores, the tunable pseudo-resistor pair."""
from layout import primitives as p

NAME = "tp_pseudores"

# spines on the left, one met1 line a net, joined to the device rows by met2 tracks
SPINE_NETS = ["vss", "vdda", "itune", "en", "enb", "eq", "eqb", "tune0", "tune1", "vg", "top", "ina", "inb"]
PORTS = ["vdda", "vss", "en", "eq", "tune0", "tune1", "itune", "ina", "inb"]
TRACK_PITCH = 0.5
TRACK_WIDTH = p.TRACK_WIDTH
COLUMN_WIDTH = p.COLUMN_WIDTH
TAP_HEIGHT = 0.41

# pseudo-resistor segments, interdigitated with a dummy at each end of every row
SEGMENT_W = 0.5
SEGMENT_L = 15
SEGMENT_LENGTH = p.mosfet_length(SEGMENT_L)
SLOT_PITCH = SEGMENT_LENGTH + p.DIFF_SPACE
ROW_PITCH = 2.4
ROW_CLEARANCE = 0.55
ROW_TRACKS = (0.95, 1.45, 1.95)
ROW_ORDER = (("a", "r", "b"), ("b", "r", "a"))
STRINGS = {
    "a": ["top", "a1", "a2", "a3", "a4", "ina"],
    "r": ["top", "r1", "r2", "r3", "r4", "vg"],
    "b": ["top", "b1", "b2", "b3", "b4", "inb"],
}

# tune mirror units and their switches
MIRROR_W = 1
MIRROR_L = 4
MIRROR_BOTTOM = 1.4
SWITCH_GAP = 0.5
SWITCH_W = 0.42
SWITCH_L = 0.5
CHANNEL_NETS = ["vss", "itune", "enb", "en", "eq", "eqb", "tune0", "tune1", "vdda", "ina", "inb", "vg", "top"]
CHANNEL_OFFSET = 1.8
PMOS_GAP = 1.0
LINK_OFFSET = 1.2
NWELL_MARGIN = 0.3

# 10 um capacitors over the strings, kept clear of every unrelated met3 by capm.11
MIM_SIZE = 10
MIM_GAP = 0.84               # capm.2a
MET3_CAPM_CLEARANCE = 1.7    # capm.11 is 1.34 in Magic's deck
MIM_TAB_WIDTH = 1.0

# l 0.15 devices get wider contact spacing, so that every switch has the same columns
GATE_SPACE = {0.15: 0.23, 0.5: p.LICON_GATE_SPACE}

NMOS_SWITCHES = [
    ("xoff", "nfet_01v8", 0.42, 0.5, ("vss", "itune"), "enb"),
    ("xgate", "nfet_01v8", 0.42, 0.5, ("vss", "vg"), "enb"),
    ("xenn", "nfet_01v8", 0.42, 0.15, ("vss", "enb"), "en"),
    ("xeqn", "nfet_01v8", 0.42, 0.15, ("vss", "eqb"), "eq"),
]
SWITCH_GATES = ["en", "en", "en", "en", "tune0", "tune1", "tune1"]
PMOS_SWITCHES = [
    ("xenp", 0.84, 0.15, ("vdda", "enb"), "en"),
    ("xeqp", 0.84, 0.15, ("vdda", "eqb"), "eq"),
    ("xsw", 1.0, 0.15, ("vdda", "top"), "enb"),
    ("xeqa", 0.42, 0.5, ("vdda", "ina"), "eqb"),
    ("xeqab", 0.42, 0.5, ("inb", "ina"), "eqb"),
    ("xeqb", 0.42, 0.5, ("vdda", "inb"), "eqb"),
]


class Plan(p.Spines):
    def __init__(self, cell):
        super().__init__(cell, SPINE_NETS)

    def stub(self, x, start, end, net=None, tracks=None):
        """met1 from start to end at x, with a via onto the met2 track at end."""
        p.wire(self.cell, "met1", (x, start), (x, end), COLUMN_WIDTH)
        p.via(self.cell, "met1", x, end, horizontal=False)
        if tracks is not None:
            tracks.setdefault(net, []).append(x)

    def tracks(self, levels, reach):
        """met2 tracks from their vias to the spines, for nets that have one."""
        for net, xs in reach.items():
            y = levels[net]
            if net in self.spine_x:
                self.to_spine(net, max(xs), y)
            elif len(xs) > 1:
                p.wire(self.cell, "met2", (min(xs), y), (max(xs), y), TRACK_WIDTH)


def column_top(strip):
    x, low, high = strip
    return x, high - COLUMN_WIDTH / 2


def draw(library):
    cell = library.new_cell(NAME)
    plan = Plan(cell)
    left = plan.left
    nfet, pfet, lvt = "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"
    string_right = left + 5 * SLOT_PITCH - p.DIFF_SPACE

    # substrate rail
    vss = p.tap(cell, "ptap", left, 0, string_right, TAP_HEIGHT)
    p.via(cell, "met1", left + LINK_OFFSET, vss[2])
    plan.to_spine("vss", left + LINK_OFFSET, vss[2])

    # tune mirror row, gate contacts facing the rail
    mirror_length = p.mosfet_length(MIRROR_L)
    mirror_top = MIRROR_BOTTOM + MIRROR_W
    mirror = []
    for k, name in enumerate(["dummy", "xdiode"] + [f"xu{n}" for n in range(1, 8)] + ["dummy"]):
        device = p.mosfet(cell, nfet, MIRROR_W, MIRROR_L, x=left + k * (mirror_length + p.DIFF_SPACE),
                          y=mirror_top, flip=True)
        mirror.append((name, device))
    mirror_right = mirror[-1][1].diff[2]
    bus_y = mirror[0][1].gate[2]
    for name, device in mirror:
        source, drain = device.source[0], device.drain[0]
        p.wire(cell, "met1", (source[0], source[2] - COLUMN_WIDTH / 2), (source[0], vss[2]), COLUMN_WIDTH)
        if name == "dummy":
            p.wire(cell, "met1", (drain[0], drain[2] - COLUMN_WIDTH / 2), (drain[0], vss[2]), COLUMN_WIDTH)
            p.wire(cell, "met1", (p.gate_centre(device), bus_y), (p.gate_centre(device), vss[2]), COLUMN_WIDTH)
            continue
        p.via(cell, "met1", p.gate_centre(device), bus_y)
        if name == "xdiode":
            p.wire(cell, "met1", (drain[0], drain[2] - COLUMN_WIDTH / 2), (drain[0], bus_y), COLUMN_WIDTH)
            p.via(cell, "met1", drain[0], bus_y, horizontal=False)
    units = [device for name, device in mirror if name != "dummy"]
    p.wire(cell, "met2", (p.gate_centre(units[0]), bus_y), (p.gate_centre(units[-1]), bus_y), TRACK_WIDTH)
    plan.to_spine("itune", p.gate_centre(units[0]), bus_y)
    p.rect(cell, "nsdm", left - p.IMPLANT_ENCLOSURE, MIRROR_BOTTOM - p.IMPLANT_ENCLOSURE,
           mirror_right + p.IMPLANT_ENCLOSURE, mirror_top + p.IMPLANT_ENCLOSURE)

    # switch row above the mirror, its stubs rising into the channel
    switch_bottom = mirror_top + SWITCH_GAP
    channel = {net: switch_bottom + CHANNEL_OFFSET + k * TRACK_PITCH for k, net in enumerate(CHANNEL_NETS)}
    channel_reach = {}
    switch_length = p.mosfet_length(SWITCH_L)

    def switch(model, w, l, x, columns, gate, skip_first=False):
        device = p.mosfet(cell, model, w, l, x=x, y=switch_bottom, gate_space=GATE_SPACE[l])
        strips = sorted(device.source + device.drain)
        for k, (strip, net) in enumerate(zip(strips, columns)):
            if skip_first and k == 0:
                continue
            x_column, start = column_top(strip)
            plan.stub(x_column, start, channel[net], net, channel_reach)
        plan.stub(p.gate_centre(device), device.gate[2], channel[gate], gate, channel_reach)
        return device, strips

    x = left
    for name, model, w, l, columns, gate in NMOS_SWITCHES:
        switch(model, w, l, x, columns, gate)
        x += switch_length + p.DIFF_SPACE
    for unit, gate in zip(units[1:], SWITCH_GATES):
        drain = unit.drain[0]
        x0 = drain[0] - p.LICON_DIFF_END - p.LICON_SIZE / 2
        device, strips = switch(nfet, SWITCH_W, SWITCH_L, x0, ("u", "vg"), gate, skip_first=True)
        source = strips[0]
        p.wire(cell, "met1", (drain[0], drain[2] - COLUMN_WIDTH / 2), (source[0], source[1] + COLUMN_WIDTH / 2),
               COLUMN_WIDTH)
        nmos_right = device.diff[2]
    p.rect(cell, "nsdm", left - p.IMPLANT_ENCLOSURE, mirror_top, max(nmos_right, mirror_right) + p.IMPLANT_ENCLOSURE,
           switch_bottom + SWITCH_W + p.IMPLANT_ENCLOSURE)

    pmos_left = mirror_right + PMOS_GAP
    x = pmos_left
    for name, w, l, columns, gate in PMOS_SWITCHES:
        switch(pfet, w, l, x, columns, gate)
        x += switch_length + p.DIFF_SPACE
    pmos_right = x - p.DIFF_SPACE

    # well tap beside the switches, which lie more than 15 um from the strings' tap (LU.3)
    well_tap = p.tap(cell, "ntap", pmos_right + 0.5, switch_bottom, pmos_right + 0.5 + TAP_HEIGHT, switch_bottom + 1.0)
    plan.stub(well_tap[0], well_tap[2] - COLUMN_WIDTH / 2, channel["vdda"], "vdda", channel_reach)
    p.rect(cell, "psdm", pmos_left - p.IMPLANT_ENCLOSURE, switch_bottom - p.IMPLANT_ENCLOSURE,
           pmos_right + p.IMPLANT_ENCLOSURE, switch_bottom + 1.0 + p.IMPLANT_ENCLOSURE)

    # pseudo-resistor rows, strings a, r and b stepping up one row a segment
    first_row = channel["top"] + ROW_CLEARANCE
    rows = [first_row + k * ROW_PITCH for k in range(5)]
    slots = [left + k * SLOT_PITCH for k in range(5)]
    segments = {}
    for k, y in enumerate(rows):
        order = ROW_ORDER[k % 2]
        for slot, x0 in enumerate(slots):
            device = p.mosfet(cell, lvt, SEGMENT_W, SEGMENT_L, x=x0, y=y)
            if 1 <= slot <= 3:
                segments[(order[slot - 1], k)] = device
            else:
                segments[("dummy", k, slot)] = device
        p.rect(cell, "psdm", slots[0] - p.IMPLANT_ENCLOSURE, y - p.IMPLANT_ENCLOSURE,
               string_right + p.IMPLANT_ENCLOSURE, y + SEGMENT_W + p.IMPLANT_ENCLOSURE)

    # each segment's left column is the node below it and its right column the node above
    for k in range(5):
        levels = {}
        reach = {}
        for string, nodes in STRINGS.items():
            lower = segments[(string, k)]
            left_x, low, _ = lower.source[0]
            if k == 0:
                plan.stub(left_x, low + COLUMN_WIDTH / 2, channel["top"], "top", channel_reach)
            right_x, _, high = lower.drain[0]
            node = nodes[k + 1]
            level = rows[k] + ROW_TRACKS[list(STRINGS).index(string)]
            levels[node] = level
            plan.stub(right_x, high - COLUMN_WIDTH / 2, level, node, reach)
            if k < 4:
                upper = segments[(string, k + 1)]
                x_upper, low_upper, _ = upper.source[0]
                plan.stub(x_upper, low_upper + COLUMN_WIDTH / 2, level, node, reach)
        plan.tracks(levels, reach)
    plan.tracks(channel, channel_reach)

    # common gate, one line down each slot's centre
    vg_y = rows[4] + ROW_TRACKS[1]
    gate_y = segments[("r", 0)].gate[2]
    centres = [slots[slot] + SEGMENT_LENGTH / 2 for slot in (1, 2, 3)]
    for centre in centres:
        plan.stub(centre, gate_y, vg_y)
    p.wire(cell, "met2", (centres[0], vg_y), (centres[-1], vg_y), TRACK_WIDTH)

    # well tap along the top, holding the dummies' columns and gates
    tap_y = rows[4] + ROW_PITCH
    vdda = p.tap(cell, "ntap", slots[0], tap_y, string_right, tap_y + TAP_HEIGHT)
    p.via(cell, "met1", left + LINK_OFFSET, vdda[2])
    plan.to_spine("vdda", left + LINK_OFFSET, vdda[2])
    for slot in (0, 4):
        device = segments[("dummy", 0, slot)]
        for x_line in (device.source[0][0], p.gate_centre(device), device.drain[0][0]):
            p.wire(cell, "met1", (x_line, device.source[0][1] + COLUMN_WIDTH / 2), (x_line, vdda[2]), COLUMN_WIDTH)

    p.rect(cell, "lvtn", slots[0] - p.LVTN_GATE_ENCLOSURE, rows[0] - p.LVTN_GATE_ENCLOSURE,
           string_right + p.LVTN_GATE_ENCLOSURE, rows[4] + SEGMENT_W + p.LVTN_GATE_ENCLOSURE)
    well_right = string_right + NWELL_MARGIN
    p.rect(cell, "nwell", slots[0] - NWELL_MARGIN, rows[0] - 0.5, well_right,
           tap_y + TAP_HEIGHT + p.NWELL_NTAP_ENCLOSURE)
    p.rect(cell, "nwell", pmos_left - NWELL_MARGIN, switch_bottom - NWELL_MARGIN, well_right, rows[0])

    # capacitors over the strings, mirrored about the middle slot
    axis = slots[2] + SEGMENT_LENGTH / 2
    capm_top = rows[4] + ROW_TRACKS[0] - MET3_CAPM_CLEARANCE
    capm_bottom = capm_top - MIM_SIZE
    plates = {}
    for net, x0 in (("ina", axis - MIM_GAP / 2 - MIM_SIZE), ("inb", axis + MIM_GAP / 2)):
        bottom, top = p.mim(cell, MIM_SIZE, MIM_SIZE, x0, capm_bottom)
        plates[net] = bottom
        track = rows[4] + ROW_TRACKS[list(STRINGS).index(net[-1])]
        centre = x0 + MIM_SIZE / 2
        column = segments[(net[-1], 4)].drain[0][0]
        p.wire(cell, "met2", (min(centre, column), track), (max(centre, column), track), TRACK_WIDTH)
        p.via(cell, "met2", centre, track)
        p.via(cell, "met3", centre, track)
        p.rect(cell, "met4", centre - MIM_TAB_WIDTH / 2, top[3], centre + MIM_TAB_WIDTH / 2, track + 0.2)
    p.rect(cell, "met3", plates["ina"][2], plates["ina"][1], plates["inb"][0], plates["inb"][3])
    plate_y = (capm_top + capm_bottom) / 2
    spine = plan.spine_x["vss"]
    p.rect(cell, "met3", spine - 0.3, plate_y - 0.3, plates["ina"][0], plate_y + 0.3)
    p.via(cell, "met2", spine, plate_y, horizontal=False)
    p.via(cell, "met1", spine, plate_y, horizontal=False)
    plan.spine_y["vss"].append(plate_y)

    plan.spines()
    for net in PORTS + ["vg", "top"]:
        p.label(cell, "met1", net, plan.spine_x[net], max(plan.spine_y[net]))
    return cell
