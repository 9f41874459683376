"""Layout of tp_rowbias, the driver at the left end of one array row, as tall as the tile."""
import itertools

from layout import primitives as p
from layout import tile

NAME = "tp_rowbias"

W = 0.42
L = 0.5
COLUMN_WIDTH = p.COLUMN_WIDTH
TRACK_WIDTH = p.TRACK_WIDTH
SHARED_WIDTH = 0.2
TAP_HEIGHT = 0.41
COLUMN_PITCH = L + 2 * p.LICON_GATE_SPACE + p.LICON_SIZE
COLUMN_INSET = p.LICON_DIFF_END + p.LICON_SIZE / 2

# shared vertical lines on met2, the full height; vss sits on the tile side, the others at the left edge
SHARED_X = {"vdda": 0.5, "en": 1.0, "vbias": 1.5, "vcas": 2.0}
HOP_X = 2.55
LOGIC_X = 3.0
OUTPUT_X = p.snap(LOGIC_X + 3 * COLUMN_PITCH + 2 * COLUMN_INSET + p.DIFF_SPACE)
CORE_RIGHT = p.snap(OUTPUT_X + 4 * COLUMN_PITCH)
RAIL_VIA_X = p.snap(CORE_RIGHT + 0.3)
EXIT_X = [p.snap(CORE_RIGHT + 0.75), p.snap(CORE_RIGHT + 1.25)]
SHARED_X["vss"] = p.snap(CORE_RIGHT + 1.75)
WIDTH = p.snap(SHARED_X["vss"] + 0.45)

# rows from the bottom: substrate rail, nmos, gate levels A to C, pmos, well rail
# the well stops 0.15 short of the next driver's substrate rail
PTAP_BOTTOM = p.IMPLANT_ENCLOSURE
WELL_TOP = tile.HEIGHT - 0.05
N_BOTTOM = PTAP_BOTTOM + TAP_HEIGHT + p.DIFF_SPACE
N_LEVEL = p.snap(N_BOTTOM + W / 2)
NTAP_TOP = p.snap(WELL_TOP - p.NWELL_NTAP_ENCLOSURE)
P_BOTTOM = p.snap(NTAP_TOP - TAP_HEIGHT - p.DIFF_SPACE - W)
P_LEVEL = p.snap(P_BOTTOM + W / 2)
GATE_OFFSET = p.POLY_CONTACT_PDIFF_SPACE + p.LICON_SIZE / 2
LEVEL_A = p.snap(N_BOTTOM + W + GATE_OFFSET)
LEVEL_C = p.snap(P_BOTTOM - GATE_OFFSET)
LEVEL_B = p.snap((LEVEL_A + LEVEL_C) / 2)
PTAP_Y = p.snap(PTAP_BOTTOM + TAP_HEIGHT / 2)
NTAP_Y = p.snap(NTAP_TOP - TAP_HEIGHT / 2)
ROW_SEL_Y = LEVEL_C

# met2 pads on the gate levels are short, so three levels fit between the rows of a 4 um tile
LEVEL_PITCH = 0.4

# jogs as wide as their via pads, which leaves no notch where a jog meets its exit line
JOG_WIDTH = p.VIA_SIZE + 2 * p.MET1_VIA_ENCLOSURE

# clearance of an exit line's centre from another exit's jog
EXIT_CLEARANCE = tile.ROW_LINE_WIDTH / 2 + p.MET1_SPACE + (p.VIA_SIZE + 2 * p.MET1_VIA_END) / 2


def cut(cell, x, y, met1_horizontal, met2_horizontal):
    """via from met1 to met2 with each pad's long side along x or y."""
    p.box(cell, "via", x, y, p.VIA_SIZE, p.VIA_SIZE)
    for name, horizontal, side, end in (("met1", met1_horizontal, p.MET1_VIA_ENCLOSURE, p.MET1_VIA_END),
                                        ("met2", met2_horizontal, p.MET2_VIA_ENCLOSURE, p.MET2_VIA_END)):
        long, short = p.VIA_SIZE + 2 * end, p.VIA_SIZE + 2 * side
        if horizontal:
            p.box(cell, name, x, y, long, short)
        else:
            p.box(cell, name, x, y, short, long)


