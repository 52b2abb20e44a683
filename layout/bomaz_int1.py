# ------------------------------------------------------------------------------------------
# bomaz_int1.py   First integrator layout from the kit's PCells
# ------------------------------------------------------------------------------------------
import os
import sys

KIT = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout/python')
sys.path += [KIT, os.path.join(KIT, 'pycell4klayout-api/source/python')]
import klayout.db as db      # noqa: E402
import sg13g2_pycell_lib     # noqa: E402,F401  registers the SG13_dev library

OUT = sys.argv[1] if len(sys.argv) > 1 else 'build/layout/bomaz_int1.gds'

# ---- sizes (um) ---------------------------------------------------------------------------

UNIT = 12.91                 # cap_cmim side, 0.25 pF
GAP  = 5.0                   # between units: one TopMetal1 track and its clearances

# Capacitor array, top row first: S = Cs1, C = Ci1, X = x1 load, D = dummy.
ARRAY = ['DDDDDD',
         'DCCCXD',
         'DCSSCD',
         'DXCCCD',
         'DDDDDD']
PLATES = {'S': ('vg', 'cs'), 'C': ('vg', 'f1'), 'X': ('cx', 'vss'), 'D': ('vss', 'vss')}

# Top-plate tracks on TopMetal1 in the gaps under each row. No cx track runs beside a vg
# plate: the lower x1 load unit leaves the array on its own path below it.
TOP_TRACKS = [
    # gap  net   columns (None: on to the riser)
    (0,   'cx', 4, None),
    (1,   'vg', 1, 3),
    (2,   'vg', 2, None),
]

# Transmission gates, array side first; a dummy has a = b.
L_SWITCH = 0.13
SWITCHES = [
    # name    a      b     en     enb     wn     wp    fingers
    ('sin',  'vin', 'cs', 'p1',  'p1b',  16.0, 16.0, 2),
    ('saz',  'vg',  'x1', 'p1e', 'p1eb', 4.0,  4.0,  1),
    ('sci',  'f1',  'x1', 'p2',  'p2b',  8.0,  8.0,  1),
    ('scx',  'cx',  'x1', 'p1e', 'p1eb', 8.0,  8.0,  1),
    ('srst', 'f1',  'vg', 'rst', 'rstb', 1.0,  1.0,  1),
]
SWITCH_ROOM = 12.0           # the switches and six more small transistors

# Cascode inverter: each column holds a PMOS over an NMOS of the same length.
INVERTER = [
    # name   row  left    gate   right  w     l    fingers
    ('MP1', 'p', 'vdda', 'vgi', 'sp',  6.2,  2.0, 1),
    ('MN1', 'n', 'vss',  'vgi', 'sn',  1.55, 2.0, 1),
    ('MP2', 'p', 'sp',   'vbp', 'x1',  72.0, 2.0, 6),
    ('MN2', 'n', 'sn',   'vbn', 'x1',  36.0, 2.0, 6),
]

# Tracks, bottom first. A P terminal drops to a track below an N terminal's in the same
# column, so sn and vbn stay under sp and vbp; x1 keeps away from vg, vgi and f1.
CHANNEL  = ['vbn', 'x1', 'cx', 'sn', 'vgi', 'f1', 'vg', 'cs', 'vin', 'sp', 'vbp']
N_GATES  = ['rst', 'p2e', 'p2', 'p1e', 'p1']  # under the vss rail, top first
P_GATES  = ['rstb', 'p2eb', 'p2b', 'p1eb', 'p1b']  # over the vdda rail, bottom first
RISERS   = ['cx', 'vss', 'vg', 'f1', 'cs']    # Metal4, beside the array, left first
PORTS    = ('vdda vss vin cs x1 vg vgi vbn vbp p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb').split()

PITCH    = 0.8               # Metal3 track pitch
TRACK_W  = 0.3
COLUMN   = 0.8               # space between transistor columns
RISER_W  = 0.8
RISER_PITCH = 2.5

# ---- layout and helpers -------------------------------------------------------------------

layout = db.Layout()
layout.technology_name = 'sg13g2'
layout.dbu = 0.001
top = layout.create_cell('bomaz_int1')

LAYERS = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Metal1': (8, 0), 'Metal2': (10, 0),
          'Metal3': (30, 0), 'Metal4': (50, 0), 'Metal5': (67, 0), 'TopVia1': (125, 0),
          'TopMetal1': (126, 0), 'NWell': (31, 0)}
