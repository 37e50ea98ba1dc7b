# NAVSET bridge layout

import os
import sys

import klayout.db as db

kit = os.environ["KLAYOUT_PATH"]
sys.path.append(kit + "/python")
sys.path.append(kit + "/python/pycell4klayout-api/source/python")

# register the kit's PCell library SG13_dev
import sg13g2_pycell_lib  # noqa: E402,F401

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("navset_bridge")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN_LAYERS = {"Metal3": (30, 2)}
TEXT_LAYERS = {"Metal3": (30, 25)}


def layer(name):
    return layout.layer(*LAYERS[name])


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(pcell, x, y, **params):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    return cell


def shapes_of(cell, name):
    return [it.shape().dbbox().transformed(it.dtrans())
            for it in cell.begin_shapes_rec(layer(name)) if not it.shape().is_text()]


# via helpers
def via12(x, y):
    square("Metal1", x, y, 0.29)
    square("Via1", x, y, 0.19)
    square("Metal2", x, y, 0.29)


def stack_to_m2(x, y, start):
    """Drop a via stack from start (Metal5 or TopMetal1) down to a Metal2 pad."""
    if start == "TopMetal1":
        square("TopMetal1", x, y, 2.0)
        square("TopVia1", x, y, 0.42)
    square("Metal5", x, y, 0.9)
    for via, metal in (("Via4", "Metal4"), ("Via3", "Metal3"), ("Via2", "Metal2")):
        square(via, x, y, 0.19)
        square(metal, x, y, 0.6)


def label(net, x, y):
    top.shapes(layout.layer(*PIN_LAYERS["Metal3"])).insert(db.DBox(x - 0.14, y - 0.14, x + 0.14, y + 0.14))
    top.shapes(layout.layer(*TEXT_LAYERS["Metal3"])).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


# channel routing, one Metal3 track per net
upper_pins = {}
lower_pins = {}


def pin(channel, net, x, y):
    channel.setdefault(net, []).append((x, y))


def route(channel, tracks):
    ends = {}
    for net, pins in channel.items():
        track = tracks[net]
        xs = [x for x, _ in pins]
        for x, y in pins:
            box("Metal2", x - 0.145, y, x + 0.145, track)
            square("Via2", x, track, 0.19)
            square("Metal2", x, track, 0.29)
        box("Metal3", min(xs) - 0.3, track - 0.145, max(xs) + 0.3, track + 0.145)
        ends[net] = (min(xs), max(xs), track)
    return ends


