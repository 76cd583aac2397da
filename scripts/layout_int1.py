#!/usr/bin/env python3
import argparse
import glob
import math
import os
import re
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ---------------------------------------------------------------------------------------------
# NETLIST

SUFFIX = {'t': 1e12, 'g': 1e9, 'meg': 1e6, 'k': 1e3, 'm': 1e-3, 'u': 1e-6, 'n': 1e-9, 'p': 1e-12,
          'f': 1e-15, 'a': 1e-18}


def value(text):
    """A SPICE number in SI units ('15.8u' -> 1.58e-05)."""
    m = re.fullmatch(r'([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*', text.strip().lower())
    if not m:
        raise ValueError('not a number: %r' % text)
    return float(m.group(1)) * SUFFIX.get(m.group(2) or '', 1.0)


def read_subckts(paths):
    """Every .subckt in the files: name -> (ports, [(instance, nodes, model, params)])."""
    subckts = {}
    for path in paths:
        lines = []
        for raw in open(path):
            line = raw.split('$')[0].rstrip().lower()
            if not line.strip() or line.lstrip().startswith('*'):
                continue
            if line.startswith('+') and lines:
                lines[-1] += ' ' + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            tok = line.split()
            if tok[0] == '.subckt':
                ports = [t for t in tok[2:] if '=' not in t]
                current = (tok[1], ports, [])
                subckts[tok[1]] = current[1:]
            elif tok[0] == '.ends':
                current = None
            elif current is not None and tok[0][0] == 'x':
                params = dict(t.split('=', 1) for t in tok[1:] if '=' in t)
                words = [t for t in tok[1:] if '=' not in t]
                current[2].append((tok[0], words[:-1], words[-1], params))
            elif current is not None and tok[0][0] in 'mcr':
                raise SystemExit('%s: only x instances are drawn: %s' % (path, line))
    return subckts


class Device:
    def __init__(self, path, kind, nets, w=0.0, l=0.0, ng=1, owner='', local='', parents=()):
        self.path = path          # x-names from the top, joined by '.'
        self.kind = kind          # nmos, pmos, cap
        self.nets = nets          # nmos/pmos: d g s b; cap: top bot
        self.w, self.l, self.ng = w, l, ng
        self.owner = owner        # the subcircuit that instantiates the device
        self.local = local        # the device's own name there
        self.parents = parents    # (instance, subcircuit) from the top down


def flatten(subckts, top):
    ports, _ = subckts[top]
    devices = []

    def walk(cell, netmap, prefix, parents):
        for inst, nodes, model, params in subckts[cell][1]:
            path = prefix + inst
            if model in subckts:
                sub_ports = subckts[model][0]
                if len(sub_ports) != len(nodes):
                    raise SystemExit('%s: %d nodes for %s with %d ports' % (path, len(nodes), model,
                                                                            len(sub_ports)))
                inner = {}
                for port, node in zip(sub_ports, nodes):
                    inner[port] = netmap.get(node, prefix + node)
                walk(model, inner, path + '.', parents + ((inst, model),))
                continue
            nets = [netmap.get(n, prefix + n) for n in nodes]
            mult = int(round(value(params.get('m', '1'))))
            for k in range(mult):
                name = path if mult == 1 else '%s_m%d' % (path, k)
                if model in ('sg13_lv_nmos', 'sg13_lv_pmos'):
                    devices.append(Device(name, model[-4:], nets, value(params['w']) * 1e6,
                                          value(params['l']) * 1e6,
                                          int(round(value(params.get('ng', '1')))), cell, inst,
                                          parents))
                elif model == 'cap_cmim':
                    devices.append(Device(name, 'cap', nets, value(params['w']) * 1e6,
                                          value(params['l']) * 1e6, 1, cell, inst, parents))
                elif model == 'cparasitic':
                    pass    # an estimated wire load: the drawn wires replace it
                else:
                    raise SystemExit('%s: no drawing for model %s' % (path, model))

    walk(top, {p: p for p in ports}, '', ())
    return ports, devices


