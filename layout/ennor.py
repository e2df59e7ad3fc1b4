import atexit
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ['PDK_ROOT']) / 'ihp-sg13g2'
sys.path += [str(KIT / 'libs.tech/klayout/python'), str(KIT / 'libs.tech/klayout/python/pycell4klayout-api/source/python')]
# the kit's pcell library writes its preprocessed modules under fixed names in the
# temporary folder and deletes them, so two builds at once remove each other's files.
# every build gets a folder of its own
tempfile.tempdir = tempfile.mkdtemp(prefix='ennor_layout_')
atexit.register(shutil.rmtree, tempfile.tempdir, True)
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / 'build/gds/ennor.gds'

# arrangement
# every block is one or more stacks of single-finger units, listed from the bottom up.
# "name" places every finger of a device, "name/2" half of them, "dummy" a tied-off
# copy of the next finger, "|" starts a new group (its own well or tie), "~" turns a
# capacitor over, with its top plate on the right, and "q1+q2" sets bipolars of the same
# nets side by side in one row
STACKS = {
    'ennor_bias': [
        'xp3 xp4 xp3c xp4c',
        'xp5 xp5c xqf xqfc xpb',
        'xm1a xm1b xm2 xmr xmd xnb xqt xqd xm2c',
        'xqi',
        'xqs',
    ],
    'ennor_start': [
        'xdb xcp xdd xpu xap1 xap2 | xda1 xda2 xdc xpd xpv xipg xipc xinj | xkick~ xgh',
        'xcn xcs | xan1 xan2a xan2b',
    ],
    'ennor_input': [
        'xp1 xp2 | xn1a xn1b xn2',
    ],
    'ennor_ctat': [
        'xpq xpqc | xq1+xq2+xq3+xq4',
    ],
    'ennor_buffer': [
        'dummy xinp1 xinn1 xinp2 xinn2 xinp3 xinn3 xinp4 xinn4 xinp5 xinn5 xinp6 xinn6 xinp7 xinn7 xinp8 xinn8 dummy',
        'xtail | xmd xmo | xcc',
    ],
    # halves in common centroid, the upper one split over two wells
    'ennor_divider': [
        'xupper1 xupper2 | xlower1 xlower2 xlower3 xlower4 | xupper3 xupper4',
    ],
    'ennor_ptat_p': [
        'dummy xdi/2 xin xdi/2 dummy',
        'xpt xptc | xnsa xnsb',
    ],
    'ennor_ptat_n': [
        'xnt | dummy xin/2 xdi xin/2 dummy | xic',
        'xpf xpfc',
    ],
}
# trim banks
# the curvature bank of every pmos stage and the slope bank of the output stage get stacks of
# their own beside the stage's, one n-well for each bit of the slope bank. the sign finger of
# the slope bank is as long as the pair, so it joins the pair's stack
TRIM_STACKS = {
    'ennor_ptat_p': [
        'xleak0 xleak1 xleak2 | xpass0 xpass1 xpass2',
    ],
    'ennor_ptat_n': [
        'xswitch0 xcopy0 xsteer0 xdump0',
        'xswitch1 xcopy1 xsteer1 xdump1',
        'xswitch2 xcopy2 xsteer2 xdump2',
        'xpass0 xpass1 xpass2 xsignpass',
    ],
}
STACKS['ennor_ptat_n'][0] += ' | xsign'
for cell, stacks in TRIM_STACKS.items():
    STACKS[cell] = STACKS[cell] + stacks

TIERS = [
    ['xbias', 'xstart'],
    ['xctat', 'xbuf', 'xdiv', 'xs1'],
    ['xs2', 'xs3', 'xs4'],
    ['xfast', 'xslope0', 'xslope1', 'xslope2', 'xslope3', 'xcurv0', 'xcurv1', 'xcurv2'],
]

# MID, at about 0.5 Gohm, is wired between a TOP trunk and a VSS trunk in every channel
# and bus, and TOP follows it as a guard where no device needs TOP. Its wiring then
# couples about as much to TOP as to VSS, so the divider ratio holds for fast steps
LAST_NETS = ['TOP', 'MID', 'VSS']
GUARDS = {'MID': 'TOP', 'xstart.su': 'VDD'}

# the start-up node goes first with its VDD guard beside it, so that no swinging net couples
# to it. 16 fF from the injector gate, which falls as the loop comes up, pulled the node 0.1 V
# below VSS and held a dead start at slow past 2 ms
FIRST_NETS = ['xstart.su', 'xstart.g']