# devices
LOGIC = [
    ("cross", "PH2B"), ("cross", "EMPTY"), ("cross", "SHARE_ON"), ("cross", "HOLD_N"), ("cross", "PLATE_ON"),
    ("pmos", "XMHEAD", "4u", "1u", "TOP", "PD", "VDDA"),
    ("pmos", "XMINVP", "0.6u", "0.13u", "PH2B", "PH2", "VDDA"),
    ("pmos", "XMONP1", "2u", "0.13u", "ON_STACK", "PH2B", "VDDA"),
    ("pmos", "XMONP2", "2u", "0.13u", "SHARE_ON", "EMPTY", "ON_STACK"),
    ("pmos", "XMHLP1", "0.6u", "0.13u", "HOLD_STACK", "PH2", "VDDA"),
    ("pmos", "XMHLP2", "0.6u", "0.13u", "HOLD_N", "SHARE_ON", "HOLD_STACK"),
    ("ntap", "VDDA"),
    ("pmos", "XMPLP1", "2u", "0.13u", "PLATE_STACK", "EMPTY", "VDDA"),
    ("pmos", "XMPLP2", "2u", "0.13u", "PLATE_ON", "HOLD_N", "PLATE_STACK"),
    ("pmos", "XMEMP1", "2u", "0.13u", "EMPTY_STACK", "PH2", "VDDA"),
    ("pmos", "XMEMP2", "2u", "0.13u", "EMPTY", "PLATE_ON", "EMPTY_STACK"),
    ("pmos", "XMPARK1", "0.3u", "1u", "DUMP", "EMPTY", "TOP"),
    ("well_end",),
    ("ptap", "VSS"),
    ("nmos", "XMINVN", "0.3u", "0.13u", "PH2B", "PH2", "VSS"),
    ("nmos", "XMONN1", "0.6u", "0.13u", "SHARE_ON", "PH2B", "VSS"),
    ("nmos", "XMONN2", "0.3u", "0.13u", "SHARE_ON", "EMPTY", "VSS"),
    ("nmos", "XMHLN1", "0.3u", "0.13u", "HOLD_N", "PH2", "VSS"),
    ("nmos", "XMHLN2", "0.3u", "0.13u", "HOLD_N", "SHARE_ON", "VSS"),
    ("ptap", "VSS"),
    ("nmos", "XMPLN1", "0.3u", "0.13u", "PLATE_ON", "EMPTY", "VSS"),
    ("nmos", "XMPLN2", "0.6u", "0.13u", "PLATE_ON", "HOLD_N", "VSS"),
    ("nmos", "XMEMN1", "0.6u", "0.13u", "EMPTY", "PH2", "VSS"),
    ("nmos", "XMEMN2", "0.3u", "0.13u", "EMPTY", "PLATE_ON", "VSS"),
    ("ptap", "VSS"),
    ("nmos", "XMPRE", "0.5u", "0.5u", "VA", "PRE", "VB"),
    ("nmos", "XMS1B", "1u", "0.3u", "DUMP", "EMPTY", "VSS"),
    ("ptap", "VSS"),
]
SWITCHES = [
    ("nmos", "XMS2A", "2u", "0.3u", "VA", "SHARE_ON", "SHARE"),
    ("nmos", "XMPARK2", "0.3u", "0.3u", "PARK", "EMPTY", "SHARE"),
    ("nmos", "XMS2N", "2u", "0.3u", "SHARE", "PLATE_ON", "PLATE"),
    ("nmos", "XMS1A", "1u", "0.3u", "PLATE", "EMPTY", "DUMP"),
    ("ptap", "VSS"),
]


def place_row(entries, x, y, sd_pins):
    """Place devices left to right; drains and sources go to sd_pins, gates to the lower channel."""
    well_start = None
    for entry in entries:
        kind = entry[0]
        if kind == "cross":
            pin(sd_pins, entry[1], x, y - 1.0)
            pin(lower_pins, entry[1], x, y + 5.0)
            x += 0.8
            continue
        if kind == "well_end":
            box("NWell", well_start - 0.6, y - 1.3, x - 0.4, y + 4.6)
            x += 1.2
            continue
        if kind in ("ntap", "ptap"):
            place(kind + "1", x, y + 1.0, w="1u", l="1u")
            via12(x + 0.5, y + 1.5)
            pin(sd_pins, entry[1], x + 0.5, y + 1.5)
            x += 2.0 if kind == "ntap" else 1.6
            continue
        if kind == "pmos" and well_start is None:
            well_start = x
        _, name, w, l, drain, gate, source = entry
        cell = place(kind, x, y, w=w, l=l, ng=1)
        top_y = y + float(w[:-1])
        strips = sorted((b.moved(x, y) for b in shapes_of(cell, "Metal1")), key=lambda b: b.left)
        poly = shapes_of(cell, "GatPoly")[0].moved(x, y)

        # source and drain pads above the active area
        for strip, net in ((strips[0], drain), (strips[-1], source)):
            cx = strip.center().x
            box("Metal1", cx - 0.145, top_y - 0.1, cx + 0.145, top_y + 0.6)
            via12(cx, top_y + 0.45)
            pin(sd_pins, net, cx, top_y + 0.45)

        # gate contact below the active area
        gx = poly.center().x
        box("GatPoly", poly.left, y - 0.55, poly.right, y)
        square("GatPoly", gx, y - 0.73, 0.36)
        square("Cont", gx, y - 0.73, 0.16)
        square("Metal1", gx, y - 0.73, 0.36)
        via12(gx, y - 0.73)
        pin(lower_pins, gate, gx, y - 0.73)
        x = cell.dbbox().right + x + 0.9
    return x


