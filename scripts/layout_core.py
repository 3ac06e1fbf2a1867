"""Layout of thembs_core: nine tiles of the array's groups with the replica in the middle."""

import os
import sys

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path += [KLAYOUT + "/python", KLAYOUT + "/python/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build/gds/thembs_core.gds")

UNIT_W, UNIT_L = 0.465, 0.28  # spice/thembs_core.sp
UNIT_X = UNIT_L + 0.68  # active, with a source and drain of 0.34
# Rows 1.7 um apart keep the next row's vss rail 0.4 um from the gate pads. At 1.5 um the
# gate wiring to vss was 9 % higher in Magic's extraction.
PX, PY = 1.2, 1.7  # unit grid
GATE_X, GATE_Y = UNIT_X / 2, 0.81  # gate head and gate line in a unit
TILE_COLUMNS = 12  # 9 for units, 2 for gate exits, 1 for substrate ties
EXIT_X, EXIT_PITCH = 9 * PX + 0.05, 0.6
MIM_GAP = 1.9  # Metal5 plates 0.7 apart or more

# name, units, columns, active rows, replica slice w and l (spice/thembs_core.sp), first column
# Small groups sit at the bottom, so their gate exits are the short ones.
GROUPS = [
    ("trim0", 1, 1, 1, 1.42, 1.425, 4),
    ("trim1", 2, 2, 1, 2.02, 2.05, 3),
    ("trim2", 4, 2, 2, 2.885, 2.915, 3),
    ("trim3", 8, 4, 2, 4.105, 4.14, 2),
    ("trim4", 16, 4, 4, 5.835, 5.87, 2),
    ("base", 63, 9, 7, 11.645, 11.68, 0),
]
# halves: side, distance from the middle
REFERENCES = [("ref0", 4.875, 16.7 * PX), ("ref1", 5.965, 10.0 * PX)]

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
mos = layout.create_cell("nmos", "SG13_dev", {"w": f"{UNIT_W}u", "l": f"{UNIT_L}u", "ng": 1})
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
box(unit, "GatPoly", GATE_X - 0.15, GATE_Y - 0.19, GATE_X + 0.15, GATE_Y + 0.15)
box(unit, "Cont", GATE_X - 0.08, GATE_Y - 0.08, GATE_X + 0.08, GATE_Y + 0.08)
box(unit, "Metal1", 0.07, -0.32, 0.23, 0.30)
box(unit, "Metal1", UNIT_X - 0.23, -0.32, UNIT_X - 0.07, 0.30)
# dummy: gate to the rail of the row above
dummy = layout.create_cell("moscap_dummy")
place(dummy, unit, 0, 0)
box(dummy, "Metal1", 0.10, GATE_Y - 0.15, UNIT_X - 0.10, PY - 0.16)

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

