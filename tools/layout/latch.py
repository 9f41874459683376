"""StrongARM latch with its buffers and NAND set-reset latch (tp_latch)."""
from . import primitives as pr

NAME = "tp_latch"

# floorplan, mirror-symmetric about x = 0
SLOT_LENGTH = 1.07
SLOT_PITCH = SLOT_LENGTH + pr.DIFF_SPACE
TAIL_HALF = 0.575
STRIP = pr.MCON_SIZE + 2 * pr.MET1_MCON_ENCLOSURE
MARGIN = 0.3

# nmos tops and pmos bottoms line up, so every gate contact faces the channel
TAP_HEIGHT = 0.41
N_TOP = TAP_HEIGHT + pr.DIFF_SPACE + 2.0
P_BOTTOM = 7.05

# met2 tracks in the channel
# xp and xn run between two quiet shields, and the clock runs along the pmos gates, where it
# crosses both outputs alike. Clock coupled into one output alone offsets the latch by more than 1 mV.
TRACK = {"shield_low": 3.55, "inverter": 3.55, "xp": 4.0, "xn": 4.45, "shield_high": 4.9, "nand": 4.9,
         "q": 5.35, "qb": 5.8, "clk": 6.25}

# l 0.15 devices get wider contact spacing, which gives every slot the same columns
GATE_SPACE = {0.15: 0.23, 0.5: pr.LICON_GATE_SPACE}


def slot_columns(slot, side):
    """x of the outer, gate and inner columns of a slot (1 next to the tail) on side -1 or +1."""
    near = TAIL_HALF + pr.DIFF_SPACE + (slot - 1) * SLOT_PITCH
    inner = near + pr.LICON_DIFF_END + pr.LICON_SIZE / 2
    gate = near + SLOT_LENGTH / 2
    outer = near + SLOT_LENGTH - (inner - near)
    return {"outer": side * outer, "gate": side * gate, "inner": side * inner,
            "x0": min(side * near, side * (near + SLOT_LENGTH))}


class Latch:
    def __init__(self, cell):
        self.cell = cell
        self.devices = {}

    def device(self, name, model, w, l, slot, side):
        columns = slot_columns(slot, side)
        nmos = model.startswith("nfet")
        y = N_TOP - w if nmos else P_BOTTOM + w
        mos = pr.mosfet(self.cell, model, w, l, x=columns["x0"], y=y, flip=not nmos, gate_space=GATE_SPACE[l])
        columns["strip"] = mos.source[0][1:]
        columns["gate_y"] = mos.gate[2]
        columns["nmos"] = nmos
        self.devices[name] = columns
        return columns

    def vertical(self, x, y0, y1):
        pr.wire(self.cell, "met1", (x, y0), (x, y1), STRIP)

    def drop(self, x, y):
        pr.via(self.cell, "met1", x, y, horizontal=False)

    def track(self, net, x0, x1):
        y = TRACK[net]
        pr.wire(self.cell, "met2", (x0, y), (x1, y))

    def to_rail(self, name, column, rail_y):
        device = self.devices[name]
        low, high = device["strip"]
        self.vertical(device[column], rail_y, high if device["nmos"] else low)

    def to_track(self, name, column, net):
        """Column or gate of a device run on met1 to a channel track and dropped onto it."""
        device = self.devices[name]
        y = TRACK[net]
        if column == "gate":
            start = device["gate_y"]
        else:
            low, high = device["strip"]
            start = high if device["nmos"] else low
        self.vertical(device[column], start, y)
        self.drop(device[column], y)
        return device[column]

    def column_pair(self, lower, upper, column):
        """Straight met1 from an nmos column or gate to the pmos one above it."""
        bottom, top = self.devices[lower], self.devices[upper]
        if column == "gate":
            y0, y1 = bottom["gate_y"], top["gate_y"]
        else:
            y0, y1 = bottom["strip"][1], top["strip"][0]
        self.vertical(bottom[column], y0, y1)

    def bridge(self, first, first_column, second, second_column):
        """met1 across the diffusion gap between neighbouring columns of one net."""
        a, b = self.devices[first], self.devices[second]
        low = max(a["strip"][0], b["strip"][0])
        high = min(a["strip"][1], b["strip"][1])
        y = (low + high) / 2
        x0, x1 = sorted((a[first_column], b[second_column]))
        pr.rect(self.cell, "met1", x0, y - STRIP / 2, x1, y + STRIP / 2)


