# ------------------------------------------------------------------------------
#  bjt_core.py    npn13G2 core array with dummy ring
# ------------------------------------------------------------------------------

import os

import klayout.db as db

# ------------------------------------------------------------------------------
#  Layers
# ------------------------------------------------------------------------------

CONT       = (6, 0)
METAL1     = (8, 0)
VIA1       = (19, 0)
METAL2     = (10, 0)
METAL2_PIN = (10, 2)
VIA2       = (29, 0)
METAL3     = (30, 0)

# ------------------------------------------------------------------------------
#  Kit cell and array pitch
# ------------------------------------------------------------------------------
# Neighbouring cells overlap by their substrate-tie ring (Activ 0.5 um inside
# pSD 0.9 um), so one ring lies between every two devices.

KIT_GDS    = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
PITCH_X    = 5.80
PITCH_Y    = 6.21
RING_X     = 2.90           # centre of the side ring segment from the emitter
RING_Y     = 3.33           # centre of the upper ring segment from the emitter
RING_WIDTH = 0.50

# terminals of the fixed cell, from the emitter centre
COLLECTOR  = (-0.925, 1.01, 0.925, 1.25)
BASE       = (-0.975, -1.26, 0.975, -1.02)
EMITTER    = (-0.925, -0.785, 0.925, 0.77)
EMITTER_M1 = 0.35           # half width of the emitter's Metal1

COLUMNS    = 8
ROWS       = 4

# ------------------------------------------------------------------------------
#  Wiring sizes
# ------------------------------------------------------------------------------

TRACK_WIDTH = 0.30
TRACK_SLOTS = (1.55, 2.15, 2.75, 3.35, 3.95)   # in each gap, from the left column
VIA_SIZE    = 0.19
VIA_END     = 0.145          # via half size plus the 0.05 um end enclosure
PAD_WIDTH   = 0.60           # Metal2 landing of a via stack, 0.144 um2 area at least
PAD_HEIGHT  = 0.25
JOINT_LEFT  = -1.275         # Q3 collector-to-base joint, left of the bars
JOINT_RIGHT = -0.875
CONT_SIZE   = 0.16
CONT_PITCH  = 0.80
LINE_WIDTH  = 0.40           # Metal1 over a ring segment
BUS_PITCH   = 0.60
BUS_WIDTH   = 0.30
BUS_GAP     = 0.50           # from the outer ring's lower edge to the first bus line
LABEL_SIZE  = 0.50

# ------------------------------------------------------------------------------
#  Placement
# ------------------------------------------------------------------------------
# Unit k has its first device in column k of the lower half and its second at
# the point reflection through the array centre. Q3 takes the other squares of
# the checkerboard, which is symmetric under the same reflection.


def placement():
    roles = {}
    for unit in range(COLUMNS):
        row = unit % 2
        roles[(row, unit)] = ("unit", unit)
        roles[(ROWS - 1 - row, COLUMNS - 1 - unit)] = ("unit", unit)
    for row in range(ROWS):
        for column in range(COLUMNS):
            roles.setdefault((row, column), ("q3", None))
    return roles


def centre(row, column):
    return column * PITCH_X, row * PITCH_Y


# ------------------------------------------------------------------------------
#  Drawing helpers
# ------------------------------------------------------------------------------


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def via_stack(self, x, y):
        self.square(VIA1, x, y, VIA_SIZE)
        self.box(METAL2, x - PAD_WIDTH / 2, y - PAD_HEIGHT / 2, x + PAD_WIDTH / 2, y + PAD_HEIGHT / 2)
        self.square(VIA2, x, y, VIA_SIZE)

    def contacts(self, horizontal, fixed, start, stop):
        position = start
        while position <= stop + 1e-6:
            if horizontal:
                self.square(CONT, position, fixed, CONT_SIZE)
            else:
                self.square(CONT, fixed, position, CONT_SIZE)
            position += CONT_PITCH


# ------------------------------------------------------------------------------
#  Layout
# ------------------------------------------------------------------------------

layout = db.Layout()
layout.dbu = 0.001
layout.read(KIT_GDS)
npn = layout.cell("npn13G2")
for cell in list(layout.top_cells()):
    if cell.cell_index() != npn.cell_index():
        layout.delete_cell_rec(cell.cell_index())

top = layout.create_cell("bjt_core")
draw = Drawing(layout, top)
roles = placement()

# ------------------------------------------------------------------------------
#  Devices and dummy ring
# ------------------------------------------------------------------------------

for row in range(-1, ROWS + 1):
    for column in range(-1, COLUMNS + 1):
        x, y = centre(row, column)
        top.insert(db.DCellInstArray(npn.cell_index(), db.DTrans(db.DVector(x, y))))

        # dummy: one Metal1 box over collector, emitter and base
        if (row, column) not in roles:
            draw.box(METAL1, x - EMITTER_M1, y + BASE[1], x + EMITTER_M1, y + COLLECTOR[3])

# ------------------------------------------------------------------------------
#  Outline of the array
# ------------------------------------------------------------------------------

left_ring = centre(0, -1)[0] - RING_X
right_ring = centre(0, COLUMNS)[0] + RING_X
bottom_ring = centre(-1, 0)[1] - PITCH_Y + RING_Y
top_ring = centre(ROWS, 0)[1] + RING_Y
ring_left_edge = left_ring - RING_WIDTH / 2
ring_right_edge = right_ring + RING_WIDTH / 2
ring_bottom_edge = bottom_ring - RING_WIDTH / 2
ring_top_edge = top_ring + RING_WIDTH / 2

