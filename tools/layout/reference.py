"""Layout of tp_reference, the beta-multiplier bias core with its mirrors and start-up."""
from layout import polyres
from layout import primitives as p

NAME = "tp_reference"

EDGE = 0.5
TAP_HEIGHT = 0.41
WELL_TAP_SPACE = 0.4
COLUMN_WIDTH = p.COLUMN_WIDTH
TRACK_WIDTH = p.TRACK_WIDTH
TRACK_PITCH = 0.5

# resistor, eight 92 um segments in series from rtop on the top one to vss on the bottom one
SEGMENTS = 8
SEGMENT_L = 92
LOWEST_SEGMENT = 0.675
STRIP_SPACE = 0.64

# met2 tracks, counted away from the rows
LOWER = {"vdda": 0, "rtop": 1, "iota": 1, "pgate": 2, "ngate": 3, "icell": 4}
UPPER = {"vdda": 0, "ngate": 1, "icell": 2, "iota": 3, "itune": 4, "tune_mid": 5}
GATES = {"en": 0, "en_n": 1, "ngate": 2, "pgate": 3, "start": 4, "vss": 5, "vdda": 6}

# nmos pair, xn1 between the eight xn2 units, a dummy at each end
UNIT_L = 2
CORE_W = 4
CORE_ROW = ["dummy", "xn2", "xn2", "xn2", "xn2", "xn1", "xn2", "xn2", "xn2", "xn2", "dummy"]

# pmos mirror, two rows whose gate contacts face a shared pgate bus; each row is mirrored about
# its middle slot, xp1 in the middle of the upper row and xp2 in the middle of the lower one
MIRROR_W = 1
ROW_GAP = 1.3
MIRROR_UPPER = (["dummy"] + ["tail"] * 6 + ["p1", "cell", "p2", "tune1", "p1", "tune2", "p2", "cell", "p1"]
                + ["tail"] * 6 + ["dummy"])
MIRROR_LOWER = (["dummy", "dummy"] + ["tail"] * 6 + ["p2", "cell", "p1", "p2", "p1", "cell", "p2"]
                + ["tail"] * 7 + ["dummy"])
MIDDLE = len(MIRROR_UPPER) // 2
# well taps between the tails and the middle group, since LU.3 wants every pdiff within 15 um of one
INNER_TAPS = (7, 16)
DRAIN = {"p1": "ngate", "p2": "pgate", "cell": "icell", "tail": "iota", "tune1": "itune", "tune2": "tune_mid",
         "dummy": "vdda"}

# start-up, enable and clamps in one row over the nmos pair, (name, model, w, l, left net, right net, gate)
# xstartn is drawn as two w 1 halves, which LVS merges, to keep the row as low as its w 0.42 devices allow
SMALL_BOTTOM = 5.0
SMALL = [
    ("xkick", "nfet_01v8", 0.42, 4, "pgate", "kick_en", "start"),
    ("xkicken", "nfet_01v8", 0.42, 0.5, "kick_en", "vss", "en"),
    ("xstartn", "nfet_01v8", 1, 1, "vss", "start", "ngate"),
    ("xstartn", "nfet_01v8", 1, 1, "start", "vss", "ngate"),
    ("xclampn", "nfet_01v8", 0.42, 0.5, "vss", "ngate", "en_n"),
    ("xenn", "nfet_01v8", 0.42, 0.5, "vss", "en_n", "en"),
    ("xenp", "pfet_01v8", 0.42, 0.5, "en_n", "vdda", "en"),
    ("xstartl", "pfet_01v8_lvt", 0.42, 1, "vdda", "start", "vdda"),
    ("xstartp", "pfet_01v8", 0.42, 0.5, "start", "vdda", "en"),
    ("xclampp", "pfet_01v8", 0.42, 0.5, "vdda", "pgate", "en"),
]
SMALL_LEFT = 3.6
WELL_GAP = 1.0
BRIDGED = {"kick_en"}

# start-up capacitor over the mirror, clear of unrelated met3 by capm.2b
MIM_SIZE = 4
MIM_CLEARANCE = 1.4