LABELS = {'Metal1': (8, 25), 'Metal3': (30, 25), 'TopMetal1': (126, 25)}


def layer(name, table=LAYERS):
    return layout.layer(*table[name])


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(name, x1, y1, x2, y2, width):
    """A straight wire from (x1, y1) to (x2, y2), its ends squared off by half its width."""
    assert x1 == x2 or y1 == y2, 'wires are straight'
    h = width / 2
    box(name, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


def place(name, params, x, y, rotate=False):
    cell = layout.create_cell(name, 'SG13_dev', params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, 90 if rotate else 0,
                                                                  False, x, y)))
    return cell


def via(bottom, top_layer, x, y, rotate=False, n=1):
    place('via_stack', {'b_layer': bottom, 't_layer': top_layer, 'vn_columns': n,
                        'vn_rows': n}, x, y, rotate)


def label(name, net, x, y):
    top.shapes(layer(name, LABELS)).insert(db.DText(net, db.DTrans(x, y)))


def shapes_x(cell, name):
    """x spans of a PCell's shapes on one layer, left first."""
    region = db.Region(cell.begin_shapes_rec(layer(name))).merged()
    return sorted((p.bbox().left * layout.dbu, p.bbox().right * layout.dbu)
                  for p in region.each())


# Every connection point of a net, for the tracks and risers drawn last.
points = {}


def attach(net, x, y):
    points.setdefault(net, []).append((x, y))


# ---- capacitor array ----------------------------------------------------------------------

STEP = UNIT + GAP
ROWS, COLS = len(ARRAY), len(ARRAY[0])
array_right = COLS * STEP - GAP


def unit_origin(r, c):
    return c * STEP, (ROWS - 1 - r) * STEP


def gap_bottom(g):
    return unit_origin(g + 1, 0)[1] + UNIT


riser_x = {net: array_right + 4.0 + i * RISER_PITCH for i, net in enumerate(RISERS)}

for r, row in enumerate(ARRAY):
    for c, kind in enumerate(row):
        x, y = unit_origin(r, c)
        place('cmim', {'w': '%gu' % UNIT, 'l': '%gu' % UNIT}, x, y)
        top_net, bottom_net = PLATES[kind]
        cx = x + UNIT / 2

        # top plate to a TopMetal1 track above or below
        for g, net, first, last in TOP_TRACKS:
            if net == top_net and first <= c <= (last or COLS) and g in (r - 1, r):
                edge = y + UNIT - 0.155 if g < r else y + 0.155
                box('TopMetal1', cx - 1.5, edge, cx + 1.5, gap_bottom(g) + GAP / 2)

        # bottom plate down a Metal4 stub to its Metal3 track in the gap below
        if bottom_net != 'vss':
            nets = sorted({PLATES[k][1] for k in row} - {'vss'})
            ty = gap_bottom(r) + 0.5 + 0.8 * nets.index(bottom_net)
            sx = cx + 3.0
            box('Metal5', sx - 0.5, y - 1.6, sx + 0.5, y)
            via('Metal4', 'Metal5', sx, y - 1.1)
            wire('Metal4', sx, y - 1.1, sx, ty, 0.5)
            via('Metal3', 'Metal4', sx, ty)
            attach(('m3', r, bottom_net), sx, ty)

        # vss bottoms joined in Metal5 across the gaps
        if bottom_net == 'vss':
            for dr, dc in ((0, 1), (1, 0)):
                if r + dr < ROWS and c + dc < COLS and PLATES[ARRAY[r + dr][c + dc]][1] == 'vss':
                    if dc:
                        box('Metal5', x + UNIT, y - 0.6, x + STEP, y + UNIT + 0.6)
                    else:
                        box('Metal5', x - 0.6, y - GAP, x + UNIT + 0.6, y)

        # Dummy plates tied together on the array's outer edge: with both plates on vss,
        # LVS drops each dummy as a shorted device.
        if kind == 'D':
            if r in (0, ROWS - 1):
                sign = 1 if r == 0 else -1
                edge = y + UNIT if r == 0 else y
                ex, ey = cx, edge + sign * 1.3
                box('Metal5', cx - 1.0, edge, cx + 1.0, edge + sign * 2.1)
                box('TopMetal1', cx - 1.0, edge - sign * 1.0, cx + 1.0, edge + sign * 2.0)
            else:
                sign = 1 if c == COLS - 1 else -1
                edge = x + UNIT if c == COLS - 1 else x
                cy = y + UNIT / 2
                ex, ey = edge + sign * 1.3, cy
                box('Metal5', edge, cy - 1.0, edge + sign * 2.1, cy + 1.0)
                box('TopMetal1', edge - sign * 1.0, cy - 1.0, edge + sign * 2.0, cy + 1.0)
            box('TopVia1', ex - 0.21, ey - 0.21, ex + 0.21, ey + 0.21)