def draw(library):
    cell = library.new_cell(NAME)
    latch = Latch(cell)

    # clocked tail, two fingers about the axis with vss in the middle
    tail = pr.mosfet(cell, "nfet_01v8", 1.0, 0.15, fingers=2, x=-TAIL_HALF, y=N_TOP - 1.0)
    latch.devices["xtail"] = {"inner": 0.0, "gate": 0.0, "left": tail.source[0][0], "right": tail.source[1][0],
                              "strip": tail.source[0][1:], "gate_y": tail.gate[2], "nmos": True}

    # mirrored halves: the xp side at x < 0, the xn side at x > 0
    for side, suffix in ((-1, "p"), (1, "n")):
        latch.device("xin" + suffix, "nfet_01v8", 2.0, 0.5, 1, side)
        latch.device("xn" + suffix, "nfet_01v8", 1.0, 0.15, 2, side)
        latch.device("xrd" + suffix, "pfet_01v8", 0.42, 0.15, 1, side)
        latch.device("xp" + suffix, "pfet_01v8", 1.0, 0.15, 2, side)
        latch.device("xr" + suffix, "pfet_01v8", 0.42, 0.15, 3, side)

    # buffers and set-reset latch, q beside xp and qb beside xn
    halves = {
        -1: {"inv1": ("xbn1", "xbp1"), "inv2": ("xbn3", "xbp3"), "set": ("xq3", "xq1"), "hold": ("xq4", "xq2"),
             "wide": 1.26},
        1: {"inv1": ("xbn2", "xbp2"), "inv2": ("xbn4", "xbp4"), "set": ("xqb3", "xqb1"), "hold": ("xqb4", "xqb2"),
            "wide": 0.84},
    }
    for side, half in halves.items():
        for slot, key in ((4, "inv1"), (5, "inv2")):
            lower, upper = half[key]
            latch.device(lower, "nfet_01v8", 0.42, 0.5, slot, side)
            latch.device(upper, "pfet_01v8", 0.84, 0.5, slot, side)
        for slot, key in ((6, "set"), (7, "hold")):
            lower, upper = half[key]
            latch.device(lower, "nfet_01v8", half["wide"], 0.5, slot, side)
            latch.device(upper, "pfet_01v8", 0.84, 0.5, slot, side)

    # extent and rails
    edge = slot_columns(7, 1)["x0"] + SLOT_LENGTH + MARGIN
    vss = pr.tap(cell, "ptap", -edge, 0, edge, TAP_HEIGHT)
    pr.rect(cell, "met1", -edge, vss[2] - 0.2, edge, vss[2] + 0.2)
    ntap_y0 = P_BOTTOM + 1.0 + pr.DIFF_SPACE
    vdda = pr.tap(cell, "ntap", -edge, ntap_y0, edge, ntap_y0 + TAP_HEIGHT)
    pr.rect(cell, "met1", -edge, vdda[2] - 0.2, edge, vdda[2] + 0.2)

    # one implant a row, since the devices differ in width and their own implants leave notches
    enclosure = pr.IMPLANT_ENCLOSURE
    pr.rect(cell, "nsdm", -edge + MARGIN - enclosure, pr.DIFF_SPACE + TAP_HEIGHT - enclosure,
            edge - MARGIN + enclosure, N_TOP + enclosure)
    pr.rect(cell, "psdm", -edge + MARGIN - enclosure, P_BOTTOM - enclosure,
            edge - MARGIN + enclosure, P_BOTTOM + 1.0 + enclosure)
    pr.rect(cell, "nwell", -edge - pr.NWELL_NTAP_ENCLOSURE, P_BOTTOM - 0.25,
            edge + pr.NWELL_NTAP_ENCLOSURE, ntap_y0 + TAP_HEIGHT + pr.NWELL_NTAP_ENCLOSURE)

    # tail: vss to the rail, both drains over to the input pair
    latch.vertical(0.0, vss[2], tail.drain[0][2])
    latch.bridge("xtail", "left", "xinp", "inner")
    latch.bridge("xtail", "right", "xinn", "inner")
    low, high = tail.source[0][1:]
    link = (low + high) / 2
    for finger in tail.source:
        latch.drop(finger[0], link)
    pr.wire(cell, "met2", (tail.source[0][0], link), (tail.source[1][0], link))

    for side, suffix in ((-1, "p"), (1, "n")):
        # dp, dn: input drain, cross-coupled source and precharge drain
        latch.bridge("xin" + suffix, "outer", "xn" + suffix, "inner")
        latch.column_pair("xin" + suffix, "xrd" + suffix, "outer")

        # xp, xn: cross-coupled drains and the reset device beside them
        latch.column_pair("xn" + suffix, "xp" + suffix, "outer")
        latch.column_pair("xn" + suffix, "xp" + suffix, "gate")
        latch.bridge("xp" + suffix, "outer", "xr" + suffix, "inner")

        # supply sources
        latch.to_rail("xrd" + suffix, "inner", vdda[2])
        latch.to_rail("xp" + suffix, "inner", vdda[2])
        latch.to_rail("xr" + suffix, "outer", vdda[2])

    # clock to the tail and the four precharge gates
    latch.vertical(0.0, tail.gate[2], TRACK["clk"])
    latch.drop(0.0, TRACK["clk"])
    ends = [latch.to_track(name, "gate", "clk") for name in ("xrdp", "xrp", "xrdn", "xrn")]
    latch.track("clk", min(ends), max(ends))

    # cross-coupling, each output to the opposite gates and its own buffer
    for node, own, opposite, inverter in (("xp", "p", "n", "xbn1"), ("xn", "n", "p", "xbn2")):
        start = latch.devices["xn" + own]["outer"]
        latch.drop(start, TRACK[node])
        finish = latch.devices["xn" + opposite]["gate"]
        latch.drop(finish, TRACK[node])
        buffer = latch.devices[inverter]["gate"]
        latch.drop(buffer, TRACK[node])
        latch.track(node, min(start, finish, buffer), max(start, finish, buffer))

    for side, half in halves.items():
        inv1, inv2, set_, hold = half["inv1"], half["inv2"], half["set"], half["hold"]

        # inverters: nmos and pmos share the gate and drain columns
        for lower, upper in (inv1, inv2):
            latch.column_pair(lower, upper, "gate")
            latch.column_pair(lower, upper, "outer")
            latch.to_rail(lower, "inner", vss[2])
            latch.to_rail(upper, "inner", vdda[2])

        # first inverter output to the second inverter
        start = latch.devices[inv1[0]]["outer"]
        finish = latch.devices[inv2[0]]["gate"]
        latch.drop(start, TRACK["inverter"])
        latch.drop(finish, TRACK["inverter"])
        latch.track("inverter", start, finish)

        # second inverter output to the set gates
        start = latch.devices[inv2[0]]["outer"]
        finish = latch.devices[set_[0]]["gate"]
        latch.column_pair(set_[0], set_[1], "gate")
        latch.drop(start, TRACK["nand"])
        latch.drop(finish, TRACK["nand"])
        latch.track("nand", start, finish)

        # nand: series pull-down, parallel pull-ups
        latch.column_pair(set_[0], set_[1], "inner")
        latch.bridge(set_[0], "outer", hold[0], "inner")
        latch.to_rail(hold[0], "outer", vss[2])
        latch.to_rail(set_[1], "outer", vdda[2])
        latch.to_rail(hold[1], "inner", vdda[2])
        latch.column_pair(hold[0], hold[1], "gate")

    # q and qb: each output to its own pull-up pair and the opposite hold gate
    for output, side in (("q", -1), ("qb", 1)):
        half, opposite = halves[side], halves[-side]
        node = latch.devices[half["set"][0]]["inner"]
        pull_up = latch.to_track(half["hold"][1], "outer", output)
        latch.vertical(node, latch.devices[half["set"][0]]["strip"][1], TRACK[output])
        latch.drop(node, TRACK[output])
        gate = latch.devices[opposite["hold"][0]]["gate"]
        latch.drop(gate, TRACK[output])
        latch.track(output, min(pull_up, gate), max(pull_up, gate))

    # shields, vss below the outputs and vdda above
    for net, pair in (("shield_low", ("xbn1", "xbn2")), ("shield_high", ("xbp1", "xbp2"))):
        stubs = [latch.to_track(name, "inner", net) for name in pair]
        latch.track(net, min(stubs), max(stubs))

    # ports and probed nets
    pr.label(cell, "met1", "vss", 0.0, vss[2])
    pr.label(cell, "met1", "vdda", 0.0, vdda[2])
    pr.label(cell, "met2", "clk", 0.0, TRACK["clk"])
    pr.label(cell, "met1", "inp", latch.devices["xinp"]["gate"], latch.devices["xinp"]["gate_y"])
    pr.label(cell, "met1", "inn", latch.devices["xinn"]["gate"], latch.devices["xinn"]["gate_y"])
    pr.label(cell, "met2", "q", 0.0, TRACK["q"])
    pr.label(cell, "met2", "qb", 0.0, TRACK["qb"])
    pr.label(cell, "met1", "xp", latch.devices["xnp"]["outer"], TRACK["clk"])
    pr.label(cell, "met1", "xn", latch.devices["xnn"]["outer"], TRACK["clk"])
    return cell
