import os

import klayout.db as db

OUT = os.environ.get('INTEGRATOR1_GDS', 'build/gds/integrator1.gds')

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = 'sg13g2'
lib = db.Library.library_by_name('SG13_dev')
# klayout ends with status 0 on sys.exit, so a missing library is raised as an error
if lib is None:
    raise RuntimeError("SG13_dev not found: KLAYOUT_PATH must name the kit's libs.tech/klayout")

LAYERS = {
    'activ': (1, 0), 'poly': (5, 0), 'cont': (6, 0), 'nwell': (31, 0),
    'm1': (8, 0), 'v1': (19, 0), 'm2': (10, 0), 'v2': (29, 0), 'm3': (30, 0),
    'v3': (49, 0), 'm4': (50, 0), 'v4': (66, 0), 'm5': (67, 0), 'tv1': (125, 0), 'tm1': (126, 0),
    'm3pin': (30, 2), 'm3text': (30, 25), 'm4pin': (50, 2), 'm4text': (50, 25),
}
layer = {name: ly.layer(*spec) for name, spec in LAYERS.items()}

PORTS = ['inp', 'inn', 'outp', 'outn', 'vrefp', 'vrefn', 'p1', 'p1b', 'p2', 'p2b', 'd1', 'd1b',
         'hold', 'holdb', 'ibias', 'pd', 'vdd', 'vss']

PITCH = 600          # tracks and spines
WIRE = 300
GAP = 1200           # between devices in a row
UNIT = 27000         # metal5 plate of a 1 pF cap_cmim unit
COLUMN = 28400       # array pitch along x
ROW = 35400          # array pitch along y, a unit and its track gap
RING = 11200         # metal5 of a ring dummy, across the ring


def pcell(name, **params):
    return ly.cell(ly.add_pcell_variant(lib, lib.layout().pcell_id(name), params))


def boxes(cell, name):
    region = db.Region(cell.begin_shapes_rec(layer[name])).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda b: (b.left, b.bottom))


class Canvas:
    """Draws into the top cell, shifted along x and optionally mirrored at the axis."""

    def __init__(self, cell, dx=0, mirror=False):
        self.cell, self.dx, self.mirror = cell, dx, mirror

    def x(self, x):
        return -(x + self.dx) if self.mirror else x + self.dx

    def box(self, name, x1, y1, x2, y2):
        x1, x2 = self.x(x1), self.x(x2)
        self.cell.shapes(layer[name]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, name, x, y, half):
        self.box(name, x - half, y - half, x + half, y + half)

    def place(self, cell, trans):
        trans = db.Trans(self.dx, 0) * trans
        if self.mirror:
            trans = db.Trans(db.Trans.M90) * trans
        self.cell.insert(db.CellInstArray(cell.cell_index(), trans))

    def via(self, lower, upper, x, y):
        for level in range(lower, upper):
            self.square('v%d' % level, x, y, 95)
        for level in range(lower, upper + 1):
            self.square('m%d' % level, x, y, 155 if level == 1 else 195)

    def stub(self, x, y1, y2):
        self.box('m2', x - 100, min(y1, y2) - 145, x + 100, max(y1, y2) + 145)

    def label(self, metal, net, x, y):
        self.square(metal + 'pin', x, y, 150)
        x = self.x(x)
        self.cell.shapes(layer[metal + 'text']).insert(db.Text(net, db.Trans(x, y)))


# devices

