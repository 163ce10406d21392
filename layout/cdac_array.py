import atexit
import os
import shutil
import sys
import tempfile

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

# The kit's PCell library writes its preprocessed modules under fixed names in the temporary
# folder and deletes them, so two builds at once delete each other's. Each run takes its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="cdac_array_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db
import sg13g2_pycell_lib  # registers the SG13_dev PCells

# SITES
PITCH = 9.2
UNIT = 7.0
ATTENUATION = 7.28    # side of the bridge, sized against the extracted LSB node
PLATE = 0.6           # Metal5 bottom plate beyond the MIM (MIM.c)
PAD = 3.15            # half side of the TopMetal1 pad that the PCell draws on a unit
COLUMNS = 9
ROWS = 9

# Core sites, top row first, columns left to right. Digits are the bits B9 to B0, T the
# termination, A the attenuation capacitor and a dot a dummy. The MSB block (rows 5 to 8) and
# the LSB block (rows 0 to 3) are each point-symmetric about the centre of columns 1 to 8.
# A row of dummies keeps the TOP pads away from the LSB node and its bit lines.
CORE = [
    ". 8 9 8 9 7 9 8 9",
    ". 9 7 9 A 9 6 9 8",
    ". 8 9 6 9 5 9 7 9",
    ". 9 8 9 7 9 8 9 8",
    ". . . . . . . . .",
    ". 3 4 3 4 2 4 3 4",
    ". 4 2 4 T 4 1 4 3",
    ". 3 4 1 4 T 4 2 4",
    "0 4 3 4 2 4 3 4 3",
]

NETS = {str(bit): f"B{bit}" for bit in range(10)} | {"T": "TERM"}
SLOTS = ["B9", "B8", "B7", "B6", "B5", "B4", "B3", "B2", "B1", "B0", "TERM"]
TOP_ROWS = range(5, 9)

# WIRES
SLOT_PITCH = 0.6      # Metal4 bit lines under a column
LINE = 0.3
BUS_PITCH = 0.7       # Metal3 bus under the bottom ring row
VIA = 0.19            # Via3 and Via4
TOP_VIA = 0.42        # TopVia1
TOP_VIA2 = 0.9
STRAP = 2.5           # TopMetal2 straps of TOP and LSB
SPINE = 3.0
FRAME = 2.0           # Metal5 and TopMetal1 VSS frame
FRAME_GAP = 1.0
STUB = 2.0
FEED = 3.75           # the bridge's feed, off the bit lines under its column