def strip(cell, model, x, y, gates):
    """Diffusion of gates series devices with a contact column between each pair, no poly.

    Returns the met1 columns as (x, low, high) and the left edges of the gates.
    """
    length = p.snap(2 * (p.LICON_DIFF_END + p.LICON_SIZE + p.LICON_GATE_SPACE) + gates * L
                    + (gates - 1) * (2 * p.LICON_GATE_SPACE + p.LICON_SIZE))
    p.rect(cell, "diff", x, y, x + length, y + W)
    columns = [p._contact_column(cell, p.snap(x + COLUMN_INSET + k * COLUMN_PITCH), y, y + W)
               for k in range(gates + 1)]
    implant = "psdm" if model.startswith("pfet") else "nsdm"
    p.rect(cell, implant, x - p.IMPLANT_ENCLOSURE, y - p.IMPLANT_ENCLOSURE,
           x + length + p.IMPLANT_ENCLOSURE, y + W + p.IMPLANT_ENCLOSURE)
    gate_x = [p.snap(column[0] + p.LICON_SIZE / 2 + p.LICON_GATE_SPACE) for column in columns[:-1]]
    return columns, gate_x


def head(cell, x, y):
    """Poly contact on a gate line at x, y, up to a met2 pad."""
    p.box(cell, "licon", x, y, p.LICON_SIZE, p.LICON_SIZE)
    enclosure = p.LICON_SIZE + 2 * p.NPC_ENCLOSURE
    p.box(cell, "npc", x, y, enclosure, enclosure)
    p.box(cell, "li", x, y, p.LI_WIDTH, p.LICON_SIZE + 2 * p.LI_END + 0.01)
    p.box(cell, "mcon", x, y, p.MCON_SIZE, p.MCON_SIZE)
    cut(cell, x, y, False, True)


def stub(cell, x, start, end):
    p.wire(cell, "met1", (x, start), (x, end), COLUMN_WIDTH)


