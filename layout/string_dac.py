# string_dac layout

import os
import sys

TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", TECH)
sys.path[:0] = [os.path.join(TECH, "python"), os.path.join(TECH, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
THICK_OXIDE = (44, 0)
PIN = 2
TEXT = 25

WIRE = 0.3
CUT = 0.19
TRACK_PITCH = 0.6

# coarse row, with unit j in column j + 1
COARSE_PITCH = 5.0
COLUMNS = 34
SWITCH_Y = 0.0
TAP_BAR_Y = 8.55
FL_BUS_Y = 9.45
FH_BUS_Y = 10.15
COARSE_Y = 11.5
GATE_VIA_Y = -1.05
COARSE_TAP_Y = -2.3
TOP_Y = 24.0

# fine row and tree
FINE_X = 5.0
FINE_PITCH = 2.5
FINE_Y = -29.0
TREE_X = 92.0
TREE_PITCH = 1.4
TREE_Y = FINE_Y + 0.5
CHANNEL_Y = FINE_Y - 1.2


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pad(cell, layer, x, y, size=WIRE):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, lower, cut, upper, x, y):
    pad(cell, lower, x, y)
    pad(cell, cut, x, y, CUT)
    pad(cell, upper, x, y)


def vertical(cell, layer, x, y1, y2, width=WIRE):
    rect(cell, layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def horizontal(cell, layer, y, x1, x2, width=WIRE):
    rect(cell, layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def label(cell, layer, name, x, y):
    pad(cell, (layer[0], PIN), x, y, 0.2)
    cell.shapes(layout.layer(layer[0], TEXT)).insert(db.DText(name, db.DTrans(x, y)))


def place(cell, device, x, y):
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, y)))


def tree_order(level, index):
    """Switches under node t<level>_<index>, in order, so that every tree net stays short."""
    if level == 0:
        return []
    left, right = 2 * index, 2 * index + 1
    return tree_order(level - 1, left) + [(level - 1, left), (level - 1, right)] + tree_order(level - 1, right)


def tap_net(tap):
    return "fl" if tap == 0 else f"ftap{tap}"


def node_net(level, index):
    if level == 0:
        return tap_net(index)
    if level == 5:
        return "dac"
    return f"t{level}_{index}"


layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("string_dac")

# create the kit's devices
unit_coarse = layout.create_cell("rppd", "SG13_dev", {"w": "3u", "l": "11.3u"})
unit_fine = layout.create_cell("rhigh", "SG13_dev", {"w": "1u", "l": "25.25u"})
tap_switch = layout.create_cell("nmosHV", "SG13_dev", {"w": "8u", "l": "0.45u"})
tree_switch = layout.create_cell("nmosHV", "SG13_dev", {"w": "2u", "l": "0.45u"})
substrate_tap = layout.create_cell("ptap1", "SG13_dev", {})
print("devices created")

# place the coarse units and dummies
for column in range(COLUMNS):
    place(top, unit_coarse, column * COARSE_PITCH + 1.0, COARSE_Y)
coarse_bottom = COARSE_Y - 0.28
coarse_top = COARSE_Y + 11.58

# join the coarse units in series, even taps at the bottom
for tap in range(33):
    x = (tap + 1) * COARSE_PITCH
    y = coarse_bottom if tap % 2 == 0 else coarse_top
    horizontal(top, METAL1, y, x - 1.35, x + 1.35)
    via(top, METAL1, VIA1, METAL2, x, y)
    vertical(top, METAL2, x, TAP_BAR_Y, y)

# tie each dummy's far contact to its near one
for x_edge, x_contact in ((0.35, 1.5), (COLUMNS * COARSE_PITCH - 0.35, COLUMNS * COARSE_PITCH - 1.5)):
    vertical(top, METAL1, x_edge, coarse_bottom, coarse_top)
    horizontal(top, METAL1, coarse_bottom, x_edge, x_contact)
    horizontal(top, METAL1, coarse_top, x_edge, x_contact)