device_right = place_row(LOGIC, 0.0, 0.0, upper_pins)

# capacitor array: C at the centre, 16 Cf around it, a ring of dummies
PITCH_C = 31.0
UNIT_C = 25.8
COLUMNS, ROWS = 9, 5
CENTRE = (4, 2)
ARRAY_Y = 38.0
plate_x = device_right + 6.0
array_x = plate_x - CENTRE[0] * PITCH_C - UNIT_C / 2


def unit_origin(column, row):
    return array_x + column * PITCH_C, ARRAY_Y + row * PITCH_C


def role_of(column, row):
    inner = 1 <= column <= COLUMNS - 2 and 1 <= row <= ROWS - 2
    corner = column in (1, COLUMNS - 2) and row in (1, ROWS - 2)
    if (column, row) == CENTRE:
        return "C"
    return "CF" if inner and not corner else "DUMMY"


# bottom-plate sheet to VSS, with a hole where the plate drops through it
plate_y = ARRAY_Y + CENTRE[1] * PITCH_C - 2.6
sheet = db.Region(db.DBox(array_x - 6.0, ARRAY_Y - 5.0, array_x + COLUMNS * PITCH_C + 1.0,
                          ARRAY_Y + ROWS * PITCH_C + 1.0).to_itype(layout.dbu))
sheet -= db.Region(db.DBox(plate_x - 1.1, plate_y - 1.1, plate_x + 1.1, plate_y + 1.1).to_itype(layout.dbu))

# Keep the sheet 2 um back from C, so its top plate edge sees little fringe to VSS.
# One tab ties C's bottom plate to the sheet.
c_x, c_y = unit_origin(*CENTRE)
sheet -= db.Region(db.DBox(c_x - 2.6, c_y - 1.6, c_x + UNIT_C + 2.6, c_y + UNIT_C + 2.6).to_itype(layout.dbu))
sheet += db.Region(db.DBox(c_x + UNIT_C / 2 - 1.0, c_y + UNIT_C, c_x + UNIT_C / 2 + 1.0, c_y + UNIT_C + 3.0).to_itype(layout.dbu))
top.shapes(layer("Metal5")).insert(sheet)
for column in range(COLUMNS):
    for row in range(ROWS):
        ux, uy = unit_origin(column, row)
        place("cmim", ux, uy, w="25.8u", l="25.8u")
        if role_of(column, row) != "DUMMY":
            continue

        # tie the dummy top plate to the bottom-plate sheet outside the MIM
        mid_x, mid_y = ux + UNIT_C / 2, uy + UNIT_C / 2
        if row == 0:
            box("TopMetal1", mid_x - 1.5, uy - 3.6, mid_x + 1.5, uy + 1.0)
            square("TopVia1", mid_x, uy - 2.6, 0.42)
        elif row == ROWS - 1:
            box("TopMetal1", mid_x - 1.5, uy + UNIT_C - 1.0, mid_x + 1.5, uy + UNIT_C + 3.6)
            square("TopVia1", mid_x, uy + UNIT_C + 2.6, 0.42)
        elif column <= 1:
            box("TopMetal1", ux - 3.6, mid_y - 1.5, ux + 1.0, mid_y + 1.5)
            square("TopVia1", ux - 2.6, mid_y, 0.42)
        else:
            box("TopMetal1", ux + UNIT_C - 1.0, mid_y - 1.5, ux + UNIT_C + 3.6, mid_y + 1.5)
            square("TopVia1", ux + UNIT_C + 2.6, mid_y, 0.42)

