# ------------------------------------------------------------------------------
# sitka_csa.py: drawn CSA core with its feedback array
# ------------------------------------------------------------------------------
# Run with klayout -zz -rd output=FILE -r layout/sitka_csa.py, KLAYOUT_PATH set
# to the kit's klayout folder so that the SG13_dev PCells load.

import re
import os

import klayout.db as db

OUTPUT = globals().get('output', 'build/gds/sitka_csa.gds')

LAYER = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'NWell': (31, 0), 'ThickGateOx': (44, 0),
    'Metal1': (8, 0), 'Via1': (19, 0), 'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0),
    'Via3': (49, 0), 'Metal4': (50, 0), 'Via4': (66, 0), 'Metal5': (67, 0),
    'TopVia1': (125, 0), 'TopMetal1': (126, 0),
}
METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5', 'TopMetal1']
VIAS   = ['Via1', 'Via2', 'Via3', 'Via4', 'TopVia1']

# ------------------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------------------

layout = db.Layout()
layout.technology_name = 'sg13g2'
layout.dbu = 0.001
top = layout.create_cell('sitka_csa')
library = db.Library.library_by_name('SG13_dev')
variants = {}
named = set()


def grid(value):
    return round(value / 0.005) * 0.005


def box(name, x0, y0, x1, y1):
    layer = layout.layer(*LAYER[name])
    top.shapes(layer).insert(db.DBox(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1))))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(name, x, y, text):
    number, _ = LAYER[name]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, grid(x), grid(y)))


def stack(x, y, low, high):
    """Vias from metal level low to high (1 = Metal1, 6 = TopMetal1) at one point."""
    for level in range(low, high + 1):
        size = {6: 1.64}.get(level, 0.62 if level == 5 and high == 6 else 0.39)
        square(METALS[level - 1], x, y, size)
    for level in range(low, high):
        square(VIAS[level - 1], x, y, 0.42 if level == 5 else 0.19)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        declaration = library.layout().pcell_declaration(name)
        variants[key] = layout.add_pcell_variant(library, declaration.id(), params)
    return variants[key]


def shapes_of(cell_index, name):
    layer = layout.layer(*LAYER[name])
    return sorted((shape.dbbox() for shape in layout.cell(cell_index).shapes(layer).each()), key=lambda b: (b.left, b.bottom))


def place(cell_index, x, y):
    top.insert(db.DCellInstArray(cell_index, db.DTrans(grid(x), grid(y))))


def um(value):
    return f'{value:g}u'

# ------------------------------------------------------------------------------
# Items of a row
# ------------------------------------------------------------------------------
# Every item reports its terminals as (net, channel, x, y): source and drain
# drop on Metal3 to the channel below the row ('b'), gates rise to the one
# above ('t'). The row draws those drops and the Metal2 rails.