# place the tap-switch pairs under their segments
for segment in range(32):
    x = (segment + 1) * COARSE_PITCH
    place(top, tap_switch, x + 0.6, SWITCH_Y)
    place(top, tap_switch, x + 3.27, SWITCH_Y)

    # join both gates below the pair
    for gate in (x + 0.94, x + 3.61):
        rect(top, POLY, gate, SWITCH_Y - 0.8, gate + 0.45, SWITCH_Y)
    rect(top, POLY, x + 0.94, SWITCH_Y - 0.8, x + 4.06, SWITCH_Y - 0.46)
    pad(top, CONT, x + 2.5, SWITCH_Y - 0.63, 0.16)
    rect(top, METAL1, x + 2.35, GATE_VIA_Y - 0.15, x + 2.65, SWITCH_Y - 0.48)
    via(top, METAL1, VIA1, METAL2, x + 2.5, GATE_VIA_Y)
    vertical(top, METAL2, x + 2.5, GATE_VIA_Y, TOP_Y)
    label(top, METAL2, f"selh{segment}", x + 2.5, TOP_Y)

    # take FL and FH up from the inner drains
    for strip, bus in ((x + 1.58, FL_BUS_Y), (x + 3.42, FH_BUS_Y)):
        rect(top, METAL1, strip - 0.08, SWITCH_Y + 8.0, strip + 0.08, TAP_BAR_Y)
        via(top, METAL1, VIA1, METAL2, strip, TAP_BAR_Y)
        vertical(top, METAL2, strip, TAP_BAR_Y, bus)
        via(top, METAL2, VIA2, METAL3, strip, bus)

# join each tap to the outer drains on either side
for tap in range(33):
    x = (tap + 1) * COARSE_PITCH
    rect(top, METAL1, x - 0.83, SWITCH_Y + 8.0, x - 0.67, TAP_BAR_Y + 0.15)
    rect(top, METAL1, x + 0.67, SWITCH_Y + 8.0, x + 0.83, TAP_BAR_Y + 0.15)
    horizontal(top, METAL1, TAP_BAR_Y, x - 0.75, x + 0.75)
    via(top, METAL1, VIA1, METAL2, x, TAP_BAR_Y)

# draw the FL and FH buses
horizontal(top, METAL3, FL_BUS_Y, 1.0, COLUMNS * COARSE_PITCH - 1.0)
horizontal(top, METAL3, FH_BUS_Y, 1.0, COLUMNS * COARSE_PITCH - 1.0)

# cover the tap switches with one thick-oxide region
rect(top, THICK_OXIDE, COARSE_PITCH + 0.33, SWITCH_Y - 0.52, 33 * COARSE_PITCH - 0.33, SWITCH_Y + 8.52)

# tie the substrate under the tap switches to VSS
for column in range(COLUMNS):
    place(top, substrate_tap, column * COARSE_PITCH + 2.11, COARSE_TAP_Y)
coarse_rail = COARSE_TAP_Y + 0.39
rect(top, METAL1, 0.5, coarse_rail - 0.3, COLUMNS * COARSE_PITCH - 0.5, coarse_rail + 0.3)
vertical(top, METAL2, COARSE_PITCH, coarse_rail, TAP_BAR_Y)
via(top, METAL1, VIA1, METAL2, COARSE_PITCH, coarse_rail)
label(top, METAL2, "vss", COARSE_PITCH, SWITCH_Y + 4.0)
label(top, METAL2, "vref", 33 * COARSE_PITCH, SWITCH_Y + 4.0)
vertical(top, METAL2, 33 * COARSE_PITCH, SWITCH_Y + 4.0, TAP_BAR_Y)
print("coarse row drawn")

# place the fine units and dummies
for column in range(COLUMNS):
    place(top, unit_fine, FINE_X + column * FINE_PITCH + 0.75, FINE_Y)
fine_bottom = FINE_Y - 0.28
fine_top = FINE_Y + 25.53

# join the fine units in series, even taps at the bottom
pins = {}
for tap in range(33):
    x = FINE_X + (tap + 1) * FINE_PITCH
    y = fine_bottom if tap % 2 == 0 else fine_top
    horizontal(top, METAL1, y, x - 0.85, x + 0.85)
    if tap < 32:
        via(top, METAL1, VIA1, METAL2, x, y)
        pins.setdefault(tap_net(tap), []).append((x, y))

# tie each dummy's far contact to its near one
right_edge = FINE_X + COLUMNS * FINE_PITCH
for x_edge, x_contact in ((FINE_X + 0.2, FINE_X + 1.0), (right_edge - 0.2, right_edge - 1.0)):
    vertical(top, METAL1, x_edge, fine_bottom, fine_top)
    horizontal(top, METAL1, fine_bottom, x_edge, x_contact)
    horizontal(top, METAL1, fine_top, x_edge, x_contact)