# resistor row: R1 Rs R2 Rs ... mirrored, dummies at both ends
PITCH_R = 5.0
UNIT_L = 358.0
ROW_Y = 32.0
half = ["R1", "RS", "R2", "RS", "R1", "RS", "R2", "RS"]
order = ["DUMMY"] + half + half[::-1] + ["DUMMY"]
row_x = min(-20.0, array_x - 10.0) - PITCH_R * len(order)
chains = {"RS": [], "R1": [], "R2": []}
top_links = {}
for index, role in enumerate(order):
    ux = row_x + index * PITCH_R
    place("rhigh", ux, ROW_Y, w="3u", l="358u", b="0")
    cx = ux + 1.5
    box("Metal1", cx - 1.48, ROW_Y - 0.95, cx + 1.48, ROW_Y - 0.15)
    box("Metal1", cx - 1.48, ROW_Y + UNIT_L + 0.15, cx + 1.48, ROW_Y + UNIT_L + 0.95)
    via12(cx, ROW_Y - 0.6)
    via12(cx, ROW_Y + UNIT_L + 0.6)
    if role == "DUMMY":
        box("Metal2", cx - 0.145, ROW_Y - 0.6, cx + 0.145, ROW_Y + UNIT_L + 0.6)
        pin(upper_pins, "VSS", cx, ROW_Y - 0.6)
    else:
        chains[role].append(cx)

# series links: odd joins at the top, even joins at the bottom
ends = {"RS": ("TOP", "VA"), "R1": ("TOP", "VB"), "R2": ("VB", "VSS")}
for role, xs in chains.items():
    first, last = ends[role]
    pin(upper_pins, first, xs[0], ROW_Y - 0.6)
    pin(upper_pins, last, xs[-1], ROW_Y - 0.6)
    for k in range(len(xs) - 1):
        net = f"{role}_{k}"
        if k % 2 == 0:
            top_links[net] = [(xs[k], ROW_Y + UNIT_L + 0.6), (xs[k + 1], ROW_Y + UNIT_L + 0.6)]
        else:
            pin(upper_pins, net, xs[k], ROW_Y - 0.6)
            pin(upper_pins, net, xs[k + 1], ROW_Y - 0.6)
route(top_links, {net: ROW_Y + UNIT_L + 2.0 + k for k, net in enumerate(top_links)})

# park divider, R3 and R4 as one bent resistor each
# The kit's model counts each bend as 2 (w - 0.04 um) / 1.85 + ps of length, so the four stripes
# are shortened by that to keep the simulated resistance at the schematic's 955 um.
PARK_W, PARK_PS, PARK_BENDS = 1.0, 0.18, 3
PARK_STRIPE = round((955.0 - PARK_BENDS * (2 * (PARK_W - 0.04) / 1.85 + PARK_PS)) / (PARK_BENDS + 1) / 0.005) * 0.005
park_width = (PARK_BENDS + 1) * (PARK_W + PARK_PS) - PARK_PS
park_x = row_x - 6.0 - 2 * park_width - 2.0
park_pads = []
for ux in (park_x, park_x + park_width + 2.0):
    cell = place("rhigh", ux, ROW_Y, w="1u", l=f"{PARK_STRIPE:.3f}u", b=str(PARK_BENDS), ps="0.18u")
    park_pads += sorted((b.moved(ux, ROW_Y) for b in shapes_of(cell, "Metal1")), key=lambda b: b.left)

# join R3 to R4 under the row and drop TOP, PARK and VSS to the channel
box("Metal1", park_pads[1].left, park_pads[1].bottom, park_pads[2].right, park_pads[2].top)
for pad, net in ((park_pads[0], "TOP"), (park_pads[1], "PARK"), (park_pads[3], "VSS")):
    cx = pad.center().x
    box("Metal1", cx - 0.48, ROW_Y - 0.95, cx + 0.48, ROW_Y - 0.15)
    via12(cx, ROW_Y - 0.6)
    pin(upper_pins, net, cx, ROW_Y - 0.6)

