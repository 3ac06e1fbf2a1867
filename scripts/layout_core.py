"""Layout of thembs_core: nine tiles of the array's groups with the replica in the middle."""

import os
import sys

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path += [KLAYOUT + "/python", KLAYOUT + "/python/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build/gds/thembs_core.gds")

PX, PY = 1.2, 1.4  # unit grid
TILE_COLUMNS = 12  # 9 for units, 2 for gate exits, 1 for substrate ties
EXIT_X, EXIT_PITCH = 10.85, 0.6
MIM_GAP = 1.9  # Metal5 plates 0.7 apart or more

# name, units, columns, active rows, replica slice w and l (spice/thembs_core.sp), first column
# Small groups sit at the bottom, so their gate exits are the short ones.
GROUPS = [
    ("trim0", 1, 1, 1, 1.47, 1.47, 4),
    ("trim1", 2, 2, 1, 2.1, 2.1, 3),
    ("trim2", 4, 2, 2, 2.975, 3.01, 3),
    ("trim3", 8, 4, 2, 4.25, 4.255, 2),
    ("trim4", 16, 4, 4, 6.02, 6.055, 2),
    ("base", 63, 9, 7, 12.03, 12.03, 0),
]
REFERENCES = [("ref0", 4.875, 20.0), ("ref1", 5.965, 12.0)]  # halves: side, distance from the middle

# columns: ends, four array tiles, replica region, four array tiles
LEFT_END, MIDDLE = 3, 19
ARRAY_TILES = [LEFT_END + TILE_COLUMNS * k for k in range(4)]
REPLICA_TILE = LEFT_END + 4 * TILE_COLUMNS + MIDDLE
ARRAY_TILES += [REPLICA_TILE + TILE_COLUMNS + MIDDLE + TILE_COLUMNS * k for k in range(4)]
COLUMNS = ARRAY_TILES[-1] + TILE_COLUMNS + LEFT_END

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("thembs_core")
LAYERS = {name: layout.layer(number, kind) for name, number, kind in [
    ("Activ", 1, 0), ("GatPoly", 5, 0), ("Cont", 6, 0), ("Metal1", 8, 0), ("Metal2", 10, 0),
    ("Metal3", 30, 0), ("Metal4", 50, 0), ("Via1", 19, 0), ("Via2", 29, 0), ("Via3", 49, 0),
    ("TopMetal1", 126, 0), ("TopMetal2", 134, 0), ("TopVia2", 133, 0),
    ("Metal1.pin", 8, 2), ("Metal3.pin", 30, 2), ("Metal4.pin", 50, 2),
    ("TopMetal1.pin", 126, 2), ("TopMetal2.pin", 134, 2)]}
TEXT_LAYERS = {"Metal1.pin": (8, 25), "Metal3.pin": (30, 25), "Metal4.pin": (50, 25),
               "TopMetal1.pin": (126, 25), "TopMetal2.pin": (134, 25)}


def grid(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(LAYERS[layer]).insert(db.DBox(grid(x0), grid(y0), grid(x1), grid(y1)))


def place(cell, child, x, y):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(grid(x), grid(y))))


def port(name, layer, x0, y0, x1, y1):
    box(top, layer, x0, y0, x1, y1)
    box(top, layer + ".pin", x0, y0, x1, y1)
    number, kind = TEXT_LAYERS[layer + ".pin"]
    text = db.DText(name, db.DTrans(grid((x0 + x1) / 2), grid((y0 + y1) / 2)))
    top.shapes(layout.layer(number, kind)).insert(text)


def stack(cell, x, y, pads):
    """A via stack, with pads of minimum area on the layers that it only passes."""
    place(top, cell, x, y)
    for layer in pads:
        box(top, layer, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# PCells, one variant each
mos = layout.create_cell("nmos", "SG13_dev", {"w": "0.15u", "l": "0.2u", "ng": 1})
tie = layout.create_cell("ptap1", "SG13_dev", {})
stack_m2_m5 = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal2", "t_layer": "Metal5",
                                                          "vn_columns": 1, "vn_rows": 1})
stack_m2_m4 = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal2", "t_layer": "Metal4",
                                                          "vn_columns": 1, "vn_rows": 1})
stack_m1_m5 = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal1", "t_layer": "Metal5",
                                                          "vn_columns": 1, "vn_rows": 1})
stack_m3_m4 = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal3", "t_layer": "Metal4",
                                                          "vn_columns": 1, "vn_rows": 1})
slices = {}
for name, units, columns, rows, w, l, first in GROUPS:
    slices[name] = layout.create_cell("cmim", "SG13_dev", {"w": f"{w}u", "l": f"{l}u"})