SPINE_X = 4 * PX + GATE_X  # over the middle column of units
middle_x = REPLICA_TILE * PX + SPINE_X
lowest_bottom = row_of[GROUPS[0][0]][2] * PY - GROUPS[0][5] / 2  # lowest slice
reference_dummies = {}
for name, side, distance in REFERENCES:
    for sign in (-1, 1):
        c = int(round((middle_x + sign * distance - GATE_X) / PX))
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
# A Metal1 line along the row doubled the gate's wiring to vss in Magic's extraction.
BUS_Y = [-1.6 - 2.0 * g for g in range(len(GROUPS))]
PORT_Y = BUS_Y[-1] - 1.0
for tile in ARRAY_TILES + [REPLICA_TILE]:
    for g, (name, units, columns, rows, w, l, first) in enumerate(GROUPS):
        first_row = row_of[name][1]
        used_rows = (units + columns - 1) // columns
        x0 = (tile + first) * PX
        strap = tile * PX + SPINE_X  # under the slice's centre
        for r in range(first_row, first_row + used_rows):
            box(top, "Metal2", x0 + GATE_X - 0.15, r * PY + GATE_Y - 0.1,
                x0 + (columns - 1) * PX + GATE_X + 0.15, r * PY + GATE_Y + 0.1)
            for k in range(columns):
                gate = (x0 + k * PX + GATE_X, r * PY + GATE_Y)
                box(top, "Metal1", gate[0] - 0.15, gate[1] - 0.15, gate[0] + 0.15, gate[1] + 0.15)
                box(top, "Via1", gate[0] - 0.095, gate[1] - 0.095, gate[0] + 0.095, gate[1] + 0.095)
        top_row = first_row + used_rows - 1
        box(top, "Metal2", strap - 0.145, first_row * PY + GATE_Y - 0.145, strap + 0.145,
            top_row * PY + GATE_Y + 0.145)
        # to the slice's bottom plate from the row nearest its centre
        centre_row = min(range(first_row, top_row + 1),
                         key=lambda r: abs(r * PY + GATE_Y - row_of[name][2] * PY))
        stack(stack_m2_m5, strap, centre_row * PY + GATE_Y, ["Metal3", "Metal4"])
        exit_x = tile * PX + EXIT_X + EXIT_PITCH * g
        box(top, "Metal2", strap - 0.145, top_row * PY + GATE_Y - 0.145, exit_x + 0.245,
            top_row * PY + GATE_Y + 0.145)
        stack(stack_m2_m4, exit_x + 0.1, top_row * PY + GATE_Y, ["Metal3"])
        if tile == REPLICA_TILE:
            box(top, "Metal4", exit_x, PORT_Y - 0.6, exit_x + 0.2, top_row * PY + GATE_Y)
            port("rep_" + name, "Metal4", exit_x, PORT_Y - 0.6, exit_x + 0.2, PORT_Y)
        else:
            box(top, "Metal4", exit_x, BUS_Y[g], exit_x + 0.2, top_row * PY + GATE_Y)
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

def plate_inset(name):
    """How far the slice's own TopMetal1 sits inside its MIM, which the PCell sets by size."""
    plate = db.Region(slices[name].begin_shapes_rec(LAYERS["TopMetal1"])).bbox()
    return plate.bottom * layout.dbu


# top plates: one spine per tile; the array's join in rf along the top
SPINE = 2.0
highest_top = row_of[GROUPS[-1][0]][2] * PY + GROUPS[-1][5] / 2  # highest slice
RF_Y = highest_top + 6.0
for tile in ARRAY_TILES:
    cx = tile * PX + SPINE_X
    box(top, "TopMetal1", cx - SPINE / 2, lowest_bottom + plate_inset(GROUPS[0][0]), cx + SPINE / 2,
        RF_Y + 1.0)
left_spine = ARRAY_TILES[0] * PX + SPINE_X - SPINE / 2
right_spine = ARRAY_TILES[-1] * PX + SPINE_X + SPINE / 2
port("rf", "TopMetal1", left_spine, RF_Y, right_spine, RF_Y + 3.0)

# replica and references: stubs from the same height down to equal TopMetal2 straps, 6 um
# apart. Of the orders tried in extraction this one loads the three most nearly alike.
STRAP_Y = {"ref1": PORT_Y - 2.0, "ref0": PORT_Y - 10.0, "replica": PORT_Y - 18.0}
strap_left = middle_x - REFERENCES[0][2] - REFERENCES[0][1] / 2 - 1.0
strap_right = middle_x + REFERENCES[0][2] + REFERENCES[0][1] / 2 + 1.0
stubs = [("replica", middle_x, highest_top - plate_inset(GROUPS[-1][0]))]
for name, side, distance in REFERENCES:
    for sign in (-1, 1):
        x = middle_x + sign * distance
        place(top, slices[name], x - side / 2, lowest_bottom)
        stubs.append((name, x, lowest_bottom + side / 2))
        c, r = reference_dummies[(name, sign)]
        stack(stack_m1_m5, c * PX + GATE_X, r * PY + (GATE_Y + PY - 0.31) / 2,
              ["Metal2", "Metal3", "Metal4"])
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