# ---------------------------------------------------------------------------------------------
# PLACEMENT TABLES
# Transistors are keyed by the subcircuit that instantiates them and their name there. A device
# in no table goes to the end of the switch rows, so a netlist change still gives a whole layout.

ORDER = {
    ('ota1', 'nmos'): ['xmb0', 'xmb1', 'xmb2', 'xmb3', 'xmg1', 'xm3', 'xm5', 'xm7',
                       'xm8', 'xm6', 'xm4', 'xmg2'],
    ('ota1', 'pmos'): ['xmb4', 'xmb5', 'xmr1', 'xmr2', 'xmg3', 'xm9', 'xm11', 'xmt', 'cc:xm1:xm2',
                       'xm12', 'xm10', 'xmg4'],
    ('dac_unit', 'nmos'): ['xmsn', 'xmhn1', 'xmhn2', 'xmhin', 'xmln1', 'xmln2', 'xmlin', 'xmipn',
                           'xmrpn', 'xmrnn', 'xminn', 'xmsnn', 'xmspn'],
    ('dac_unit', 'pmos'): ['xmsp', 'xmhp1', 'xmhp2', 'xmhip', 'xmlp1', 'xmlp2', 'xmlip', 'xmipp',
                           'xmrpp', 'xmrnp', 'xminp', 'xmsnp', 'xmspp'],
    ('*', 'nmos'): ['xmtp1', 'xmtp2', 'xmtn2', 'xmtn1', 'xms1n', 'xms2n', 'xmc1n', 'xmc2n', 'xmc3n',
                    'xmc4n', 'xmc5n', 'xmc6n'],
    ('*', 'pmos'): ['xms1p', 'xms2p', 'xmc1p', 'xmc2p', 'xmc3p', 'xmc4p', 'xmc5p', 'xmc6p'],
}
DAC_UNITS_PER_ROW = 4
UNIT_CAP = 15.8        # um, the capacitor of the common-centroid array
ARRAY_COLUMNS = 8      # active columns, inside the dummy ring
MAX_ROW = 175.0        # um of devices in one transistor row before it wraps

# ---------------------------------------------------------------------------------------------
# GEOMETRY (um)

L = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'NWell': (31, 0),
     'Via1': (19, 0), 'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0), 'Via3': (49, 0),
     'Metal4': (50, 0), 'Via4': (66, 0), 'Metal5': (67, 0), 'TopVia1': (125, 0),
     'TopMetal1': (126, 0)}

STUB = 0.26            # Metal2 stub width
TRACK = 0.26           # Metal3 track and Metal4 trunk width
# Pitches are wider than the rules need: the long parallel tracks of int1's virtual grounds, top
# plates and outputs set its settling through their coupling.
PITCH = 0.8            # Metal3 track pitch in a transistor row's channel
CAP_PITCH = 1.5        # Metal3 track pitch under a capacitor row
TRUNK_PITCH = 1.0      # Metal4 trunk pitch
VIA = 0.19             # Via1..Via4
TV1 = 0.42             # TopVia1
M5T = 0.70             # Metal5 track width
M5P = 2.5              # Metal5 track pitch
TM1W = 1.64            # TopMetal1 tab width
GATE_DX = 0.5          # gate contact left of the active
DEV_LEFT = 0.9         # room left of a device's active
DEV_RIGHT = 0.3        # room right of it
BAR = (-0.48, -0.18)   # gate poly bar
GATE_Y = -0.33
PAD_TOP = 0.45         # source/drain pads above the active
TAP_Y = -2.38          # tap bottom (ptap 0.78 tall, ntap 1.0 tall from -2.6)
ROW_BOTTOM = -3.0      # lowest drawn thing of a row, relative to the actives