for name, side, distance in REFERENCES:
    slices[name] = layout.create_cell("cmim", "SG13_dev", {"w": f"{side}u", "l": f"{side}u"})

# unit: gate contact on a poly head, source and drain down to the row's vss rail
unit = layout.create_cell("moscap_unit")
place(unit, mos, 0, 0)
box(unit, "GatPoly", 0.32, 0.40, 0.62, 0.70)
box(unit, "Cont", 0.39, 0.47, 0.55, 0.63)
box(unit, "Metal1", 0.07, -0.32, 0.23, 0.28)
box(unit, "Metal1", 0.71, -0.32, 0.87, 0.28)
# dummy: gate to the rail of the row above
dummy = layout.create_cell("moscap_dummy")
place(dummy, unit, 0, 0)
box(dummy, "Metal1", 0.10, 0.47, 0.84, PY - 0.16)

# rows: each group takes whole rows, its slice centred on them
row_of = {}
cursor = 0
for name, units, columns, rows, w, l, first in GROUPS:
    slot = 0
    while slot * PY < l + MIM_GAP:
        slot += 1
    first_row = cursor + int(round((slot - rows + 1) / 2 - 0.54 / PY))
    row_of[name] = (cursor, first_row, cursor - 0.32 / PY + slot / 2)
    cursor += slot
ROWS = cursor
TOP_Y = ROWS * PY - 0.32