class Mos:
    def __init__(self, kind, w, l, ng, d, g, s, b):
        self.kind, self.nets = kind, {'d': d, 'g': g, 's': s, 'b': b}
        self.cell = pcell('pmosHV' if kind == 'p' else 'nmosHV', w=um(w), l=um(l), ng=str(ng))
        self.strips = [(one.left + one.right) / 2 for one in shapes_of(self.cell, 'Metal1')]
        self.fingers = [(one.left, one.right) for one in shapes_of(self.cell, 'GatPoly')]
        self.finger = w / ng
        assert ng == 1 or self.finger >= 1.5, 'short fingers need their own buses'
        self.width = max(one.right for one in shapes_of(self.cell, 'Activ'))
        self.height = self.finger + 0.65
        self.well = b if kind == 'p' else None

    def levels(self):
        if len(self.strips) == 2:
            return self.finger / 2, self.finger / 2
        return 0.445, self.finger - 0.445

    def terminals(self):
        low, high = self.levels()
        gate = sum(self.fingers[0]) / 2
        return [(self.nets['s'], 'b', self.strips[0], low), (self.nets['d'], 'b', self.strips[1], high),
                (self.nets['g'], 't', gate, self.finger + 0.45)]

    def draw(self, x, y):
        place(self.cell, x, y)
        fw = self.finger

        # gate strap over the finger ends
        for left, right in self.fingers:
            box('GatPoly', x + left, y + fw, x + right, y + fw + 0.25)
            square('Cont', x + (left + right) / 2, y + fw + 0.45, 0.16)
        box('GatPoly', x + self.fingers[0][0], y + fw + 0.25, x + self.fingers[-1][1], y + fw + 0.65)
        centres = [(left + right) / 2 for left, right in self.fingers]
        box('Metal1', x + centres[0] - 0.195, y + fw + 0.255, x + centres[-1] + 0.195, y + fw + 0.645)

        # source and drain buses
        for strips, level in zip((self.strips[0::2], self.strips[1::2]), self.levels()):
            for strip in strips:
                stack(x + strip, y + level, 1, 2)
            box('Metal2', x + strips[0] - 0.195, y + level - 0.195, x + strips[-1] + 0.195, y + level + 0.195)
        for net, channel, tx, ty in self.terminals():
            stack(x + tx, y + ty, 1 if channel == 't' else 2, 3)

        # unit reset node name
        drain = self.terminals()[1]
        if drain[0].endswith('.rx') and drain[0] not in named:
            named.add(drain[0])
            label('Metal2', x + drain[2], y + drain[3], 'x' + drain[0])


class Tap:
    def __init__(self, kind, net, height):
        self.cell = pcell('ntap1' if kind == 'n' else 'ptap1', w='1u', l=um(height))
        self.net, self.width, self.height = net, 1.0, height
        self.well = net if kind == 'n' else None

    def terminals(self):
        return [(self.net, 'b', 0.5, 0.5)]

    def draw(self, x, y):
        place(self.cell, x, y)
        stack(x + 0.5, y + 0.5, 1, 3)


class Element:
    """Series hv NMOS of 0.3 um by 10 um, snaked in a column under one gate strap."""

    def __init__(self, inner, outer, gate, count):
        self.cell = pcell('nmosHV', w='0.3u', l='10u', ng='1')
        self.inner, self.outer, self.gate = inner, outer, gate
        self.count, self.pitch = count, 1.0
        self.width, self.height, self.well = 11.7, count + 0.4, None

    def terminals(self):
        top_row = (self.count - 1) * self.pitch
        return [(self.inner, 't', 0.2, 0.15), (self.outer, 't', 1.15, top_row + 0.15),
                (self.gate, 't', 6.34, top_row + 1.15)]

    def draw(self, x, y):
        x += 1.0
        for row in range(self.count):
            place(self.cell, x, y + row * self.pitch)
        for row in range(self.count - 1):
            strip = 10.45 if row % 2 == 0 else 0.07
            box('Metal1', x + strip, y + row * self.pitch, x + strip + 0.16, y + (row + 1) * self.pitch + 0.3)
        top_row = (self.count - 1) * self.pitch
        box('GatPoly', x + 5.09, y, x + 5.59, y + top_row + 1.4)
        box('GatPoly', x + 5.09, y + top_row + 0.9, x + 5.59, y + top_row + 1.4)
        square('Cont', x + 5.34, y + top_row + 1.15, 0.16)
        box('Metal1', x - 0.995, y, x + 0.23, y + 0.3)
        for net, channel, tx, ty in self.terminals():
            stack(x - 1.0 + tx, y + ty, 1, 3)