class Device:
    """A kit PCell in a row. Drains, sources, taps and resistor ends leave upwards on metal2,
    gates and capacitor plates downwards."""

    def __init__(self, kind, nets, **params):
        self.kind, self.nets = kind, nets
        self.cell = pcell(kind, **params)
        box = self.cell.bbox()
        if kind == 'rppd':
            self.rotate = db.Trans(db.Trans.R270)
            box = box.transformed(self.rotate)
        else:
            self.rotate = db.Trans()
        if kind in ('nmos', 'pmos'):
            active = self.cell.bbox_per_layer(layer['activ'])
            self.offset = (-active.left, 0)
            self.width, self.height = active.width(), active.height()
        else:
            self.offset = (-box.left, -box.bottom)
            self.width, self.height = box.width(), box.height()
        self.margin = {'pmos': 500, 'ntap1': 500}.get(kind, 300)

    def up_nets(self):
        if self.kind in ('nmos', 'pmos'):
            return [self.nets[2], self.nets[0]]
        return [] if self.kind == 'cmim' else list(self.nets)

    def down_nets(self):
        if self.kind in ('nmos', 'pmos'):
            return [self.nets[1]]
        return list(self.nets) if self.kind == 'cmim' else []

    def draw(self, canvas, x, y):
        """Places the device with its active (or outline) at x, y; returns its up and down terminals."""
        ox, oy = x + self.offset[0], y + self.offset[1]
        canvas.place(self.cell, db.Trans(ox, oy) * self.rotate)
        up, down = [], []
        if self.kind in ('nmos', 'pmos'):
            drain, gate, source = self.nets
            for index, strip in enumerate(boxes(self.cell, 'm1')):
                xs = ox + strip.center().x
                yv = oy + (strip.top - 250 if self.height >= 800 else strip.center().y)
                half = 145 if self.height >= 800 else 225
                canvas.box('m1', xs - 105, yv - half, xs + 105, yv + half)
                canvas.square('v1', xs, yv, 95)
                up.append((xs, yv, source if index % 2 == 0 else drain))
            fingers = boxes(self.cell, 'poly')
            left, right = ox + fingers[0].left, ox + fingers[-1].right
            xg = (left + right) // 20 * 10
            canvas.box('poly', min(left, xg - 150), oy - 600, max(right, xg + 150), oy - 170)
            canvas.square('cont', xg, oy - 450, 80)
            canvas.square('m1', xg, oy - 450, 180)
            canvas.square('v1', xg, oy - 450, 95)
            down.append((xg, oy - 450, gate))
        elif self.kind in ('ptap1', 'ntap1'):
            canvas.square('v1', ox + 500, oy + 500, 95)
            up.append((ox + 500, oy + 500, self.nets[0]))
        elif self.kind == 'rppd':
            pads = sorted((b.transformed(self.rotate) for b in boxes(self.cell, 'm1')), key=lambda b: b.left)
            for pad, net in zip(pads, self.nets):
                xp, yp = ox + pad.center().x, oy + pad.center().y
                canvas.square('v1', xp, yp, 95)
                up.append((xp, yp, net))
        else:
            top, bottom = self.nets
            plate = oy - 600
            # bottom plate: a metal5 tab down to the via stack
            xb = ox + 3000
            canvas.box('m5', xb - 400, plate, xb + 400, plate - 1800)
            canvas.via(2, 5, xb, plate - 1800)
            down.append((xb, plate - 1800, bottom))
            # top plate: a topmetal1 tab past the plate's edge, topvia1 onto a metal5 pad
            xt = ox + 22800
            canvas.box('tm1', xt - 900, plate - 2700, xt + 900, plate + 2000)
            canvas.square('tv1', xt, plate - 1800, 210)
            canvas.square('m5', xt, plate - 1800, 400)
            canvas.via(2, 5, xt, plate - 1800)
            down.append((xt, plate - 1800, top))
        for xs, ys, net in up + down:
            canvas.box('m2', xs - 100, ys - 145, xs + 100, ys + 145)
        return up, down


def mos(kind, nets, w, l, ng):
    # The kit's MOS model covers fingers up to 10 um wide, and past that a pmos finger loses most of
    # its current in simulation, so a wider finger is refused.
    if float(w.rstrip('u')) / ng > 10:
        raise ValueError('%s %s in %d fingers: fingers wider than 10 um' % (kind, w, ng))
    return Device(kind, nets, w=w, l=l, ng=str(ng))


def nmos(d, g, s, w, l, ng=1):
    return mos('nmos', (d, g, s), w, l, ng)


def pmos(d, g, s, w, l, ng=1):
    return mos('pmos', (d, g, s), w, l, ng)


def rppd(a, b, w, l):
    return Device('rppd', (a, b), w=w, l=l, b='0')


def cmim(top, bottom):
    return Device('cmim', (top, bottom), w='25.8u', l='25.8u')


def ptap():
    return Device('ptap1', ('vss',), w='1u', l='1u')


def ntap():
    return Device('ntap1', ('vdd',), w='1u', l='1u')


# blocks, with the nets of side p; side n is the mirror image