active = {}  # (column, row) -> gate net
for tile in ARRAY_TILES + [REPLICA_TILE]:
    for name, units, columns, rows, w, l, first in GROUPS:
        net = ("rep_" if tile == REPLICA_TILE else "gate_") + name
        first_row = row_of[name][1]
        for k in range(units):
            active[(tile + first + k % columns, first_row + k // columns)] = net

tie_columns = {0, COLUMNS - 1} | {tile + TILE_COLUMNS - 1 for tile in ARRAY_TILES + [REPLICA_TILE]}
dummies = set()
for (c, r) in active:
    for dc in (-1, 0, 1):
        for dr in (-1, 0, 1):
            spot = (c + dc, r + dr)
            if spot not in active and 0 <= spot[1] < ROWS and spot[0] not in tie_columns:
                dummies.add(spot)

SPINE_X = 4 * PX + 0.47  # over the middle column of units
middle_x = REPLICA_TILE * PX + SPINE_X
lowest_bottom = row_of[GROUPS[0][0]][2] * PY - GROUPS[0][5] / 2  # lowest slice
reference_dummies = {}
for name, side, distance in REFERENCES:
    for sign in (-1, 1):
        c = int(round((middle_x + sign * distance - 0.47) / PX))
        spot = (c, int((lowest_bottom + side / 2) / PY))
        dummies.add(spot)
        reference_dummies[(name, sign)] = spot

for (c, r) in sorted(active):
    place(top, unit, c * PX, r * PY)
for (c, r) in sorted(dummies):
    place(top, dummy, c * PX, r * PY)
for c in sorted(tie_columns):
    for r in range(ROWS):
        place(top, tie, c * PX + 0.08, r * PY - 0.40)

# vss: a Metal1 rail under every row, joined at both ends
for r in range(ROWS + 1):
    box(top, "Metal1", -0.6, r * PY - 0.32, COLUMNS * PX + 0.6, r * PY - 0.16)
box(top, "Metal1", -0.6, -0.32, -0.1, TOP_Y + 0.16)
box(top, "Metal1", COLUMNS * PX + 0.1, -0.32, COLUMNS * PX + 0.6, TOP_Y + 0.16)
port("vss", "Metal1", -0.6, 2.0, -0.1, 4.0)

# gates: Metal2 line along each row of a group, Metal2 strap, stack to the slice, Metal4 exit.
# A Metal1 line along the row added 0.32 fF per unit to vss in Magic's extraction, this Metal2
# line with its pads 0.16.
BUS_Y = [-1.6 - 2.0 * g for g in range(len(GROUPS))]
PORT_Y = BUS_Y[-1] - 1.0
for tile in ARRAY_TILES + [REPLICA_TILE]:
    for g, (name, units, columns, rows, w, l, first) in enumerate(GROUPS):
        first_row = row_of[name][1]
        used_rows = (units + columns - 1) // columns
        x0 = (tile + first) * PX
        strap = x0 + 0.47
        for r in range(first_row, first_row + used_rows):
            box(top, "Metal2", x0 + 0.32, r * PY + 0.515, x0 + (columns - 1) * PX + 0.62, r * PY + 0.715)
            for k in range(columns):
                box(top, "Metal1", x0 + k * PX + 0.32, r * PY + 0.46, x0 + k * PX + 0.62, r * PY + 0.76)
                box(top, "Via1", x0 + k * PX + 0.375, r * PY + 0.52, x0 + k * PX + 0.565, r * PY + 0.71)
        top_row = first_row + used_rows - 1
        box(top, "Metal2", strap - 0.145, first_row * PY + 0.47, strap + 0.145, top_row * PY + 0.76)
        stack(stack_m2_m5, strap, top_row * PY + 0.615, ["Metal3", "Metal4"])
        exit_x = tile * PX + EXIT_X + EXIT_PITCH * g
        box(top, "Metal2", strap - 0.145, top_row * PY + 0.47, exit_x + 0.245, top_row * PY + 0.76)
        stack(stack_m2_m4, exit_x + 0.1, top_row * PY + 0.615, ["Metal3"])
        if tile == REPLICA_TILE:
            box(top, "Metal4", exit_x, PORT_Y - 0.6, exit_x + 0.2, top_row * PY + 0.615)
            port("rep_" + name, "Metal4", exit_x, PORT_Y - 0.6, exit_x + 0.2, PORT_Y)
        else:
            box(top, "Metal4", exit_x, BUS_Y[g], exit_x + 0.2, top_row * PY + 0.615)
            place(top, stack_m3_m4, exit_x + 0.1, BUS_Y[g] + 0.15)

# array gate buses, Metal3 below the rows
for g, (name, *rest) in enumerate(GROUPS):
    right = ARRAY_TILES[-1] * PX + EXIT_X + EXIT_PITCH * g + 0.3
    box(top, "Metal3", -3.0, BUS_Y[g], right, BUS_Y[g] + 0.3)
    port("gate_" + name, "Metal3", -3.0, BUS_Y[g], -2.0, BUS_Y[g] + 0.3)

# slices
for tile in ARRAY_TILES + [REPLICA_TILE]:
    for name, units, columns, rows, w, l, first in GROUPS:
        cx = tile * PX + SPINE_X
        cy = row_of[name][2] * PY
        place(top, slices[name], cx - w / 2, cy - l / 2)

# top plates: one spine per tile; the array's join in rf along the top
SPINE = 2.0
highest_top = row_of[GROUPS[-1][0]][2] * PY + GROUPS[-1][5] / 2  # highest slice
RF_Y = highest_top + 6.0
for tile in ARRAY_TILES:
    cx = tile * PX + SPINE_X
    box(top, "TopMetal1", cx - SPINE / 2, lowest_bottom + 0.105, cx + SPINE / 2, RF_Y + 1.0)
left_spine = ARRAY_TILES[0] * PX + SPINE_X - SPINE / 2
right_spine = ARRAY_TILES[-1] * PX + SPINE_X + SPINE / 2
port("rf", "TopMetal1", left_spine, RF_Y, right_spine, RF_Y + 3.0)

# replica and references: stubs from the same height down to equal TopMetal2 straps, 6 um
# apart. Of the orders tried in extraction this one loads the three most nearly alike.
STRAP_Y = {"ref1": PORT_Y - 2.0, "ref0": PORT_Y - 10.0, "replica": PORT_Y - 18.0}
strap_left = middle_x - REFERENCES[0][2] - REFERENCES[0][1] / 2 - 1.0
strap_right = middle_x + REFERENCES[0][2] + REFERENCES[0][1] / 2 + 1.0
stubs = [("replica", middle_x, highest_top - 0.105)]
for name, side, distance in REFERENCES:
    for sign in (-1, 1):
        x = middle_x + sign * distance
        place(top, slices[name], x - side / 2, lowest_bottom)
        stubs.append((name, x, lowest_bottom + side / 2))
        c, r = reference_dummies[(name, sign)]
        stack(stack_m1_m5, c * PX + 0.47, r * PY + 0.855, ["Metal2", "Metal3", "Metal4"])
for name, x, y in stubs:
    strap_y = STRAP_Y[name]
    box(top, "TopMetal1", x - SPINE / 2, strap_y - 2.0, x + SPINE / 2, y)
    box(top, "TopVia2", x - 0.45, strap_y - 1.45, x + 0.45, strap_y - 0.55)
for name, strap_y in STRAP_Y.items():
    port(name, "TopMetal2", strap_left, strap_y - 2.0, strap_right, strap_y)

# flat, with the kit cells' own texts taken out so that only the ports name nets
top.flatten(-1, True)
ports = {layout.layer(number, kind) for number, kind in TEXT_LAYERS.values()}
for index in layout.layer_indexes():
    if index not in ports:
        for text in list(top.shapes(index).each(db.Shapes.STexts)):
            top.shapes(index).erase(text)
layout.cleanup()
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"{OUT}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um, "
      f"{len(active)} units, {len(dummies)} dummies")