# top plate straps of the Cf units
for column in range(COLUMNS):
    for row in range(ROWS):
        if role_of(column, row) != "CF":
            continue
        ux, uy = unit_origin(column, row)
        right = (column + 1, row)
        above = (column, row + 1)
        if role_of(*right) == "CF":
            box("TopMetal1", ux + UNIT_C - 1, uy + UNIT_C / 2 - 2, ux + PITCH_C + 1, uy + UNIT_C / 2 + 2)
        if role_of(*above) == "CF":
            box("TopMetal1", ux + UNIT_C / 2 - 2, uy + UNIT_C - 1, ux + UNIT_C / 2 + 2, uy + PITCH_C + 1)

# The plate drops straight through the sheet to the T-switches under the Cf unit below C,
# which keeps its wiring near 10 fF against the 15 fF allowed.
box("TopMetal1", plate_x - 1.0, plate_y - 1.0, plate_x + 1.0, plate_y + 3.0)
stack_to_m2(plate_x, plate_y, "TopMetal1")
switch_pins = {"PLATE": [(plate_x, plate_y)]}
switch_y = plate_y - 9.5
switch_right = place_row(SWITCHES, plate_x - 3.0, switch_y, switch_pins)
LOCAL = ["VSS", "DUMP", "PARK", "VA", "SHARE", "PLATE"]
local_tracks = {net: switch_y + 3.2 + k for k, net in enumerate(LOCAL)}

# drop the shared nets to the channel
for k, net in enumerate(["VSS", "DUMP", "PARK", "VA"]):
    drop_x = switch_right + 0.6 * k
    pin(switch_pins, net, drop_x, local_tracks[net])
    pin(upper_pins, net, drop_x, local_tracks[net])
route(switch_pins, local_tracks)

# node A exit beside the plate
va_x = array_x + 5 * PITCH_C + (UNIT_C + PITCH_C) / 2
ax, ay = unit_origin(CENTRE[0] + 1, 1)
box("TopMetal1", ax + UNIT_C - 1, ay + 1, va_x + 1.0, ay + 4)
box("TopMetal1", va_x - 1.0, ay + 4, va_x + 1.0, 30.0)
stack_to_m2(va_x, 31.0, "TopMetal1")
pin(upper_pins, "VA", va_x, 31.0)

# sheet tap
vss_x = va_x + 8.0
stack_to_m2(vss_x, ARRAY_Y - 3.5, "Metal5")
pin(upper_pins, "VSS", vss_x, ARRAY_Y - 3.5)

# channel tracks
# VSS is the top track, so the sheet tap's Metal2 crosses no other pin.
UPPER = ["VSS", "VA", "TOP", "VB", "PARK", "RS_1", "RS_3", "RS_5", "R1_1", "R2_1", "DUMP",
         "VDDA", "PH2B", "ON_STACK", "SHARE_ON", "HOLD_STACK", "HOLD_N", "PLATE_STACK", "PLATE_ON",
         "EMPTY_STACK", "EMPTY"]
LOWER = ["PD", "PH2", "PH2B", "EMPTY", "SHARE_ON", "HOLD_N", "PLATE_ON", "PRE"]
upper_ends = route(upper_pins, {net: 28.0 - k for k, net in enumerate(UPPER)})
lower_ends = route(lower_pins, {net: -2.0 - k for k, net in enumerate(LOWER)})

# ports
for net in ("VDDA", "VSS", "VA", "VB"):
    left, _, track = upper_ends[net]
    label(net, left, track)
for net in ("PH2", "PD", "PRE"):
    left, _, track = lower_ends[net]
    label(net, left, track)
box("Metal3", -1.0, -2.0 - len(LOWER) - 0.145, 0.0, -2.0 - len(LOWER) + 0.145)
label("PH1", -0.5, -2.0 - len(LOWER))

layout.write(sys.argv[1])
area = top.dbbox()
print(f"navset_bridge: {area.width():.1f} um x {area.height():.1f} um, {area.width() * area.height() / 1e6:.4f} mm2")

# draw the picture for the documentation
if "--png" in sys.argv:
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(sys.argv[1])
    view.load_layer_props(kit + "/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()
    view.save_image(sys.argv[sys.argv.index("--png") + 1], 800, 800)
    print(f"wrote {sys.argv[sys.argv.index('--png') + 1]}")