class Mim:
    """cap_cmim with tabs to the top channel of its row; with no nets it is a shorted dummy."""

    def __init__(self, side, x, y, top_net=None, bottom_net=None, top_tab=2.0, bottom_tab=8.0):
        self.cell = pcell('cmim', w=um(side), l=um(side))
        self.side, self.x, self.y = side, x, y
        self.top_net, self.bottom_net = top_net, bottom_net
        self.top_tab, self.bottom_tab = top_tab, bottom_tab

    def landings(self):
        if self.top_net is None:
            return []
        return [(self.top_net, self.x + self.top_tab + 1.0), (self.bottom_net, self.x + self.bottom_tab + 0.31)]

    def draw(self, y0, rails):
        x, y = self.x + 0.6, y0 + self.y + 0.6
        place(self.cell, x, y)
        if self.top_net is None:
            box('Metal5', self.x + self.bottom_tab, y - 2.5, self.x + self.bottom_tab + 0.62, y)
            box('Metal5', self.x + self.top_tab + 0.69, y - 2.5, self.x + self.bottom_tab + 0.62, y - 1.88)
            box('TopMetal1', self.x + self.top_tab, y - 3.0, self.x + self.top_tab + 2.0, y + 1.0)
            square('TopVia1', self.x + self.top_tab + 1.0, y - 2.19, 0.42)
            return
        top_y, bottom_y = (rails[net.split('.')[-1]] for net in (self.top_net, self.bottom_net))
        box('TopMetal1', self.x + self.top_tab, top_y - 1.0, self.x + self.top_tab + 2.0, y + 1.0)
        stack(self.x + self.top_tab + 1.0, top_y, 2, 6)
        box('Metal5', self.x + self.bottom_tab, bottom_y - 0.31, self.x + self.bottom_tab + 0.62, y - 0.5)
        stack(self.x + self.bottom_tab + 0.31, bottom_y, 2, 5)

        # unit gate name
        # Units 1 to 9 match only as a set, so the gate keeps its schematic
        # name for the benches' nodesets from this label alone.
        unit = re.fullmatch(r'u(\d)\.gate', self.top_net or '')
        if unit:
            label('TopMetal1', self.x + self.top_tab + 1.0, y, 'gate' + unit.group(1))

    def top(self):
        return self.y + self.side + 1.2


def arrange(items, x, gap=1.0, well_gap=3.0, reserved=()):
    """Left to right at the given gaps, stepping over reserved x intervals."""
    placed, previous = [], None
    for item in items:
        if previous is not None:
            x += well_gap if item.well != previous.well else gap
        moved = True
        while moved:
            moved = False
            for low, high in reserved:
                if x < high and x + item.width > low:
                    x, moved = high, True
        placed.append((x, item))
        x += item.width
        previous = item
    return placed


def with_taps(devices, kind, net, span=15.0):
    """Taps at both ends and wherever the devices since the last tap reach span."""
    height = max(max(one.height - 0.65 for one in devices), 1.0)
    found, run = [Tap(kind, net, height)], 0.0
    for device in devices:
        if run + device.width > span and run > 0:
            found.append(Tap(kind, net, height))
            run = 0.0
        found.append(device)
        run += device.width
    return found + [Tap(kind, net, height)]


def section(kind, table):
    """Pieces of every device in the table; those of a pair named X1 and X2 alternate ABBA."""
    found = {name: pieces(kind, *size) for name, *size in table}
    order = []
    for name, *_ in table:
        partner = name[:-1] + '2'
        if name.endswith('1') and partner in found:
            a, b = found[name], found[partner]
            order += [one for index in range(len(a)) for one in ((a[index], b[index]) if index % 2 == 0 else (b[index], a[index]))]
        elif not (name.endswith('2') and name[:-1] + '1' in found):
            order += found[name]
    return order