def opamp_half(inp, out, ibias):
    return {
        'opamp_n': [ptap(), nmos(out, 'x', 'vss', '40u', '1u', 4), ptap(),
                    nmos('mirror', 'mirror', 'vss', '24u', '2u', 3), nmos('x', 'mirror', 'vss', '24u', '2u', 3), ptap(),
                    nmos(ibias, 'pdb', 'bq', '0.5u', '10u'), nmos('pdb', 'pd', 'vss', '0.3u', '0.13u'), ptap()],
        'opamp_p': [ntap(), pmos(out, ibias, 'vdd', '80u', '1u', 8), ntap(),
                    pmos('tail', ibias, 'vdd', '16u', '0.5u', 2),
                    pmos('mirror', inp, 'tail', '30u', '0.5u', 3), pmos('x', 'ref', 'tail', '30u', '0.5u', 3), ntap(),
                    pmos('ref', 'bq', 'vdd', '4u', '0.5u'), pmos('vdd', 'bq', 'vdd', '10u', '10u'),
                    pmos('bq', 'pdb', 'vdd', '0.5u', '0.13u'), pmos('pdb', 'pd', 'vdd', '0.5u', '0.13u'),
                    pmos(ibias, 'pdb', 'vdd', '1u', '0.13u'), ntap()],
        'opamp_r': [rppd('ref', 'vss', '1u', '19.25u'), rppd('x', 'xz', '1u', '7.7u')],
        'opamp_c': [cmim('ref', 'vss'), cmim('xz', out)],
    }


def reset_network_half():
    return {
        'switch_n': [nmos('sp', 'p1', 'fabp', '8u', '0.13u'), nmos('fabp', 'p2', 'vss', '4u', '0.13u'),
                     nmos('sp', 'p2', 'lbbp', '8u', '0.13u'), nmos('lbbp', 'hold', 'fbbp', '8u', '0.13u'),
                     nmos('fbbp', 'p1', 'vss', '4u', '0.13u'), ptap(),
                     nmos('cop', 'p2', 'sp', '2u', '0.13u'), nmos('cxp', 'p2', 'sp', '2u', '0.13u'),
                     nmos('cxp', 'p1', 'vrefn', '2u', '0.13u'), ptap()],
        'switch_p': [pmos('outp', 'p1b', 'fatp', '16u', '0.13u', 2), pmos('fatp', 'p2b', 'vrefp', '8u', '0.13u'),
                     pmos('outp', 'p2b', 'lbtp', '16u', '0.13u', 2), pmos('lbtp', 'holdb', 'fbtp', '16u', '0.13u', 2),
                     pmos('fbtp', 'p1b', 'vrefp', '8u', '0.13u'), ntap(),
                     pmos('cop', 'p1b', 'vrefp', '2u', '0.13u'), ntap()],
    }


def dac_branch(plate, bitb, en, enb):
    return {
        'switch_n': [nmos(plate, bitb, 'mn', '24u', '0.13u', 3), nmos('mn', en, 'vrefn', '24u', '0.13u', 3), ptap()],
        'switch_p': [pmos(plate, bitb, 'mp', '60u', '0.13u', 6), pmos('mp', enb, 'vrefp', '60u', '0.13u', 6), ntap()],
    }


def ci_switches():
    return {'switch_n': [ptap(), nmos('cip', 'p2', 'sp', '4u', '0.13u'), nmos('cip', 'hold', 'sp', '1u', '0.13u')]}


def input_branch():
    return {'input': [rppd('inp', 'ap', '2u', '38.5u')]}


SIDE_ROWS = ['opamp_n', 'opamp_p', 'opamp_r', 'opamp_c', 'switch_n', 'switch_p', 'input']
PMOS_ROWS = ['opamp_p', 'switch_p', 'bias_p']


def side_rows():
    rows = {name: [] for name in SIDE_ROWS}
    for block in (opamp_half('sp', 'outp', 'bline'), ci_switches(), reset_network_half(),
                  dac_branch('ap', 'bitb', 'p2', 'p2b'), input_branch()):
        for name, devices in block.items():
            rows[name] += devices
    return [(name, rows[name]) for name in SIDE_ROWS]


# rows, channels and spines