# top-plate tracks
for g, net, first, last in TOP_TRACKS:
    ty = gap_bottom(g) + GAP / 2
    end = riser_x[net] if last is None else unit_origin(0, last)[0] + UNIT / 2
    wire('TopMetal1', unit_origin(0, first)[0] + UNIT / 2, ty, end, ty, 1.64)
    if last is None:
        via('Metal4', 'TopMetal1', riser_x[net], ty, n=2)
        attach(net, riser_x[net], ty)

# lower x1 load unit: left into the column gap, down past the ring, along under the array
r, c = next((r, c) for r in range(ROWS - 1, -1, -1) for c in range(COLS) if ARRAY[r][c] == 'X')
x, y = unit_origin(r, c)
path = [(x + 1.0, y + UNIT / 2), (x - GAP / 2, y + UNIT / 2), (x - GAP / 2, -5.0),
        (riser_x['cx'], -5.0)]
for (x1, y1), (x2, y2) in zip(path, path[1:]):
    wire('TopMetal1', x1, y1, x2, y2, 1.64)
via('Metal4', 'TopMetal1', riser_x['cx'], -5.0, n=2)
attach('cx', riser_x['cx'], -5.0)

# bottom-plate tracks
for key in [k for k in points if isinstance(k, tuple)]:
    _, r, net = key
    ty = points[key][0][1]
    wire('Metal3', min(x for x, _ in points[key]), ty, riser_x[net], ty, TRACK_W)
    via('Metal3', 'Metal4', riser_x[net], ty)
    attach(net, riser_x[net], ty)
    del points[key]

x, y = unit_origin(ROWS - 1, COLS - 1)
vss_y = y + UNIT / 2 + 3.0
box('Metal5', x + UNIT, vss_y - 0.5, riser_x['vss'] + 0.5, vss_y + 0.5)
via('Metal4', 'Metal5', riser_x['vss'], vss_y, n=2)
attach('vss', riser_x['vss'], vss_y)

# ---- transistors --------------------------------------------------------------------------

# Rows about the array's middle: the P row over the channel, the N row under it.
height_p = max([wp / ng for *_, wp, ng in SWITCHES] +
               [w / ng for _, row, *_, w, l, ng in INVERTER if row == 'p'])
height_n = max([wn / ng for *_, wn, wp, ng in SWITCHES] +
               [w / ng for _, row, *_, w, l, ng in INVERTER if row == 'n'])
channel_y = {net: i * PITCH for i, net in enumerate(CHANNEL)}
middle = (ROWS * STEP - GAP) / 2 - (len(CHANNEL) - 1) * PITCH / 2
channel_y = {net: middle + y for net, y in channel_y.items()}
edge_p = middle + (len(CHANNEL) - 1) * PITCH + 1.5    # P actives start here
edge_n = middle - 1.5                                 # N actives end here
rail = {'vdda': edge_p + height_p + 1.6, 'vss': edge_n - height_n - 1.6}
gate_y = {}
gate_y.update({net: rail['vss'] - 2.0 - i * PITCH for i, net in enumerate(N_GATES)})
gate_y.update({net: rail['vdda'] + 2.0 + i * PITCH for i, net in enumerate(P_GATES)})


