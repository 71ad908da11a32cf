import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
PYCELLS = os.path.join(KIT, "libs.tech", "klayout", "python")
sys.path += [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # registers SG13_dev

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)

# FLOOR PLAN
# Rows from the bottom: a dummy, the ten units and a dummy. A sits half a
# pitch above the middle and the B pair symmetrically about A, so the 1 and
# 3 uA states share one centroid. The C cells fill the rest.
ORDER = "DCCCBCACBCCD"
PITCH = 8.4
TOP = (len(ORDER) - 1) * PITCH + 5.4
CASCODE_X = 45.4                      # 0.36 um of pSD gap to the unit device
SWITCH_X = 52.6                       # left edge of the steering pair's active
WELL_X = SWITCH_X - 2.1               # the steering well, 1.8 um from the VDDA well
BUSES = {                             # vertical Metal2 lines, centre x
    "vdda": -2.4, "vgu": 22.3, "vcas": 46.74,
    "force": 55.0, "dump": 56.2, "selb_n": 57.4, "selb": 58.6,
    "selc_n": 59.8, "selc": 61.0, "vssa": 62.2, "vdda_right": 63.4,
}
GATES = {                             # (force switch, dump switch)
    "A": ("vssa", "vdda_right"),
    "B": ("selb_n", "selb"),
    "C": ("selc_n", "selc"),
    "D": ("vdda_right", "vdda_right"),
}
NPN_X = -9.0
NPN_PITCH = 7.5
SENSOR_Y = 94.0
DUMP_Y = -3.0
VSSA_Y = -4.5

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sensor_core")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def contacts(x1, y1, x2, y2):
    """Fills a box with 0.16 um contacts at 0.36 um pitch, centred."""
    columns = max(1, int((x2 - x1 - 0.14 + 0.2) / 0.36))
    rows = max(1, int((y2 - y1 - 0.14 + 0.2) / 0.36))
    left = (x1 + x2 - columns * 0.36 + 0.2) / 2
    bottom = (y1 + y2 - rows * 0.36 + 0.2) / 2
    for i in range(columns):
        for j in range(rows):
            x = left + i * 0.36
            y = bottom + j * 0.36
            box(CONT, x, y, x + 0.16, y + 0.16)