# bring FL and FH down onto the dummies' top contacts
# The FL drain of pair 0 and the FH drain of pair 16 lie over the fine
# dummies, so their risers continue straight down with no jog.
for x in (COARSE_PITCH + 1.58, 17 * COARSE_PITCH + 3.42):
    vertical(top, METAL2, x, fine_top, TAP_BAR_Y)
    via(top, METAL1, VIA1, METAL2, x, fine_top)
print("fine row drawn")

# place the tree beside the fine row
gates = {}
for slot, (level, index) in enumerate(tree_order(5, 0)):
    x = TREE_X + slot * TREE_PITCH
    place(top, tree_switch, x, TREE_Y)
    rect(top, POLY, x + 0.34, TREE_Y + 2.0, x + 0.79, TREE_Y + 2.75)
    pad(top, CONT, x + 0.565, TREE_Y + 2.55, 0.16)
    rect(top, METAL1, x + 0.415, TREE_Y + 2.4, x + 0.715, TREE_Y + 3.15)
    via(top, METAL1, VIA1, METAL2, x + 0.565, TREE_Y + 3.0)
    gate = f"fineh{level}" if index % 2 else f"finehb{level}"
    gates.setdefault(gate, []).append(x + 0.565)

    # drop both drains to the channel
    for strip, net in ((x + 0.15, node_net(level, index)), (x + 0.98, node_net(level + 1, index // 2))):
        rect(top, METAL1, strip - 0.08, TREE_Y - 0.45, strip + 0.08, TREE_Y)
        via(top, METAL1, VIA1, METAL2, strip, TREE_Y - 0.45)
        pins.setdefault(net, []).append((strip, TREE_Y - 0.45))
tree_right = TREE_X + 62 * TREE_PITCH
rect(top, THICK_OXIDE, TREE_X - 0.27, TREE_Y - 0.52, tree_right, TREE_Y + 2.52)

# run the tree's gate lines above it
for row, gate in enumerate([f"fineh{level}" for level in range(5)] + [f"finehb{level}" for level in range(5)]):
    y = TREE_Y + 3.6 + row * TRACK_PITCH
    horizontal(top, METAL3, y, TREE_X, tree_right)
    for x in gates[gate]:
        vertical(top, METAL2, x, TREE_Y + 3.0, y)
        via(top, METAL2, VIA2, METAL3, x, y)
    label(top, METAL3, gate, tree_right, y)

# tie the substrate under the tree to VSS
tree_tap = TREE_Y + 10.0
for x in range(int(TREE_X), int(tree_right), 7):
    place(top, substrate_tap, x, tree_tap)
tree_rail = tree_tap + 0.39
rect(top, METAL1, TREE_X - 0.2, tree_rail - 0.3, tree_right, tree_rail + 0.3)
for x in (100.0, 150.0):
    vertical(top, METAL2, x, tree_rail, coarse_rail)
    via(top, METAL1, VIA1, METAL2, x, tree_rail)
    via(top, METAL1, VIA1, METAL2, x, coarse_rail)
print("tree drawn")

# give each channel net one track, sharing tracks where the nets do not overlap
track_ends = []
for net, points in sorted(pins.items(), key=lambda item: min(x for x, _ in item[1])):
    left = min(x for x, _ in points)
    right = max(x for x, _ in points)
    track = next((number for number, end in enumerate(track_ends) if end + 0.6 <= left), len(track_ends))
    if track == len(track_ends):
        track_ends.append(right)
    track_ends[track] = right
    y = CHANNEL_Y - track * TRACK_PITCH
    horizontal(top, METAL3, y, left, right)
    for x, y_pin in points:
        vertical(top, METAL2, x, y, y_pin)
        via(top, METAL2, VIA2, METAL3, x, y)
    if net == "dac":
        label(top, METAL3, "dac", (left + right) / 2, y)
print(f"channel drawn with {len(track_ends)} tracks")

# write the GDS without the PCell context
output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/string_dac.gds"
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(output, options)
box = top.dbbox()
print(f"wrote {output}, {box.width():.2f} x {box.height():.2f} um")
