# CML divide-by-2 layout

import itertools
import os
import sys

# Device sizes (um), as in cells/cml_div2.spice
FINGERS = 8
FINGER_WIDTH = 2.0
CROSS_FINGERS = 4
CROSS_FINGER_WIDTH = 2.5
LENGTH = 0.13
DUMMY_FINGERS = 1
BIAS_WIDTH = 1.5
LOAD_WIDTH = 2.0
LOAD_LENGTH = 4.0
BIAS_RES_WIDTH = 0.5
BIAS_RES_LENGTH = 5.0
CAP_SIDE = 10.0

# Floorplan (um)
RING = 1.0
RING_GAP = 0.5
DUMMY_GAP = 0.21
LATCH_GAP = 1.0
TIE = 0.8
TIE_GAP = 0.3
LOAD_GAP = 1.0
VSS_HEIGHT = 2.0
VDD_HEIGHT = 2.0
BUS_WIDTH = 0.4
BUS_PITCH = 0.8
CAP_GAP = 6.0
TRACK_WIDTH = 0.2
CROSS_PITCH = 1.2

# Kit geometry of the sg13_lv_nmos PCell at this length
SD_PITCH = 0.51
STRIP_OFFSET = 0.07
STRIP_WIDTH = 0.16
GATE_OFFSET = 0.34
END_WIDTH = 0.30

# Kit geometry of the rppd and cmim PCells
RES_HEAD_NEAR = 0.13
RES_HEAD_FAR = 0.43
CAP_MARGIN = 0.6

# Gate heads, contacts and straps, from the row's edge
HEAD_NEAR = 0.40
HEAD_FAR = 0.74
CUT_NEAR = 0.49
CUT_FAR = 0.65
STRAP_NEAR = 0.46
STRAP_FAR = 0.68
CUT = 0.16
HEAD = 0.30
VIA = 0.19
VIA_PITCH = 0.41
ARRAY_PITCH = 0.48
PAD = 0.29

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, 'build', 'layout', 'cml_div2.gds')


def log(message):
    print(f'cml_div2: {message}', flush=True)


def fail(message):
    print(f'cml_div2: error: {message}', file=sys.stderr, flush=True)
    sys.exit(1)


# Load the kit's PCell library when run outside the KLayout application
try:
    import klayout.db as db
except ImportError:
    import pya as db
if db.Library.library_by_name('SG13_dev') is None:
    kit = os.path.join(os.environ.get('PDK_ROOT', ''), 'ihp-sg13g2', 'libs.tech', 'klayout', 'python')
    sys.path += [kit, os.path.join(kit, 'pycell4klayout-api', 'source', 'python')]
    try:
        import sg13g2_pycell_lib  # noqa: F401
    except ImportError as error:
        fail(f'cannot load the SG13_dev PCells from {kit} ({error}); set PDK_ROOT')
if db.Library.library_by_name('SG13_dev') is None:
    fail('the SG13_dev PCell library is not registered')

layout = db.Layout()
layout.dbu = 0.001
LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0),
    'Metal1': (8, 0), 'Via1': (19, 0), 'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0),
    'Via3': (49, 0), 'Metal4': (50, 0), 'Via4': (66, 0), 'Metal5': (67, 0), 'TopMetal1': (126, 0),
    'PolyRes': (128, 0), 'MIM': (36, 0),
}
BODY = {'nmos': 'Activ', 'ptap1': 'Activ', 'rppd': 'PolyRes', 'cmim': 'MIM'}
METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5']
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                            snap(max(x1, x2)), snap(max(y1, y2))))


def microns(value):
    return float(value.rstrip('u'))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        log(f'placing the kit PCell {name} ' + ' '.join(f'{k}={v}' for k, v in params.items()))
        cell = layout.create_cell(name, 'SG13_dev', params)
        if cell is None or cell.bbox().empty():
            fail(f'the kit PCell {name} {params} could not be made')

        # Check the drawn body, because the kit draws something even for sizes it refuses
        body = db.Region(cell.begin_shapes_rec(layer[BODY[name]])).bbox().to_dtype(layout.dbu)
        width, length = microns(params['w']), microns(params['l'])
        if name == 'nmos':
            drawn, wanted = [body.height()], [width / int(params['ng'])]
        else:
            drawn, wanted = [body.width(), body.height()], [width, length]
        if any(abs(a - b) > 0.001 for a, b in zip(drawn, wanted)):
            fail(f'the kit PCell {name} {params} drew a body of {drawn} um instead of {wanted} um')
        pcells[key] = cell
    return pcells[key]