class Drawing:
    def __init__(self, pya, layout, top):
        self.pya = pya
        self.ly = layout
        self.top = top
        self.idx = {k: layout.layer(*v) for k, v in L.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.idx[layer]).insert(
            self.pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, x, y, string):
        self.top.shapes(self.idx[layer]).insert(self.pya.DText(string, x, y))

    def place(self, cell, x, y):
        self.top.insert(self.pya.DCellInstArray(cell.cell_index(), self.pya.DTrans(float(x),
                                                                                  float(y))))


class Pcells:
    """The kit's PCells, made one at a time and kept by their parameters."""

    def __init__(self, pya, layout):
        self.pya = pya
        self.ly = layout
        self.cache = {}

    def get(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.ly.create_cell(name, 'SG13_dev', params)
            if cell is None:
                raise SystemExit('PCell %s %s not made' % (name, params))
            self.cache[key] = cell
        return self.cache[key]

    def boxes(self, cell, layer):
        li = self.ly.find_layer(*L[layer])
        out = set()
        if li is None:
            return []
        for it in cell.begin_shapes_rec(li):
            sh = it.shape()
            if sh.is_box() or sh.is_polygon() or sh.is_path():
                b = sh.dbbox().transformed(it.dtrans())
                out.add((round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)))
        return sorted(out)


def um(x):
    return '%gu' % round(x, 4)


# ---------------------------------------------------------------------------------------------
# TRANSISTOR ROWS

class Channel:
    """One channel of Metal3 (and Metal5) tracks, one a net."""

    def __init__(self, name):
        self.name = name
        self.m3 = {}     # net -> [x of via2/via3 drops]
        self.m5 = {}     # net -> [x of TopVia1]
        self.y3 = {}     # net -> y
        self.y5 = {}

    def drop(self, net, x, metal=3):
        (self.m3 if metal == 3 else self.m5).setdefault(net, []).append(x)


class MosRow:
    def __init__(self, kind, items):
        self.kind = kind
        self.items = items       # [(Device, label)]
        self.y = 0.0
        self.height_above = 0.0
        self.stubs = []          # (x, y_from, net) Metal2 stubs to the channel
        self.channel = Channel('row')


def split_cc(a, b):
    """A B B A halves of a matched pair, or A B where a finger count is odd."""
    if a.ng % 2 or b.ng % 2 or a.ng != b.ng:
        return [a, b]

    def half(d, k):
        h = Device(d.path + '_h%d' % k, d.kind, d.nets, d.w / 2, d.l, d.ng // 2, d.owner, d.local,
                   d.parents)
        return h
    return [half(a, 0), half(b, 0), half(b, 1), half(a, 1)]


def order_devices(devices):
    """Rows of transistors: [(kind, region, [Device])], bottom to top."""
    by_owner = {}
    for d in devices:
        if d.kind in ('nmos', 'pmos'):
            by_owner.setdefault(d.owner, []).append(d)

    def ordered(devs, table):
        byname = {d.local: d for d in devs}
        out = []
        for entry in table:
            if entry.startswith('cc:'):
                _, a, b = entry.split(':')
                if a in byname and b in byname:
                    out += split_cc(byname.pop(a), byname.pop(b))
                continue
            if entry in byname:
                out.append(byname.pop(entry))
        out += sorted(byname.values(), key=lambda d: d.local)
        return out

    rows = []
    # OTA
    for kind in ('nmos', 'pmos'):
        devs = [d for d in by_owner.get('ota1', []) if d.kind == kind]
        if devs:
            rows.append((kind, 'ota', ordered(devs, ORDER[('ota1', kind)])))
    # switches: everything not in a table's own subcircuit
    for kind in ('nmos', 'pmos'):
        devs = [d for owner, ds in sorted(by_owner.items()) if owner not in ('ota1', 'dac_unit')
                for d in ds if d.kind == kind]
        if devs:
            rows.append((kind, 'sw', ordered(devs, ORDER[('*', kind)])))
    # DAC units, a few to a row
    units = {}
    for d in by_owner.get('dac_unit', []):
        units.setdefault('.'.join(i for i, _ in d.parents), []).append(d)
    names = sorted(units, key=lambda p: [int(t) if t.isdigit() else t
                                         for t in re.split(r'(\d+)', p)])
    for kind in ('nmos', 'pmos'):
        for k in range(0, len(names), DAC_UNITS_PER_ROW):
            devs = []
            for unit in names[k:k + DAC_UNITS_PER_ROW]:
                devs += ordered([d for d in units[unit] if d.kind == kind],
                                ORDER[('dac_unit', kind)])
            rows.append((kind, 'dac', devs))
    # bottom to top: the DAC units, the switches, the OTA, so that the nets that reach the
    # capacitors above (virtual grounds, top plates, outputs) run short
    rank = {'dac': 0, 'sw': 1, 'ota': 2}
    rows.sort(key=lambda r: rank[r[1]])
    # wrap long rows
    out = []
    for kind, region, devs in rows:
        cur, width = [], 0.0
        for d in devs:
            wd = device_width(d)
            if cur and width + wd > MAX_ROW:
                out.append((kind, region, cur))
                cur, width = [], 0.0
            cur.append(d)
            width += wd
        if cur:
            out.append((kind, region, cur))
    return out