def draw(library):
    cell = library.new_cell(NAME)
    height = tile.HEIGHT
    if LEVEL_C - LEVEL_A < 2 * LEVEL_PITCH:
        raise ValueError(f"a tile {height} um tall leaves no room for the gate levels")
    n_bottom, p_bottom = N_BOTTOM, P_BOTTOM
    gate_end = p.LICON_SIZE / 2 + p.LICON_POLY_END

    # logic: nand and inverter, nmos under pmos on shared gates (en, row_sel, sel_n)
    n_logic, logic_gates = strip(cell, "nfet_01v8", LOGIC_X - COLUMN_INSET, n_bottom, 3)
    p_logic, _ = strip(cell, "pfet_01v8", LOGIC_X - COLUMN_INSET, p_bottom, 3)
    for gx in logic_gates:
        p.rect(cell, "poly", gx, n_bottom - p.POLY_ENDCAP, gx + L, p_bottom + W + p.POLY_ENDCAP)

    # output switches: vbias | sel | rb | sel_n | vss | sel_n | rs | sel | vcas,
    # and the lvt pfet over the third gate, which it shares with downs
    n_out, out_gates = strip(cell, "nfet_01v8", OUTPUT_X - COLUMN_INSET, n_bottom, 4)
    p_out, _ = strip(cell, "pfet_01v8_lvt", n_out[2][0] - COLUMN_INSET, p_bottom, 1)
    levels = [LEVEL_A, LEVEL_B, None, LEVEL_A]
    for gx, level in zip(out_gates, levels):
        top = p_bottom + W + p.POLY_ENDCAP if level is None else level + gate_end
        p.rect(cell, "poly", gx, n_bottom - p.POLY_ENDCAP, gx + L, top)
    lvt = p_out[0][0] - COLUMN_INSET, p_out[1][0] + COLUMN_INSET
    p.rect(cell, "lvtn", lvt[0] - p.LVTN_GATE_ENCLOSURE, p_bottom - p.LVTN_GATE_ENCLOSURE,
           lvt[1] + p.LVTN_GATE_ENCLOSURE, p_bottom + W + p.LVTN_GATE_ENCLOSURE)
    p.rect(cell, "nsdm", n_logic[0][0] - COLUMN_INSET - p.IMPLANT_ENCLOSURE, n_bottom - p.IMPLANT_ENCLOSURE,
           n_out[-1][0] + COLUMN_INSET + p.IMPLANT_ENCLOSURE, n_bottom + W + p.IMPLANT_ENCLOSURE)

    # rails: substrate under the nmos, well over the pmos
    left = n_logic[0][0] - COLUMN_INSET
    right = n_out[-1][0] + COLUMN_INSET
    p.tap(cell, "ptap", left, PTAP_BOTTOM, right, PTAP_BOTTOM + TAP_HEIGHT)
    p.rect(cell, "met1", left, PTAP_Y - COLUMN_WIDTH / 2, RAIL_VIA_X, PTAP_Y + COLUMN_WIDTH / 2)
    p.tap(cell, "ntap", left, NTAP_TOP - TAP_HEIGHT, right, NTAP_TOP)
    p.rect(cell, "met1", SHARED_X["vdda"], NTAP_Y - COLUMN_WIDTH / 2, right, NTAP_Y + COLUMN_WIDTH / 2)
    p.rect(cell, "nwell", left - p.NWELL_NTAP_ENCLOSURE, p_bottom - p.NWELL_PDIFF_ENCLOSURE,
           right + p.NWELL_NTAP_ENCLOSURE, NTAP_TOP + p.NWELL_NTAP_ENCLOSURE)

    def up(column, end):
        x, _, high = column
        stub(cell, x, high - COLUMN_WIDTH / 2, end)

    def down(column, end):
        x, low, _ = column
        stub(cell, x, low + COLUMN_WIDTH / 2, end)

    def track(y, x0, x1):
        p.wire(cell, "met2", (x0, y), (x1, y), TRACK_WIDTH)

    # supplies
    up(p_logic[0], NTAP_Y)
    up(p_logic[2], NTAP_Y)
    down(n_logic[2], PTAP_Y)
    down(n_out[2], PTAP_Y)

    # gate heads
    gate_centre = [gx + L / 2 for gx in logic_gates]
    out_centre = [gx + L / 2 for gx in out_gates]
    en_x, row_sel_x, inverter_x = gate_centre
    head(cell, en_x, LEVEL_A)
    head(cell, row_sel_x, LEVEL_C)
    head(cell, inverter_x, LEVEL_B)
    for x, level in zip(out_centre, [LEVEL_A, LEVEL_B, LEVEL_B, LEVEL_A]):
        head(cell, x, level)

    # sel_n on level B: nand output columns and every sel_n gate
    up(n_logic[0], LEVEL_B)
    cut(cell, n_logic[0][0], LEVEL_B, False, True)
    down(p_logic[1], LEVEL_B)
    cut(cell, p_logic[1][0], LEVEL_B, False, True)
    track(LEVEL_B, n_logic[0][0], out_centre[2])

    # sel on level A: inverter output to the two pass gates
    x3 = n_logic[3][0]
    stub(cell, x3, n_logic[3][2] - COLUMN_WIDTH / 2, p_logic[3][1] + COLUMN_WIDTH / 2)
    cut(cell, x3, LEVEL_A, False, True)
    track(LEVEL_A, x3, out_centre[3])

    # rs: downs and passn columns up to the lvt pfet
    rs_x = n_out[3][0]
    stub(cell, rs_x, n_out[3][2] - COLUMN_WIDTH / 2, p_out[1][1] + COLUMN_WIDTH / 2)

    # vcas: passn column up to the pmos row, where a track joins the lvt pfet
    up(n_out[4], P_LEVEL)
    cut(cell, n_out[4][0], P_LEVEL, False, True)
    cut(cell, p_out[0][0], P_LEVEL, False, True)

    # vbias along the nmos row; of rb and rs, the one whose tile line is lower leaves along the
    # nmos row and the other on level C, so that their jogs to the tile's lines never cross
    cut(cell, n_out[0][0], N_LEVEL, False, True)
    rb_x = n_out[1][0]
    if tile.RB_Y < tile.RS_Y:
        exits = [("rb", N_LEVEL, tile.RB_Y, rb_x), ("rs", LEVEL_C, tile.RS_Y, rs_x)]
    else:
        up(n_out[1], LEVEL_C)
        exits = [("rb", LEVEL_C, tile.RB_Y, rb_x), ("rs", N_LEVEL, tile.RS_Y, rs_x)]
    for net, y, _, x in exits:
        cut(cell, x, y, False, True)

    # shared lines on the left, each reached by a met1 hop under the others
    hops = {"en": (LEVEL_A, en_x), "vbias": (N_LEVEL, n_out[0][0]), "vcas": (P_LEVEL, n_out[4][0])}
    for net, (y, end) in hops.items():
        track(y, HOP_X, end)
        p.via(cell, "met1", HOP_X, y)
        p.rect(cell, "met1", SHARED_X[net], y - COLUMN_WIDTH / 2, HOP_X, y + COLUMN_WIDTH / 2)
        cut(cell, SHARED_X[net], y, True, False)
    cut(cell, SHARED_X["vdda"], NTAP_Y, True, False)

    # row_sel from the left edge
    track(ROW_SEL_Y, HOP_X, row_sel_x)
    p.via(cell, "met1", HOP_X, ROW_SEL_Y)
    p.rect(cell, "met1", 0, ROW_SEL_Y - COLUMN_WIDTH / 2, HOP_X, ROW_SEL_Y + COLUMN_WIDTH / 2)

    # vss: substrate rail over to its shared line, then out along the tile's rail
    vss_x = SHARED_X["vss"]
    p.via(cell, "met1", RAIL_VIA_X, PTAP_Y)
    track(PTAP_Y, RAIL_VIA_X, vss_x)
    cut(cell, vss_x, tile.VSS_Y, True, False)
    p.rect(cell, "met1", vss_x, tile.VSS_Y - tile.VSS_WIDTH / 2, WIDTH, tile.VSS_Y + tile.VSS_WIDTH / 2)

    # exits, in the order that keeps each exit line clear of the other's jog
    for order in itertools.permutations(exits):
        first, second = order
        low, high = sorted((second[1], second[2]))
        if not low - EXIT_CLEARANCE < first[2] < high + EXIT_CLEARANCE:
            break
    else:
        raise ValueError(f"rb at {tile.RB_Y} and rs at {tile.RS_Y} cross each other's exits")
    for x, (net, y, y_exit, start) in zip(EXIT_X, order):
        track(y, start, x)
        cut(cell, x, y, False, True)
        p.rect(cell, "met1", x - JOG_WIDTH / 2, min(y, y_exit), x + JOG_WIDTH / 2, max(y, y_exit))
        p.rect(cell, "met1", x - JOG_WIDTH / 2, y_exit - tile.ROW_LINE_WIDTH / 2,
               WIDTH, y_exit + tile.ROW_LINE_WIDTH / 2)

    # shared lines
    for net, x in SHARED_X.items():
        p.rect(cell, "met2", x - SHARED_WIDTH / 2, 0, x + SHARED_WIDTH / 2, height)

    # ports
    for net, x in SHARED_X.items():
        p.label(cell, "met2", net, x, height / 2)
    p.label(cell, "met1", "row_sel", 0.1, ROW_SEL_Y)
    p.label(cell, "met1", "rb", WIDTH - 0.1, tile.RB_Y)
    p.label(cell, "met1", "rs", WIDTH - 0.1, tile.RS_Y)
    return cell