# layers and rules (um)
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = [None, (8, 0), (10, 0), (30, 0), (50, 0)]
VIA = [None, (19, 0), (29, 0), (49, 0)]
LABEL = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25)}
TRUNK_PITCH = 0.5
# trunks are as wide as the via pads, because two close vias on a narrower trunk leave a
# notch under the Metal2 space
TRUNK_WIDTH = 0.29
BUS_PITCH = 0.5
BUS_WIDTH = 0.24
CHANNEL_GAP = 1.0
UNIT_GAP = 0.35
GROUP_GAP = 2.5
TIE_EVERY = 12.0
BUS_GAP = 1.0
TIER_GAP = 1.5

SCALE = {'f': 'e-15', 'p': 'e-12', 'n': 'e-9', 'u': 'e-6', 'm': 'e-3', 'k': 'e3'}


def value(text, params):
    text = re.sub(r'(?<![\w.])(\d+(?:\.\d*)?)([fpnumk])(?![a-z])', lambda m: m[1] + SCALE[m[2]], text.strip('{}'))
    return eval(text, {}, dict(params))


def read_cells():
    cells = {}
    for path in sorted((ROOT / 'cells').glob('*.spice')):
        text = re.sub(r'\n\+', ' ', path.read_text())
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith('*'):
                continue
            if words[0].lower() == '.subckt':
                cell = cells[words[1]] = {'ports': [w for w in words[2:] if '=' not in w],
                                          'params': dict(w.split('=') for w in words[2:] if '=' in w), 'devices': {}}
            elif words[0][0].lower() == 'x':
                nodes = [w for w in words[1:] if '=' not in w]
                cell['devices'][words[0]] = {'model': nodes[-1], 'nodes': nodes[:-1],
                                             'values': dict(w.split('=', 1) for w in words[1:] if '=' in w)}
    return cells


def flatten(cells):
    """Devices of every block instance of the top level, with their nets named as in the top cell."""
    blocks = {}
    for instance, entry in cells['ennor']['devices'].items():
        cell = cells[entry['model']]
        params = {key: value(text, {}) for key, text in cell['params'].items()}
        params.update({key: value(text, {}) for key, text in entry['values'].items()})
        nets = dict(zip(cell['ports'], entry['nodes']))
        devices = {}
        for name, device in cell['devices'].items():
            values = {key: value(text, params) for key, text in device['values'].items()}
            devices[name] = dict(device, values=values, nets=[nets.get(node, f'{instance}.{node}') for node in device['nodes']])
        blocks[instance] = (entry['model'], devices)
    return blocks


