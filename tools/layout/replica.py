"""Layout of tp_replica: four array tiles wired as the diode and cascode units, the enable logic above them."""
from layout import cell as tile_cell
from layout import primitives as p
from layout import tile

NAME = "tp_replica"

TILES = 4
SMALL_W = 0.42
SMALL_L = 0.5

# logic strip over the tiles, a substrate tap at its foot as at a tile's
LOGIC_TAP_Y = tile.HEIGHT + tile.VSS_Y
NFET_Y = tile.HEIGHT + tile_cell.ENTROPY_Y
LOGIC_X = 0.5
PULL_DOWN_SPACE = 0.5
WELL_TAP_HEIGHT = 0.41


def draw(library):
    cell = library.new_cell(NAME)
    width = TILES * tile.WIDTH

    # entropy drains onto rb (vbias), select drains up to rs (ibias)
    for k in range(TILES):
        halves = tile_cell.body(cell, k * tile.WIDTH, 0)
        for half, select in halves.values():
            half.box("mcon", tile_cell.COLUMN_INNER, tile.RB_Y, p.MCON_SIZE, p.MCON_SIZE)
            x, y = tile_cell.select_drain(half, select)
            pad = p.MCON_SIZE + 2 * p.MET1_MCON_ENCLOSURE
            p.rect(cell, "met1", x - pad / 2, y - pad / 2 - p.MET1_MCON_END + p.MET1_MCON_ENCLOSURE,
                   x + pad / 2, tile.RS_Y)

    # logic strip foot
    top = tile.HEIGHT
    p.rect(cell, "psdm", 0, top, width, top + tile.IMPLANT_Y)
    tile_cell.substrate_tap(cell, 0, width, LOGIC_TAP_Y)
    p.rect(cell, "met1", 0, LOGIC_TAP_Y - tile.VSS_WIDTH / 2, width, LOGIC_TAP_Y + tile.VSS_WIDTH / 2)

    # vss strap down to the tiles' line
    strap_x = width - tile.WIDTH / 2
    p.via(cell, "met1", strap_x, tile.VSS_Y)
    p.via(cell, "met1", strap_x, LOGIC_TAP_Y)
    p.wire(cell, "met2", (strap_x, tile.VSS_Y), (strap_x, LOGIC_TAP_Y), p.TRACK_WIDTH)

    # enable inverter, the pfet over the nfet on one gate contact
    nfet_x = LOGIC_X
    invn = p.mosfet(cell, "nfet_01v8", SMALL_W, SMALL_L, x=nfet_x, y=NFET_Y)
    pfet_y = p.snap(invn.gate[2] + p.LICON_SIZE / 2 + p.POLY_CONTACT_PDIFF_SPACE)
    invp = p.mosfet(cell, "pfet_01v8", SMALL_W, SMALL_L, x=nfet_x, y=pfet_y + SMALL_W, flip=True)

    # pull-downs beside it
    length = p.mosfet_length(SMALL_L)
    down_b = p.mosfet(cell, "nfet_01v8", SMALL_W, SMALL_L, x=nfet_x + length + PULL_DOWN_SPACE, y=NFET_Y)
    down_c = p.mosfet(cell, "nfet_01v8", SMALL_W, SMALL_L, x=nfet_x + 2 * (length + PULL_DOWN_SPACE), y=NFET_Y)
    p.rect(cell, "nsdm", 0, top + tile.IMPLANT_Y, width, invn.diff[3] + p.IMPLANT_ENCLOSURE)

    # well tap over the pfet, vdda line along it
    well_tap_y = invp.diff[3] + p.DIFF_SPACE
    well_tap = p.tap(cell, "ntap", invp.diff[0], well_tap_y, invp.diff[2], well_tap_y + WELL_TAP_HEIGHT)
    vdda_y = well_tap[2]
    p.rect(cell, "met1", invp.diff[0] - p.NWELL_NTAP_ENCLOSURE, vdda_y - tile.ROW_LINE_WIDTH / 2,
           invp.diff[2] + p.NWELL_NTAP_ENCLOSURE, vdda_y + tile.ROW_LINE_WIDTH / 2)
    p.rect(cell, "nwell", invp.diff[0] - p.NWELL_NTAP_ENCLOSURE, invp.diff[1] - p.NWELL_PDIFF_ENCLOSURE,
           invp.diff[2] + p.NWELL_NTAP_ENCLOSURE, well_tap_y + WELL_TAP_HEIGHT + p.NWELL_NTAP_ENCLOSURE)

    # sources onto vss and vdda
    column_width = p.MCON_SIZE + 2 * p.MET1_MCON_ENCLOSURE
    for device in (invn, down_b, down_c):
        x, low, _ = device.source[0]
        p.wire(cell, "met1", (x, LOGIC_TAP_Y), (x, low + column_width / 2), column_width)
    x, _, high = invp.source[0]
    p.wire(cell, "met1", (x, high - column_width / 2), (x, vdda_y), column_width)

    # en_n from the inverter's drains to the pull-down gates
    x, low, _ = invn.drain[0]
    high = invp.drain[0][2]
    p.wire(cell, "met1", (x, low + column_width / 2), (x, high - column_width / 2), column_width)
    gate_y = down_b.gate[2]
    p.wire(cell, "met1", (x, gate_y), ((down_c.gate[0] + down_c.gate[1]) / 2, gate_y), column_width)

    # pull-down drains down to the row lines on met2
    for device, line_y in ((down_b, tile.RB_Y), (down_c, tile.RS_Y)):
        x, low, high = device.drain[0]
        middle = (low + high) / 2
        p.via(cell, "met1", x, middle, horizontal=False)
        p.wire(cell, "met2", (x, middle), (x, line_y), p.TRACK_WIDTH)
        p.via(cell, "met1", x, line_y)

    # ports
    p.label(cell, "met1", "vss", width / 2, tile.VSS_Y)
    p.label(cell, "met1", "vbias", width / 2, tile.RB_Y)
    p.label(cell, "met1", "ibias", width / 2, tile.RS_Y)
    p.label(cell, "met1", "en", (invn.gate[0] + invn.gate[1]) / 2, invn.gate[2])
    p.label(cell, "met1", "vdda", (well_tap[0] + well_tap[1]) / 2, vdda_y)
    return cell