def tie_gate(cell, device, column):
    """Gate pad to one of the device's own columns."""
    x, low, high = column
    y = device.gate[2]
    end = high - COLUMN_WIDTH / 2 if y > high else low + COLUMN_WIDTH / 2
    p.wire(cell, "met1", (x, end), (x, y), COLUMN_WIDTH)
    edge = device.gate[0] if x < device.gate[0] else device.gate[1]
    p.wire(cell, "met1", (x, y), (edge, y), COLUMN_WIDTH)


def riser(cell, x, low, high):
    """met3 from one met2 track to another, with both via2 cuts."""
    p.via(cell, "met2", x, low)
    p.via(cell, "met2", x, high)
    p.wire(cell, "met3", (x, low), (x, high))


class Channel:
    """Horizontal met2 tracks, one net a track, drawn once every stub has landed."""

    def __init__(self, cell, levels, first, step):
        self.cell = cell
        self.y = {net: p.snap(first + step * level) for net, level in levels.items()}
        self.reach = {net: [] for net in levels}

    def land(self, net, x, start):
        p.stub(self.cell, x, start, self.y[net])
        self.reach[net].append(x)

    def extend(self, net, x):
        self.reach[net].append(x)

    def draw(self):
        for net, xs in self.reach.items():
            if len(xs) > 1:
                p.wire(self.cell, "met2", (min(xs), self.y[net]), (max(xs), self.y[net]), TRACK_WIDTH)


