# RUBATO sigma array and reference ladder, drawn from the kit's PCells
import os
import sys

import klayout.db as db

KIT = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout'
sys.path += [KIT + '/python', KIT + '/python/pycell4klayout-api/source/python']
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# output folder: klayout -rd output=DIR, or the first argument under Python
OUT = globals().get('output') or (sys.argv[1] if len(sys.argv) > 1 else 'build/layout')

# array devices, one half slice
M1_SIZE = dict(w='0.5u', l='0.25u', ng='1')
M4_SIZE = dict(w='0.3u', l='0.13u', ng='1')
C1_SIZE = dict(w='4.04u', l='4.04u')
# array gate path, one a unit
M2N_SIZE = dict(w='0.3u', l='0.13u', ng='1')
M2P_SIZE = dict(w='0.3u', l='0.13u', ng='1')
M3N_SIZE = dict(w='1.5u', l='0.13u', ng='1')
M3P_SIZE = dict(w='0.5u', l='0.13u', ng='1')
# half units step from this tap to this level
HALF_TAP = 't0'
HALF_INPUT = 't16'

# ladder
SEGMENT_SIZE = dict(w='1u', l='7u', b='0')
TAP_CAP_SIZE = dict(w='25.8u', l='25.8u')

LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'NWell': (31, 0),
    'Metal1': (8, 0), 'Via1': (19, 0), 'Metal2': (10, 0), 'Via2': (29, 0),
    'Metal3': (30, 0), 'Via3': (49, 0), 'Metal4': (50, 0), 'Via4': (66, 0),
    'Metal5': (67, 0), 'TopVia1': (125, 0), 'TopMetal1': (126, 0), 'EXTBlock': (111, 0),
}
PIN = {'Metal1': (8, 2), 'Metal2': (10, 2), 'Metal3': (30, 2), 'Metal4': (50, 2), 'Metal5': (67, 2)}
METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5']
VIAS = ['Via1', 'Via2', 'Via3', 'Via4']


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = 'sg13g2'
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def device(self, kind, size, x, y):
        # One PCell variant a size, made one at a time and reused.
        key = (kind, tuple(sorted(size.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(kind, 'SG13_dev', dict(size))
        cell = self.variants[key]
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def via_stack(self, x, y, low, high):
        for level in range(low, high):
            self.box(VIAS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for level in range(low, high + 1):
            if level == 1:
                self.box('Metal1', x - 0.145, y - 0.2, x + 0.145, y + 0.2)
            elif level < 5:
                self.box(METALS[level - 1], x - 0.13, y - 0.3, x + 0.13, y + 0.3)
            else:
                self.box('Metal5', x - 0.31, y - 0.31, x + 0.31, y + 0.31)

    def vertical(self, x, y1, y2):
        self.box('Metal3', x - 0.1, min(y1, y2) - 0.3, x + 0.1, max(y1, y2) + 0.3)

    def cap_contact(self, x, y):
        # Top plate down to Metal3 on an island of Metal5 beside the plate,
        # because TopVia1 may not land on the MIM itself.
        self.via_stack(x, y, 3, 5)
        self.box('TopVia1', x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        self.box('TopMetal1', x - 0.82, y - 0.82, x + 0.82, y + 1.6)

    def gate_contact(self, x, y_poly, length, y):
        self.box('GatPoly', x - length / 2, y_poly, x + length / 2, y)
        self.box('GatPoly', x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box('Cont', x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box('Metal1', x - 0.145, y - 0.2, x + 0.145, y + 0.2)

    def label(self, layer, name, x, y):
        pin = self.layout.layer(*PIN[layer])
        self.top.shapes(pin).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        self.top.shapes(pin).insert(db.DText(name, db.DTrans(x, y)))

    def write(self, path):
        self.layout.write(path)


def microns(value):
    return float(value.rstrip('u'))


def active_width(size):
    # one finger: a contacted diffusion 0.34 um either side of the gate
    return microns(size['l']) + 0.68


# Array floorplan. Every device sits in one row between a vssa rail (Metal1,
# below) and a vdda rail (Metal1, above). Each terminal rises on its own
# Metal3 track to a Metal2 bus. The MIM plates lie just above the devices,
# over the first buses, which keeps the source node short.
PITCH = 0.6
RAIL_VSSA = (-1.7, -1.0)
TALLEST = max(microns(size['w']) for size in (M1_SIZE, M4_SIZE, M2N_SIZE, M2P_SIZE, M3N_SIZE, M3P_SIZE))
RAIL_VDDA = (TALLEST + 0.7, TALLEST + 1.3)
BUS_Y0 = 3.8
# The input switches' phases move in opposite directions when the units take
# the held input. A guard keeps in_p off the hold bus, so that each couples to
# it about equally and their kicks cancel.
# All lines fall together at the hold release, so a line beside another line
# sees less load than one beside a fixed net. Each pair therefore has its
# partner on one side and a fixed net on the other (t16 or a vssa guard).
BUSES = (['local', 'rst', 'tap_n', 'tap_p', 'in_n', 'in_p', 'guardh', 'hold']
         + ['t%d' % k for k in range(17)]
         + ['g3p', 'g3m', 'guard3', 'g2p', 'g2m', 'guard2', 'g1p', 'g1m', 'guard1',
            'hap', 'ham', 'guarda', 'hbp', 'hbm', 'guardb'])
# The phases, hold and lines switch along the whole row, so they get a wider
# pitch against the coupling to their neighbours. The taps stay close.
WIDE = ['rst', 'tap_n', 'tap_p', 'in_n', 'in_p', 'hold'] + BUSES[BUSES.index('g3p'):]
GUARDS = [name for name in BUSES if name.startswith('guard')]
WIDE_PITCH = 1.5
BUS_Y = {BUSES[0]: BUS_Y0}
for below, name in zip(BUSES, BUSES[1:]):
    BUS_Y[name] = BUS_Y[below] + (WIDE_PITCH if WIDE.count(below) + WIDE.count(name) else PITCH)
PLATE_Y = 3.0
PLATE_H = microns(C1_SIZE['l']) + 1.2
ISLAND_Y = PLATE_Y - 0.7
STUB_Y = 0.15
GATE_Y = -0.5
SLICE_W = 5.6
GATE_PATH_W = 6.6
DUMMY_W = 2.6
MIM_X = (SLICE_W - microns(C1_SIZE['w'])) / 2


class Array(Drawing):
    def __init__(self):
        super().__init__('rubato_array')
        self.taps = {name: [] for name in BUSES}
        self.ties = []

    def mos(self, kind, size, x, mirror, origin, width):
        # Place a device by its left edge in slice coordinates, mirrored about
        # the slice centre when asked, and give back its strips and gate.
        active = active_width(size)
        place = origin + (width - x - active if mirror else x)
        self.device(kind, size, place, 0)
        strips = (place + 0.15, place + active - 0.15)
        if mirror:
            strips = strips[::-1]
        gate = place + active / 2
        self.gate_contact(gate, -0.18, microns(size['l']), GATE_Y)
        return strips, gate

    def stub(self, strip, track, y=STUB_Y):
        self.box('Metal1', min(strip, track) - 0.08, y - 0.08, max(strip, track) + 0.08, y + 0.08)

    def rise(self, x, y, net):
        # Metal1 at (x, y) up to the bus of the net
        self.via_stack(x, y, 1, 3)
        self.vertical(x, y, BUS_Y[net])
        self.box('Via2', x - 0.095, BUS_Y[net] - 0.095, x + 0.095, BUS_Y[net] + 0.095)
        self.taps[net].append(x)

    def drop(self, x, y):
        # Metal1 at (x, y) down to the vssa rail
        self.box('Metal1', x - 0.145, RAIL_VSSA[1], x + 0.145, y + 0.2)

    def half_slice(self, origin, mirror, line, dummy=False):
        def at(x):
            return origin + (SLICE_W - x if mirror else x)

        reset_strips, reset_gate = self.mos('nmos', M4_SIZE, 1.0, mirror, origin, SLICE_W)
        m1_x = 1.0 + active_width(M4_SIZE) + 0.7
        m1_strips, m1_gate = self.mos('nmos', M1_SIZE, m1_x, mirror, origin, SLICE_W)
        vssa_track = at(0.65)
        source_track = at(1.0 + active_width(M4_SIZE) - 0.15 + 0.5)
        line_track = at(m1_x + active_width(M1_SIZE) - 0.15 + 0.5)

        # reset source to the rail
        self.stub(reset_strips[0], vssa_track)
        self.drop(vssa_track, STUB_Y)

        # source node: reset drain, M1 source and the MIM top plate
        self.stub(reset_strips[1], m1_strips[0])
        self.via_stack(source_track, STUB_Y, 1, 3)
        self.vertical(source_track, STUB_Y, ISLAND_Y)
        self.cap_contact(source_track, ISLAND_Y)
        self.stub(m1_strips[1], line_track)

        # MIM, bottom plate on the common Metal5 strip
        mim = origin + MIM_X
        self.device('cmim', C1_SIZE, mim, PLATE_Y + 0.6)

        # plate to rail
        self.via_stack(vssa_track, RAIL_VSSA[0] + 0.35, 1, 3)
        self.vertical(vssa_track, RAIL_VSSA[0] + 0.35, PLATE_Y + 0.3)
        self.via_stack(vssa_track, PLATE_Y + 0.3, 3, 5)
        self.ties.append(vssa_track)

        if dummy:
            # End dummy: every terminal on vssa, so LVS drops it.
            for x, y in ((reset_gate, GATE_Y), (m1_gate, GATE_Y), (source_track, STUB_Y),
                         (line_track, STUB_Y)):
                self.drop(x, y)
            return mim
        self.rise(reset_gate, GATE_Y, 'rst')
        self.rise(m1_gate, GATE_Y, 'local')
        self.rise(line_track, STUB_Y, line)
        return mim

    def gate_path(self, origin, tap, level):
        x = 0.6
        m3n, in_n = self.mos('nmos', M3N_SIZE, x, False, origin, 0)
        x += active_width(M3N_SIZE) + 0.7
        m2n, tap_n = self.mos('nmos', M2N_SIZE, x, False, origin, 0)
        x += active_width(M2N_SIZE) + 0.7
        nwell_left = origin + x - 0.31
        m2p, tap_p = self.mos('pmos', M2P_SIZE, x, False, origin, 0)
        x += active_width(M2P_SIZE) + 0.7
        m3p, in_p = self.mos('pmos', M3P_SIZE, x, False, origin, 0)
        nwell_right = m3p[1] + 0.15 + 0.31

        # well and its tie under the vdda rail
        self.box('NWell', nwell_left, -0.31, nwell_right, RAIL_VDDA[1] + 0.75)
        tie = (nwell_left + nwell_right) / 2
        self.device('ntap1', dict(w='1u', l='1u'), tie - 0.5, sum(RAIL_VDDA) / 2 - 0.5)

        for gate, net in ((in_n, 'in_n'), (tap_n, 'tap_n'), (tap_p, 'tap_p'), (in_p, 'in_p')):
            self.rise(gate, GATE_Y, net)
        pairs = ((m3n[0] - 0.5, m3n[0], None, level),
                 (m3n[1] + 0.5, m3n[1], m2n[0], 'local'),
                 (m2n[1] + 0.5, m2n[1], m2p[0], tap),
                 (m2p[1] + 0.5, m2p[1], m3p[0], 'local'),
                 (m3p[1] + 0.5, m3p[1], None, level))
        for track, left, right, net in pairs:
            self.stub(left, track)
            if right is not None:
                self.stub(right, track)
            self.rise(track, STUB_Y, net)

    def full(self, origin, line, tap):
        left = self.half_slice(origin, False, line)
        self.gate_path(origin + SLICE_W, tap, 'hold')
        right = self.half_slice(origin + SLICE_W + GATE_PATH_W, True, line)
        # one top plate across the gate path: the two halves share their source
        self.box('TopMetal1', left + 0.13, PLATE_Y + 1.5, right + 1.0, PLATE_Y + 3.5)
        return 2 * SLICE_W + GATE_PATH_W

    def half(self, origin, line):
        mim = self.half_slice(origin, False, line)
        self.gate_path(origin + SLICE_W, HALF_TAP, HALF_INPUT)
        # Half the full unit's bridge: it keeps the plate wiring of a half
        # unit at half that of a full one.
        bridge = SLICE_W + GATE_PATH_W - microns(C1_SIZE['w']) + 0.26
        self.box('TopMetal1', mim + 0.13, PLATE_Y + 1.5, mim + microns(C1_SIZE['w']) - 0.13 + bridge / 2, PLATE_Y + 3.5)
        return SLICE_W + GATE_PATH_W

    def dummy(self, origin, line):
        strips, gate = self.mos('nmos', M1_SIZE, 0.8, False, origin, 0)
        self.stub(strips[0], strips[0] - 0.5)
        self.drop(strips[0] - 0.5, STUB_Y)
        self.box('Metal1', gate - 0.145, RAIL_VSSA[1], gate + 0.145, GATE_Y)
        self.stub(strips[1], strips[1] + 0.5)
        self.rise(strips[1] + 0.5, STUB_Y, line)
        return DUMMY_W

    def end(self, origin):
        self.half_slice(origin, False, None, dummy=True)
        self.half_slice(origin + SLICE_W, True, None, dummy=True)
        return 2 * SLICE_W


# Row order: lines spread along the row, a dummy unit at each end. The full
# units keep tap order; half units (H) and dummy slices (D) sit between them.
FULL = {1: 'hap', 2: 'g1p', 3: 'hbp', 4: 'g2p', 5: 'ham', 6: 'g1m', 7: 'hbm', 8: 'g3p',
        9: 'hap', 10: 'g1p', 11: 'hbp', 12: 'g2m', 13: 'ham', 14: 'g1m', 15: 'hbm'}
ROW = ['end', 1, 'H:g3m', 2, 'D:hap', 3, 4, 'H:g1m', 5, 'D:hbp', 6, 7, 'H:g2m', 8,
       'D:g3m', 9, 10, 'H:ham', 11, 'D:g1p', 12, 13, 'H:hbm', 14, 'D:g2p', 15, 'end']


def draw_array(path):
    array = Array()
    x = 0.0
    for item in ROW:
        start = len(array.taps['local'])
        if item == 'end':
            x += array.end(x)
        elif isinstance(item, int):
            x += array.full(x, FULL[item], 't%d' % item)
        elif item.startswith('H:'):
            x += array.half(x, item[2:])
        else:
            x += array.dummy(x, item[2:])
        # local gate node of this unit on its own piece of the 'local' level
        taps = array.taps['local'][start:]
        if taps:
            y = BUS_Y['local']
            array.box('Metal2', min(taps) - 0.2, y - 0.15, max(taps) + 0.2, y + 0.15)
    width = x

    # rails, substrate ties, buses, plate strip
    array.box('Metal1', -0.5, RAIL_VSSA[0], width + 0.5, RAIL_VSSA[1])
    array.box('Metal1', -0.5, RAIL_VDDA[0], width + 0.5, RAIL_VDDA[1])
    for x in array.ties:
        array.device('ptap1', dict(w='0.78u', l='0.78u'), x + 0.4, RAIL_VSSA[0] - 0.04)
    for name in BUSES:
        if name == 'local':
            continue
        y = BUS_Y[name]
        array.box('Metal2', -0.5, y - 0.15, width + 0.5, y + 0.15)
        if name not in GUARDS:
            array.label('Metal2', name, -0.3, y)

    # guards to the vssa rail at the right end
    array.via_stack(width + 0.2, sum(RAIL_VSSA) / 2, 1, 3)
    array.vertical(width + 0.2, sum(RAIL_VSSA) / 2, BUS_Y[GUARDS[-1]])
    for name in GUARDS:
        array.box('Via2', width + 0.105, BUS_Y[name] - 0.095, width + 0.295, BUS_Y[name] + 0.095)
    array.box('Metal5', -0.5, PLATE_Y, width + 0.5, PLATE_Y + PLATE_H)
    array.label('Metal1', 'vssa', -0.3, sum(RAIL_VSSA) / 2)
    array.label('Metal1', 'vdda', -0.3, sum(RAIL_VDDA) / 2)
    array.write(path)
    return array


def draw_ladder(path):
    ladder = Drawing('rubato_ladder')
    pitch = 2.0
    left = 0.5
    length = microns(SEGMENT_SIZE['l'])
    top = length + 0.28
    bottom = -0.28
    rail = (-2.1, -1.4)

    # 16 segments and an end dummy either side, joined top and bottom in turn
    for column in range(18):
        ladder.device('rppd', SEGMENT_SIZE, left + pitch * column, 0)
        ladder.box('EXTBlock', left + pitch * column - 0.2, -0.61, left + pitch * column + 1.2, length + 0.61)
    for k in range(17):
        y = top if k % 2 else bottom
        x1 = left + pitch * k + 0.02
        ladder.box('Metal1', x1, y - 0.15, x1 + pitch + 0.96, y + 0.15)
    for column, side in ((0, -0.6), (17, 1.3)):
        x = left + pitch * column
        ladder.box('Metal1', x + side, bottom - 0.15, x + side + 0.3, top + 0.15)
        ladder.box('Metal1', min(x + side, x + 0.02), top - 0.15, max(x + side + 0.3, x + 0.98), top + 0.15)
        ladder.box('Metal1', min(x + side, x + 0.02), bottom - 0.15, max(x + side + 0.3, x + 0.98), bottom + 0.15)

    # substrate ties under the ladder
    ladder.box('Metal1', -0.5, rail[0], left + pitch * 18, rail[1])
    for column in range(18):
        ladder.device('ptap1', dict(w='0.78u', l='0.78u'), left + pitch * column + 0.11, rail[0] - 0.04)

    # tap capacitors, 5 columns by 3 rows above the tap buses
    mim = microns(TAP_CAP_SIZE['w'])
    column_pitch = 28.0
    row_pitch = mim + 1.2 + 2.4
    plate_y0 = 19.0
    bus_y0 = 9.0
    vssa_x = 1.0
    for row in range(3):
        plate = plate_y0 + row_pitch * row
        ladder.box('Metal5', -0.5, plate, column_pitch * 5 - 1.0, plate + mim + 1.2)
        ladder.via_stack(vssa_x, plate + 0.3, 3, 5)
    ladder.via_stack(vssa_x, sum(rail) / 2, 1, 3)
    ladder.vertical(vssa_x, sum(rail) / 2, plate_y0 + row_pitch * 2 + 0.3)

    for k in range(1, 16):
        row, column = divmod(k - 1, 5)
        ladder.device('cmim', TAP_CAP_SIZE, column_pitch * column + 0.6, plate_y0 + row_pitch * row + 0.6)
        strap_x = left + pitch * k + 1.5
        strap_y = top if k % 2 else bottom
        island_x = column_pitch * column + 3.0 + 2 * row
        island_y = plate_y0 + row_pitch * row - 0.62
        level = bus_y0 + PITCH * (k - 1)
        ladder.via_stack(strap_x, strap_y, 1, 3)
        ladder.vertical(strap_x, strap_y, level)
        ladder.box('Metal4', min(strap_x, island_x) - 0.2, level - 0.15, max(strap_x, island_x) + 0.2, level + 0.15)
        for x in (strap_x, island_x):
            ladder.box('Via3', x - 0.095, level - 0.095, x + 0.095, level + 0.095)
        ladder.vertical(island_x, level, island_y)
        ladder.cap_contact(island_x, island_y)
        ladder.label('Metal1', 't%d' % k, left + pitch * k + 1.0, strap_y)

    ladder.label('Metal1', 'vrefl', left + 1.0, bottom)
    ladder.label('Metal1', 'vrefh', left + pitch * 16 + 1.0, bottom)
    ladder.label('Metal1', 'vssa', 0.0, sum(rail) / 2)
    ladder.write(path)
    return ladder


if __name__ == '__main__':
    os.makedirs(OUT, exist_ok=True)
    for name, draw in (('rubato_array', draw_array), ('rubato_ladder', draw_ladder)):
        drawing = draw(os.path.join(OUT, name + '.gds'))
        box = drawing.top.dbbox()
        print('%s %.2f x %.2f um, %.0f um2' % (name, box.width(), box.height(), box.width() * box.height()))