def channel_nets(rows):
    """Track keys of each channel: the up terminals of the row below, then the down terminals of the row above."""
    channels = [[] for _ in range(len(rows) + 1)]
    for index, (name, devices) in enumerate(rows):
        for device in devices:
            for net in device.up_nets():
                if (net, 'up') not in channels[index + 1]:
                    channels[index + 1].append((net, 'up'))
            for net in device.down_nets():
                if (net, 'down') not in channels[index]:
                    channels[index].append((net, 'down'))
    result = []
    for keys in channels:
        keys = sorted(keys, key=lambda key: key[1] == 'down')
        # the summing node runs between two grounded tracks
        for part in ('up', 'down'):
            if ('sp', part) in keys:
                at = keys.index(('sp', part))
                keys[at:at + 1] = [('vss', 'below sp'), ('sp', part), ('vss', 'above sp')]
        result.append(keys)
    return result


def draw_rows(canvas, rows, y0, spine_x, first_channel=None):
    """Rows bottom-up from y0 with a channel of metal3 tracks between rows. A net reaches its spine
    (metal4, at spine_x) on every track it has. Returns spine taps per net and the top y."""
    taps = {}
    y = y0
    track_y = []
    stubs = []
    for index, channel in enumerate(channel_nets(rows)):
        if index == 0 and first_channel is not None:
            track_y.append({key: first_channel[key[0]] for key in channel})
        else:
            base = y + 700
            track_y.append({key: base + k * PITCH for k, key in enumerate(channel)})
            y = base + max(len(channel) - 1, 0) * PITCH + 700
        if index == len(rows):
            break
        name, devices = rows[index]
        depth = 3000 if name == 'opamp_c' else 1100
        row_y = y + depth
        x, top = 0, row_y
        for device in devices:
            x += device.margin
            up, down = device.draw(canvas, x, row_y)
            stubs += [(xs, ys, net, 'up', index + 1) for xs, ys, net in up]
            stubs += [(xs, ys, net, 'down', index) for xs, ys, net in down]
            top = max(top, row_y + device.height + (0 if device.kind == 'cmim' else 500))
            x += device.width + GAP
        if name in PMOS_ROWS:
            canvas.box('nwell', -200, row_y - 1000, x - GAP + 200, top)
        y = top + 200
    spans = {}
    for xs, ys, net, direction, channel in stubs:
        yt = track_y[channel][(net, direction)]
        canvas.stub(xs, ys, yt)
        canvas.square('v2', xs, yt, 95)
        lo, hi = spans.get((channel, net, direction), (xs, xs))
        spans[(channel, net, direction)] = (min(lo, xs), max(hi, xs))
    for channel, keys in enumerate(track_y):
        for key in keys:
            if key[1].endswith(' sp'):
                lo, hi = spans.get((channel, 'sp', 'up'), spans.get((channel, 'sp', 'down')))
                spans[(channel, 'vss', key[1])] = (lo - 400, hi)
    for (channel, net, direction), (lo, hi) in spans.items():
        yt = track_y[channel][(net, direction)]
        if net in spine_x:
            hi = max(hi, spine_x[net])
            lo = min(lo, spine_x[net])
            canvas.square('v3', spine_x[net], yt, 95)
            taps.setdefault(net, []).append(yt)
        canvas.box('m3', lo - 200, yt - WIRE // 2, hi + 200, yt + WIRE // 2)
    return taps, y


SPINE_ORDER = ['vdd', 'shield', 'sp', 'shield', 'cip', 'cop', 'cxp', 'fabp', 'fbbp', 'ap', 'inp', 'vss', 'outp',
               'x', 'mirror', 'xz', 'ref', 'bq', 'pdb', 'pd', 'bline', 'vrefn', 'vrefp', 'fatp', 'fbtp',
               'p1', 'p1b', 'p2', 'p2b', 'hold', 'holdb', 'bitb']


def spines_needed(rows, extra):
    """Spine nets from the rows outwards; 'shield' spines are grounded lines beside the summing node."""
    count = {}
    for keys in channel_nets(rows):
        for net, part in keys:
            if not part.endswith(' sp'):
                count[net] = count.get(net, 0) + 1
    needed = [net for net in count if count[net] > 1 or net in extra]
    order = [net for net in SPINE_ORDER if net in needed or net == 'shield']
    return order + [net for net in needed if net not in order]


def draw_spine(canvas, x, ys):
    canvas.box('m4', x - WIRE // 2, min(ys) - 250, x + WIRE // 2, max(ys) + 250)


# capacitor array: 1 pF units, six rows of eight inside a ring of dummies

UNITS = {
    'fap': ('fatp', 'fabp'), 'fan': ('fatn', 'fabn'), 'fbp': ('fbtp', 'fbbp'), 'fbn': ('fbtn', 'fbbn'),
    'cip': ('outp', 'cip'), 'cin': ('outn', 'cin'), 'csp': ('ap', 'sp'), 'csn': ('an', 'sn'),
    'cop': ('outp', 'cop'), 'con': ('outn', 'con'), 'cxp': ('outn', 'cxp'), 'cxn': ('outp', 'cxn'),
}
# Ci1 and the floating capacitors have their centroids at the centre, Cs1 and the common-mode
# capacitors are single units; the mirror at the axis swaps the sides
ARRAY = [
    'fap fan fap fan fap fan fap fan',
    'fbp fbn fbp fbn fbp fbn fbp fbn',
    'cop cip cin csp csn cip cin con',
    'cxp cin cip dummy dummy cin cip cxn',
    'fbn fbp fbn fbp fbn fbp fbn fbp',
    'fan fap fan fap fan fap fan fap',
]
# tracks in the gap below each row, top down; 'a|b' is a left and a right line on one track. Each
# list reads the same backwards with the sides swapped, so that both sides see the same couplings.
GAP_TRACKS = [
    ['fatp', 'fabp', 'vss', 'fabn', 'fatn'],
    ['fbtp', 'fbbp', 'vss', 'fbbn', 'fbtn'],
    ['outp', 'cip', 'vss', 'ap|an', 'sp|sn', 'cop|con', 'vss', 'cin', 'outn'],
    ['outp', 'cip', 'cxp|cxn', 'cin', 'outn'],
    ['fbtp', 'fbbp', 'vss', 'fbbn', 'fbtn'],
    ['fatp', 'fabp', 'vss', 'fabn', 'fatn'],
]
N_SIDE = {'fatn', 'fabn', 'fbtn', 'fbbn', 'outn', 'cin', 'an', 'sn', 'con', 'cxn'}


def unit_left(column):
    return (column - 4) * COLUMN + 700


def draw_unit(canvas, cell, x, y, tabs, mirror):
    """One unit with its metal5 plate's lower left at x, y. tabs gives the track y of the top
    and bottom plates, or None for a dummy whose plates are tied together."""
    canvas.place(cell, db.Trans(x + 600, y + 600))
    def tx(offset):
        return x + UNIT - offset if mirror else x + offset
    if tabs is None:
        xt = tx(13500)
        canvas.box('m5', xt - 1200, y, xt + 1200, y - 2200)
        canvas.box('tm1', xt - 900, y - 1900, xt + 900, y + 1500)
        canvas.square('tv1', xt, y - 1200, 210)
        return []
    top_y, bottom_y = tabs
    xb, xt = tx(5000), tx(20000)
    canvas.box('m5', xb - 400, y, xb + 400, bottom_y - 195)
    canvas.via(3, 5, xb, bottom_y)
    canvas.box('tm1', xt - 900, top_y - 900, xt + 900, y + 1500)
    canvas.square('tv1', xt, top_y, 210)
    canvas.square('m5', xt, top_y, 400)
    canvas.via(3, 5, xt, top_y)
    return [(xt, top_y), (xb, bottom_y)]


def draw_array(canvas, y0):
    """Draws the array with the bottom ring's outer edge at y0. Returns the exits:
    net -> list of (x, y) where a track leaves the array's ring."""
    unit = pcell('cmim', w='25.8u', l='25.8u')
    base = y0 + RING + 7000
    lines = {}
    shields = []
    for r, row in enumerate(ARRAY):
        y = base + (len(ARRAY) - 1 - r) * ROW
        tracks = {}
        for k, entry in enumerate(GAP_TRACKS[r]):
            for net in entry.split('|'):
                tracks[net] = y - 1600 - k * PITCH
            if entry == 'vss':
                shields.append(y - 1600 - k * PITCH)
        for column, name in enumerate(row.split()):
            x = unit_left(column)
            if name == 'dummy':
                draw_unit(canvas, unit, x, y, None, column >= 4)
                continue
            top, bottom = UNITS[name]
            points = draw_unit(canvas, unit, x, y, (tracks[top], tracks[bottom]), column >= 4)
            for net, (xp, yp) in zip((top, bottom), points):
                lines.setdefault((net, yp), []).append(xp)
    # ring of narrow dummies, each with its plates tied
    left, right = unit_left(0) - 1400 - RING, unit_left(7) + UNIT + 1400
    ring = pcell('cmim', w='10u', l='25.8u')
    flat = pcell('cmim', w='25.8u', l='10u')
    corner = pcell('cmim', w='10u', l='10u')
    top_y = base + (len(ARRAY) - 1) * ROW + UNIT + 7000
    for r in range(len(ARRAY)):
        y = base + r * ROW
        for x, outward in ((left, -1), (right, 1)):
            canvas.place(ring, db.Trans(x + 600, y + 600))
            ring_tie(canvas, x, y, RING, UNIT, outward, 0)
    for column in range(8):
        x = unit_left(column)
        for y, outward in ((y0, -1), (top_y, 1)):
            canvas.place(flat, db.Trans(x + 600, y + 600))
            ring_tie(canvas, x, y, UNIT, RING, 0, outward)
    for x in (left, right):
        for y, outward in ((y0, -1), (top_y, 1)):
            canvas.place(corner, db.Trans(x + 600, y + 600))
            ring_tie(canvas, x, y, RING, RING, 0, outward)
    exits = {}
    x_left, x_right = left - 1500, right + RING + 1500
    for (net, y), xs in lines.items():
        if net in N_SIDE:
            lo, hi = min(xs), x_right
            exits.setdefault(net, []).append((x_right, y))
        else:
            lo, hi = x_left, max(xs)
            exits.setdefault(net, []).append((x_left, y))
        canvas.box('m3', lo - 200, y - WIRE // 2, hi + 200, y + WIRE // 2)
    # grounded tracks run across and leave on both sides
    for y in shields:
        canvas.box('m3', x_left - 200, y - WIRE // 2, x_right + 200, y + WIRE // 2)
        exits.setdefault('vss', []).extend([(x_left, y), (x_right, y)])
    return exits


def ring_tie(canvas, x, y, width, height, dx, dy):
    # ties a ring dummy's plates together past its outer edge
    if dx:
        xe = x - 1900 if dx < 0 else x + width + 1900
        xm, yc = x + width // 2, y + height // 2
        canvas.box('m5', xe + 1300 * dx, yc - 1200, xm, yc + 1200)
        canvas.box('tm1', xe + 900 * dx, yc - 900, xm, yc + 900)
        canvas.square('tv1', xe, yc, 210)
    else:
        ye = y - 1900 if dy < 0 else y + height + 1900
        xc, ym = x + width // 2, y + height // 2
        canvas.box('m5', xc - 1200, ye + 1300 * dy, xc + 1200, ym)
        canvas.box('tm1', xc - 900, ye + 900 * dy, xc + 900, ym)
        canvas.square('tv1', xc, ye, 210)


# bias line, below the array

def bias_rows():
    return [('bias_n', [ptap(), nmos('nb', 'nb', 'vss', '4u', '1u'), nmos('bline', 'nb', 'vss', '4u', '1u'), ptap()]),
            ('bias_p', [ntap(), pmos('ibias', 'ibias', 'vdd', '2u', '0.5u'), pmos('nb', 'ibias', 'vdd', '8u', '0.5u'),
                        pmos('bline', 'bline', 'vdd', '8u', '0.5u'), ntap()])]


# ref joins the two halves' references, so that their noise is common mode
BUS = ['bline', 'ref', 'vdd', 'ibias', 'nb', 'vss', 'vrefp', 'vrefn', 'pd', 'p1', 'p1b', 'p2', 'p2b', 'hold',
       'holdb', 'd1', 'd1b']
GLOBAL = set(BUS) | {'bitb'}


def build():
    top = ly.create_cell('integrator1')
    bus_y = {net: 1000 + k * PITCH for k, net in enumerate(BUS)}
    bus_top = bus_y[BUS[-1]] + 1000
    bus_ends = {}
    pins = {}

    # bias line between the two sides; its lowest channel is the bus
    rows = bias_rows()
    width = max(sum(d.margin + d.width + GAP for d in devices) for name, devices in rows)
    center_x = -width // 2
    spine_x = {net: width + 600 + k * PITCH for k, net in enumerate(['ibias', 'nb', 'bline', 'vdd', 'vss'])}
    canvas = Canvas(top, center_x)
    taps, center_top = draw_rows(canvas, rows, bus_top, spine_x, first_channel=bus_y)
    for net, ys in taps.items():
        canvas.square('v3', spine_x[net], bus_y[net], 95)
        draw_spine(canvas, spine_x[net], ys + [bus_y[net]])
        bus_ends.setdefault(net, []).append(center_x + spine_x[net])

    # capacitor array above it
    exits = draw_array(Canvas(top), center_top + 2000)

    # side p left of the array, side n its mirror image
    probe = side_rows()
    extra = GLOBAL | {'sp', 'outp', 'ap', 'cip', 'fatp', 'fabp', 'fbtp', 'fbbp', 'cop', 'cxp', 'inp'}
    spine_nets = spines_needed(probe, extra)
    exit_x = unit_left(0) - 1400 - RING - 1500
    spine_base = exit_x - 2500 - len(spine_nets) * PITCH
    row_width = max(sum(d.margin + d.width + GAP for d in devices) for name, devices in probe)
    dx = spine_base - 1500 - row_width
    spine_at = [(net, spine_base - dx + k * PITCH) for k, net in enumerate(spine_nets)]
    side_spine_x = {net: x for net, x in spine_at if net != 'shield'}
    shield_x = [x for net, x in spine_at if net == 'shield']
    # the switch row's summing-node track level with the summing node's exit from the array
    scratch = ly.create_cell('scratch')
    taps, _ = draw_rows(Canvas(scratch), side_rows(), 0, side_spine_x)
    ly.delete_cell(scratch.cell_index())
    side_y = max(bus_top + 200, exits['sp'][0][1] - max(taps['sp']))
    nets_of = {
        'p': {'bitb': 'd1b'},
        'n': {'bitb': 'd1', 'sp': 'sn', 'outp': 'outn', 'ap': 'an', 'cip': 'cin', 'fatp': 'fatn',
              'fabp': 'fabn', 'fbtp': 'fbtn', 'fbbp': 'fbbn', 'cop': 'con', 'cxp': 'cxn', 'inp': 'inn'},
    }
    for side, mirror in (('p', False), ('n', True)):
        canvas = Canvas(top, dx, mirror)
        taps, _ = draw_rows(canvas, side_rows(), side_y, side_spine_x)
        for net, x in side_spine_x.items():
            name = nets_of[side].get(net, net)
            ys = list(taps.get(net, []))
            for xe, ye in exits.get(name, []):
                if (xe > 0) != mirror:
                    continue
                # out of the array on metal3, then across to the spine on metal5
                xl = -abs(xe) - dx - (700 if (ye // PITCH) % 2 else 0)
                canvas.box('m3', xl - 200, ye - WIRE // 2, -abs(xe) - dx + 200, ye + WIRE // 2)
                canvas.via(3, 5, xl, ye)
                canvas.box('m5', x - 150, ye - WIRE // 2, xl, ye + WIRE // 2)
                canvas.square('v4', x, ye, 95)
                ys.append(ye)
            if name in bus_y:
                canvas.square('v3', x, bus_y[name], 95)
                ys.append(bus_y[name])
                bus_ends.setdefault(name, []).append(canvas.x(x))
            if ys:
                draw_spine(canvas, x, ys)
            if net == 'sp':
                summing = ys
            if name in PORTS and name not in bus_y:
                pins[name] = ('m4', canvas.x(x), max(ys))
        for x in shield_x:
            canvas.square('v3', x, bus_y['vss'], 95)
            draw_spine(canvas, x, [bus_y['vss'], max(summing)])
    # every bus line runs the bus's whole length
    left = min(min(xs) for xs in bus_ends.values())
    right = max(max(xs) for xs in bus_ends.values())
    for net, xs in bus_ends.items():
        y = bus_y[net]
        top.shapes(layer['m3']).insert(db.Box(left - 200, y - WIRE // 2, right + 200, y + WIRE // 2))
        if net in PORTS:
            pins[net] = ('m3', left, y)
    labels = Canvas(top)
    for net in PORTS:
        metal, x, y = pins[net]
        labels.label(metal, net, x, y)
    return top


top = build()
os.makedirs(os.path.dirname(OUT) or '.', exist_ok=True)
ly.write(OUT)
