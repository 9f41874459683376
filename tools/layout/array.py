"""Layout of tp_array: the tiles by abutment, row drivers at the left, multiplexers below, replica over the top left."""
import gdstk

from layout import cell as tile_cell
from layout import colmux
from layout import primitives as p
from layout import replica
from layout import rowbias
from layout import tile

NAME = "tp_array"
ROWS = 16
COLUMNS = 16

# the replica's nets and the driver column's shared lines that carry them
DRIVER_LINES = {"vdda": "vdda", "vss": "vss", "en": "en", "vbias": "vbias", "ibias": "vcas"}
LINE_WIDTH = 0.26
OUT_LEAD = 1.0
DRAWING = {p.layer(name)[0]: p.layer(name)[1] for name in ("met1", "met2", "met3")}


def place_tiles(top, leaf, rows, columns):
    for row in range(rows):
        for column in range(columns):
            top.add(gdstk.Reference(leaf, (column * tile.WIDTH, row * tile.HEIGHT)))


def take_labels(cell):
    """The cell's labels by text, removed from it, so that only the top cell names nets."""
    labels = {label.text: label for label in cell.labels}
    cell.remove(*cell.labels)
    return labels


def relabel(top, leaf, label, text, x, y):
    """A leaf's label under a new text, moved by x, y, with a copy of the leaf's metal under it in the top cell."""
    lx, ly = label.origin
    datatype = DRAWING[label.layer]
    for polygon in leaf.polygons:
        if polygon.layer == label.layer and polygon.datatype == datatype and polygon.contain(label.origin):
            top.add(polygon.copy().translate(x, y))
            break
    top.add(gdstk.Label(text, (p.snap(lx + x), p.snap(ly + y)), layer=label.layer, texttype=label.texttype))


def draw(library):
    top = library.new_cell(NAME)
    leaf = tile_cell.draw(library)
    driver = rowbias.draw(library)
    mux = colmux.draw(library)
    bias = replica.draw(library)
    take_labels(leaf)
    driver_labels = take_labels(driver)
    mux_labels = take_labels(mux)
    bias_labels = take_labels(bias)

    # tiles, the drivers' right edges on the array's left edge, multiplexers' top edges on its bottom
    place_tiles(top, leaf, ROWS, COLUMNS)
    driver_x = -rowbias.WIDTH
    for row in range(ROWS):
        top.add(gdstk.Reference(driver, (driver_x, row * tile.HEIGHT)))
        relabel(top, driver, driver_labels["row_sel"], f"row_sel{row}", driver_x, row * tile.HEIGHT)
    (_, _), (_, mux_top) = mux.bounding_box()
    mux_y = -mux_top
    for column in range(COLUMNS):
        top.add(gdstk.Reference(mux, (column * tile.WIDTH, mux_y)))
        relabel(top, mux, mux_labels["col_sel_n"], f"col_sel_n{column}", column * tile.WIDTH, mux_y)

    # replica over the first columns, its tiles abutting the top row
    array_top = ROWS * tile.HEIGHT
    top.add(gdstk.Reference(bias, (0, array_top)))

    # replica lines left to the driver column's shared lines, which rise to meet them
    line_x = {net: p.snap(driver_x + rowbias.SHARED_X[line]) for net, line in DRIVER_LINES.items()}
    for net in DRIVER_LINES:
        label = bias_labels[net]
        lx, ly = label.origin
        y = p.snap(array_top + ly)
        width = tile.VSS_WIDTH if net == "vss" else LINE_WIDTH
        p.rect(top, "met1", line_x[net] - width / 2, y - width / 2, lx, y + width / 2)
        p.wire(top, "met2", (line_x[net], array_top), (line_x[net], y), rowbias.SHARED_WIDTH)
        p.via(top, "met1", line_x[net], y, horizontal=False)
        if net != "vbias":
            p.label(top, "met2", net, line_x[net], y)

    # multiplexers' vdda over to the driver column's, which falls to meet it
    vdda_y = p.snap(mux_y + colmux.LINES_Y["vdda"])
    p.rect(top, "met1", line_x["vdda"] - colmux.VDDA_WIDTH / 2, vdda_y - colmux.VDDA_WIDTH / 2,
           0, vdda_y + colmux.VDDA_WIDTH / 2)
    p.wire(top, "met2", (line_x["vdda"], 0), (line_x["vdda"], vdda_y), rowbias.SHARED_WIDTH)
    p.via(top, "met1", line_x["vdda"], vdda_y, horizontal=False)

    # readout inputs, led out past the multiplexers' left end
    for net in ("outa", "outb"):
        y = p.snap(mux_y + colmux.LINES_Y[net])
        p.rect(top, "met1", -OUT_LEAD, y - LINE_WIDTH / 2, 0, y + LINE_WIDTH / 2)
        p.label(top, "met1", net, -OUT_LEAD / 2, y)
    return top