def pieces(kind, w, l, ng, d, g, s, b, most=16.0):
    """A wide device as parallel pieces of equal fingers, so that taps fit between them."""
    trial = Mos(kind, w, l, ng, d, g, s, b)
    count = next(n for n in range(1, ng + 1) if ng % n == 0 and trial.width / n <= most or n == ng)
    return [Mos(kind, w / count, l, ng // count, d, g, s, b) for _ in range(count)]

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

GUARD = {'IN': 2.0, 'side': 2.0}
RANK  = {'IN': 0, 'side': 1, 'FOUT': 3}

# The gate rail sits next to the side rail in the top channel and nearest the
# band in the bottom one, so the shield's column to the side rail crosses no
# rail that follows FOUT, such as TRACK and VRES. In the high range any such
# crossing of X would add to unit 0's feedback capacitance.
CHANNEL_RANK = {'t': {'gate': 1.5}, 'b': {'gate': 4}}


class Row:
    def __init__(self, placed, mims=(), join_x=None, like=None, shields=None):
        self.placed, self.mims, self.join_x, self.like = placed, list(mims), join_x or {}, like
        self.shields = shields or {}

    def channel(self, name):
        keys = {net.split('.')[-1] for _, item in self.placed for net, channel, *_ in item.terminals() if channel == name}
        if name == 't':
            keys |= {net.split('.')[-1] for mim in self.mims for net, _ in mim.landings()}
        rank = RANK | CHANNEL_RANK[name]
        return sorted(keys, key=lambda key: (rank.get(key, 2), key))

    def size(self):
        band = max([item.height for _, item in self.placed], default=0.0) + 2.0
        above = max([mim.top() for mim in self.mims], default=0.0)
        return spread(self.channel('b'))[1], band, spread(self.channel('t'))[1], above


def spread(keys):
    """Track offsets at a 1 um pitch, with empty tracks beside IN and side.

    IN and side take the first tracks and FOUT the last. In the high range
    side sits at IN, so a rail of side beside one of FOUT would add to the
    feedback capacitance of unit 0."""
    offsets, at = {}, 0.5
    for key in keys:
        at += GUARD.get(key, 0.0)
        offsets[key] = at
        at += 1.0 + GUARD.get(key, 0.0)
    return offsets, at - 0.5


def draw_rows(rows, port_names):
    rails, y = {}, 0.0
    for row in rows:
        bottom, band, upper, above = (row.like or row).size()
        band_y = y + bottom + 1.0
        top_y = band_y + band
        tracks = {name: {key: base + offset for key, offset in spread(row.channel(name))[0].items()}
                  for name, base in (('b', y), ('t', top_y))}
        if row.like:
            tracks = {name: {} for name in 'bt'}

        # devices, drops and wells
        wells, previous = [], None
        for x, item in row.placed:
            item.draw(x, band_y + 1.0)
            for net, channel, tx, ty in item.terminals():
                rail_y = tracks[channel][net.split('.')[-1]]
                box('Metal3', x + tx - 0.15, band_y + 1.0 + ty, x + tx + 0.15, rail_y)
                stack(x + tx, rail_y, 2, 3)
                rails.setdefault((id(row), channel, net), [rail_y, []])[1].append(x + tx)
            if item.well and item.well == previous:
                wells[-1][1] = x + item.width
            elif item.well:
                wells.append([x, x + item.width])
            previous = item.well
        for left, right in wells:
            box('NWell', left - 1.0, band_y + 0.2, right + 1.0, band_y + band - 0.2)
        if row.placed:
            box('ThickGateOx', row.placed[0][0] - 1.0, band_y + 0.3, row.placed[-1][0] + row.placed[-1][1].width + 1.0,
                band_y + band - 0.3)

        # capacitors
        mim_y = top_y + upper + 1.0
        for mim in row.mims:
            mim.draw(mim_y, tracks['t'])
            for net, x in mim.landings():
                rails.setdefault((id(row), 't', net), [tracks['t'][net.split('.')[-1]], []])[1].append(x)

        # local nets with rails on both sides, joined across the band
        used = {}
        for net in sorted(net for key, channel, net in rails if key == id(row) and channel == 'b' and '.' in net):
            if (id(row), 't', net) not in rails:
                continue
            owner = net.split('.')[0]
            x = row.join_x[owner] + used.get(owner, 0)
            used[owner] = used.get(owner, 0) + 1
            low, high = rails[(id(row), 'b', net)], rails[(id(row), 't', net)]
            box('Metal3', x - 0.15, low[0], x + 0.15, high[0])
            for rail in (low, high):
                stack(x, rail[0], 2, 3)
                rail[1].append(x)

        # Metal1 plates on the side node under each gate rail
        # They move the rails' capacitance from VSS onto the upper bootstrap
        # leg. A Metal3 column at the plate's left end ties both plates to the
        # side rail of the top channel.
        for net, (side, x) in row.shields.items():
            low, high = rails[(id(row), 'b', net)], rails[(id(row), 't', net)]
            side_y = tracks['t'][side]
            for rail_y, xs in (low, high):
                box('Metal1', x - 0.3, rail_y - 0.3, max(xs) + 0.5, rail_y + 0.3)
                stack(x, rail_y, 1, 3)
            box('Metal3', x - 0.15, low[0], x + 0.15, max(side_y, high[0]))
            stack(x, side_y, 2, 3)
            rails[(id(row), 't', side)][1].append(x)
        y = mim_y + above + 1.0

    # trunks on Metal4 for every net with more than one rail
    count = {}
    for _, _, net in rails:
        count[net] = count.get(net, 0) + 1
    trunks = sorted((net for net in count if count[net] > 1 and '.' not in net), key=lambda net: (RANK.get(net, 2), net))
    trunk_x = {net: -2.5 - offset for net, offset in spread(trunks)[0].items()}
    reach = {}
    for (_, _, net), (rail_y, xs) in rails.items():
        if net in trunk_x:
            xs.append(trunk_x[net])
            stack(trunk_x[net], rail_y, 2, 4)
            reach.setdefault(net, []).append(rail_y)
        box('Metal2', min(xs) - 0.195, rail_y - 0.2, max(xs) + 0.195, rail_y + 0.2)
    for net, ys in reach.items():
        box('Metal4', trunk_x[net] - 0.2, min(ys), trunk_x[net] + 0.2, max(ys))

    # port labels
    for port in port_names:
        if port in reach:
            label('Metal4', trunk_x[port], (min(reach[port]) + max(reach[port])) / 2, port)
        else:
            (rail_y, xs), = [value for (_, _, net), value in rails.items() if net == port]
            label('Metal2', (min(xs) + max(xs)) / 2, rail_y, port)

# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------
# Pieces of xm1 (A) and xm2 (B) in two rows whose orders mirror each other,
# so both devices share one centroid. Each row ends in dummy fingers tied to
# tail on every terminal.


def input_pair():
    sizes = dict(w=1500.0, l=0.5, ng=150, pieces=10, dummy_ng=2)
    orders = ['ABBAABBAAB', 'BAABBAABBA']

    ng = sizes['ng'] // sizes['pieces']
    w = sizes['w'] / sizes['pieces']
    finger = w / ng
    nets = {'A': ('fold1', 'IN'), 'B': ('fold2', 'VREF')}
    rows = []
    for order in orders:
        dummy = Mos('p', finger * sizes['dummy_ng'], sizes['l'], sizes['dummy_ng'], 'tail', 'tail', 'tail', 'tail')
        devices = [Mos('p', w, sizes['l'], ng, nets[one][0], nets[one][1], 'tail', 'tail') for one in order]
        rows.append(Row(arrange(with_taps([dummy] + devices + [dummy], 'n', 'tail', span=28.0), 0.0)))
    return rows

# ------------------------------------------------------------------------------
# Folding branch and mirror
# ------------------------------------------------------------------------------


def folding_branch():
    nmos = [  # name    w      l     ng   d        g        s        b
        ('xmn1', 400.0, 2.0,  40, 'fold1',  'NSINK', 'VSS',   'VSS'),
        ('xmn2', 400.0, 2.0,  40, 'fold2',  'NSINK', 'VSS',   'VSS'),
        ('xmc1', 100.0, 0.5,  20, 'AOUT',   'NCAS',  'fold1', 'VSS'),
        ('xmc2', 100.0, 0.5,  20, 'mirror', 'NCAS',  'fold2', 'VSS'),
    ]
    pmos = [
        ('xmt',  150.0, 2.0,  15, 'tail',   'PTAIL',  'VDD',  'VDD'),
        ('xmp1',  40.0, 1.0,   4, 'top1',   'mirror', 'VDD',  'VDD'),
        ('xmp2',  40.0, 1.0,   4, 'top2',   'mirror', 'VDD',  'VDD'),
        ('xmpc1', 40.0, 0.5,   4, 'AOUT',   'PCAS',   'top1', 'VDD'),
        ('xmpc2', 40.0, 0.5,   4, 'mirror', 'PCAS',   'top2', 'VDD'),
    ]
    return (Row(arrange(with_taps(section('n', nmos), 'p', 'VSS'), 0.0)),
            Row(arrange(with_taps(section('p', pmos), 'n', 'VDD'), 0.0)))

# ------------------------------------------------------------------------------
# Compensation
# ------------------------------------------------------------------------------


def compensation(row):
    sizes = dict(side=44.7)

    right = max(x + item.width for x, item in row.placed)
    row.mims.append(Mim(sizes['side'], right + 4.0, 0.0, 'AOUT', 'VSS', top_tab=4.0, bottom_tab=12.0))

# ------------------------------------------------------------------------------
# Switches and logic
# ------------------------------------------------------------------------------


def switches_logic():
    nmos = [  # name    w     l     ng  d       g           s       b
        ('xrn1',  1.0, 0.45, 1, 'rstb', 'RESET',    'VSS',  'VSS'),
        ('xrn2',  1.0, 0.45, 1, 'rst',  'rstb',     'VSS',  'VSS'),
        ('xln1',  1.0, 0.45, 1, 'lrb',  'LOWRANGE', 'VSS',  'VSS'),
        ('xln2',  1.0, 0.45, 1, 'lr',   'lrb',      'VSS',  'VSS'),
        ('xsln', 20.0, 0.45, 2, 'side', 'lr',       'FOUT', 'VSS'),
        ('xshn', 10.0, 0.45, 2, 'side', 'lrb',      'IN',   'VSS'),
        ('xsrn',  1.0, 0.45, 1, 'IN',   'rst',      'FOUT', 'VSS'),
    ]
    pmos = [
        ('xrp1',  2.0, 0.4,  1, 'rstb', 'RESET',    'VDD',  'VDD'),
        ('xrp2',  2.0, 0.4,  1, 'rst',  'rstb',     'VDD',  'VDD'),
        ('xlp1',  2.0, 0.4,  1, 'lrb',  'LOWRANGE', 'VDD',  'VDD'),
        ('xlp2',  2.0, 0.4,  1, 'lr',   'lrb',      'VDD',  'VDD'),
        ('xslp', 40.0, 0.4,  4, 'side', 'lrb',      'FOUT', 'VDD'),
    ]
    return Row(arrange(with_taps(section('n', nmos), 'p', 'VSS') + with_taps(section('p', pmos), 'n', 'VDD'), 0.0))

# ------------------------------------------------------------------------------
# Feedback unit array
# ------------------------------------------------------------------------------
# Ten unit tiles in two rows, in an order whose pairs mirror through the
# array's centre, inside a ring of dummy tiles that hold the three MIMs alone.
# Each tile holds its MIMs over a band with the element and the gate switches.
# Names with a dot are the unit's own nets.


UNIT_DEVICES = [  # name  kind  w    l     ng  d       g       s        b
    ('xrr',  'p', 0.3, 10.0, 1, 'gate', 'VRES',  'TRACK', 'VDD'),
    ('xsr1', 'p', 1.0, 0.4,  1, 'gate', 'RSTB',  'rx',    'VDD'),
    ('xsd',  'p', 0.5, 0.4,  1, 'gate', 'RST',   'gate',  'VDD'),
    ('xsr2', 'p', 0.5, 2.0,  1, 'rx',   'OFF',   'VGATE', 'VDD'),
    ('xrx',  'n', 0.3, 2.0,  1, 'rx',   'OFF',   'VSS',   'VSS'),
    ('xoff', 'n', 1.0, 2.0,  1, 'gate', 'OFF',   'VSS',   'VSS'),
]
UNIT_PORTS = ('IN', 'SIDE', 'gate', 'VREF', 'VGATE', 'TRACK', 'VRES', 'RSTB', 'RST', 'OFF', 'VDD', 'VSS')


def unit_array():
    sizes = dict(cf=25.35, c1=19.5, c2=16.2, element=22, pitch=92.0, columns=7)
    order = [[1, 3, 0, 5, 7], [8, 6, 9, 4, 2]]
    ports = {0: ('IN', 'FOUT', 'u0.gate', 'VREF', 'VGATE', 'TRACK', 'VRES', 'rstb', 'rst', 'VSS', 'VDD', 'VSS')}

    def mims(x0, nets=None):
        n = nets or {}
        spots = [(sizes['cf'], 0.0, 'IN', 'SIDE'), (sizes['c1'], 30.0, 'SIDE', 'gate'), (sizes['c2'], 55.0, 'gate', 'VREF')]
        return [Mim(side, x0 + x, 0.0, n.get(top), n.get(bottom)) for side, x, top, bottom in spots]

    rows = []
    for units in order:
        placed, caps, join_x, shields = [], [], {}, {}
        for column in range(sizes['columns']):
            x0 = column * sizes['pitch']
            if column in (0, sizes['columns'] - 1):
                caps += mims(x0)
                continue
            unit = units[column - 1]
            outer = ports.get(unit, ('IN', 'side', f'u{unit}.gate', 'VREF', 'VGATE', 'TRACK', 'VRES', 'rstb', 'rst', 'lrb', 'VDD', 'VSS'))
            nets = dict(zip(UNIT_PORTS, outer))
            local = lambda net: nets.get(net, f'u{unit}.{net}')
            own = mims(x0, {name: local(name) for name in ('IN', 'SIDE', 'gate', 'VREF')})
            caps += own
            reserved = [(x - 1.0, x + 1.0) for mim in own for _, x in mim.landings()]
            switches = [Mos(kind, w, l, ng, *map(local, (d, g, s, b)))
                        for _, kind, w, l, ng, d, g, s, b in UNIT_DEVICES]
            lower = [Element(local('IN'), local('SIDE'), local('gate'), sizes['element'])] + [one for one in switches if one.kind == 'n']
            upper = [one for one in switches if one.kind == 'p']
            items = [lower[0], Tap('p', 'VSS', lower[0].height)] + lower[1:] + with_taps(upper, 'n', 'VDD', span=8.0)
            first = len(placed)
            placed += arrange(items, x0 + 10.0, reserved=reserved)

            # The gate rails join over the element, so each gate route stays
            # inside its own tile and never runs beside another unit's gate.
            element_x = placed[first][0]
            join_x[f'u{unit}'] = element_x + 3.5
            shields[local('gate')] = (nets['SIDE'], element_x + 2.0)
        rows.append(Row(placed, caps, join_x, shields=shields))
    ring = [mim for column in range(sizes['columns']) for mim in mims(column * sizes['pitch'])]
    return [Row([], ring, like=rows[0])] + rows + [Row([], ring, like=rows[0])]

# ------------------------------------------------------------------------------
# Top
# ------------------------------------------------------------------------------


PORTS = ['VDD', 'VSS', 'IN', 'AOUT', 'FOUT', 'VREF', 'LOWRANGE', 'RESET', 'PTAIL', 'NSINK', 'NCAS', 'PCAS', 'VGATE', 'TRACK', 'VRES']

array = unit_array()
sinks, mirror = folding_branch()
compensation(mirror)
draw_rows(array + [switches_logic(), sinks] + input_pair() + [mirror], PORTS)

os.makedirs(os.path.dirname(OUTPUT) or '.', exist_ok=True)
layout.write(OUTPUT)
print(f'{OUTPUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um')
