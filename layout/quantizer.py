# Drawn quantizer core on the SG13_dev PCells: run with klayout -zz -r from the project's root

import os
import re

import pya

ROOT = os.getcwd()
NETLIST = os.path.join(ROOT, 'build/cells/quantizer_core.spice')
OUTPUT = os.path.join(ROOT, 'build/gds/quantizer_core.gds')
TOP = 'quantizer_core'

ACTIV, GATPOLY, CONT, NWELL, METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5, \
    TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = [(1, 0), (5, 0), (6, 0), (31, 0), (8, 0), (19, 0), (10, 0),
                                              (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0),
                                              (125, 0), (126, 0), (133, 0), (134, 0)]
METAL3_PIN = (30, 2)

# rules used below, um
VIA = 0.19
TRACK_PITCH = 0.45
DEVICE_GAP = 0.6
WELL_GAP = 1.0
TM1_WIDTH = 1.64
UNIT = 1.93
SECOND_SHIELD = 'VSSA shield'


# Schematic

def read_netlist(path):
    subckts = {}
    current = None
    lines = []
    for raw in open(path):
        raw = raw.rstrip('\n')
        if raw.startswith('+') and lines:
            lines[-1] += ' ' + raw[1:]
        elif raw.strip() and not raw.startswith('*'):
            lines.append(raw)
    for line in lines:
        words = line.split()
        if words[0].lower() == '.subckt':
            current = {'ports': words[2:], 'items': []}
            subckts[words[1]] = current
        elif words[0].lower() == '.ends':
            current = None
        elif current is not None:
            current['items'].append(words)
    return subckts


def flatten(subckts, name, prefix, nets, devices):
    for words in subckts[name]['items']:
        params = dict(w.split('=', 1) for w in words[1:] if '=' in w)
        nodes = [w for w in words[1:] if '=' not in w]
        model = nodes.pop()
        path = prefix + words[0]

        def net(node):
            return nets.get(node, prefix + node)
        if model in subckts:
            ports = subckts[model]['ports']
            flatten(subckts, model, path + '.', {p: net(n) for p, n in zip(ports, nodes)}, devices)
        else:
            devices.append({'name': path, 'model': model, 'nodes': [net(n) for n in nodes],
                            'params': params})


def microns(value):
    scale = {'u': 1.0, 'n': 1e-3}
    match = re.match(r'([0-9.eE+-]+)([un]?)$', value)
    number = float(match.group(1))
    return number * scale[match.group(2)] if match.group(2) else number * 1e6


# Drawing helpers. The transistor rows are drawn in cells of their own and placed, mirrored
# where needed, once the buses between them are known.

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(TOP)
library = pya.Library.library_by_name('SG13_dev')
layers = {}
target = top
block = 'top'
bus_name = 'summer'


def layer(spec):
    if spec not in layers:
        layers[spec] = layout.layer(spec[0], spec[1])
    return layers[spec]