def nmos(width, fingers):
    return pcell('nmos', w=f'{width * fingers:g}u', l=f'{LENGTH:g}u', ng=str(fingers))


def place(parent, child, x, y, mirror=False):
    transform = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(snap(x), snap(y)))
    parent.insert(db.DCellInstArray(child.cell_index(), transform))


def via_stack(cell, x, y, bottom, top, columns=1, rows=1):
    low, high = METALS.index(bottom), METALS.index(top)
    pitch = ARRAY_PITCH if columns > 3 and rows > 3 else VIA_PITCH
    half_x = (PAD + (columns - 1) * pitch) / 2
    half_y = (PAD + (rows - 1) * pitch) / 2
    for level in range(low, high):
        for column in range(columns):
            for row in range(rows):
                cx = x + (column - (columns - 1) / 2) * pitch
                cy = y + (row - (rows - 1) / 2) * pitch
                rect(cell, f'Via{level + 1}', cx - VIA / 2, cy - VIA / 2, cx + VIA / 2, cy + VIA / 2)
    for level in range(low, high + 1):
        # Stretch a lone middle pad along y to meet the minimum metal area.
        grow = 0.115 if low < level < high and columns == rows == 1 else 0
        rect(cell, METALS[level], x - half_x, y - half_y - grow, x + half_x, y + half_y + grow)


def via_array(cell, x1, y1, x2, y2, bottom, top):
    columns = max(1, int((x2 - x1 - PAD) / ARRAY_PITCH) + 1)
    rows = max(1, int((y2 - y1 - PAD) / ARRAY_PITCH) + 1)
    via_stack(cell, (x1 + x2) / 2, (y1 + y2) / 2, bottom, top, columns, rows)


def vertical(cell, x, y1, y2, pads=()):
    rect(cell, 'Metal3', x - TRACK_WIDTH / 2, min(y1, y2) - PAD / 2, x + TRACK_WIDTH / 2, max(y1, y2) + PAD / 2)

    # Fill between via pads that would leave a notch in the wire's edge
    pads = sorted(pads)
    for lower, upper in zip(pads, pads[1:]):
        if upper - lower < PAD + 0.21:
            rect(cell, 'Metal3', x - PAD / 2, lower, x + PAD / 2, upper)


def label(cell, name, metal, x, y):
    number = LAYERS[metal][0]
    cell.shapes(layout.layer(number, 2)).insert(db.DBox(snap(x) - 0.1, snap(y) - 0.1, snap(x) + 0.1, snap(y) + 0.1))
    cell.shapes(layout.layer(number, 25)).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))


# Order of the units of a pair in a row
# Each unit is two fingers around a shared drain. The order with the closest centroids is used, then one that starts
# and ends on different devices, so that both drains see the same row ends, then the most interleaved one.
def unit_order(units):
    best = None
    for a in itertools.combinations(range(2 * units), units):
        order = ''.join('A' if i in a else 'B' for i in range(2 * units))
        offset = abs(sum(a) / units - (2 * units - 1) / 2)
        alike = sum(left == right for left, right in zip(order, order[1:]))
        key = (round(offset, 6), order[0] == order[-1], alike, order)
        best = key if best is None else min(best, key)
    return best[3], best[0]


UNIT_PITCH = 2 * SD_PITCH
UNIT_WIDTH = END_WIDTH + 2 * SD_PITCH
DUMMY_WIDTH = END_WIDTH + DUMMY_FINGERS * SD_PITCH


