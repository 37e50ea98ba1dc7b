# navset_filter layout
import os
import sys

kit = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout'
sys.path[0:0] = [kit + '/python', kit + '/python/pycell4klayout-api/source/python']
import pya  # noqa: F401,E402
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: F401,E402

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell('navset_filter')
row_p = layout.create_cell('navset_filter_pmos_row')
target = top

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
POLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
layers = {}


def shape(layer, x1, y1, x2, y2):
    if layer not in layers:
        layers[layer] = layout.layer(*layer)
    target.shapes(layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, 'SG13_dev', params)
    target.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def wire(metal, x1, y1, x2, y2, width=0.3):
    h = width / 2
    if y1 == y2:
        shape(METAL[metal], min(x1, x2) - h, y1 - h, max(x1, x2) + h, y1 + h)
    else:
        shape(METAL[metal], x1 - h, min(y1, y2) - h, x1 + h, max(y1, y2) + h)


def via(x, y, low, high):
    for metal in range(low, high + 1):
        size = 0.4 if metal < 5 or low == 5 else 1.0
        if metal == 6:
            size = 1.7
        shape(METAL[metal], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for level in range(low, high):
        cut = 0.42 if level == 5 else 0.19
        shape(VIA[level], x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)


def label(net, metal, x, y):
    layer = layout.layer(METAL[metal][0], 25)
    top.shapes(layer).insert(db.DText(net, db.DTrans(x, y)))
    shape((METAL[metal][0], 2), x - 0.15, y - 0.15, x + 0.15, y + 0.15)


# channel pins: channel -> net -> x positions, and every pin for its stub
pins = {'n': {}, 'p': {}}
stubs = []


def pin(channel, net, x, y):
    pins[channel].setdefault(net, []).append(x)
    stubs.append((channel, net, x, y))


def mos(kind, x, y, w, l, fingers, drain, gate, source, channel):
    """Place a MOS with its active's lower left at (x, y); returns the right edge of its pins."""
    finger = w / fingers
    # The PCell draws a finger under 0.3 um as a dogbone, 0.3 um tall at the contacts and wider apart.
    dogbone = finger < 0.3
    height = 0.3 if dogbone else finger
    pcell(kind, x, y, model='sg13_lv_' + kind, w=f'{w:g}u', l=f'{l:g}u', ng=str(fingers))
    pitch = l + (0.44 if dogbone else 0.38)
    strips = [x + 0.15 + i * pitch for i in range(fingers + 1)]
    right = strips[-1] + 0.15

    # join the gates in one bar above the active
    gates = [x + (0.37 if dogbone else 0.34) + j * pitch for j in range(fingers)]
    for g in gates:
        shape(POLY, g, y + height, g + l, y + height + 0.59)
        c = g + l / 2
        shape(CONT, c - 0.08, y + height + 0.34, c + 0.08, y + height + 0.5)
    shape(POLY, min(gates[0], gates[0] + l / 2 - 0.17), y + height + 0.25,
          max(gates[-1] + l, gates[-1] + l / 2 + 0.17), y + height + 0.59)
    gate_x = right + 1.0
    shape(METAL[1], gates[0] + l / 2 - 0.13, y + height + 0.29, gate_x + 0.2, y + height + 0.55)
    via(gate_x, y + height + 0.42, 1, 3)
    pin(channel, gate, gate_x, y + height + 0.42)

    # join the sources below the active
    source_x = x - 1.0
    for s in strips[0::2]:
        shape(METAL[1], s - 0.08, y - 0.62, s + 0.08, y + 0.1)
    shape(METAL[1], source_x - 0.2, y - 0.62, strips[0::2][-1] + 0.08, y - 0.36)
    via(source_x, y - 0.49, 1, 3)
    pin(channel, source, source_x, y - 0.49)

    # join the drains on Metal2
    mid = y + height / 2
    for d in strips[1::2]:
        shape(METAL[1], d - 0.145, mid - 0.18, d + 0.145, mid + 0.18)
        shape(VIA[1], d - 0.095, mid - 0.095, d + 0.095, mid + 0.095)
    drains = strips[1::2]
    shape(METAL[2], drains[0] - 0.15, mid - 0.15, drains[-1] + 0.15, mid + 0.15)
    drain_x = drains[len(drains) // 2]
    via(drain_x, mid, 2, 3)
    pin(channel, drain, drain_x, mid)
    return gate_x + 0.2


def resistor(x, y, w, l, units, ends, channel, up=True, pitch=None):
    """Series chain of straight rhigh units from the channel side at y; ends are its two nets."""
    pitch = pitch or w + 1.0
    unit = l / units
    base = y if up else y - unit
    xs = [x + i * pitch for i in range(units)]
    for ux in xs:
        pcell('rhigh', ux, base, model='res_rhigh', w=f'{w:g}u', l=f'{unit:g}u', b='0', ps='0.18u')
    bottom, top_pad = base - 0.28, base + unit + 0.28
    for i in range(units - 1):
        yj = (top_pad if up else bottom) if i % 2 == 0 else (bottom if up else top_pad)
        shape(METAL[1], xs[i] + 0.02, yj - 0.13, xs[i + 1] + w - 0.02, yj + 0.13)
    near = bottom if up else top_pad
    far = top_pad if up else bottom
    first_y = near
    last_y = near if units % 2 == 0 else far
    shift = min(0.6, (w - 0.5) / 2)
    for net, ex, ey in ((ends[0], xs[0] + w / 2 - shift, first_y), (ends[1], xs[-1] + w / 2 + shift, last_y)):
        via(ex, ey, 1, 3)
        pin(channel, net, ex, ey)
    return xs[-1] + w + 1.0


def serpentine(x, y, w, l, bends, ends, channel):
    """One rhigh of length l bent into bends + 1 stripes standing on the channel side at y."""
    space = 0.18
    # The kit's model counts each bend as 2 (w - 0.04 um) / 1.85 + ps of length, so shorten the
    # stripes by that to keep the simulated resistance at the schematic's.
    stripe = round((l - bends * (2 * (w - 0.04) / 1.85 + space)) / (bends + 1) / 0.005) * 0.005
    cell = layout.create_cell('rhigh', 'SG13_dev', dict(model='res_rhigh', w=f'{w:g}u', l=f'{stripe:.3f}u',
                                                        b=str(bends), ps=f'{space:g}u'))
    target.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    # contacts at the first and the last stripe
    pads = sorted((it.shape().dbbox().moved(x, y) for it in cell.begin_shapes_rec(layout.layer(*METAL[1]))
                   if not it.shape().is_text()), key=lambda box: box.center().x)
    for net, pad in ((ends[0], pads[0]), (ends[1], pads[-1])):
        via(pad.center().x, pad.center().y, 1, 3)
        pin(channel, net, pad.center().x, pad.center().y)
    return x + (bends + 1) * (w + space) - space + 1.0


def tap(kind, x0, x1, y, net, channel):
    """Substrate or well tap strip from x0 to x1 with its pin at the left end."""
    pcell(kind, x0, y, w=f'{x1 - x0:g}u', l='1u')
    via(x0 + 0.5, y + 0.5, 1, 3)
    pin(channel, net, x0 + 0.5, y + 0.5)


class Row:
    """Cursor along one device row; NMOS rows hang below y = 0, PMOS rows stand on y = 0."""

    def __init__(self, channel):
        self.channel, self.x, self.group = channel, 0.0, None

    def nmos(self, w, l, fingers, drain, gate, source):
        f = w / fingers
        self.x = mos('nmos', self.x + 1.4, -max(f, 0.3), w, l, fingers, drain, gate, source, self.channel) + 0.6

    def pmos(self, w, l, fingers, drain, gate, source):
        self.x = mos('pmos', self.x + 1.4, 0.0, w, l, fingers, drain, gate, source, self.channel) + 0.6

    def res(self, w, l, units, a, b):
        up = self.channel == 'p'
        self.x = resistor(self.x + 1.0, 0.0, w, l, units, (a, b), self.channel, up=up) + 0.5

    def bent(self, w, l, stripes, a, b):
        self.x = serpentine(self.x + 1.0, 0.0, w, l, stripes - 1, (a, b), self.channel) + 0.5

    def start(self):
        self.group = self.x
        self.x += 1.5

    def end_ptap(self):
        tap('ptap1', self.group, self.x, -6.5, 'VSS', self.channel)
        self.x += 1.0

    def end_well(self, net, height):
        x0, x1 = self.group, self.x
        tap('ntap1', x0, x1, height + 1.2, net, self.channel)
        shape(NWELL, x0 - 0.3, -0.5, x1 + 0.3, height + 2.5)
        self.x += 4.0


# NMOS row
rn = Row('n')

# local inverters and input chopper, NMOS side
rn.start()
rn.nmos(0.15, 0.13, 1, 'pdn', 'PD', 'VSS')
rn.nmos(0.15, 0.13, 1, 'pren', 'PRE', 'VSS')
rn.nmos(0.15, 0.13, 1, 'chopn', 'CHOP', 'VSS')
rn.nmos(0.15, 0.13, 1, 'chopbn', 'CHOPB', 'VSS')
# Space the switches 1 um further apart so that no clock stub runs close beside a gate stub.
for drain, gate, source in (('VA', 'CHOP', 'g1'), ('VA', 'CHOPB', 'g2'), ('VB', 'CHOPB', 'g1'), ('VB', 'CHOP', 'g2')):
    rn.x += 1.0
    rn.nmos(2, 0.13, 1, drain, gate, source)
rn.end_ptap()

# input pair, tail, degeneration halves and tail resistor about one centre
# The tail halves stay chains of straight units. Bent at 3 um wide, each bend would give the kit's
# model 2.8 um less length than the centre line that LVS compares, 3 % of a half.
rn.res(3, 183.75, 3, 'tail', 'rtm')
rn.res(3, 32.5, 1, 's1', 'rd1')
rn.res(3, 32.5, 1, 'sm', 'rd2')
rn.start()
for unit in 'TABTTBAT':
    if unit == 'T':
        rn.nmos(2, 4, 1, 'sm', 'nref', 'tail')
    elif unit == 'A':
        rn.nmos(2, 4, 1, 'd1', 'g1', 's1')
    else:
        rn.nmos(2, 4, 1, 'd2', 'g2', 's2')
rn.end_ptap()
rn.res(3, 32.5, 1, 'rd2', 's2')
rn.res(3, 32.5, 1, 'rd1', 'sm')
rn.res(3, 183.75, 3, 'rtm', 'VSS')

# demodulator
rn.start()
rn.nmos(2, 0.25, 1, 'd1', 'CHOP', 'c1')
rn.nmos(2, 0.25, 1, 'd2', 'CHOP', 'c2')
rn.nmos(2, 0.25, 1, 'd1', 'CHOPB', 'c2')
rn.nmos(2, 0.25, 1, 'd2', 'CHOPB', 'c1')

# cascodes, boosters and follower
rn.nmos(4, 2, 1, 'VON', 'vcn1', 'c1')
rn.nmos(4, 2, 1, 'vcn1', 'c1', 'gx1')
rn.nmos(0.8, 12, 1, 'gx1', 'c1', 'bs')
rn.nmos(8, 2, 2, 'VDDA', 'sm', 'bs')
rn.nmos(0.8, 12, 1, 'gx2', 'c2', 'bs')
rn.nmos(4, 2, 1, 'vcn2', 'c2', 'gx2')
rn.nmos(4, 2, 1, 'VOP', 'vcn2', 'c2')
rn.nmos(1.2, 75, 1, 'bs', 'nref', 'VSS')

# bias chain and cascode gate
rn.nmos(4, 4, 1, 'pref', 'IBF', 'ra')
rn.nmos(0.3, 75, 1, 'nref', 'nref', 'VSS')
rn.nmos(0.3, 150, 1, 'vcp', 'nref', 'VSS')

# CMFB amplifier
rn.nmos(1, 2, 1, 'dtop', 'VOP', 'tc')
rn.nmos(2, 2, 1, 'CMO', 'vref', 'tc')
rn.nmos(1, 2, 1, 'dtop', 'VON', 'tc')
rn.nmos(1, 8, 1, 'tc', 'nref', 'tct')
rn.end_ptap()

# PMOS row, drawn in its own cell and placed above the channels
target = row_p
rp = Row('p')

# local inverters, demodulator, loads and mirrors
rp.start()
rp.pmos(0.3, 0.13, 1, 'pdn', 'PD', 'VDDA')
rp.pmos(0.3, 0.13, 1, 'pren', 'PRE', 'VDDA')
rp.pmos(0.3, 0.13, 1, 'chopn', 'CHOP', 'VDDA')
rp.pmos(0.3, 0.13, 1, 'chopbn', 'CHOPB', 'VDDA')
rp.pmos(2, 0.13, 1, 'a', 'chopn', 'p1')
rp.pmos(2, 0.13, 1, 'b', 'chopn', 'p2')
rp.pmos(2, 0.13, 1, 'a', 'chopbn', 'p2')
rp.pmos(2, 0.13, 1, 'b', 'chopbn', 'p1')
rp.pmos(16, 4, 4, 'a', 'CMI', 'sa')
rp.pmos(16, 4, 4, 'b', 'CMI', 'sb')
rp.pmos(0.3, 20, 1, 'vcn1', 'pref', 'VDDA')
rp.pmos(0.3, 20, 1, 'vcn2', 'pref', 'VDDA')
rp.pmos(0.3, 20, 1, 'pref', 'pref', 'VDDA')
rp.pmos(0.3, 20, 1, 'nref', 'pref', 'VDDA')
rp.pmos(0.3, 40, 1, 'CMI', 'pref', 'VDDA')
rp.pmos(1, 0.5, 1, 'dtop', 'PD', 'VDDA')
rp.pmos(3.35, 16, 1, 'CMO', 'CMO', 'sdl')
rp.pmos(0.5, 0.13, 1, 'VOP', 'pren', 'VON')
rp.pmos(0.3, 1, 1, 'pref', 'pdn', 'VDDA')
rp.end_well('VDDA', 4)

# PMOS cascodes, each in its own well
rp.start()
rp.pmos(10, 3, 1, 'VON', 'vcp', 'p1')
rp.end_well('p1', 10)
rp.start()
rp.pmos(10, 3, 1, 'VOP', 'vcp', 'p2')
rp.end_well('p2', 10)

# load resistors interleaved
rp.x += 2.0
rp.res(2, 40, 1, 'VDDA', 'rla')
rp.res(2, 40, 1, 'VDDA', 'rlb')
rp.res(2, 40, 1, 'rlb', 'sb')
rp.res(2, 40, 1, 'rla', 'sa')

# bias, cascode gate, divider, CMFB tail and mirror resistors
rp.bent(0.5, 900, 9, 'ra', 'VSS')
rp.bent(0.5, 3200, 32, 'CMI', 'vcp')
rp.bent(0.5, 3600, 36, 'dtop', 'vref')
rp.bent(0.5, 4400, 44, 'vref', 'VSS')
rp.bent(0.5, 916, 8, 'tct', 'VSS')
rp.bent(0.5, 355, 4, 'VDDA', 'sdl')

# link zone and capacitor array to the right of the rows
target = top
row_end = max(rn.x, rp.x)
pitch = 31.0
array_x = row_end + 10.0
cut_lanes = (1, 5, 6, 9)
lane = pitch - 2.6
risers = [('VSS', array_x + 13.0), ('CMO', array_x + pitch + lane), ('VSS', array_x + 3 * pitch + 13.0),
          ('VOP', array_x + 5 * pitch + lane), ('VSS', array_x + 6 * pitch + 13.0),
          ('VON', array_x + 6 * pitch + lane), ('VSS', array_x + 8 * pitch + 13.0),
          ('CMO', array_x + 9 * pitch + lane)]


def tracks(channel, extra):
    """Left-edge track assignment; returns net -> (track, x0, x1) and the track count."""
    spans = {}
    for net, xs in pins[channel].items():
        xs = xs + extra.get(net, [])
        spans[net] = (min(xs), max(xs))
    # Give the chopper inputs two neighbouring tracks of one span next to VSS, then the outputs two
    # tracks between the rails, so that each output sees the other and one quiet rail.
    # The pair gates g1 and g2 run between VSS shield tracks, away from the chopper clocks, so that
    # a clock edge kicks neither gate.
    result, ends, shields = {}, [], []
    gates = ('VSS', 'g1', 'VSS', 'g2', 'VSS') if 'g1' in spans else ('VSS',)
    for group in (('VA', 'VB'), gates, ('VOP', 'VON', 'VDDA')):
        shared = [net for net in group if net in spans]
        if not shared:
            continue
        x0 = min(spans[net][0] for net in shared)
        x1 = max(spans[net][1] for net in shared)
        for net in shared:
            if net in result:
                shields.append(len(ends))
            else:
                result[net] = (len(ends), x0, x1)
            ends.append(float('inf'))
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: item[1]):
        if net in result:
            continue
        for t, last in enumerate(ends):
            if last < x0 - 1.0:
                break
        else:
            t = len(ends)
            ends.append(0)
        ends[t] = x1
        result[net] = (t, x0, x1)
    return result, len(ends), shields


# place each link between the channels where the net's pins in both rows overlap, 2 um from any other
links = sorted(set(pins['n']) & set(pins['p']))
taken = [x for _, x in risers]
link_x = {}
for net in links:
    n, p = pins['n'][net], pins['p'][net]
    middle = (max(min(n), min(p)) + min(max(n), max(p))) / 2
    x = min((middle + 0.5 * k * (-1) ** k for k in range(4000)
             if all(abs(middle + 0.5 * k * (-1) ** k - other) >= 2.0 for other in taken)), key=lambda v: abs(v - middle))
    link_x[net] = x
    taken.append(x)

extra_n = {net: [x] for net, x in link_x.items()}
extra_p = {net: [x] for net, x in link_x.items()}
for net, x in risers:
    extra_p.setdefault(net, []).append(x)
track_n, count_n, shields_n = tracks('n', extra_n)
track_p, count_p, shields_p = tracks('p', extra_p)
base_n = 1.6
base_p = base_n + 0.7 * count_n + 1.0
row_p_y = base_p + 0.7 * count_p + 1.2
top.insert(db.DCellInstArray(row_p.cell_index(), db.DTrans(0, row_p_y)))
track_y = {'n': {net: base_n + 0.7 * t for net, (t, _, _) in track_n.items()},
           'p': {net: base_p + 0.7 * t for net, (t, _, _) in track_p.items()}}

# check stub spacing
for channel in 'np':
    xs = sorted(x for c, _, x, _ in stubs if c == channel)
    for a, b in zip(xs, xs[1:]):
        if b - a < 0.7:
            print(f'warning: {channel} stubs at {a:.2f} and {b:.2f} too close')

# stubs, tracks and links
shield_y = {'n': [base_n + 0.7 * t for t in shields_n], 'p': [base_p + 0.7 * t for t in shields_p]}
for channel, net, x, y in stubs:
    y = y + row_p_y if channel == 'p' else y
    ty = track_y[channel][net]
    wire(3, x, y, x, ty)
    via(x, ty, 3, 4)
    for sy in shield_y[channel] if net == 'VSS' else []:
        wire(3, x, ty, x, sy)
        via(x, sy, 3, 4)
for channel, table in (('n', track_n), ('p', track_p)):
    for net, (t, x0, x1) in table.items():
        wire(4, x0, track_y[channel][net], x1, track_y[channel][net])
        if net == 'VSS':
            for sy in shield_y[channel]:
                wire(4, x0, sy, x1, sy)
for net, x in link_x.items():
    via(x, track_y['n'][net], 4, 5)
    via(x, track_y['p'][net], 4, 5)
    wire(5, x, track_y['n'][net], x, track_y['p'][net], 1.0)

# output capacitor array inside a ring of dummies
# Cm and Cf sit in the end columns, Co fills the middle; the ring is cut in the bottom row where the
# risers come in, and every cut piece of the ring gets its own VSS riser.
array_y = row_p_y + 6.0
plates, sizes = {}, {}
for c in range(12):
    for r in range(6):
        if c in (0, 11) or r in (0, 5):
            plates[c, r] = ('VSS', 'VSS')
        elif c in (1, 10):
            plates[c, r] = ('VOP' if c == 1 else 'VON', 'CMO' if r == 1 else 'VSS')
        else:
            plates[c, r] = ('VOP', 'VON')
        sizes[c, r] = 18.3 if c in (1, 10) and r == 1 else 25.8
        pcell('cmim', array_x + c * pitch, array_y + r * pitch, model='cap_cmim',
              w=f'{sizes[c, r]:g}u', l=f'{sizes[c, r]:g}u')

# join plates of a net, except across the riser lanes of the bottom row
for (c, r), (upper, lower) in plates.items():
    x, y, size = array_x + c * pitch, array_y + r * pitch, sizes[c, r]
    right, above = (c + 1, r), (c, r + 1)
    if right in plates and not (r == 0 and c in cut_lanes):
        far = array_x + (c + 1) * pitch
        if plates[right][0] == upper:
            shape(METAL[6], x + size - 1.0, y + 8.0, far + 1.0, y + 10.0)
        if plates[right][1] == lower:
            shape(METAL[5], x + size, y + 3.0, far, y + 5.0)
    if above in plates:
        far = array_y + (r + 1) * pitch
        if plates[above][0] == upper:
            shape(METAL[6], x + 8.0, y + size - 1.0, x + 10.0, far + 1.0)
        if plates[above][1] == lower:
            shape(METAL[5], x + 3.0, y + size, x + 5.0, far)

# tie the ring's top plates to VSS above its top left corner
x, y = array_x, array_y + 5 * pitch
shape(METAL[6], x + 12.0, y + 25.0, x + 14.0, y + 29.0)
shape(METAL[5], x + 12.4, y + 26.0, x + 13.6, y + 29.0)
via(x + 13.0, y + 28.5, 5, 6)

# Cm4 to Cm6 top plates to VON
x, y = array_x + 10 * pitch, array_y + 2 * pitch
shape(METAL[6], x - 2.35, y + 12.0, x + 1.0, y + 14.0)
shape(METAL[5], x - 4.6, y + 12.5, x - 1.0, y + 13.5)
via(x - 1.5, y + 13.0, 5, 6)

# Cf bottom plates to their riser lanes
shape(METAL[5], array_x + pitch + 18.0, array_y + pitch + 12.0, array_x + pitch + 29.0, array_y + pitch + 14.0)
shape(METAL[5], array_x + 9 * pitch + 27.8, array_y + pitch + 12.0, array_x + 10 * pitch + 1.0, array_y + pitch + 14.0)

# risers from the upper channel: up a lane to a bridge, or straight into a ring plate
for net, x in risers:
    ty = track_y['p'][net]
    via(x, ty, 4, 5)
    if net == 'VOP':
        wire(5, x, ty, x, array_y - 3.0, 1.0)
        via(x, array_y - 3.0, 5, 6)
        wire(6, x, array_y - 3.0, x, array_y + pitch + 9.0, 2.0)
    elif net == 'VON':
        wire(5, x, ty, x, array_y + pitch + 4.0, 1.0)
    elif net == 'CMO':
        wire(5, x, ty, x, array_y + pitch + 13.0, 1.0)
    else:
        wire(5, x, ty, x, array_y - 0.2, 1.0)
        via(x, array_y - 3.0, 5, 6)
        wire(6, x, array_y - 3.0, x, array_y + 1.0, 2.0)

# port labels on the tracks
for net in 'VDDA VSS VA VB CHOP CHOPB IBF PD PRE VOP VON CMO CMI'.split():
    channel, table = ('n', track_n) if net in track_n else ('p', track_p)
    label(net, 4, table[net][1], track_y[channel][net])

box = top.dbbox()
print(f'navset_filter: {box.width():.1f} um x {box.height():.1f} um, {box.width() * box.height():.0f} um2')
layout.write(sys.argv[1])

# optional picture, for example --png doc/layout_navset_filter.png
if '--png' in sys.argv:
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(sys.argv[1])
    view.load_layer_props(kit + '/tech/sg13g2.lyp')
    view.max_hier()
    view.zoom_fit()
    png = sys.argv[sys.argv.index('--png') + 1]
    view.save_image(png, 800, round(800 * box.height() / box.width()))
    print(f'navset_filter: wrote {png}')