def box(spec, x1, y1, x2, y2, cell=None):
    (cell or target).shapes(layer(spec)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(spec, x, y, size):
    box(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, params):
    declaration = library.layout().pcell_declaration(name)
    values = [params.get(p.name, p.default) for p in declaration.get_parameters()]
    return layout.cell(layout.add_pcell_variant(library, declaration.id(), values))


def shapes_of(cell, spec):
    found = []
    iterator = cell.begin_shapes_rec(layer(spec))
    while not iterator.at_end():
        found.append(iterator.shape().dbox.transformed(iterator.dtrans()))
        iterator.next()
    return found


def place(cell, x, y):
    target.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def begin_block(name, bus):
    global target, block, bus_name, x
    target = layout.create_cell(name)
    block = name
    bus_name = bus
    x = 0.0


# Tracks: one Metal3 line a net in a bus beside the row, reached by Metal2 (diffusion) and Metal4
# (gates, capacitors) verticals, so that verticals never cross on their own layer. A drop is
# only noted while its row is drawn and is drawn when the tracks are placed.

drops = []
SHIELD = None

# The summing nodes, the capacitor plates that float at some point of the frame and the
# preamplifier gates get tracks between VSSA shields or quiet rails, with a wide gap.
# Unshielded, the neighbouring bottom-plate tracks added up to 60 fF to a 200 fF weight, and
# 18 fF from TRKE to one side's Ck1 bottom plate gave the comparator half a step of offset.
SHARED = [SHIELD, 'SP', SHIELD, 'SN', SHIELD, 'VSSA', 'VDDA']
FIRST = {
    'comparator': [SHIELD, 'XP.G1P', SHIELD, 'XP.G1N', SHIELD, 'XP.G2P', SHIELD, 'XP.G2N', SHIELD,
                   'OP', SHIELD, 'ON', SHIELD, 'O1P', SHIELD, 'O1N', SHIELD, 'LP', SHIELD, 'LN', SHIELD,
                   'XL.DP', SHIELD, 'XL.DN', SHIELD, 'XR.SET', SHIELD, 'XR.RESET', SHIELD],
    'summer': [SHIELD] + [net for plate in ('T0', 'T1', 'B1', 'B2', 'F0', 'F1') for side in ('XSP.', 'XSN.')
                          for net in (side + plate, SHIELD)],
}
QUIET = {'SP', 'SN', 'OP', 'ON', 'O1P', 'O1N'} | {n for n in FIRST['summer'] + FIRST['comparator']
                                                 if n and n[:3] in ('XSP', 'XSN', 'XP.', 'XL.')}

# The two sides of the comparator must carry equal wiring: 2.6 fF more on one StrongARM drain
# node than on the other (10%) gave the extracted latch over 15 mV of offset. Paired tracks run
# between shields over the same span.
PAIRS = [('SP', 'SN'), ('XP.G1P', 'XP.G1N'), ('XP.G2P', 'XP.G2N'), ('OP', 'ON'), ('O1P', 'O1N'),
         ('LP', 'LN'), ('XL.DP', 'XL.DN'), ('XR.SET', 'XR.RESET')]
appended = {'summer': [], 'comparator': []}


def drop(spec, net, x, y_attach):
    if net not in appended[bus_name] and net not in FIRST[bus_name] and net not in SHARED:
        appended[bus_name].append(net)
    drops.append((block, bus_name, net, spec, x, y_attach))


def drop_metal2(net, x, y_top):
    drop(METAL2, net, x, y_top)


def drop_metal4(net, x, y_top):
    drop(METAL4, 'VSSA' if net == SECOND_SHIELD else net, x, y_top)


def contact_stack(x, y, upper=METAL4):
    square(VIA1, x, y, VIA)
    square(METAL2, x, y, 0.4)
    if upper == METAL4:
        square(VIA2, x, y, VIA)
        square(METAL3, x, y, 0.4)
        square(VIA3, x, y, VIA)
        square(METAL4, x, y, 0.4)


# Transistors: one row beside the tracks, diffusion reached at the stripe feet, gates strapped
# past the fingers. Under the array the gates drop on Metal2, because the array's verticals
# come down on Metal4.

gate_layer = METAL4


def transistor(kind, x, width, length, fingers, drain, gate, source, gate_left=False):
    cell = pcell(kind, {'w': '%gu' % width, 'l': '%gu' % length, 'ng': str(fingers)})
    activ = max(shapes_of(cell, ACTIV), key=lambda b: b.width() * b.height())
    dx = x - activ.left
    place(cell, dx, 0)
    height = activ.height()
    stripes = sorted((b for b in shapes_of(cell, METAL1) if b.height() > 0.5 * height),
                     key=lambda b: b.left)
    seen = []
    for b in stripes:
        if not any(abs(b.center().x - s) < 0.01 for s in seen):
            seen.append(b.center().x)
    for index, center in enumerate(seen):
        xc = center + dx
        box(METAL1, xc - 0.105, -0.2, xc + 0.105, 0.29)
        square(VIA1, xc, 0.145, VIA)
        drop_metal2(drain if index % 2 == 0 else source, xc, 0.29)
    fingers_poly = sorted(shapes_of(cell, GATPOLY), key=lambda b: b.left)
    y_contact = max(height + 0.36, 0.8)
    # The gate contact sits past the last finger, so its drop runs in the gap to the next
    # device instead of over the drain (7 fF of Miller load on the preamplifier input).
    if gate_left:
        xg = activ.left + dx - DEVICE_GAP / 2
        box(GATPOLY, xg - 0.15, height + 0.18, fingers_poly[-1].right + dx, y_contact + 0.15)
    else:
        xg = activ.right + dx + DEVICE_GAP / 2
        box(GATPOLY, fingers_poly[0].left + dx, height + 0.18, xg + 0.15, y_contact + 0.15)
    box(GATPOLY, xg - 0.15, y_contact - 0.15, xg + 0.15, y_contact + 0.15)
    square(CONT, xg, y_contact, 0.16)
    square(METAL1, xg, y_contact, 0.31)
    contact_stack(xg, y_contact, gate_layer)
    if gate_layer == METAL4:
        drop_metal4(gate, xg, y_contact + 0.2)
    else:
        drop_metal2(gate, xg, y_contact + 0.2)
    return activ.width()


def tap(kind, x, net):
    size = 1.0 if kind == 'ntap1' else 0.78
    cell = pcell(kind, {'w': '%gu' % size, 'l': '%gu' % size})
    place(cell, x, 0)
    xc = x + size / 2
    square(VIA1, xc, size / 2, VIA)
    if block.startswith('units'):
        if net == 'VSSA':
            square(VIA2, xc, size / 2, VIA)
        net = UNIT_RAIL[net]
    drop_metal2(net, xc, size / 2 + 0.145)
    return size


# Capacitors: units in columns, Metal5 bottom plate and a Metal5 island for the top plate, both
# reached from Metal4 verticals under the column

def capacitor(x, y, side, top_net, bottom_net, slots, extension):
    cell = pcell('cmim', {'w': '%gu' % side, 'l': '%gu' % side})
    place(cell, x, y)
    half = side / 2
    island = y + side + 0.81
    box(METAL5, x - 0.6, y - 0.6, x + side + 0.6 + extension, y + side + 0.6)
    box(METAL5, x - 0.6, island, x + side + 0.6 + extension, island + 0.62)
    square(TOPVIA1, x + half, island + 0.31, 0.42)
    box(TOPMETAL1, x + half - TM1_WIDTH / 2, y + half - TM1_WIDTH / 2,
        x + half + TM1_WIDTH / 2, island + 0.94)
    for net, y_via in ((bottom_net, y - 0.3), (top_net, island + 0.31)):
        xv = x + slots[net]
        square(VIA4, xv, y_via, VIA)
        box(METAL4, xv - 0.1, y_via - 0.145, xv + 0.1, y_via + 0.145)
    return island + 0.94


def column_slots(units, side, extension, pitch=0.45):
    # VSSA at the column's left edge, bottom-plate verticals, a second VSSA, then top-plate
    # verticals, so that no top plate runs beside another unit's bottom plate
    tops = sorted({t for t, _ in units} - {'VSSA'})
    bottoms = sorted({b for _, b in units} - {'VSSA'})
    slots = {}
    for index, net in enumerate(['VSSA'] + bottoms + [SECOND_SHIELD] + tops):
        slots[net] = -0.45 + pitch * index
    if max(slots.values()) > side + 0.45 + extension:
        raise ValueError('column holds too many nets: %s' % sorted(slots))
    return slots


def capacitor_column(x, y0, pitch, side, units, extension=0.0, spacing=0.45):
    """units: (top, bottom) a row from the bottom"""
    slots = column_slots(units, side, extension, spacing)
    reach = {}
    for row, (top_net, bottom_net) in enumerate(units):
        y = y0 + row * pitch
        capacitor(x, y, side, top_net, bottom_net, slots, extension)
        reach[bottom_net] = max(reach.get(bottom_net, 0), y - 0.3)
        reach[top_net] = max(reach.get(top_net, 0), y + side + 1.12)
        if row + 1 < len(units):
            # A VSSA line between the rows, so that a top plate's island sees only its own
            # bottom plate and every unit carries the same wiring whatever its neighbours.
            middle = (y + side + 1.43 + y + pitch - 0.6) / 2
            box(METAL5, x - 0.6, middle - 0.15, x + side + 0.6 + extension, middle + 0.15)
            square(VIA4, x + slots['VSSA'], middle, VIA)
    reach['VSSA'] = reach[SECOND_SHIELD] = y + side + 1.12
    for net, y_top in reach.items():
        drop_metal4(net, x + slots[net], y_top + 0.145)


# Build

subckts = read_netlist(NETLIST)
devices = []
flatten(subckts, TOP, '', {p: p for p in subckts[TOP]['ports']}, devices)
mos = [d for d in devices if d['model'] in ('sg13_lv_nmos', 'sg13_lv_pmos')]
caps = [d for d in devices if d['model'] == 'cap_cmim']

# input pairs, split into halves and placed A B B A
pairs = [('XP.X1.XM1', 'XP.X1.XM2'), ('XP.X2.XM1', 'XP.X2.XM2'), ('XL.XM1', 'XL.XM2')]
paired = {name for pair in pairs for name in pair}
by_name = {d['name']: d for d in mos}

TAP_SPACING = 12.0
PSD = (14, 0)


def transistor_row(kind, items):
    """items: (width, length, fingers, drain, gate, source[, gate on the left]) or a gap in um;
    a tap every TAP_SPACING"""
    global x
    tap_kind, tap_net = ('ptap1', 'VSSA') if kind == 'nmos' else ('ntap1', 'VDDA')
    last_tap = None
    run = []

    def close_run():
        # one pSD over the run, so that the PCells' own pSD leave no narrow gaps
        if kind == 'pmos' and run:
            box(PSD, run[0][0] - 0.18, -0.3, run[-1][1] + 0.18, max(h for _, _, h in run) + 0.3)
        run.clear()
    for item in items:
        if isinstance(item, float):
            x += item
            continue
        if last_tap is None or x - last_tap > TAP_SPACING:
            close_run()
            x += tap(tap_kind, x, tap_net) + DEVICE_GAP
            last_tap = x
        width, length, fingers, drain, gate, source = item[:6]
        gate_left = len(item) > 6 and item[6]
        if gate_left:
            x += GATE_GAP
        left = x
        x += transistor(kind, x, width, length, fingers, drain, gate, source, gate_left)
        run.append((left, x, width / fingers))
        x += DEVICE_GAP
    close_run()


def sizes(device, split=False, swap=False):
    p = device['params']
    fingers = int(p.get('ng', '1'))
    d, g, s, _ = device['nodes']
    if swap:
        d, s = s, d
    if split:
        return (microns(p['w']) / fingers, microns(p['l']), 1, d, g, s)
    return (microns(p['w']), microns(p['l']), fingers, d, g, s)


def well_row(nmos_items, pmos_items):
    global x
    transistor_row('nmos', nmos_items)
    if pmos_items:
        x += WELL_GAP
        well_left = x - 0.5
        transistor_row('pmos', pmos_items)
        tallest = max(item[0] / item[2] for item in pmos_items if not isinstance(item, float))
        box(NWELL, well_left, -0.5, x - DEVICE_GAP + 0.5, max(tallest, 1.0) + 0.31)
        x += WELL_GAP


def check_bulks(members):
    for device in members:
        rail = 'VSSA' if device['model'] == 'sg13_lv_nmos' else 'VDDA'
        if device['nodes'][3] != rail:
            raise ValueError('%s: bulk is not %s' % (device['name'], rail))


# Comparator: the preamplifier, its offset-storage capacitors, the StrongARM and the SR latch in
# one row above its own bus. The row is drawn facing down and placed mirrored under the
# summation switches, so that its bus ends at the summing nodes' links.
#
# The StrongARM's devices in mirrored pairs: the left one of a pair has source and drain
# exchanged and, where its partner's gate is on the right, its gate on the left. Its poly strap
# then crosses the same kind of stripe as its partner's. The tail device stands apart at the
# end, because its clock gate beside one output's gate gave the latch about 15 mV of offset.
GATE_GAP = 1.0
LATCH_ROWS = {'nmos': [('XM3', True, True), ('XM4', False, False), 1.0, 'pair', 3.0, ('XM0', False, False)],
              'pmos': [('XM5', True, True), ('XM6', False, False), 1.0, ('XM7', False, False), ('XM8', True, True),
                       1.0, ('XM9', False, False), ('XM10', True, True)]}


def pair_items(block_name):
    items = []
    for first, second in pairs:
        if first.startswith(block_name + '.'):
            a, b = by_name[first], by_name[second]
            items += [sizes(a, True, True), sizes(b, True), sizes(b, True, True), sizes(a, True)]
    return items


# Summation array: one column a group, its units y-symmetric about the middle row, P and N
# columns interleaved about one centre. The columns' x moments of every group sum to zero, so
# each group, the odd ones included, has its centroid on the array centre.
PLAN = """
    P CF1 5 | N CF1 6 | P CK2 5 | N TH 8 | N CK2 7 | P CF0 8 | N CF0 9 | P TH 8 | N CK1 8 | N CK1 9 |
    - | P CK2 6 | P CK1 8 | P CK1 9 | P CF1 5 | P CK1 9 | P CK1 8 | N CF1 6 | N CK2 7 | N CK1 9 |
    N CK1 8 | P TH 8 | P CF0 9 | N CF0 8 | P CF1 7 | N TH 8 | N CF1 5 | P CK2 6 | N CK2 3
"""
ROWS = 9
COLUMN_PITCH = 4.4
ROW_PITCH = 5.2
# The bar over a column couples to its units' bottom plates where they stand out of the MIM.
# The Cff and Ck columns get a wider bar than the threshold columns, so that their units carry
# the threshold units' wiring capacitance (about 0.33 against 0.30 to 0.31 fF a unit, extracted)
# and the thresholds weigh no more than the input (doc/design_notes.md). 2.74 um is the widest
# bar that keeps TopMetal1's 1.64 um space between two such columns (4.4 - 1.64 = 2.76).
SIGNAL_BAR = 2.74
MESH = 0.62
THRESHOLD_SLOT = 0.41
HEADER_PITCH = 4.0

units = {'P': {}, 'N': {}}
for device in caps:
    if abs(microns(device['params']['w']) - UNIT) > 0.01:
        continue
    side = 'P' if device['name'].startswith('XSP.') else 'N'
    parts = device['name'].split('.')
    group = 'TH' if parts[1].startswith('XU') else re.sub(r'_\d+$', '', parts[-1])[1:]
    units[side].setdefault(group, []).append(tuple(device['nodes']))

entries = [entry.split() for entry in PLAN.replace('\n', ' ').split('|')]
half = len(entries) // 2
columns = {}
for index, entry in enumerate(entries):
    if entry != ['-']:
        columns[index - half] = (entry[0], entry[1], int(entry[2]))

begin_block('comparator', 'comparator')
for name in ['XP', 'XL', 'XR']:
    members = [d for d in mos if d['name'].startswith(name + '.')]
    check_bulks(members)
    nmos = [d for d in members if d['model'] == 'sg13_lv_nmos']
    pmos = [d for d in members if d['model'] == 'sg13_lv_pmos']
    if name == 'XL':
        rows = {}
        for kind, entries in LATCH_ROWS.items():
            rows[kind] = []
            for entry in entries:
                if entry == 'pair':
                    rows[kind] += pair_items(name)
                elif isinstance(entry, float):
                    rows[kind].append(entry)
                else:
                    device, swap, gate_left = entry
                    rows[kind].append(sizes(by_name[name + '.' + device], swap=swap) + (gate_left,))
        well_row(rows['nmos'], rows['pmos'])
    else:
        well_row(pair_items(name) + [sizes(d) for d in nmos if d['name'] not in paired],
                 [sizes(d) for d in pmos])
    if name == 'XP':
        # offset-storage capacitors beside the preamplifier, one column a stage
        storage = [d for d in caps if d['name'].startswith('XP.')]
        side = microns(storage[0]['params']['w'])
        for stage in ('XCC1', 'XCC2'):
            if stage == 'XCC1':
                summing_x = x + 0.6 + side / 2
            members = [tuple(d['nodes']) for d in storage if d['name'].split('.')[-1].startswith(stage)]
            capacitor_column(x + 0.6, 1.0, side + 3.2, side, members, spacing=1.5)
            x += side + 2.4
        x += 1.0

# Summation switches: a row a side below the summation bus, facing it, the P side the mirror
# image of the N side about the array's centre line. The summing-node switches stand at the
# centre, next to the links to the comparator, and the Ck switches keep the two Cff banks'
# switches apart, because a plate of one bank floats while the other bank's swings. The
# threshold units stand in groups of eight between the array and the bus, each group under the
# column that holds its capacitors, beneath a VSSA Metal3 sheet that keeps the array's
# verticals off their drains and gates.
#
# The PMOS order XF0, XT1, XV1, XT2, XV2, XF1 doubled the offset testbench's Newton iterations
# (chatter in the sequencer's FFSEL latch, cause unknown), so check any new order with a short
# extracted run before a long one.
SWITCH_NMOS = ['XMS0', 'XMT0', 'XMR', 'XMS1', 'XMT1', 'XMI0', 'XF0.XMN', 'XT1.XMN', 'XV1.XMN', 'XT2.XMN',
               'XV2.XMN', 'XMI1', 'XF1.XMN']
SWITCH_PMOS = ['XT1.XMP', 'XF0.XMP', 'XV1.XMP', 'XT2.XMP', 'XF1.XMP', 'XV2.XMP']
UNIT_GROUPS = [range(0, 8), range(8, 16)]
UNIT_RAIL = {'VSSA': 'VSSA units', 'VDDA': 'VDDA units'}
CENTRE_GAP = 3.0
unit_blocks = []
for side in ('XSN', 'XSP'):
    members = [d for d in mos if d['name'].startswith(side + '.')]
    check_bulks(members)
    listed = ['%s.%s' % (side, name) for name in SWITCH_NMOS + SWITCH_PMOS]
    listed += ['%s.XU%d.%s' % (side, unit, kind) for unit in range(16) for kind in ('XMN', 'XMP')]
    if sorted(listed) != sorted(d['name'] for d in members):
        raise ValueError('%s: the rows list other devices than the schematic' % side)

    begin_block('switches_' + side, 'summer')
    gate_layer = METAL4
    x = CENTRE_GAP
    well_row([sizes(by_name['%s.%s' % (side, name)]) for name in SWITCH_NMOS],
             [sizes(by_name['%s.%s' % (side, name)]) for name in SWITCH_PMOS])

    gate_layer = METAL2
    for index, group in enumerate(UNIT_GROUPS):
        begin_block('units_%s_%d' % (side, index), 'summer')
        well_row([sizes(by_name['%s.XU%d.XMN' % (side, unit)]) for unit in group],
                 [sizes(by_name['%s.XU%d.XMP' % (side, unit)]) for unit in group])
        threshold_columns = sorted(c for c, (s, g, _) in columns.items() if g == 'TH' and s == side[2])
        unit_blocks.append((threshold_columns[index] * COLUMN_PITCH, block, x))
block = 'top'
target = top
gate_layer = METAL4
bus_name = 'summer'

middle = ROWS // 2


def unit_rows(count):
    # from the middle outwards; an even count leaves the middle row to a dummy
    if count % 2:
        return list(range(middle - count // 2, middle + count // 2 + 1))
    return [r for r in range(middle - count // 2, middle + count // 2 + 1) if r != middle]


cells = {}
taken = {(side, group): 0 for side in 'PN' for group in units[side]}
for column, (side, group, count) in sorted(columns.items()):
    for slot, row in enumerate(unit_rows(count)):
        cells[(column, row)] = units[side][group][taken[(side, group)]] + (slot,)
        taken[(side, group)] += 1
for (side, group), used in taken.items():
    if used != len(units[side][group]):
        raise ValueError('%s %s: %d of %d units placed' % (side, group, used, len(units[side][group])))

# centroid report, um from the array centre
moments = {}
for (column, row), _ in cells.items():
    total = moments.setdefault(' '.join(columns[column][:2]), [0, 0.0, 0.0])
    total[0] += 1
    total[1] += column * COLUMN_PITCH
    total[2] += (row - middle) * ROW_PITCH
for name, (count, sum_x, sum_y) in sorted(moments.items()):
    print('centroid %-6s %3d units: x %+.3f um, y %+.3f um' % (name, count, sum_x / count, sum_y / count))

edge = half + 1
top_of = {column: 'VSSA' for column in range(-edge, edge + 1)}
for column, (side, group, _) in columns.items():
    top_of[column] = units[side][group][0][0]

# Top-plate headers on TopMetal2 below the array, with a VSSA line between the Cff tops and
# the summing nodes, because the Cff tops float while the summing nodes move.
HEADERS = ['XSP.T0', 'XSN.T0', 'VSSA', 'SP', 'SN', 'VSSA', 'XSP.T1', 'XSN.T1']
header_y = [2.0 + HEADER_PITCH * index for index in range(len(HEADERS))]
band_top = header_y[-1] + 2.0
array_x = -edge * COLUMN_PITCH
drop_x = array_x - 2.2 * len(HEADERS) - 4.2
array_y = band_top + 3.2


def column_x(column):
    return array_x + (column + edge) * COLUMN_PITCH


def row_y(row):
    return array_y + (row + 1) * ROW_PITCH


left = column_x(-edge) - COLUMN_PITCH / 2
right = column_x(edge) + COLUMN_PITCH / 2
bottom = row_y(-1) - ROW_PITCH + 2.2
top_row = row_y(ROWS)

# header drops to the bus, the lowest header furthest right, so that no header passes over a drop
header_right = {}
for column, net in top_of.items():
    header_right[net] = max(header_right.get(net, left), column_x(column))
for index, (net, y) in enumerate(zip(HEADERS, header_y)):
    xd = drop_x + 2.2 * (len(HEADERS) - 1 - index)
    drop_metal4(net, xd, y + 0.145)
    square(VIA4, xd, y, VIA)
    square(METAL5, xd, y, 0.62)
    square(TOPVIA1, xd, y, 0.42)
    square(TOPMETAL1, xd, y, 1.9)
    square(TOPVIA2, xd, y, 0.9)
    box(TOPMETAL2, xd - 1.0, y - 1.0, (right if net == 'VSSA' else header_right[net]) + 1.0, y + 1.0)

# VSSA sheet on Metal5 under the headers, in strips narrower than 10 um
sheet_left = drop_x + 2.2 * len(HEADERS)
strip = 0.0
while strip < bottom:
    box(METAL5, sheet_left, strip, right, min(strip + 8.0, bottom))
    strip += 8.6

# VSSA mesh on Metal5 around every plate, tied to the VSSA track at the array's edges. Under
# each line of the mesh a VSSA vertical, Metal4 in the band and Metal3 in the array, separates
# the bottom-plate verticals of neighbouring columns.
mesh_rows = [row_y(row) + 2.2 for row in range(-2, ROWS + 1)]
change_y = mesh_rows[0] - 1.0
for column in range(-edge, edge + 2):
    xm = column_x(column) - COLUMN_PITCH / 2
    box(METAL5, xm - MESH / 2, 0.0, xm + MESH / 2, top_row + 2.2 + MESH / 2)
    drop_metal4('VSSA units', xm, change_y + 0.145)
    square(VIA3, xm, change_y, VIA)
    box(METAL3, xm - 0.1, change_y - 0.145, xm + 0.1, top_row + 2.6)
    if column in (-edge, edge + 1):
        for y in header_y:
            square(VIA4, xm, y, VIA)
for row in range(-2, ROWS + 1):
    ym = row_y(row) + 2.2
    box(METAL5, left - MESH / 2, ym - MESH / 2, right + MESH / 2, ym + MESH / 2)


# A dummy's plates both go to its column's top net (VSSA at the array's edge), through a
# TopVia1 on a plate stretched downwards, so that the column's bar may run over it.

def unit(xc, yc, top_net, bottom_net, slot_x):
    place(pcell('cmim', {'w': '%gu' % UNIT, 'l': '%gu' % UNIT}), xc - UNIT / 2, yc - UNIT / 2)
    if bottom_net is None:
        box(METAL5, xc - UNIT / 2 - 0.6, yc - UNIT / 2 - 1.3, xc + UNIT / 2 + 0.6, yc)
        square(TOPVIA1, xc, yc - 1.955, 0.42)
        if top_net == 'VSSA':
            box(METAL5, xc, yc - 0.3, xc + COLUMN_PITCH / 2, yc + 0.3)
        return
    square(VIA3, slot_x, yc - 0.6, VIA)
    square(VIA4, slot_x, yc - 0.6, VIA)
    box(METAL4, slot_x - 0.1, yc - 0.975, slot_x + 0.1, yc - 0.225)


# In the array the bottom-plate verticals change to Metal3 under a VSSA Metal4 sheet, which is
# open only under the vertical's own plates. Without it a vertical saw the bars and the top-net
# dummies through the gaps between plates, and the units' weights varied with their rows.

def array_vertical(net, xv, y_top, stagger):
    # neighbouring vias staggered, because Magic merges a close row of cuts into one contact
    y = change_y - 0.6 * stagger
    drop_metal4(net, xv, y + 0.145)
    square(VIA3, xv, y, VIA)
    box(METAL3, xv - 0.1, y - 0.145, xv + 0.1, y_top)


def column_shield(xc, openings):
    sheet = pya.Region(pya.DBox(xc - 2.0, change_y + 0.5, xc + 2.0, top_row + 2.6).to_itype(layout.dbu))
    for xo, yo in openings:
        sheet -= pya.Region(pya.DBox(xo - 0.35, yo - 0.625, xo + 0.35, yo + 0.625).to_itype(layout.dbu))
    # as rectangles, so that no polygon has a hole
    top.shapes(layer(METAL4)).insert(sheet.decompose_trapezoids_to_region())
    for y in mesh_rows[1:]:
        square(VIA4, xc, y, VIA)


for column in range(-edge, edge + 1):
    xc = column_x(column)
    top_net = top_of[column]
    reach = {}
    openings = []
    for row in range(-1, ROWS + 1):
        yc = row_y(row)
        if (column, row) not in cells:
            unit(xc, yc, top_net, None, xc)
            continue
        _, bottom_net, slot = cells[(column, row)]
        slot_x = xc + (slot - 3.5) * THRESHOLD_SLOT if columns[column][1] == 'TH' else xc
        unit(xc, yc, top_net, bottom_net, slot_x)
        openings.append((slot_x, yc - 0.6))
        reach[(bottom_net, slot_x)] = max(reach.get((bottom_net, slot_x), yc), yc)
    for index, ((net, slot_x), y_top) in enumerate(sorted(reach.items(), key=lambda item: item[0][1])):
        array_vertical(net, slot_x, y_top - 0.225, index % 2)
    column_shield(xc, openings)

    # TopMetal1 bar over the column and down to its header
    if top_net == 'VSSA':
        box(TOPMETAL1, xc - TM1_WIDTH / 2, row_y(-1) - 2.585, xc + TM1_WIDTH / 2, top_row + 0.63)
    else:
        y_header = header_y[HEADERS.index(top_net)]
        half_bar = TM1_WIDTH / 2 if columns[column][1] == 'TH' else SIGNAL_BAR / 2
        box(TOPMETAL1, xc - half_bar, y_header, xc + half_bar, top_row + 0.63)
        square(TOPMETAL1, xc, y_header, 1.9)
        square(TOPVIA2, xc, y_header, 0.9)

# Buses and placement. The summation bus lies between the threshold-unit rows above it and the
# switch rows below, the comparator's between the switch rows and the comparator. The
# comparator's rails and the summing nodes sit at the far end of its bus, where Metal2 links in
# the gap between the two switch rows join them to the summation bus.
LINKS = {'SP': -1.35, 'SN': -0.45, 'VSSA': 0.45, 'VDDA': 1.35}
comparator_x = -summing_x
mirror_x = {'top': pya.DTrans(), 'switches_XSN': pya.DTrans(pya.DTrans.M0, 0.0, 0.0),
            'switches_XSP': pya.DTrans(pya.DTrans.R180, 0.0, 0.0),
            'comparator': pya.DTrans(pya.DTrans.M0, comparator_x, 0.0)}

# threshold-unit groups centred under their columns where their neighbours leave room
unit_left = {}
edge_x = -1e9
for centre, name, length in sorted(unit_blocks):
    left = max(centre - length / 2, edge_x + 1.0)
    unit_left[name] = left
    mirror_x[name] = pya.DTrans(left, 0.0)
    edge_x = left + length
unit_span = (min(unit_left.values()), edge_x)

spans = {'summer': {}, 'comparator': {}}


def note_span(bus, net, x):
    low, high = spans[bus].get(net, (x, x))
    spans[bus][net] = (min(low, x), max(high, x))


for blk, bus, net, _, xd, yd in drops:
    note_span(bus, net, (mirror_x[blk] * pya.DPoint(xd, yd)).x)
for net, xl in LINKS.items():
    note_span('summer', net, xl)
    note_span('comparator', net, xl)
for net in set(spans['summer']) & set(spans['comparator']):
    if net not in SHARED:
        raise ValueError('%s runs in both buses' % net)

for first, second in PAIRS:
    for bus in spans:
        if first in spans[bus]:
            span = spans[bus][first] + spans[bus][second]
            spans[bus][first] = spans[bus][second] = (min(span), max(span))

# The second net of each pair runs deeper in the bus, so its drops are longer; the first gets
# the same capacitance back as a longer track, um, trimmed on the extracted core. The extension
# runs towards the latch, where the row leaves room under the bus.
TRIM = {'XP.G1P': 12.9, 'XP.G2P': 10.4, 'OP': 32.5, 'O1P': 48.0, 'LP': 5.6, 'XL.DP': 6.3, 'XR.SET': 12.8}
for net, length in TRIM.items():
    low, high = spans['comparator'][net]
    spans['comparator'][net] = (low, high + length)
for bus in spans:
    low = min(l for l, _ in spans[bus].values())
    high = max(h for _, h in spans[bus].values())
    spans[bus]['VSSA'] = (low, high)

# The switching nets of the summation bus share levels where their spans leave room. Each row's
# nets lie nearest that row and the plates between them, so that the Metal2 drops from the
# two rows never overlap and no switch's gate drop runs beside a plate's vertical from the
# array. The units' rails join the others at the bus's ends.
unit_nets = {net for blk, bus, net, _, _, _ in drops if blk.startswith('units')}
switch_nets = {net for blk, bus, net, _, _, _ in drops if blk.startswith('switches')}
if unit_nets & switch_nets:
    raise ValueError('both row kinds reach %s' % sorted(unit_nets & switch_nets))
RAIL_JOINTS = {'VSSA units': 2.0, 'VDDA units': -2.0}
for net, offset in RAIL_JOINTS.items():
    rail = net.split()[0]
    end = spans['summer']['VSSA'][1] + offset if offset > 0 else spans['summer']['VSSA'][0] + offset
    note_span('summer', net, end)
    note_span('summer', rail, end)


def pack(nets):
    levels = []
    for net in sorted(nets, key=lambda n: spans['summer'][n][0]):
        low, high = spans['summer'][net]
        for level in levels:
            if spans['summer'][level[-1]][1] + 1.2 < low:
                level.append(net)
                break
        else:
            levels.append([net])
    return [tuple(level) for level in levels]


switch_levels = pack([n for n in appended['summer'] if n not in unit_nets])
unit_levels = pack([n for n in appended['summer'] if n in unit_nets])


def distances(entries):
    result = [2.0]
    for previous, entry in zip(entries, entries[1:]):
        wide = SHIELD in (previous, entry) or previous in QUIET or entry in QUIET
        result.append(result[-1] + (2 * TRACK_PITCH if wide else TRACK_PITCH))
    return result


summer_entries = SHARED + switch_levels + FIRST['summer'] + unit_levels
comparator_entries = FIRST['comparator'] + appended['comparator'] + SHARED[::-1]
summer_distance = distances(summer_entries)
comparator_distance = distances(comparator_entries)

switch_height = max(layout.cell('switches_' + side).dbbox().top for side in ('XSN', 'XSP'))
unit_height = max(layout.cell(name).dbbox().top for _, name, _ in unit_blocks)
units_y = -unit_height - 1.5
summer_y = units_y - 2.0 - summer_distance[-1]
comparator_y = summer_y - switch_height - 2.0 - comparator_distance[-1]
placement = {'top': pya.DTrans()}
for side, mirror in (('XSN', 1), ('XSP', -1)):
    placement['switches_' + side] = pya.DTrans(pya.DTrans.M0 if mirror > 0 else pya.DTrans.R180, 0.0, summer_y)
for _, name, _ in unit_blocks:
    placement[name] = pya.DTrans(unit_left[name], units_y)
placement['comparator'] = pya.DTrans(pya.DTrans.M0, comparator_x, comparator_y)
box(METAL3, unit_span[0] - 0.5, units_y - 1.0, unit_span[1] + 0.5, units_y + unit_height)
for name, trans in placement.items():
    if name != 'top':
        top.insert(pya.DCellInstArray(layout.cell(name).cell_index(), trans))

track_of = {'summer': {}, 'comparator': {}}
shield_of = {'summer': [], 'comparator': []}
for bus, entries, distance, origin in (('summer', summer_entries, summer_distance, summer_y),
                                       ('comparator', comparator_entries, comparator_distance, comparator_y)):
    for entry, d in zip(entries, distance):
        if entry is SHIELD:
            shield_of[bus].append(origin + d)
        else:
            for net in (entry if isinstance(entry, tuple) else (entry,)):
                track_of[bus][net] = origin + d

# drops, tracks, links, shields and port labels
for blk, bus, net, spec, xd, yd in drops:
    point = placement[blk] * pya.DPoint(xd, yd)
    y = track_of[bus][net]
    if y > point.y:
        box(spec, point.x - 0.1, point.y, point.x + 0.1, y + 0.145)
    else:
        box(spec, point.x - 0.1, y - 0.145, point.x + 0.1, point.y)
    square(VIA2 if spec == METAL2 else VIA3, point.x, y, VIA)
for bus in spans:
    for net, (low, high) in spans[bus].items():
        y = track_of[bus][net]
        box(METAL3, low - 0.2, y - 0.1, max(high + 0.2, low + 0.6), y + 0.1)
for net, xl in LINKS.items():
    low, high = track_of['comparator'][net], track_of['summer'][net]
    box(METAL2, xl - 0.1, low - 0.145, xl + 0.1, high + 0.145)
    square(VIA2, xl, low, VIA)
    square(VIA2, xl, high, VIA)
for net, offset in RAIL_JOINTS.items():
    xj = spans['summer'][net][1] if offset > 0 else spans['summer'][net][0]
    low, high = sorted((track_of['summer'][net], track_of['summer'][net.split()[0]]))
    box(METAL2, xj - 0.1, low - 0.145, xj + 0.1, high + 0.145)
    square(VIA2, xj, low, VIA)
    square(VIA2, xj, high, VIA)
for bus, side in (('summer', 1), ('comparator', -1)):
    low, high = spans[bus]['VSSA']
    joint = high + 1.0 if side > 0 else low - 1.0
    for y in shield_of[bus]:
        box(METAL3, min(low - 0.2, joint - 0.2), y - 0.1, max(high + 0.2, joint + 0.2), y + 0.1)
        square(VIA2, joint, y, VIA)
    vssa = track_of[bus]['VSSA']
    box(METAL3, min(low - 0.2, joint - 0.2), vssa - 0.1, max(high + 0.2, joint + 0.2), vssa + 0.1)
    square(VIA2, joint, vssa, VIA)
    ends = shield_of[bus] + [vssa]
    box(METAL2, joint - 0.1, min(ends) - 0.145, joint + 0.1, max(ends) + 0.145)

ports = subckts[TOP]['ports']
for net in ports:
    bus = 'summer' if net in track_of['summer'] else 'comparator'
    if net not in track_of[bus]:
        raise ValueError('port %s has no track' % net)
    low, _ = spans[bus][net]
    y = track_of[bus][net]
    box(METAL3_PIN, low - 0.2, y - 0.1, low + 0.2, y + 0.1)
    top.shapes(layer(METAL3_PIN)).insert(pya.DText(net, pya.DTrans(low, y)))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
outline = top.dbbox()
print('%s: %d transistors, %d capacitors, %d summation levels, %d comparator tracks, %.1f by %.1f um'
      % (OUTPUT, len(mos), len(caps), len(summer_entries), len(comparator_entries), outline.width(),
         outline.height()))