# ------------------------------------------------------------------------------
#  Bus lines below the array
# ------------------------------------------------------------------------------

nets = []
for unit in range(COLUMNS):
    nets += [f"c{unit}", f"b{unit}"]
nets.append("vbe3")
bus_y = {net: ring_bottom_edge - BUS_GAP - BUS_WIDTH / 2 - index * BUS_PITCH
         for index, net in enumerate(nets)}
bus_left = centre(0, -1)[0] - PITCH_X / 2 - 0.45
bus_right = centre(0, COLUMNS)[0] + PITCH_X / 2 + 0.45
for net, y in bus_y.items():
    draw.box(METAL2, bus_left, y - BUS_WIDTH / 2, bus_right, y + BUS_WIDTH / 2)
    draw.box(METAL2_PIN, bus_left, y - BUS_WIDTH / 2, bus_left + LABEL_SIZE, y + BUS_WIDTH / 2)
    draw.label(METAL2_PIN, net, bus_left + LABEL_SIZE / 2, y)

# ------------------------------------------------------------------------------
#  Collector and base tracks
# ------------------------------------------------------------------------------
# Gap g lies between columns g and g + 1. Its slots hold the bases of the
# units in column g, then Q3 of column g + 1, then the collectors of the
# units in column g + 1, so every stub runs the shortest way.


def track(gap, slot, net, stub_y):
    x = centre(0, gap)[0] + TRACK_SLOTS[slot]
    draw.via_stack(x, stub_y)
    bottom = bus_y[net]
    draw.box(METAL3, x - TRACK_WIDTH / 2, bottom - VIA_END, x + TRACK_WIDTH / 2, stub_y + VIA_END)
    draw.square(VIA2, x, bottom, VIA_SIZE)
    return x


collector_y = (COLLECTOR[1] + COLLECTOR[3]) / 2
base_y = (BASE[1] + BASE[3]) / 2
for column in range(COLUMNS):
    units = sorted((row, roles[(row, column)][1]) for row in range(ROWS) if roles[(row, column)][0] == "unit")
    q3_rows = [row for row in range(ROWS) if roles[(row, column)][0] == "q3"]

    # bases to the right
    for slot, (row, unit) in enumerate(units):
        x, y = centre(row, column)
        end = track(column, slot, f"b{unit}", y + base_y)
        draw.box(METAL1, x + BASE[2] - 0.05, y + BASE[1], end + VIA_END, y + BASE[3])

    # collectors to the left
    for slot, (row, unit) in zip((3, 4), units):
        x, y = centre(row, column)
        end = track(column - 1, slot, f"c{unit}", y + collector_y)
        draw.box(METAL1, end - VIA_END, y + COLLECTOR[1], x + COLLECTOR[0] + 0.05, y + COLLECTOR[3])

    # Q3 diode connection and one shared track
    top_row = max(q3_rows)
    x = centre(0, column)[0]
    slot_x = track(column - 1, 2, "vbe3", centre(top_row, column)[1] + collector_y)
    for row in q3_rows:
        _, y = centre(row, column)
        draw.box(METAL1, x + JOINT_LEFT, y + BASE[1], x + JOINT_RIGHT, y + COLLECTOR[3])
        draw.box(METAL1, slot_x - VIA_END, y + COLLECTOR[1], x + JOINT_LEFT + 0.05, y + COLLECTOR[3])
        if row != top_row:
            draw.via_stack(slot_x, y + collector_y)

# ------------------------------------------------------------------------------
#  Emitters, substrate ties and vss
# ------------------------------------------------------------------------------
# Every ring segment between rows carries contacts to Metal1, so the substrate
# is tied next to every device and not only at the edge of the array.

for row in range(-1, ROWS + 1):
    _, y = centre(row, 0)
    draw.box(METAL2, ring_left_edge, y + EMITTER[1], ring_right_edge, y + EMITTER[3])

for row in range(-2, ROWS + 1):
    y = centre(row, 0)[1] + RING_Y
    draw.box(METAL1, ring_left_edge, y - LINE_WIDTH / 2, ring_right_edge, y + LINE_WIDTH / 2)
    draw.contacts(True, y, left_ring + 0.4, right_ring - 0.4)

for x in (left_ring, right_ring):
    draw.box(METAL1, x - RING_WIDTH / 2, ring_bottom_edge, x + RING_WIDTH / 2, ring_top_edge)
    draw.box(METAL2, x - RING_WIDTH / 2, ring_bottom_edge, x + RING_WIDTH / 2, ring_top_edge)
    draw.contacts(False, x, bottom_ring + 0.4, top_ring - 0.4)
    position = bottom_ring + 0.8
    while position < top_ring - 0.8:
        draw.square(VIA1, x, position, VIA_SIZE)
        position += CONT_PITCH

draw.box(METAL2_PIN, left_ring - RING_WIDTH / 2, 0.0, left_ring + RING_WIDTH / 2, LABEL_SIZE)
draw.label(METAL2_PIN, "vss", left_ring, LABEL_SIZE / 2)

# ------------------------------------------------------------------------------
#  Output
# ------------------------------------------------------------------------------

# The path is relative, so the script runs from the project's root. No time
# stamp is written, so an unchanged script gives the same GDS.
options = db.SaveLayoutOptions()
options.write_timestamp = False
os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/bjt_core.gds", options)