def via(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def tap(x1, y1, x2, y2, p_type=False):
    box(ACTIV, x1, y1, x2, y2)
    if p_type:
        box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    contacts(x1, y1, x2, y2)
    box(METAL1, x1, y1, x2, y2)


def gate_tab(x1, x2, y1, y2):
    """Poly beyond the end of a gate, contacted and covered by Metal1."""
    box(GATPOLY, x1, y1, x2, y2)
    contacts(x1, y1, x2, y2)
    middle = (y1 + y2) / 2
    box(METAL1, x1 + 0.03, middle - 0.17, x2 - 0.03, middle + 0.17)


def line(y, x1, bus, width=0.34):
    """Horizontal Metal1 from x1 to a bus, with a via on the bus."""
    x = BUSES[bus]
    box(METAL1, min(x1, x - 0.3), y - width / 2, max(x1, x + 0.3), y + width / 2)
    via(x, y)


def label(layer, pin, text, name, x1, y1, x2, y2):
    box(layer, x1, y1, x2, y2)
    box(pin, x1, y1, x2, y2)
    top.shapes(layout.layer(*text)).insert(db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


# KIT CELLS
def pmos(w, l):
    return layout.create_cell("pmosHV", "SG13_dev", {"w": w, "l": l, "ng": "1"})


unit = pmos("3u", "44u")
cascode = pmos("4u", "2u")
switch = pmos("1u", "0.45u")

# The kit's own npn13G2 cell: the generated one fails the DRC deck.
kit = db.Layout()
kit.read(os.path.join(KIT, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds"))
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))


# UNIT CELL
def unit_row(y, kind):
    gate_force, gate_dump = GATES[kind]
    dummy = kind == "D"

    # Unit source and cascode in the common VDDA well
    place(unit, 0, y)
    place(cascode, CASCODE_X, y)
    tap(-1.5, y + 1.1, -0.8, y + 1.9)
    box(METAL1, -2.7, y + 1.2, 0.23, y + 1.8)
    via(BUSES["vdda"], y + 1.5)
    box(METAL1, 44.45, y + 1.2, CASCODE_X + 0.23, y + 1.8)    # mid
    gate_tab(20.3, 24.3, y - 0.7, y - 0.18)
    gate_tab(CASCODE_X + 0.34, CASCODE_X + 2.34, y - 0.7, y - 0.18)

    # Steering pair in the cell's own well
    place(switch, SWITCH_X, y)
    place(switch, SWITCH_X, y + 2.4)
    box(NWELL, WELL_X, y - 1.32, SWITCH_X + 1.75, y + 4.72)
    box(THICK_OXIDE, WELL_X, y - 1.32, SWITCH_X + 1.75, y + 4.72)
    tap(WELL_X + 0.62, y + 1.1, WELL_X + 1.12, y + 1.9)
    box(METAL1, CASCODE_X + 2.45, y + 1.2, SWITCH_X + 0.23, y + 1.8)    # cell
    box(METAL1, SWITCH_X + 0.07, y, SWITCH_X + 0.23, y + 3.4)
    gate_tab(SWITCH_X + 0.34, SWITCH_X + 0.79, y - 0.7, y - 0.18)
    gate_tab(SWITCH_X + 0.34, SWITCH_X + 0.79, y + 3.58, y + 4.1)
    line(y - 0.44, SWITCH_X + 0.4, gate_force)
    line(y + 0.5, SWITCH_X + 0.9, "vdda_right" if dummy else "force")
    line(y + 2.9, SWITCH_X + 0.9, "vdda_right" if dummy else "dump")
    line(y + 3.84, SWITCH_X + 0.4, gate_dump)

    # Dummy: every node on VDDA, so the devices are shorted and drop out of LVS
    if dummy:
        line(y - 0.44, CASCODE_X + 2.3, "vdda")
        box(METAL1, -2.7, y + 5.0, BUSES["vdda_right"] + 0.3, y + 5.4)
        via(BUSES["vdda"], y + 5.2)
        via(BUSES["vdda_right"], y + 5.2)
        box(METAL1, 44.45, y + 3.0, 44.61, y + 5.4)
        box(METAL1, CASCODE_X + 2.45, y + 4.0, CASCODE_X + 2.61, y + 5.4)
    else:
        via(BUSES["vgu"], y - 0.44)
        via(BUSES["vcas"], y - 0.44)


for row, kind in enumerate(ORDER):
    unit_row(row * PITCH, kind)

# Common VDDA well of the sources and cascodes
box(NWELL, -3.0, -1.4, CASCODE_X + 3.3, TOP - 0.6)
box(THICK_OXIDE, -3.0, -1.4, CASCODE_X + 3.3, TOP - 0.6)

# Well ties between the rows keep every part of the 44 um sources within 20 um of one (LU.a)
for row in range(len(ORDER) - 1):
    tap(-0.5, row * PITCH + 6.2, 44.0, row * PITCH + 6.8)
    box(METAL1, -2.7, row * PITCH + 6.2, -0.5, row * PITCH + 6.8)
    via(BUSES["vdda"], row * PITCH + 6.5)

# BUSES
for name, x in BUSES.items():
    bottom = {"dump": DUMP_Y - 0.3, "vssa": VSSA_Y - 0.3}.get(name, -1.0)
    box(METAL2, x - 0.3, bottom, x + 0.3, TOP + 0.5)
for name in ["vdda", "vgu", "vcas", "force", "selb_n", "selb", "selc_n", "selc", "vssa"]:
    x = BUSES[name]
    label(METAL2, METAL2_PIN, METAL2_TEXT, name, x - 0.3, TOP - 0.5, x + 0.3, TOP + 0.5)

# SENSOR AND DUMP REPLICAS
# The sensor sits at the top of the column, farthest from the select lines.
for i in range(10):
    place(npn, NPN_X, SENSOR_Y - i * NPN_PITCH)

# Sensor collector and base to sense
box(METAL1, NPN_X - 0.925, SENSOR_Y - 1.26, NPN_X - 0.6, TOP + 0.5)
label(METAL1, METAL1_PIN, METAL1_TEXT, "sense", NPN_X - 0.925, TOP - 0.5, NPN_X - 0.6, TOP + 0.5)
label(METAL2, METAL2_PIN, METAL2_TEXT, "emit", NPN_X - 0.3, SENSOR_Y, NPN_X + 0.3, TOP + 0.5)

# Replica collector and base to dump, emitter to VSSA
replica_top = SENSOR_Y - NPN_PITCH + 1.25
box(METAL1, NPN_X - 0.925, DUMP_Y - 0.2, NPN_X - 0.6, replica_top)
box(METAL2, NPN_X - 0.3, VSSA_Y - 0.3, NPN_X + 0.3, SENSOR_Y - NPN_PITCH)
line(DUMP_Y, NPN_X - 0.925, "dump", width=0.4)

# Substrate tie along the bottom edge
tap(NPN_X - 3.0, VSSA_Y - 0.3, BUSES["vssa"] + 0.3, VSSA_Y + 0.3, p_type=True)
via(NPN_X, VSSA_Y)
via(BUSES["vssa"], VSSA_Y)

target = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sensor_core.gds"
os.makedirs(os.path.dirname(target), exist_ok=True)
layout.write(target)