def transistor(kind, w, l, x, nets, gate_far, fingers=1):
    """One MOS with its strips on nets[0] and nets[2] in turn and its gate on nets[1]; the
    gate is contacted on the channel side, or on the far side (gate_far) for a switch."""
    p = kind == 'pmos'
    h = w / fingers
    y = edge_p if p else edge_n - h
    cell = place(kind, {'w': '%gu' % w, 'l': '%gu' % l, 'ng': fingers}, x, y)
    strips = shapes_x(cell, 'Metal1')
    poly = shapes_x(cell, 'GatPoly')
    near, far = (y, y + h) if p else (y + h, y)
    toward = -1 if p else 1                        # from the row into the channel
    for i, (x1, x2) in enumerate(strips):
        net = nets[2 * (i % 2)]
        sx = x + (x1 + x2) / 2
        if net in rail:
            wire('Metal1', sx, far, sx, rail[net], 0.3)
        else:
            py = near - toward * 0.2
            via('Metal1', 'Metal2', sx, py, rotate=True)
            wire('Metal2', sx, py, sx, channel_y[net], 0.2)
            via('Metal2', 'Metal3', sx, channel_y[net], rotate=True)
            attach(net, sx, channel_y[net])

    # fingers joined by a poly bar, contacted at the first
    side = far if gate_far else near
    out = (1 if p else -1) * (1 if gate_far else -1)
    for x1, x2 in poly:
        box('GatPoly', x + x1, side, x + x2, side + out * 0.6)
    box('GatPoly', x + poly[0][0], side + out * 0.3, x + poly[-1][1], side + out * 0.6)
    gx = x + sum(poly[0]) / 2
    via('GatPoly', 'Metal2', gx, side + out * 0.45)
    box('Metal1', gx - 0.15, side + out * 0.27, gx + 0.15, side + out * 0.63)   # M1.d area
    target = gate_y[nets[1]] if gate_far else channel_y[nets[1]]
    wire('Metal2', gx, side + out * 0.45, gx, target, 0.2)
    via('Metal2', 'Metal3', gx, target, rotate=True)
    attach(nets[1], gx, target)
    return max(r for _, r in strips) + 0.07


block_x = riser_x[RISERS[-1]] + 3.0
x = block_x
for name, a, b, en, enb, wn, wp, ng in SWITCHES:
    right = transistor('nmos', wn, L_SWITCH, x, (a, en, b), True, ng)
    transistor('pmos', wp, L_SWITCH, x, (a, enb, b), True, ng)
    x += right + COLUMN
x = max(x, block_x + SWITCH_ROOM)
for name, row, left, gate, right, w, l, ng in INVERTER:
    width = transistor('pmos' if row == 'p' else 'nmos', w, l, x, (left, gate, right), False, ng)
    if row == 'n':
        x += width + COLUMN
block_right = x

# ---- wells and ties -----------------------------------------------------------------------

box('NWell', block_x - 1.0, edge_p - 1.0, block_right + 0.2, rail['vdda'] + 1.2)
length = block_right - block_x
place('ntap1', {'w': '%gu' % round(length, 2), 'l': '1u'}, block_x - 0.5, rail['vdda'] - 0.5)
place('ptap1', {'w': '%gu' % round(length, 2), 'l': '1u'}, block_x - 0.5, rail['vss'] - 0.5)
for net, y in rail.items():
    wire('Metal1', block_x - 0.5, y, block_right, y, 1.0)
    label('Metal1', net, block_x, y)
box('Metal1', riser_x['vss'] - 0.4, rail['vss'] - 0.5, block_x, rail['vss'] + 0.5)
via('Metal1', 'Metal4', riser_x['vss'], rail['vss'], n=2)
attach('vss', riser_x['vss'], rail['vss'])

# ---- tracks and risers --------------------------------------------------------------------

for net in RISERS:
    ys = [y for x, y in points[net] if x == riser_x[net]]
    if net in channel_y:
        via('Metal3', 'Metal4', riser_x[net], channel_y[net])
        attach(net, riser_x[net], channel_y[net])
        ys.append(channel_y[net])
    wire('Metal4', riser_x[net], min(ys), riser_x[net], max(ys), RISER_W)

# a port that no device uses yet (p2e, p2eb) gets a labelled stub
for net, y in list(channel_y.items()) + list(gate_y.items()):
    xs = [px for px, py in points.get(net, []) if py == y] or [block_x, block_x + 2.0]
    wire('Metal3', min(xs), y, max(max(xs), min(xs) + 1.0), y, TRACK_W)
    if net in PORTS:
        label('Metal3', net, max(xs), y)

os.makedirs(os.path.dirname(OUT) or '.', exist_ok=True)
layout.write(OUT)