def draw(library):
    cell = library.new_cell(NAME)
    nfet, pfet = "nfet_01v8", "pfet_01v8"
    unit_length = p.mosfet_length(UNIT_L)
    pitch = unit_length + p.DIFF_SPACE

    # resistor
    body_x = EDGE + polyres.head_length()
    segments = polyres.strips(cell, body_x, LOWEST_SEGMENT, SEGMENT_L, SEGMENTS)
    half = segments[0].half
    top = SEGMENTS - 1
    for k in range(top):
        lower, upper = segments[k], segments[k + 1]
        end = "right" if (top - k) % 2 == 1 else "left"
        polyres.join(cell, getattr(lower, end), getattr(upper, end), half)
    res_right = body_x + SEGMENT_L + polyres.head_length()

    # substrate strip over the resistor, vss
    strip_bottom = p.snap(segments[top].left[1] + polyres.WIDTH / 2 + STRIP_SPACE)
    lower_rows = p.snap(strip_bottom + TAP_HEIGHT / 2 + TRACK_PITCH * (len(set(LOWER.values())) + 1))
    channel_low = Channel(cell, LOWER, lower_rows - TRACK_PITCH, -TRACK_PITCH)

    # nmos pair, gate contacts on top
    core = []
    for k, name in enumerate(CORE_ROW):
        core.append(p.mosfet(cell, nfet, CORE_W, UNIT_L, x=EDGE + k * pitch, y=lower_rows))
    core_right = core[-1].diff[2]
    p.rect(cell, "nsdm", EDGE - p.IMPLANT_ENCLOSURE, lower_rows - p.IMPLANT_ENCLOSURE,
           core_right + p.IMPLANT_ENCLOSURE, lower_rows + CORE_W + p.IMPLANT_ENCLOSURE)
    core_bus = core[1].gate[2]

    # pmos mirror rows
    well_left = p.snap(core_right + 0.9)
    first_slot = well_left + TAP_HEIGHT + WELL_TAP_SPACE
    upper_rows = p.snap(lower_rows + MIRROR_W + ROW_GAP + MIRROR_W)
    tap_room = TAP_HEIGHT + 2 * WELL_TAP_SPACE - p.DIFF_SPACE
    lower_mirror, upper_mirror = [], []
    for k in range(len(MIRROR_UPPER)):
        x = first_slot + k * pitch + tap_room * sum(k >= slot for slot in INNER_TAPS)
        lower_mirror.append(p.mosfet(cell, pfet, MIRROR_W, UNIT_L, x=x, y=lower_rows))
        upper_mirror.append(p.mosfet(cell, pfet, MIRROR_W, UNIT_L, x=x, y=upper_rows, flip=True))
    mirror_right = lower_mirror[-1].diff[2]
    bounds = [0, *INNER_TAPS, len(MIRROR_UPPER)]
    for first, last in zip(bounds, bounds[1:]):
        x0, x1 = lower_mirror[first].diff[0], lower_mirror[last - 1].diff[2]
        for y0, y1 in ((lower_rows, lower_rows + MIRROR_W), (upper_rows - MIRROR_W, upper_rows)):
            p.rect(cell, "psdm", x0 - p.IMPLANT_ENCLOSURE, y0 - p.IMPLANT_ENCLOSURE,
                   x1 + p.IMPLANT_ENCLOSURE, y1 + p.IMPLANT_ENCLOSURE)
    channel_up = Channel(cell, UPPER, core_bus - TRACK_PITCH, TRACK_PITCH)

    # well taps at both ends of the mirror
    well_right = p.snap(mirror_right + WELL_TAP_SPACE)
    taps = [p.tap(cell, "ntap", well_left, lower_rows, well_left + TAP_HEIGHT, upper_rows),
            p.tap(cell, "ntap", well_right, lower_rows, well_right + TAP_HEIGHT, upper_rows)]
    p.rect(cell, "nwell", well_left - p.NWELL_NTAP_ENCLOSURE, lower_rows - p.NWELL_PDIFF_ENCLOSURE,
           well_right + TAP_HEIGHT + p.NWELL_NTAP_ENCLOSURE, upper_rows + p.NWELL_PDIFF_ENCLOSURE)
    for x, low, high in taps:
        channel_low.land("vdda", x, low + COLUMN_WIDTH / 2)
        channel_up.land("vdda", x, high - COLUMN_WIDTH / 2)
    for slot in INNER_TAPS:
        x = p.snap(lower_mirror[slot - 1].diff[2] + WELL_TAP_SPACE)
        column = p.tap(cell, "ntap", x, lower_rows, x + TAP_HEIGHT, lower_rows + MIRROR_W)
        channel_low.land("vdda", column[0], column[1] + COLUMN_WIDTH / 2)
        column = p.tap(cell, "ntap", x, upper_rows - MIRROR_W, x + TAP_HEIGHT, upper_rows)
        channel_up.land("vdda", column[0], column[2] - COLUMN_WIDTH / 2)
    cell_right = p.snap(max(res_right, well_right + TAP_HEIGHT) + EDGE)

    # substrate strip, the width of the cell
    strip = p.tap(cell, "ptap", EDGE - 0.2, strip_bottom, cell_right - EDGE + 0.2, strip_bottom + TAP_HEIGHT)
    strip_y = strip[2]

    # resistor ends: vss up to the strip on met2, rtop to its track on met3
    vss_x, vss_y = segments[0].left
    vss_x = p.snap(vss_x - 0.5)
    p.via(cell, "met1", vss_x, vss_y, horizontal=False)
    p.via(cell, "met1", vss_x, strip_y, horizontal=False)
    p.wire(cell, "met2", (vss_x, vss_y), (vss_x, strip_y), TRACK_WIDTH)
    rtop_x, rtop_y = segments[top].left
    rtop_x = p.snap(rtop_x + 0.5)
    p.via_stack(cell, "met1", "met3", rtop_x, rtop_y)
    p.via(cell, "met2", rtop_x, channel_low.y["rtop"])
    p.wire(cell, "met3", (rtop_x, rtop_y), (rtop_x, channel_low.y["rtop"]))
    channel_low.extend("rtop", rtop_x)

    # nmos pair columns, mirrored about xn1
    middle = len(CORE_ROW) // 2
    for k, (name, device) in enumerate(zip(CORE_ROW, core)):
        left, right = device.source[0], device.drain[0]
        if name == "dummy":
            tie_gate(cell, device, left)
            for x, low, _ in (left, right):
                p.wire(cell, "met1", (x, low + COLUMN_WIDTH / 2), (x, strip_y), COLUMN_WIDTH)
            continue
        if name == "xn1":
            x, low, _ = left
            p.wire(cell, "met1", (x, low + COLUMN_WIDTH / 2), (x, strip_y), COLUMN_WIDTH)
            x, low, high = right
            p.wire(cell, "met1", (x, high - COLUMN_WIDTH / 2), (x, core_bus), COLUMN_WIDTH)
            channel_low.land("ngate", x, low + COLUMN_WIDTH / 2)
            continue
        source, drain = (left, right) if k < middle else (right, left)
        channel_low.land("rtop", source[0], source[1] + COLUMN_WIDTH / 2)
        channel_low.land("pgate", drain[0], drain[1] + COLUMN_WIDTH / 2)
    bus_left, bus_right = core[1].gate[0], core[-2].gate[1]
    p.rect(cell, "met1", bus_left, core_bus - COLUMN_WIDTH / 2, bus_right, core_bus + COLUMN_WIDTH / 2)

    # ngate over the pair's gate bus to the upper mirror row
    ngate_x = p.gate_centre(core[-2])
    p.via(cell, "met1", ngate_x, core_bus)
    channel_up.extend("ngate", ngate_x)

    # mirror columns, each row mirrored about its middle slot
    for row, names, channel in ((lower_mirror, MIRROR_LOWER, channel_low), (upper_mirror, MIRROR_UPPER, channel_up)):
        flipped = row is upper_mirror
        for k, (name, device) in enumerate(zip(names, row)):
            left, right = device.source[0], device.drain[0]
            source, drain = (left, right) if k <= MIDDLE else (right, left)
            source_net = "tune_mid" if name == "tune1" else "vdda"
            drain_net = DRAIN[name]
            if name == "dummy":
                tie_gate(cell, device, left)
            for (x, low, high), net in ((source, source_net), (drain, drain_net)):
                outer = high - COLUMN_WIDTH / 2 if flipped else low + COLUMN_WIDTH / 2
                inner = low + COLUMN_WIDTH / 2 if flipped else high - COLUMN_WIDTH / 2
                if net == "pgate":
                    p.wire(cell, "met1", (x, inner), (x, device.gate[2]), COLUMN_WIDTH)
                    if not flipped:
                        channel.land(net, x, outer)
                else:
                    channel.land(net, x, outer)

    # pgate bus between the rows, over every gate pad but the dummies'
    live_lower = [device for name, device in zip(MIRROR_LOWER, lower_mirror) if name != "dummy"]
    live_upper = [device for name, device in zip(MIRROR_UPPER, upper_mirror) if name != "dummy"]
    for live in (live_lower, live_upper):
        y = live[0].gate[2]
        p.rect(cell, "met1", live[0].gate[0], y - COLUMN_WIDTH / 2, live[-1].gate[1], y + COLUMN_WIDTH / 2)
    p.rect(cell, "met1", live_lower[0].gate[0], live_lower[0].gate[2],
           live_lower[-1].gate[1], live_upper[0].gate[2])

    # icell and iota from the lower row's tracks up to the upper row's
    for net, slot in (("icell", MIDDLE - 2), ("iota", MIDDLE + 2)):
        x = p.gate_centre(lower_mirror[slot])
        riser(cell, x, channel_low.y[net], channel_up.y[net])
        channel_low.extend(net, x)
        channel_up.extend(net, x)

    # start-up row over the nmos pair, nmos on the left, pmos in a well of their own
    small_y = p.snap(lower_rows + SMALL_BOTTOM)
    small = []
    x = SMALL_LEFT
    previous = None
    for name, model, w, l, left_net, right_net, gate_net in SMALL:
        if previous is not None and previous.startswith("nfet") and model.startswith("pfet"):
            x += WELL_GAP
        device = p.mosfet(cell, model, w, l, x=x, y=small_y)
        small.append((name, device, model, left_net, right_net, gate_net))
        x = device.diff[2] + p.DIFF_SPACE
        previous = model
    nmos = [entry[1] for entry in small if entry[2].startswith("nfet")]
    pmos = [entry[1] for entry in small if entry[2].startswith("pfet")]
    for group, implant in ((nmos, "nsdm"), (pmos, "psdm")):
        first, last = group[0], group[-1]
        high = max(device.diff[3] for device in group)
        p.rect(cell, implant, first.diff[0] - p.IMPLANT_ENCLOSURE, small_y - p.IMPLANT_ENCLOSURE,
               last.diff[2] + p.IMPLANT_ENCLOSURE, high + p.IMPLANT_ENCLOSURE)
    small_top = max(entry[1].gate[2] for entry in small)
    channel_gate = Channel(cell, GATES, small_top + 0.6, TRACK_PITCH)

    # substrate tap left of the nmos and well tap right of the pmos
    ptap_x = p.snap(nmos[0].diff[0] - WELL_TAP_SPACE - TAP_HEIGHT)
    ptap = p.tap(cell, "ptap", ptap_x, small_y, ptap_x + TAP_HEIGHT, small_y + 1)
    channel_gate.land("vss", ptap[0], ptap[2] - COLUMN_WIDTH / 2)
    ntap_x = p.snap(pmos[-1].diff[2] + WELL_TAP_SPACE)
    ntap = p.tap(cell, "ntap", ntap_x, small_y, ntap_x + TAP_HEIGHT, small_y + 1)
    channel_gate.land("vdda", ntap[0], ntap[2] - COLUMN_WIDTH / 2)
    p.rect(cell, "nwell", pmos[0].diff[0] - p.NWELL_PDIFF_ENCLOSURE, small_y - (p.NWELL_WIDTH - 0.42) / 2,
           ntap_x + TAP_HEIGHT + p.NWELL_NTAP_ENCLOSURE, small_y + 1 + p.NWELL_NTAP_ENCLOSURE)

    # small device columns and gates up to their tracks, kick_en bridged between neighbours
    for _, device, _, left_net, right_net, gate_net in small:
        for (x, low, high), net in ((device.source[0], left_net), (device.drain[-1], right_net)):
            if net not in BRIDGED:
                channel_gate.land(net, x, high - COLUMN_WIDTH / 2)
        channel_gate.land(gate_net, p.gate_centre(device), device.gate[2])
    devices = {entry[0]: entry[1] for entry in small}
    kick, kicken = devices["xkick"], devices["xkicken"]
    x0, low, high = kick.drain[-1]
    x1 = kicken.source[0][0]
    middle_y = (low + high) / 2
    p.rect(cell, "met1", x0, middle_y - COLUMN_WIDTH / 2, x1, middle_y + COLUMN_WIDTH / 2)

    # vss down onto the left dummy's gate, ngate down onto the pair's bus
    x = p.gate_centre(core[0])
    p.stub(cell, x, core[0].gate[2], channel_gate.y["vss"])
    channel_gate.extend("vss", x)
    x, low, _ = devices["xclampn"].drain[-1]
    p.wire(cell, "met1", (x, low + COLUMN_WIDTH / 2), (x, core_bus), COLUMN_WIDTH)

    # pgate from the start-up row down to the pair's drain track
    x = p.snap(rtop_x + 1.2)
    riser(cell, x, channel_low.y["pgate"], channel_gate.y["pgate"])
    channel_low.extend("pgate", x)
    channel_gate.extend("pgate", x)

    # vdda from the left well tap up to the start-up row's track
    x = taps[0][0]
    p.stub(cell, x, channel_up.y["vdda"], channel_gate.y["vdda"])
    channel_gate.extend("vdda", x)

    # start-up capacitor, bottom plate on vdda, top plate tab to start
    capm_x = p.snap(well_left + 2.5)
    capm_y = p.snap(channel_gate.y["vdda"] + 0.1 - MIM_SIZE)
    bottom, _ = p.mim(cell, MIM_SIZE, MIM_SIZE, capm_x, capm_y)
    vdda_y = channel_gate.y["vdda"]
    plate_x = p.snap(bottom[0] - 0.25)
    p.via(cell, "met2", plate_x, vdda_y)
    p.rect(cell, "met3", plate_x, vdda_y - 0.165, bottom[0], vdda_y + 0.165)
    channel_gate.extend("vdda", plate_x)
    island_x = p.snap(plate_x - MIM_CLEARANCE - 0.4)
    start_y = channel_gate.y["start"]
    p.via(cell, "met2", island_x, start_y)
    p.via(cell, "met3", island_x, start_y)
    p.rect(cell, "met4", island_x - 0.165, start_y - 0.165, capm_x, start_y + 0.165)
    channel_gate.extend("start", island_x)

    for channel in (channel_low, channel_up, channel_gate):
        channel.draw()

    # ports
    p.label(cell, "met1", "vss", EDGE + 1.0, strip_y)
    p.label(cell, "met1", "vdda", taps[1][0], (taps[1][1] + taps[1][2]) / 2)
    p.label(cell, "met2", "en", min(channel_gate.reach["en"]), channel_gate.y["en"])
    p.label(cell, "met2", "icell", max(channel_low.reach["icell"]), channel_low.y["icell"])
    p.label(cell, "met2", "itune", max(channel_up.reach["itune"]), channel_up.y["itune"])
    p.label(cell, "met2", "iota", max(channel_low.reach["iota"]), channel_low.y["iota"])
    return cell