def device_width(d):
    active = d.ng * (d.l + 0.38) + 0.3
    return DEV_LEFT + active + DEV_RIGHT


def mos_params(d):
    return {'w': um(d.w), 'l': um(d.l), 'ng': d.ng}


def draw_mos_row(dr, pc, row, x0, y0, gnd, pwr):
    """Draw one transistor row with its actives' bottom at y0. Returns (top of the pads, stubs)."""
    kind, devs = row
    stubs = []     # (x, y_bottom, net)
    x = x0 + 0.7
    row_left = x0
    top = 0.0
    for d in devs:
        cell = pc.get(kind, mos_params(d))
        ax = x + DEV_LEFT
        dr.place(cell, ax, y0)
        m1 = [b for b in pc.boxes(cell, 'Metal1')]
        strips = sorted({(b[0], b[2]) for b in m1})
        poly = sorted({(b[0], b[2]) for b in pc.boxes(cell, 'GatPoly')})
        act = pc.boxes(cell, 'Activ')
        aw = max(b[2] for b in act)
        fw = max(b[3] for b in act)         # one finger's width: the active's height
        if len(strips) != d.ng + 1 or len(poly) != d.ng:
            raise SystemExit('%s: %d strips, %d fingers for ng=%d' % (d.path, len(strips),
                                                                      len(poly), d.ng))
        dnet, gnet, snet, bnet = d.nets
        want = gnd if kind == 'nmos' else pwr
        if bnet != want:
            raise SystemExit('%s: bulk on %s, the row is tied to %s' % (d.path, bnet, want))
        # source and drain strips, alternating, each with a pad and a stub
        for i, (s0, s1) in enumerate(strips):
            cx = ax + (s0 + s1) / 2
            net = snet if i % 2 == 0 else dnet
            dr.box('Metal1', cx - 0.145, y0 + fw - 0.1, cx + 0.145, y0 + fw + PAD_TOP)
            vy = y0 + fw + 0.25
            dr.square('Via1', cx, vy, VIA)
            stubs.append((cx, vy - 0.155, net))
        # gate bar joining the fingers, contact left of the active
        gx = ax - GATE_DX
        right = ax + poly[-1][1] + 0.1
        dr.box('GatPoly', gx - 0.15, y0 + BAR[0], right, y0 + BAR[1])
        dr.square('Cont', gx, y0 + GATE_Y, 0.16)
        dr.box('Metal1', gx - 0.17, y0 + GATE_Y - 0.17, gx + 0.17, y0 + GATE_Y + 0.17)
        dr.square('Via1', gx, y0 + GATE_Y, VIA)
        stubs.append((gx, y0 + GATE_Y - 0.155, gnet))
        top = max(top, fw + PAD_TOP)
        x = ax + aw + DEV_RIGHT
    row_right = x + 0.3
    # tap along the row, on the row's supply
    tapnet = gnd if kind == 'nmos' else pwr
    length = row_right - row_left + 0.3
    if kind == 'nmos':
        tap = pc.get('ptap1', {'w': um(length), 'l': '0.78u'})
        ty = y0 + TAP_Y
        dr.place(tap, row_left - 0.3, ty)
        tcy = ty + 0.39
        dr.text('Metal1', row_left + 1.0, tcy, gnd)
    else:
        tap = pc.get('ntap1', {'w': um(length), 'l': '1u'})
        ty = y0 + TAP_Y - 0.22
        dr.place(tap, row_left - 0.3, ty)
        tcy = ty + 0.5
        dr.box('NWell', row_left - 0.8, ty - 0.5, row_right + 0.8, y0 + top + 0.2)
    dr.square('Via1', row_left + 0.4, tcy, VIA)
    stubs.append((row_left + 0.4, tcy - 0.155, tapnet))
    return top, row_right, stubs