class Row:
    def __init__(self, name, fingers, width, y):
        if fingers % 2:
            fail(f'the {name} row needs an even finger count, because it is drawn in units of two fingers')
        self.name, self.width, self.y = name, width, y
        self.units = fingers
        self.order, self.offset = unit_order(fingers // 2)
        self.length = (self.units - 1) * UNIT_PITCH + UNIT_WIDTH
        self.x = CENTER - self.length / 2

    def track(self, name):
        return self.y + self.width * {'a': 0.1, 's': 0.5, 'b': 0.9}[name]

    def strap(self, side):
        middle = (STRAP_NEAR + STRAP_FAR) / 2
        return self.y - middle if side == 'bottom' else self.y + self.width + middle

    def gate(self, index):
        return self.x + GATE_OFFSET + index * SD_PITCH

    def top(self):
        return self.y + self.width + HEAD_FAR + TIE_GAP


# Latch floorplan, local coordinates, rows centred on one line
WIDEST = max(FINGERS, CROSS_FINGERS)
CENTER = RING + RING_GAP + DUMMY_WIDTH + DUMMY_GAP + ((WIDEST - 1) * UNIT_PITCH + UNIT_WIDTH) / 2
LATCH_WIDTH = 2 * CENTER
ROWS = {}
row_y = RING + TIE_GAP + HEAD_FAR
for row_name, fingers, width in (('clock', FINGERS, FINGER_WIDTH), ('data', FINGERS, FINGER_WIDTH),
                                 ('cross', CROSS_FINGERS, CROSS_FINGER_WIDTH)):
    ROWS[row_name] = Row(row_name, fingers, width, row_y)
    row_y = ROWS[row_name].top() + TIE + TIE_GAP + HEAD_FAR
RING_TOP_Y = ROWS['cross'].top()
LOAD_Y = RING_TOP_Y + RING + 1.0
VDD_Y = LOAD_Y + LOAD_LENGTH + RES_HEAD_NEAR

# Metal3 columns by gate position in the widest row, each pair mirrored about the centre line
LAST = 2 * WIDEST - 1
if FINGERS < 8:
    fail('FINGERS must be at least 8, so that the clock and data rows carry their eight columns')
GATE_INDEX = {'track': 0, 'ckt': 2, 'in1': 4, 'out1': 6, 'out2': LAST - 6, 'in2': LAST - 4, 'ckh': LAST - 2,
              'hold': LAST}
COLUMNS = {name: CENTER - ((WIDEST - 1) * UNIT_PITCH + UNIT_WIDTH) / 2 + GATE_OFFSET + LENGTH / 2
           + index * SD_PITCH for name, index in GATE_INDEX.items()}

# Vias of each column: a row's strap or track, or the load
COLUMN_VIAS = {
    'ckt': [('clock', 'bottom')],
    'ckh': [('clock', 'top')],
    'track': [('clock', 'a'), ('data', 's')],
    'hold': [('clock', 'b'), ('cross', 's')],
    'in1': [('data', 'bottom')],
    'in2': [('data', 'top')],
    'out1': [('data', 'a'), ('cross', 'a'), ('cross', 'top'), ('load', None)],
    'out2': [('data', 'b'), ('cross', 'b'), ('cross', 'bottom'), ('load', None)],
}

# Check that each gate strap reaches its columns
for column_name, vias in COLUMN_VIAS.items():
    for row_name, place_name in vias:
        row = ROWS.get(row_name)
        if place_name in ('top', 'bottom') and not (
                row.gate(0) + LENGTH / 2 <= COLUMNS[column_name] <= row.gate(2 * row.units - 1) + LENGTH / 2):
            fail(f'the {column_name} column misses the {place_name} gate strap of the {row_name} row')

# Tracks between the latches, over the data rows
CROSS_TRACKS = [ROWS['data'].y + FINGER_WIDTH / 2 + CROSS_PITCH * (index - 1.5) for index in range(4)]


def unit(width):
    cell = nmos(width, 2)

    # Check the kit's finger geometry that the wiring assumes
    poly = db.Region(cell.begin_shapes_rec(layer['GatPoly'])).merged()
    gates = sorted(round(polygon.bbox().left * layout.dbu, 3) for polygon in poly.each())
    expected = [round(GATE_OFFSET + finger * SD_PITCH, 3) for finger in range(2)]
    if gates != expected:
        fail(f'the nmos PCell puts its gates at {gates} um, the wiring expects {expected}')
    contacts = db.Region(cell.begin_shapes_rec(layer['Cont']))
    for strip in range(3):
        left = STRIP_OFFSET + strip * SD_PITCH
        window = db.Region(db.DBox(left, 0, left + STRIP_WIDTH, width).to_itype(layout.dbu))
        if contacts.interacting(window).is_empty():
            fail(f'the nmos PCell at {width:g} um a finger draws no contacts on strip {strip}')
    return cell


def draw_dummy(cell, x, y, width, ring_x):
    place(cell, nmos(width, DUMMY_FINGERS), x, y)
    rect(cell, 'GatPoly', x + GATE_OFFSET - 0.1, y - HEAD_FAR, x + DUMMY_WIDTH - GATE_OFFSET + 0.1, y - HEAD_NEAR)
    for finger in range(DUMMY_FINGERS):
        gate = x + GATE_OFFSET + finger * SD_PITCH
        rect(cell, 'GatPoly', gate, y - HEAD_NEAR, gate + LENGTH, y)
        center = gate + LENGTH / 2
        rect(cell, 'Cont', center - CUT / 2, y - CUT_FAR, center + CUT / 2, y - CUT_NEAR)
    for strip in range(DUMMY_FINGERS + 1):
        left = x + STRIP_OFFSET + strip * SD_PITCH
        rect(cell, 'Metal1', left, y - STRAP_FAR, left + STRIP_WIDTH, y)
    rect(cell, 'Metal1', min(ring_x, x + STRIP_OFFSET), y - STRAP_FAR,
         max(ring_x, x + DUMMY_WIDTH - STRIP_OFFSET), y - STRAP_NEAR)


def draw_row(cell, row):
    unit_cell = unit(row.width)
    gates = {'A': [], 'B': []}
    taps = {'s': [], 'a': [], 'b': []}
    for index, device in enumerate(row.order):
        x = row.x + index * UNIT_PITCH
        place(cell, unit_cell, x, row.y)
        for finger in range(2):
            gates[device].append(x + GATE_OFFSET + finger * SD_PITCH)
        taps[device.lower()].append(x + SD_PITCH + STRIP_OFFSET + STRIP_WIDTH / 2)
    for strip in range(row.units + 1):
        taps['s'].append(row.x + strip * UNIT_PITCH + STRIP_OFFSET + STRIP_WIDTH / 2)
    for name, xs in taps.items():
        for x in xs:
            via_stack(cell, x, row.track(name), 'Metal1', 'Metal2')

    # Contact the A gates below the row and the B gates above it, and strap each set on Metal1
    # Each finger gets its own poly head rather than a shared poly bar, which would load the gate net. Both straps
    # run the row's full length, so that the two gate nets see the same strap.
    first, last = row.gate(0), row.gate(2 * row.units - 1) + LENGTH
    for device, side, sign in (('A', 'bottom', -1), ('B', 'top', 1)):
        edge = row.y if sign < 0 else row.y + row.width
        near, far = edge + sign * HEAD_NEAR, edge + sign * HEAD_FAR
        for gate in gates[device]:
            center = gate + LENGTH / 2
            rect(cell, 'GatPoly', gate, edge, gate + LENGTH, near)
            rect(cell, 'GatPoly', center - HEAD / 2, near, center + HEAD / 2, far)
            rect(cell, 'Cont', center - CUT / 2, edge + sign * CUT_NEAR, center + CUT / 2, edge + sign * CUT_FAR)
        rect(cell, 'Metal1', first + LENGTH / 2 - CUT / 2 - 0.05, edge + sign * STRAP_NEAR,
             last - LENGTH / 2 + CUT / 2 + 0.05, edge + sign * STRAP_FAR)

    # Tie the dummies to the ring
    draw_dummy(cell, row.x - DUMMY_GAP - DUMMY_WIDTH, row.y, row.width, RING / 2)
    draw_dummy(cell, row.x + row.length + DUMMY_GAP, row.y, row.width, LATCH_WIDTH - RING / 2)
    return taps


def draw_latch(cell):
    log('drawing the latch')

    # Draw the substrate ring
    height = RING_TOP_Y + RING
    for x, y, width, length in ((0, 0, LATCH_WIDTH, RING), (0, RING_TOP_Y, LATCH_WIDTH, RING),
                                (0, RING, RING, RING_TOP_Y - RING),
                                (LATCH_WIDTH - RING, RING, RING, RING_TOP_Y - RING)):
        place(cell, pcell('ptap1', w=f'{width:g}u', l=f'{length:g}u'), x, y)
    inset = 0.08
    rect(cell, 'Metal1', inset, inset, LATCH_WIDTH - inset, RING - inset)
    rect(cell, 'Metal1', inset, RING_TOP_Y + inset, LATCH_WIDTH - inset, height - inset)
    rect(cell, 'Metal1', inset, inset, RING - inset, height - inset)
    rect(cell, 'Metal1', LATCH_WIDTH - RING + inset, inset, LATCH_WIDTH - inset, height - inset)

    # Tie the substrate between the rows too, which shields one row's gate straps from the next
    for row in (ROWS['clock'], ROWS['data']):
        y = row.top()
        place(cell, pcell('ptap1', w=f'{LATCH_WIDTH - 2 * RING:g}u', l=f'{TIE:g}u'), RING, y)
        rect(cell, 'Metal1', RING - inset, y + inset, LATCH_WIDTH - RING + inset, y + TIE - inset)

    # Place the clock switches, data pair and cross pair
    taps = {name: draw_row(cell, row) for name, row in ROWS.items()}

    # Join the clock row's sources to the ring
    center = ROWS['clock'].track('s')
    taps['clock']['s'] += [RING / 2, LATCH_WIDTH - RING / 2]
    for x in (RING / 2, LATCH_WIDTH - RING / 2):
        via_stack(cell, x, center, 'Metal1', 'Metal2')

    # Place the loads over their output columns
    offset = max(abs(COLUMNS['out1'] - CENTER), (LOAD_WIDTH + LOAD_GAP) / 2)
    for name, sign in (('out1', -1), ('out2', 1)):
        x = CENTER + sign * offset - LOAD_WIDTH / 2
        place(cell, pcell('rppd', w=f'{LOAD_WIDTH:g}u', l=f'{LOAD_LENGTH:g}u', b='0'), x, LOAD_Y)
        if not x + 0.02 + PAD / 2 <= COLUMNS[name] <= x + LOAD_WIDTH - 0.02 - PAD / 2:
            fail(f'the {name} column misses its load contact; move the loads')

    # Run the Metal3 columns, each with its vias and the span it must cover
    load_head = LOAD_Y - (RES_HEAD_NEAR + RES_HEAD_FAR) / 2
    data = ROWS['data']
    spans = {'ckt': [0], 'ckh': [0], 'track': [], 'hold': [],
             'in1': [data.strap('bottom'), data.strap('top')] + CROSS_TRACKS,
             'in2': [data.strap('bottom'), data.strap('top')] + CROSS_TRACKS,
             'out1': [data.track('a'), load_head] + CROSS_TRACKS,
             'out2': [data.track('a'), load_head] + CROSS_TRACKS}
    for name, vias in COLUMN_VIAS.items():
        x = COLUMNS[name]
        pads = list(CROSS_TRACKS) if name.startswith(('in', 'out')) else []
        for row_name, place_name in vias:
            if row_name == 'load':
                y, bottom = load_head, 'Metal1'
            elif place_name in ('top', 'bottom'):
                y, bottom = ROWS[row_name].strap(place_name), 'Metal1'
            else:
                y, bottom = ROWS[row_name].track(place_name), 'Metal2'
                taps[row_name][place_name].append(x)
            via_stack(cell, x, y, bottom, 'Metal3')
            pads.append(y)
        vertical(cell, x, min(pads + spans[name]), max(pads + spans[name]), pads)

    # Draw the tracks over each row, the two drain tracks alike in length
    for name, row in ROWS.items():
        drains = taps[name]['a'] + taps[name]['b']
        for track, xs in (('s', taps[name]['s']), ('a', drains), ('b', drains)):
            y = row.track(track)
            rect(cell, 'Metal2', min(xs) - PAD / 2, y - TRACK_WIDTH / 2, max(xs) + PAD / 2, y + TRACK_WIDTH / 2)


# Nets of each latch's terminals
MASTER = {'in1': 'QN', 'in2': 'QP', 'out1': 'MN', 'out2': 'MP', 'ckt': 'GATEP', 'ckh': 'GATEN'}
SLAVE = {'in1': 'MP', 'in2': 'MN', 'out1': 'QN', 'out2': 'QP', 'ckt': 'GATEN', 'ckh': 'GATEP'}
CROSS_ORDER = ['MP', 'QP', 'MN', 'QN']
HALF = LATCH_WIDTH + LATCH_GAP / 2
BUS_Y = {'GATEP': -VSS_HEIGHT - BUS_PITCH, 'GATEN': -VSS_HEIGHT - 2 * BUS_PITCH}
CAP_TOP = BUS_Y['GATEN'] - BUS_WIDTH / 2 - 1.0


def master_x(local):
    return local - HALF


def slave_x(local):
    return HALF - local


def draw_cross(cell):
    log('joining the latches')
    ends = {}
    for nets, to_x in ((MASTER, master_x), (SLAVE, slave_x)):
        for terminal in ('in1', 'in2', 'out1', 'out2'):
            net, x = nets[terminal], to_x(COLUMNS[terminal])
            y = CROSS_TRACKS[CROSS_ORDER.index(net)]
            via_stack(cell, x, y, 'Metal3', 'Metal4')
            ends.setdefault(net, []).append(x)

    # Give each pair of tracks the same length, and run QP and QN on to the right edge
    for pair, right in ((('MP', 'MN'), None), (('QP', 'QN'), HALF)):
        left = min(min(ends[net]) for net in pair) - PAD / 2
        stop = right if right is not None else max(max(ends[net]) for net in pair) + PAD / 2
        for net in pair:
            y = CROSS_TRACKS[CROSS_ORDER.index(net)]
            rect(cell, 'Metal4', left, y - TRACK_WIDTH / 2, stop, y + TRACK_WIDTH / 2)

    # Shield the outer tracks, so that every track has two neighbours
    rings = [to_x(x) for to_x in (master_x, slave_x) for x in (RING / 2, LATCH_WIDTH - RING / 2)]
    for y in (CROSS_TRACKS[0] - CROSS_PITCH, CROSS_TRACKS[-1] + CROSS_PITCH):
        rect(cell, 'Metal4', min(rings) - PAD / 2, y - TRACK_WIDTH / 2, max(rings) + PAD / 2, y + TRACK_WIDTH / 2)
        for x in rings:
            via_stack(cell, x, y, 'Metal1', 'Metal4')
    return ends


def draw_clock(cell):
    log('drawing the clock coupling and bias')
    drops = {'GATEP': [], 'GATEN': []}
    for nets, to_x in ((MASTER, master_x), (SLAVE, slave_x)):
        for terminal in ('ckt', 'ckh'):
            net, x = nets[terminal], to_x(COLUMNS[terminal])
            vertical(cell, x, BUS_Y[net], 0)
            via_stack(cell, x, BUS_Y[net], 'Metal3', 'Metal4')
            drops[net].append(x)

    # Place the coupling capacitors, top plate on the clock input
    cap = pcell('cmim', w=f'{CAP_SIDE:g}u', l=f'{CAP_SIDE:g}u')
    cap_y = CAP_TOP - CAP_SIDE - CAP_MARGIN
    for net, sign, port in (('GATEP', -1, 'CKP'), ('GATEN', 1, 'CKN')):
        inner = sign * CAP_GAP / 2
        origin = inner + CAP_MARGIN if sign > 0 else inner - CAP_SIDE - CAP_MARGIN
        place(cell, cap, origin, cap_y)
        label(cell, port, 'TopMetal1', origin + CAP_SIDE / 2, cap_y + CAP_SIDE / 2)
        tab = inner + sign * 0.7
        rect(cell, 'Metal5', tab - 0.5, CAP_TOP - 0.1, tab + 0.5, BUS_Y[net] + 0.3)
        via_stack(cell, tab, BUS_Y[net], 'Metal4', 'Metal5', columns=2)
        drops[net].append(tab)

    # Place the bias resistors from IB to each switch gate
    resistor = pcell('rppd', w=f'{BIAS_RES_WIDTH:g}u', l=f'{BIAS_RES_LENGTH:g}u', b='0')
    head = BUS_Y['GATEN'] - 1.0
    res_y = head - BIAS_RES_LENGTH - (RES_HEAD_NEAR + RES_HEAD_FAR) / 2
    inner = 1.3
    for net, sign in (('GATEP', -1), ('GATEN', 1)):
        origin = inner if sign > 0 else -inner - BIAS_RES_WIDTH
        place(cell, resistor, origin, res_y)
        x = origin + BIAS_RES_WIDTH / 2
        via_stack(cell, x, head, 'Metal1', 'Metal3')
        vertical(cell, x, head, BUS_Y[net])
        via_stack(cell, x, BUS_Y[net], 'Metal3', 'Metal4')
        drops[net].append(x)

    # Run the gate buses on Metal4
    for net, xs in drops.items():
        y = BUS_Y[net]
        rect(cell, 'Metal4', min(xs) - PAD / 2, y - BUS_WIDTH / 2, max(xs) + PAD / 2, y + BUS_WIDTH / 2)

    # Place the diode-connected mirror input between the resistors' lower heads
    low, high = res_y - RES_HEAD_FAR, res_y - RES_HEAD_NEAR
    device_y = res_y + 0.1
    x = -(END_WIDTH + SD_PITCH) / 2
    place(cell, nmos(BIAS_WIDTH, 1), x, device_y)
    rect(cell, 'Metal1', -inner - BIAS_RES_WIDTH + 0.02, low, inner + BIAS_RES_WIDTH - 0.02, high)
    gate = x + GATE_OFFSET
    rect(cell, 'GatPoly', gate, high, gate + LENGTH, device_y)
    rect(cell, 'GatPoly', gate + LENGTH / 2 - 0.15, low, gate + LENGTH / 2 + 0.15, high)
    rect(cell, 'Cont', gate + LENGTH / 2 - CUT / 2, (low + high - CUT) / 2, gate + LENGTH / 2 + CUT / 2,
         (low + high + CUT) / 2)
    drain = x + SD_PITCH + STRIP_OFFSET
    rect(cell, 'Metal1', drain, low, drain + STRIP_WIDTH, device_y)
    label(cell, 'IB', 'Metal1', 0.5 * (inner + BIAS_RES_WIDTH + drain + STRIP_WIDTH), (low + high) / 2)

    # Tie the source to a local tap, and the tap to the VSS strap
    source = x + STRIP_OFFSET
    tap_y = device_y + BIAS_WIDTH + 0.4
    place(cell, pcell('ptap1', w='1.2u', l='1u'), -0.6, tap_y)
    rect(cell, 'Metal1', source, device_y, source + STRIP_WIDTH, tap_y + 0.5)
    rect(cell, 'Metal1', -0.52, tap_y + 0.08, 0.52, tap_y + 0.92)
    via_stack(cell, 0, tap_y + 0.5, 'Metal1', 'Metal3', columns=2)
    rect(cell, 'Metal3', -0.35, tap_y + 0.3, 0.35, -VSS_HEIGHT + 0.7)
    via_stack(cell, 0, -VSS_HEIGHT + 0.45, 'Metal2', 'Metal3', columns=2)


def draw_supplies(cell):
    log('drawing the supply straps')

    # Lay VSS over the bottom of both rings, and VDD over the loads' upper heads
    rect(cell, 'Metal1', -HALF, -VSS_HEIGHT, HALF, RING - 0.08)
    rect(cell, 'Metal2', -HALF, -VSS_HEIGHT, HALF, RING - 0.08)
    via_array(cell, -HALF + 0.2, -VSS_HEIGHT + 0.1, HALF - 0.2, -0.1, 'Metal1', 'Metal2')
    label(cell, 'VSS', 'Metal2', HALF - 1.0, -VSS_HEIGHT / 2)

    top = VDD_Y + VDD_HEIGHT
    rect(cell, 'Metal1', -HALF, VDD_Y, HALF, top)
    rect(cell, 'Metal2', -HALF, VDD_Y, HALF, top)
    via_array(cell, -HALF + 0.2, VDD_Y + 0.5, HALF - 0.2, top - 0.1, 'Metal1', 'Metal2')
    label(cell, 'VDD', 'Metal2', HALF - 1.0, top - VDD_HEIGHT / 2)


def main():
    for row in ROWS.values():
        log(f'{row.name} row: 2 x {row.units} fingers of {row.width:g} um, units {row.order}, '
            f'centroids {row.offset:g} units apart')
    top = layout.create_cell('cml_div2')
    latch = layout.create_cell('cml_div2_latch')
    draw_latch(latch)

    # Place the master on the left and the slave mirrored on the right
    place(top, latch, -HALF, 0)
    place(top, latch, HALF, 0, mirror=True)
    ends = draw_cross(top)
    draw_clock(top)
    draw_supplies(top)

    # Label the ports, and the internal nodes that benches set
    for net in ('QP', 'QN', 'MP', 'MN'):
        y = CROSS_TRACKS[CROSS_ORDER.index(net)]
        x = HALF - 0.3 if net.startswith('Q') else min(ends[net])
        label(top, net, 'Metal4', x, y)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = top.dbbox()
    log(f'wrote {os.path.relpath(OUTPUT, ROOT)}, {box.width():.2f} x {box.height():.2f} um')


main()