LAYERS = {"Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0)}
PINS = {"Metal3": (30, 2), "TopMetal1": (126, 2), "TopMetal2": (134, 2)}
LABELS = {"Metal3": (30, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25)}


def square(x, y, side):
    return db.DBox(x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def main(path):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("cdac_array")

    def draw(layer, box):
        top.shapes(layout.layer(*LAYERS[layer])).insert(box)

    def pin(layer, box, name):
        draw(layer, box)
        top.shapes(layout.layer(*PINS[layer])).insert(box)
        top.shapes(layout.layer(*LABELS[layer])).insert(db.DText(name, box.center().x, box.center().y))

    # Make the PCells one at a time.
    unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{UNIT}u", "l": f"{UNIT}u"})
    bridge = layout.create_cell("cmim", "SG13_dev", {"w": f"{ATTENUATION}u", "l": f"{ATTENUATION}u"})

    def place(cell, side, column, row):
        origin = db.DVector(column * PITCH - side / 2, row * PITCH - side / 2)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(origin)))

    # PLACEMENT
    sites = {}
    for line, text in enumerate(CORE):
        for column, code in enumerate(text.split()):
            sites[column, ROWS - 1 - line] = code
    for column in range(-1, COLUMNS + 1):
        for row in range(-1, ROWS + 1):
            code = sites.setdefault((column, row), ".")
            if code == "A":
                place(bridge, ATTENUATION, column, row)
            else:
                place(unit, UNIT, column, row)

    half = UNIT / 2 + PLATE
    left, right = -PITCH - half - FRAME_GAP, COLUMNS * PITCH + half + FRAME_GAP
    bottom, top_edge = -PITCH - half - FRAME_GAP, ROWS * PITCH + half + FRAME_GAP

    def slot_x(column, net):
        return column * PITCH + (SLOTS.index(net) - (len(SLOTS) - 1) / 2) * SLOT_PITCH

    def bus_y(net):
        return -PITCH + (SLOTS.index(net) - (len(SLOTS) - 1) / 2) * BUS_PITCH

    # BIT LINES
    # Each unit drops to its own bit's line under its column, and the lines end on the bus.
    for column in range(COLUMNS):
        rows = {}
        for row in range(ROWS):
            code = sites[column, row]
            if code in NETS:
                rows.setdefault(NETS[code], []).append(row)
        for net, used in rows.items():
            x = slot_x(column, net)
            for row in used:
                draw("Via4", square(x, row * PITCH, VIA))
            draw("Metal4", db.DBox(x - LINE / 2, bus_y(net) - 0.15, x + LINE / 2, max(used) * PITCH + 0.25))
            draw("Via3", square(x, bus_y(net), VIA))

    # BUS AND BIT PINS
    pin_left, pin_right = right + FRAME + 3.0, right + FRAME + 5.5
    for net in SLOTS:
        y = bus_y(net)
        start = min(slot_x(column, net) for column in range(COLUMNS)
                    if any(NETS.get(sites[column, row]) == net for row in range(ROWS)))
        draw("Metal3", db.DBox(start - LINE / 2, y - LINE / 2, pin_left, y + LINE / 2))
        pin("Metal3", db.DBox(pin_left, y - LINE / 2, pin_right, y + LINE / 2), net)

    # The array has no use for VDD. Its port is a labelled stub for the level above.
    vdd_y = bus_y(SLOTS[-1]) + 1.0
    pin("Metal3", db.DBox(pin_left, vdd_y - LINE / 2, pin_right, vdd_y + LINE / 2), "VDD")

    # TOP AND LSB STRAPS
    top_spine, lsb_spine = right + FRAME + 1.5 + SPINE / 2, left - FRAME - 2.7 - SPINE / 2
    (bridge_column, bridge_row), = [site for site, code in sites.items() if code == "A"]
    ends = {"TOP": [], "LSB": [bridge_row * PITCH]}
    for row in range(ROWS):
        y = row * PITCH
        active = [column for column in range(COLUMNS) if sites[column, row] != "."]
        if not active:
            continue
        for column in active:
            draw("TopVia2", square(column * PITCH, y, TOP_VIA2))
        if row in TOP_ROWS:
            draw("TopMetal2", db.DBox(min(active) * PITCH - STRAP / 2, y - STRAP / 2, top_spine, y + STRAP / 2))
            ends["TOP"].append(y)
        else:
            draw("TopMetal2", db.DBox(lsb_spine, y - STRAP / 2, max(active) * PITCH + STRAP / 2, y + STRAP / 2))
            ends["LSB"].append(y)
    for net, x in (("TOP", top_spine), ("LSB", lsb_spine)):
        pin("TopMetal2", db.DBox(x - SPINE / 2, min(ends[net]) - STRAP / 2, x + SPINE / 2, max(ends[net]) + STRAP / 2), net)

    # BRIDGE FEED
    # The bridge's top plate is on TOP. Its bottom plate reaches the LSB spine on Metal3,
    # under the units, so that no LSB wire runs beside a TOP strap.
    x, y = bridge_column * PITCH - FEED, bridge_row * PITCH
    draw("Via4", square(x, y, VIA))
    draw("Metal4", square(x, y, 0.4))
    draw("Via3", square(x, y, VIA))
    draw("Metal3", db.DBox(lsb_spine - 0.3, y - 0.2, x + 0.2, y + 0.2))
    draw("Via3", square(lsb_spine, y, VIA))
    draw("Metal4", square(lsb_spine, y, 0.4))
    draw("Via4", square(lsb_spine, y, VIA))
    draw("Metal5", square(lsb_spine, y, 0.8))
    draw("TopVia1", square(lsb_spine, y, TOP_VIA))
    draw("TopMetal1", square(lsb_spine, y, 2.0))
    draw("TopVia2", square(lsb_spine, y, TOP_VIA2))

    # VSS FRAME
    outer = db.DBox(left - FRAME, bottom - FRAME, right + FRAME, top_edge + FRAME)
    inner = db.DBox(left, bottom, right, top_edge)
    frame = db.Region(outer.to_itype(layout.dbu)) - db.Region(inner.to_itype(layout.dbu))
    for layer in ("Metal5", "TopMetal1"):
        top.shapes(layout.layer(*LAYERS[layer])).insert(frame)
    middle = FRAME / 2
    for x in range(int(left), int(right) + 1, 5):
        for y in (bottom - middle, top_edge + middle):
            draw("TopVia1", square(x, y, TOP_VIA))
    for y in range(int(bottom), int(top_edge) + 1, 5):
        for x in (left - middle, right + middle):
            draw("TopVia1", square(x, y, TOP_VIA))
    pin("TopMetal1", db.DBox(left - FRAME, bottom - FRAME, left, bottom), "VSS")

    # DUMMY TIES
    # Ring dummies reach the frame outwards, and each core dummy joins the dummy to its left.
    # Each tie overlaps what it joins by 0.2 um.
    def tie(layer, start, end, middle, horizontal):
        low, high = sorted((start, end))
        if horizontal:
            draw(layer, db.DBox(low - 0.2, middle - STUB / 2, high + 0.2, middle + STUB / 2))
        else:
            draw(layer, db.DBox(middle - STUB / 2, low - 0.2, middle + STUB / 2, high + 0.2))

    for layer, reach in (("Metal5", half), ("TopMetal1", PAD)):
        for row in range(-1, ROWS + 1):
            tie(layer, left, -PITCH - reach, row * PITCH, True)
            tie(layer, right, COLUMNS * PITCH + reach, row * PITCH, True)
        for column in range(COLUMNS):
            tie(layer, bottom, -PITCH - reach, column * PITCH, False)
            tie(layer, top_edge, ROWS * PITCH + reach, column * PITCH, False)
        for (column, row), code in sites.items():
            if code == "." and 0 <= column < COLUMNS and 0 <= row < ROWS:
                assert sites[column - 1, row] == "."
                tie(layer, (column - 1) * PITCH + reach, column * PITCH - reach, row * PITCH, True)

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)


def render(gds, png):
    import zlib
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 720)

    # Name the generator in a text chunk after the header.
    data = open(png, "rb").read()
    text = b"Comment\0Generated by layout/cdac_array.py from build/gds/cdac_array.gds"
    chunk = len(text).to_bytes(4, "big") + b"tEXt" + text + zlib.crc32(b"tEXt" + text).to_bytes(4, "big")
    with open(png, "wb") as file:
        file.write(data[:33] + chunk + data[33:])


if __name__ == "__main__":
    main(sys.argv[1])
    if len(sys.argv) > 2:
        render(sys.argv[1], sys.argv[2])