# ---------------------------------------------------------------------------------------------
# CAPACITORS

def cc_array(caps, columns):
    """Common-centroid placement of unit capacitors: {(row, col): Device}, with the grid size.

    Caps fall into groups by their top plate's net (a DAC unit's pair by its side). Positions come
    in pairs that mirror through the array's centre; each group takes half its count of pairs,
    dealt out so that every group is spread over the half array in proportion to its size."""
    groups = {}
    for c in caps:
        groups.setdefault(c.nets[0], []).append(c)
    n = len(caps)
    cols = min(columns, n) if n else 1
    rows = max(1, math.ceil(n / cols))
    if (rows * cols) % 2 and n > 1:
        rows += 1
    cells = [(r, c) for r in range(rows) for c in range(cols)]
    half = cells[:len(cells) // 2]
    # serpentine through the half, so neighbours in the deal are neighbours in the array
    half.sort(key=lambda rc: (rc[0], rc[1] if rc[0] % 2 == 0 else -rc[1]))
    names = sorted(groups, key=lambda k: (-len(groups[k]), k))
    pairs_wanted = {k: len(groups[k]) // 2 for k in names}
    total = sum(pairs_wanted.values())
    given = {k: 0 for k in names}
    seq = []
    for step in range(1, total + 1):
        k = max(names, key=lambda k: (pairs_wanted[k] * step / total - given[k], -names.index(k)))
        given[k] += 1
        seq.append(k)
    place = {}
    pools = {k: list(groups[k]) for k in names}
    for rc, k in zip(half, seq):
        mirror = (rows - 1 - rc[0], cols - 1 - rc[1])
        place[rc] = pools[k].pop(0)
        place[mirror] = pools[k].pop(0)
    free = [rc for rc in cells if rc not in place]
    left = [c for k in names for c in pools[k]]
    for rc, c in zip(free, left):
        place[rc] = c
    return place, rows, cols


def pn_order(nets, gnd):
    """Tracks in an order that keeps the two halves of a differential pair apart: the p members,
    the rest with the ground last, then the n members in mirror order."""
    p = sorted(n for n in nets if n.endswith('p') and n[:-1] + 'n' in nets)
    n = sorted((n for n in nets if n.endswith('n') and n[:-1] + 'p' in nets), reverse=True)
    mid = [x for x in nets if x not in p and x not in n and x != gnd]
    return p + mid + ([gnd] if gnd in nets else []) + n


def draw_cap_row(dr, pc, caps, x0, y_base, gnd, pitch_x=None):
    """Caps side by side above a channel. caps: [(Device or None for a dummy, size, top, bot)].

    y_base is where the channel starts (the top of what lies below). Returns (top y, channel)."""
    ch = Channel('cap')
    nets5 = []
    nets3 = []
    for _, _, top, bot in caps:
        if top not in nets5:
            nets5.append(top)
        if bot not in nets3:
            nets3.append(bot)
    nets5, nets3 = pn_order(nets5, gnd), pn_order(nets3, gnd)
    # channel, from the bottom plates down: the Metal5 stubs, the Metal3 tracks of the bottom
    # plates, then the Metal5 tracks of the top plates, apart so that the two don't overlap
    n5, n3 = len(nets5), len(nets3)
    below3 = 1.2 + (n3 - 1) * CAP_PITCH           # lowest Metal3 track under the plates
    first5 = max(below3 + 1.2, 0.8 + 0.65 + M5T / 2)
    depth = 0.6 + first5 + (n5 - 1) * M5P + 1.33
    size_max = max(s for _, s, _, _ in caps)
    cy = y_base + depth             # MIM bottom
    plate_bot = cy - 0.6
    for i, net in enumerate(nets5):
        ch.y5[net] = plate_bot - first5 - i * M5P
    for i, net in enumerate(nets3):
        ch.y3[net] = plate_bot - 1.2 - i * CAP_PITCH
    x = x0
    for dev, size, top, bot in caps:
        cell = pc.get('cmim', {'w': um(size), 'l': um(size)})
        cx = x + 0.6
        dr.place(cell, cx, cy)
        # top plate: TopMetal1 tab down to its Metal5 track
        tx = cx + 1.0 + TM1W / 2
        ty = ch.y5[top]
        dr.box('TopMetal1', tx - TM1W / 2, ty - TV1 / 2 - 0.42, tx + TM1W / 2, cy + 0.34 + 0.6)
        dr.square('TopVia1', tx, ty, TV1)
        ch.drop(top, tx, 5)
        # bottom plate: Metal5 stub, Via4, Metal4 tab to its Metal3 track
        bx = cx + 5.0
        dr.box('Metal5', bx - 0.25, plate_bot - 0.8, bx + 0.25, plate_bot + 0.1)
        vy = plate_bot - 0.4
        dr.square('Via4', bx, vy, VIA)
        by = ch.y3[bot]
        dr.box('Metal4', bx - TRACK / 2, by - 0.155, bx + TRACK / 2, vy + 0.155)
        dr.square('Via3', bx, by, VIA)
        ch.drop(bot, bx, 3)
        x += (pitch_x if pitch_x else size + 1.2 + 0.7)
    return cy + size_max + 0.6, ch, x


# ---------------------------------------------------------------------------------------------
# THE WHOLE CELL

def build(cell_name, out_gds, png=None):
    tmp = tempfile.mkdtemp(prefix='layout_int1_')
    os.environ['TMPDIR'] = tmp
    tempfile.tempdir = tmp
    import pya
    pdk = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout', 'python')
    sys.path += [pdk, os.path.join(pdk, 'pycell4klayout-api', 'source', 'python')]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    subckts = read_subckts(sorted(glob.glob(os.path.join(ROOT, 'circuits', '*.sp'))))
    if cell_name not in subckts:
        raise SystemExit('no subcircuit %s in circuits/' % cell_name)
    ports, devices = flatten(subckts, cell_name)
    nbulk = {d.nets[3] for d in devices if d.kind == 'nmos'}
    pbulk = {d.nets[3] for d in devices if d.kind == 'pmos'}
    if len(nbulk) > 1 or len(pbulk) > 1:
        raise SystemExit('one ground and one supply expected, bulks on %s %s' % (nbulk, pbulk))
    gnd = nbulk.pop() if nbulk else 'vss'
    pwr = pbulk.pop() if pbulk else 'vdd'

    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    dr = Drawing(pya, layout, top)
    pc = Pcells(pya, layout)

    units = [d for d in devices if d.kind == 'cap' and abs(d.w - UNIT_CAP) < 1e-6
             and abs(d.l - UNIT_CAP) < 1e-6]
    others = [d for d in devices if d.kind == 'cap' and d not in units]
    for d in others:
        if abs(d.w - d.l) > 1e-6:
            raise SystemExit('%s: only square capacitors are drawn' % d.path)
    rows = order_devices(devices)

    # The trunk zone's width depends on how many trunks there are, which depends on the channels:
    # lay everything out from x = 0, count, then shift the drawing right by the zone.
    channels = []      # Channel, with y3/y5 filled and drops in place
    y = 0.0
    x_start = 0.0
    width = 0.0
    for kind, region, devs in rows:
        y0 = y - ROW_BOTTOM
        htop, right, stubs = draw_mos_row(dr, pc, (kind, devs), x_start, y0, gnd, pwr)
        width = max(width, right)
        ch = Channel('%s %s' % (region, kind))
        nets = []
        for _, _, net in sorted(stubs):
            if net not in nets:
                nets.append(net)
        nets = pn_order(nets, gnd)
        base = y0 + htop + 0.6
        for i, net in enumerate(nets):
            ch.y3[net] = base + 0.2 + i * PITCH
        for sx, sy, net in stubs:
            ty = ch.y3[net]
            dr.box('Metal2', sx - STUB / 2, sy, sx + STUB / 2, ty + 0.155)
            dr.square('Via2', sx, ty, VIA)
            ch.drop(net, sx, 3)
        channels.append(ch)
        y = base + 0.2 + (len(nets) - 1) * PITCH + 1.0
    y += 1.0

    # other capacitors, in one row
    if others:
        caps = [(d, d.w, d.nets[0], d.nets[1]) for d in others]
        ytop, ch, right = draw_cap_row(dr, pc, caps, x_start, y, gnd)
        channels.append(ch)
        width = max(width, right)
        y = ytop + 0.65
    # common-centroid array with a dummy ring
    if units:
        place, nr, nc = cc_array(units, ARRAY_COLUMNS)
        pitch = UNIT_CAP + 1.2 + 0.7
        for r in range(-1, nr + 1):
            caps = []
            for c in range(-1, nc + 1):
                d = place.get((r, c))
                if d is None:
                    caps.append((None, UNIT_CAP, gnd, gnd))
                else:
                    caps.append((d, UNIT_CAP, d.nets[0], d.nets[1]))
            ytop, ch, right = draw_cap_row(dr, pc, caps, x_start, y, gnd, pitch)
            channels.append(ch)
            width = max(width, right)
            y = ytop + 0.65

    # trunks: a net in more than one channel, or a port
    seen = {}
    for i, ch in enumerate(channels):
        for net in list(ch.m3) + list(ch.m5):
            seen.setdefault(net, set()).add(i)
    trunk_nets = list(ports)
    trunk_nets += sorted(n for n in seen if len(seen[n]) > 1 and n not in trunk_nets)
    missing = [p for p in ports if p not in seen]
    if missing:
        print('note: ports with no device: %s' % ' '.join(missing))
    # Trunks whose spans don't meet share a column.
    span = {}
    for net in trunk_nets:
        ys = [ch.y3[net] for ch in channels if net in ch.m3]
        ys += [ch.y5[net] for ch in channels if net in ch.m5]
        if not ys:              # a port that no device uses: a labelled piece of trunk
            ys = [0.0]
        lo, hi = min(ys) - 0.155, max(ys) + 0.155
        if hi - lo < 0.8:       # Metal4 area
            lo, hi = (lo + hi) / 2 - 0.4, (lo + hi) / 2 + 0.4
        span[net] = (lo, hi)
    # Packed from the top down, the columns counted from the drawing leftwards: the nets that
    # reach the capacitor array, which lies highest, get the columns nearest to it and run short.
    column_end = []     # lowest point taken in each column
    column_nets = []    # the nets in each column
    column_of = {}
    tset = set(trunk_nets)

    def side(n):
        """+1 for the p half of a differential pair, -1 for the n half, 0 for any other net."""
        if n.endswith('p') and n[:-1] + 'n' in tset:
            return 1
        if n.endswith('n') and n[:-1] + 'p' in tset:
            return -1
        return 0

    def clash(net, i):
        """An opposite half beside column i, over the same heights."""
        lo, hi = span[net]
        for j in (i - 1, i + 1):
            for other in column_nets[j] if 0 <= j < len(column_nets) else ():
                olo, ohi = span[other]
                if side(net) * side(other) < 0 and olo < hi + 1.0 and lo < ohi + 1.0:
                    return True
        return False

    for net in sorted(trunk_nets, key=lambda n: (-span[n][1], n)):
        lo, hi = span[net]
        for i, end in enumerate(column_end):
            if hi + 1.0 < end and not clash(net, i):
                break
        else:
            i = len(column_end)
            if clash(net, i):       # a free column between the halves
                column_end.append(1e9)
                column_nets.append([])
                i += 1
            column_end.append(1e9)
            column_nets.append([])
        column_of[net] = i
        column_end[i] = lo
        column_nets[i].append(net)
    ntr = len(column_end)
    shift = ntr * TRUNK_PITCH + 2.0
    # move everything drawn so far right, clear of the trunk zone
    top.transform(pya.DTrans(shift, 0.0))
    trunk_x = {n: 0.5 + (ntr - 1 - column_of[n]) * TRUNK_PITCH for n in trunk_nets}

    for ch in channels:
        for net, xs in ch.m3.items():
            xs = [x + shift for x in xs]
            yy = ch.y3[net]
            if net in trunk_x:
                tx = trunk_x[net]
                dr.square('Via3', tx, yy, VIA)
                xs.append(tx)
            lo, hi = min(xs) - 0.155, max(xs) + 0.155
            if hi - lo < 0.8:   # Metal3 area
                lo, hi = (lo + hi) / 2 - 0.4, (lo + hi) / 2 + 0.4
            dr.box('Metal3', lo, yy - TRACK / 2, hi, yy + TRACK / 2)
        for net, xs in ch.m5.items():
            xs = [x + shift for x in xs]
            yy = ch.y5[net]
            lo = min(xs) - 0.4
            hi = max(xs) + 0.4
            if net in trunk_x:
                tx = trunk_x[net]
                dr.square('Via4', tx, yy, VIA)
                lo = min(lo, tx - 0.35)
            dr.box('Metal5', lo, yy - M5T / 2, hi, yy + M5T / 2)
    for net in trunk_nets:
        tx = trunk_x[net]
        lo, hi = span[net]
        dr.box('Metal4', tx - TRACK / 2, lo, tx + TRACK / 2, hi)
        if net in ports:
            dr.text('Metal4', tx, (lo + hi) / 2, net)

    os.makedirs(os.path.dirname(os.path.abspath(out_gds)), exist_ok=True)
    layout.write(out_gds)
    bb = top.dbbox()
    print('%s: %d transistors, %d capacitors (%d in the array), %d trunks in %d columns, '
          '%.1f x %.1f um -> %s'
          % (cell_name, sum(d.kind != 'cap' for d in devices), sum(d.kind == 'cap' for d in devices),
             len(units), len(trunk_nets), ntr, bb.width(), bb.height(), out_gds))
    if png:
        write_png(pya, out_gds, png)


def write_png(pya, gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    lyp = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout', 'tech',
                       'sg13g2.lyp')
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
        view.max_hier()
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    view.save_image(png, 1200, 1200)
    print('picture -> %s' % png)


def main():
    ap = argparse.ArgumentParser(description="Draw int1 from its netlists with the kit's PCells.")
    ap.add_argument('--cell', default='int1')
    ap.add_argument('-o', '--output', default=None)
    ap.add_argument('--png', default=None)
    a = ap.parse_args()
    out = a.output or os.path.join(ROOT, 'build', 'gds', a.cell + '.gds')
    build(a.cell, out, a.png)


if __name__ == '__main__':
    main()