class Layout:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = 'sg13g2'
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell('ennor')
        self.cache = {}
        self.kit_cells = pya.Layout()
        self.kit_cells.read(str(KIT / 'libs.ref/sg13g2_pr/gds/sg13g2_pr.gds'))

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*layer)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, level, text, x, y):
        self.top.shapes(self.layout.layer(*LABEL[level])).insert(pya.DText(text, pya.DTrans(x, y)))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, 'SG13_dev', params)
        return self.cache[key]

    def kit_cell(self, name):
        if name not in self.cache:
            cell = self.layout.create_cell(name)
            cell.copy_tree(self.kit_cells.cell(name))
            self.cache[name] = cell
        return self.cache[name]

    def place(self, cell, x, y, mirrored=False):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M90 if mirrored else pya.DTrans.R0, x, y)))

    def shapes(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.layout.layer(*layer))).merged()
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()), key=lambda b: (b.left, b.bottom))

    def via(self, level, x, y):
        """A via from metal level to the one above, with pads on both."""
        self.box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for metal in (level, level + 1):
            self.box(METAL[metal], x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def microns(number):
    return f'{number * 1e6:.4g}u'


class Unit:
    """One finger, tie, bipolar or capacitor of a stack.

    Its terminals are (side, net, height above the origin, reach into the unit, stub width).
    """

    def __init__(self, kind, bulk, width, low, high, draw):
        self.kind, self.bulk, self.width, self.low, self.high, self.draw = kind, bulk, width, low, high, draw
        self.terminals = []
        self.swappable = False


def mos_unit(layout, model, finger, length, nets, bulk):
    kind = 'pmos' if 'pmos' in model else 'nmos'
    cell = layout.pcell(kind, w=microns(finger), l=microns(length), ng='1')
    strips = layout.shapes(cell, METAL[1])
    poly = layout.shapes(cell, GATPOLY)[0]
    top = max(b.top for b in layout.shapes(cell, ACTIV) + strips)
    implant = layout.shapes(cell, PSD)
    low = min([poly.bottom] + [b.bottom for b in implant])
    high = top + 0.66 if kind == 'pmos' else top + 0.48
    drain, gate, source = nets[:3]
    unit = Unit(kind, bulk, max(b.right for b in layout.shapes(cell, ACTIV)), low, high, None)
    pad = poly.left
    # a gate shorter than the contact pad gets its pad above the active area, because the
    # pad would otherwise widen the gate over the drain
    foot = top - 0.2 if length >= 0.3 else max(b.top for b in layout.shapes(cell, ACTIV)) + 0.1

    def draw(x, y):
        layout.place(cell, x, y)
        layout.box(GATPOLY, x + pad, y + foot, x + pad + 0.3, y + top + 0.48)
        layout.box(CONT, x + pad + 0.07, y + top + 0.25, x + pad + 0.23, y + top + 0.41)
        if kind == 'pmos':
            layout.box(PSD, x + pad - 0.2, y + top, x + pad + 0.5, y + top + 0.66)

    unit.draw = draw
    unit.terminals = [('left', gate, top + 0.2, pad + 0.28, 0.26),
                      ('left', source, strips[0].bottom, strips[0].right, 0.26),
                      ('right', drain, strips[-1].bottom, strips[-1].left, 0.26)]
    unit.swappable = True
    unit.finger, unit.length = finger, length
    return unit


def tie_unit(layout, kind, net, width):
    length = max(width - 0.6, 1.0)
    if kind == 'nmos':
        cell = layout.pcell('ptap1', w=microns(length * 1e-6), l='0.5u')
        unit = Unit(kind, net, width, -0.03, 0.53, lambda x, y: layout.place(cell, x + 0.3, y))
        unit.terminals = [('left', net, 0.12, 0.8, 0.26)]
        return unit

    def draw(x, y):
        layout.box(ACTIV, x + 0.3, y, x + 0.3 + length, y + 0.4)
        count = int((length - 0.3) / 0.6) + 1
        for i in range(count):
            layout.box(CONT, x + 0.45 + 0.6 * i, y + 0.12, x + 0.61 + 0.6 * i, y + 0.28)
        layout.box(METAL[1], x + 0.4, y + 0.07, x + 0.66 + 0.6 * (count - 1), y + 0.33)

    unit = Unit(kind, net, width, -0.3, 0.7, draw)
    unit.terminals = [('left', net, 0.07, 0.6, 0.26)]
    return unit


def npn_unit(layout, nets, count):
    collector, base, emitter = nets[:3]
    cell = layout.kit_cell('npn13G2')
    last = 3.35 + 6.7 * (count - 1)

    def draw(x, y):
        for number in range(count):
            layout.place(cell, x + 3.35 + 6.7 * number, y + 3.33)

    unit = Unit('npn', 'VSS', 6.7 * count, 0.0, 7.11, draw)
    # base and collector bars leave to the left, the emitters' metal1 to the right, each
    # wire running through the whole row
    unit.terminals = [('left', collector, 3.33 + 1.01, last + 0.9, 0.24),
                      ('left', base, 3.33 - 1.26, last + 0.95, 0.24),
                      ('right', emitter, 3.33 - 0.13, 3.35 - 0.3, 0.26)]
    return unit


def mim_unit(layout, side, nets, mirrored):
    plate, bottom = nets[:2]
    cell = layout.pcell('cmim', w=microns(side), l=microns(side))
    top_stack = layout.pcell('via_stack', b_layer='Metal1', t_layer='TopMetal1', vn_columns=2, vn_rows=2)
    bottom_stack = layout.pcell('via_stack', b_layer='Metal1', t_layer='Metal5', vn_columns=2, vn_rows=2)
    size = side * 1e6
    width = size + 5.02
    plate_box = layout.shapes(cell, (126, 0))[0]
    middle = 0.6 + plate_box.center().y

    def at(u):
        return width - u if mirrored else u

    def draw(x, y):
        def box(layer, u0, y0, u1, y1):
            layout.box(layer, x + at(u0), y + y0, x + at(u1), y + y1)

        layout.place(cell, x + at(2.62), y + 0.6, mirrored)
        # a plate narrower than the TopMetal1 minimum is covered by the tab
        end = plate_box.right if plate_box.height() < 1.64 else plate_box.left + 0.1
        box((126, 0), 0, middle - 0.82, 2.62 + end, middle + 0.82)
        layout.place(top_stack, x + at(0.82), y + middle)
        box((67, 0), size + 3.12, 0, size + 5.02, 1.6)
        layout.place(bottom_stack, x + at(size + 4.42), y + 0.9)

    unit = Unit('mim', None, width, 0.0, size + 1.2, draw)
    sides = ('right', 'left') if mirrored else ('left', 'right')
    unit.terminals = [(sides[0], plate, middle - 0.13, at(0.82), 0.26),
                      (sides[1], bottom, 0.9 - 0.13, at(size + 4.42), 0.26)]
    return unit


def build_stack(layout, tokens, devices, left):
    """Groups of units of one stack from the bottom up. left counts the fingers not yet placed."""
    groups = [[]]
    for token in tokens.split():
        if token == '|':
            groups.append([])
            continue
        if '+' in token:
            names = token.split('+')
            if any(devices[name]['nets'] != devices[names[0]]['nets'] for name in names):
                sys.exit(f'{token}: a row of bipolars must share its nets')
            for name in names:
                left[name] -= 1
            groups[-1].append(npn_unit(layout, devices[names[0]]['nets'], len(names)))
            continue
        mirrored = token.endswith('~')
        name, _, parts = token.rstrip('~').partition('/')
        parts = int(parts or 1)
        if name == 'dummy':
            groups[-1].append(name)
            continue
        device = devices[name]
        values, nets = device['values'], device['nets']
        fingers = int(values.get('ng', 1))
        count = min(-(-fingers // parts), left[name])
        left[name] -= count
        if device['model'] == 'npn13G2':
            groups[-1] += [npn_unit(layout, nets, 1)] * count
        elif device['model'] == 'cap_cmim':
            groups[-1] += [mim_unit(layout, values['w'], nets, mirrored)] * count
        else:
            for _ in range(count):
                groups[-1].append(mos_unit(layout, device['model'], values['w'] / fingers, values['l'], nets, nets[3]))

    # dummies copy the nearest finger, with every terminal on its bulk
    for group in groups:
        for at, unit in enumerate(group):
            if unit == 'dummy':
                model = next(other for other in group[at + 1:] + group[:at][::-1] if other != 'dummy')
                group[at] = mos_unit(layout, 'sg13_lv_' + model.kind, model.finger, model.length, [model.bulk] * 4, model.bulk)
    return groups


def add_ties(layout, groups, width):
    """A substrate or well tie at the foot of every MOS group and then every TIE_EVERY um."""
    tied = []
    for group in groups:
        kind = group[0].kind
        if kind not in ('nmos', 'pmos'):
            tied.append(group)
            continue
        bulk = 'VSS' if kind == 'nmos' else group[0].bulk
        height, filled = 0.0, [tie_unit(layout, kind, bulk, width)]
        for unit in group:
            height += unit.high - unit.low + UNIT_GAP
            if height > TIE_EVERY:
                filled.append(tie_unit(layout, kind, bulk, width))
                height = unit.high - unit.low + UNIT_GAP
            filled.append(unit)
        tied.append(filled)
    return tied


def choose_sides(groups):
    """Swap source and drain of a finger where that keeps a net on one channel."""
    sides = {'left': set(), 'right': set()}
    for group in groups:
        for unit in group:
            if unit.swappable:
                gate, source, drain = unit.terminals
                keep = (source[1] not in sides['left']) + (drain[1] not in sides['right'])
                swap = (drain[1] not in sides['left']) + (source[1] not in sides['right'])
                if swap < keep:
                    unit.terminals = [gate, ('left', drain[1], *source[2:]), ('right', source[1], *drain[2:])]
            for side, net, *_ in unit.terminals:
                sides[side].add(net)
    for nets in sides.values():
        nets.update(GUARDS[net] for net in list(nets) if net in GUARDS)
    return {side: order(nets) for side, nets in sides.items()}


def order(nets):
    def rank(net):
        if net in FIRST_NETS:
            return (-2, FIRST_NETS.index(net), net)
        return (LAST_NETS.index(net) if net in LAST_NETS else -1, 0, net)
    ordered = sorted(nets, key=rank)
    for net in FIRST_NETS:
        if net in ordered and GUARDS.get(net) in ordered:
            ordered.remove(GUARDS[net])
            ordered.insert(ordered.index(net) + 1, GUARDS[net])
    return ordered


def main():
    cells = read_cells()
    blocks = flatten(cells)
    layout = Layout()

    # units of every stack, tier by tier
    tiers, unplaced = [], {}
    for names in TIERS:
        tier = []
        for instance in names:
            cell, devices = blocks[instance]
            left = {name: int(device['values'].get('ng', 1)) for name, device in devices.items()}
            for tokens in STACKS[cell]:
                groups = build_stack(layout, tokens, devices, left)
                width = max(unit.width for group in groups for unit in group)
                groups = add_ties(layout, groups, width)
                tier.append((width, groups, choose_sides(groups)))
            unplaced.update({f'{instance}.{name}': count for name, count in left.items() if count})
        tiers.append(tier)
    missing = set(blocks) - {instance for names in TIERS for instance in names}
    if unplaced or missing:
        sys.exit(f'not placed: fingers {unplaced}, blocks {sorted(missing)}')

    # a bus line for every net on more than one channel, a spine for one on more than one tier
    channels = {}
    for number, tier in enumerate(tiers):
        for width, groups, sides in tier:
            for nets in sides.values():
                for net in nets:
                    channels.setdefault(net, []).append(number)
    bused = {net for net, numbers in channels.items() if len(numbers) > 1}
    spines = {net: -1.0 - BUS_PITCH * i for i, net in enumerate(order(net for net in bused if len(set(channels[net])) > 1))}

    # stacks, trunks and bus lines
    y, spine_ends = 0.0, {}
    labels = {}
    for tier in tiers:
        x, top, reach = 0.0, y, {}
        trunk_ends = []
        for width, groups, sides in tier:
            x0 = x + CHANNEL_GAP + TRUNK_PITCH * len(sides['left'])
            trunks = {'left': {net: x0 - CHANNEL_GAP - TRUNK_PITCH * i for i, net in enumerate(sides['left'])},
                      'right': {net: x0 + width + CHANNEL_GAP + TRUNK_PITCH * i for i, net in enumerate(sides['right'])}}
            ends = {}
            cursor = y
            for number, group in enumerate(groups):
                cursor += GROUP_GAP * (number > 0)
                start = cursor
                for unit in group:
                    origin = cursor - unit.low
                    unit.draw(x0, origin)
                    for side, net, offset, inner, height in unit.terminals:
                        trunk = trunks[side][net]
                        layout.box(METAL[1], trunk, origin + offset, x0 + inner, origin + offset + height)
                        layout.via(1, trunk, origin + offset + height / 2)
                        ends.setdefault((trunk, net), []).append(origin + offset + height / 2)
                    cursor = origin + unit.high + UNIT_GAP
                if any(unit.kind == 'pmos' for unit in group):
                    layout.box(NWELL, x0 - 0.4, start - 0.1, x0 + width + 0.4, cursor - UNIT_GAP + 0.1)
            for side, nets in sides.items():
                for net, guard in GUARDS.items():
                    if net in nets and (trunks[side][guard], guard) not in ends:
                        ends[trunks[side][guard], guard] = ends[trunks[side][net], net]
            top = max(top, cursor)
            trunk_ends.append(ends)
            x = x0 + width + CHANNEL_GAP + TRUNK_PITCH * len(sides['right']) + 0.5
        nets = order({net for ends in trunk_ends for _, net in ends if net in bused})
        lines = {net: top + BUS_GAP + BUS_PITCH * i for i, net in enumerate(nets)}
        for ends in trunk_ends:
            for (trunk, net), ys in ends.items():
                ys = ys + ([lines[net]] if net in lines else [])
                layout.box(METAL[2], trunk - TRUNK_WIDTH / 2, min(ys) - 0.145, trunk + TRUNK_WIDTH / 2, max(ys) + 0.145)
                labels.setdefault(net, (2, trunk, ys[0]))
                if net in lines:
                    layout.via(2, trunk, lines[net])
                    reach.setdefault(net, []).append(trunk)
        for net, xs in reach.items():
            if net in spines:
                xs = xs + [spines[net]]
                layout.via(3, spines[net], lines[net])
                spine_ends.setdefault(net, []).append(lines[net])
            layout.box(METAL[3], min(xs) - 0.2, lines[net] - BUS_WIDTH / 2, max(xs) + 0.2, lines[net] + BUS_WIDTH / 2)
            labels[net] = (3, min(xs), lines[net])
        y = top + BUS_GAP + BUS_PITCH * len(lines) + TIER_GAP
    for net, ys in spine_ends.items():
        layout.box(METAL[4], spines[net] - BUS_WIDTH / 2, min(ys) - 0.2, spines[net] + BUS_WIDTH / 2, max(ys) + 0.2)
        labels[net] = (4, spines[net], ys[0])

    for port in cells['ennor']['ports']:
        layout.label(*labels[port][:1], port, *labels[port][1:])
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.layout.write(str(OUTPUT))
    box = layout.top.dbbox()
    print(f'wrote {OUTPUT.relative_to(ROOT)}: {box.width():.1f} x {box.height():.1f} um, {box.area() * 1e-6:.4f} mm2')


if __name__ == '__main__':
    main()
