import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout')
sys.path.append(os.path.join(KIT, 'python'))
sys.path.append(os.path.join(KIT, 'python/pycell4klayout-api/source/python'))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# DEVICE SIZES
# name: kind, total w (um), l (um), fingers, drain, gate, source
DEVICES = {
    'Mmain_p':      ('nmos', 5.0, 0.5, 2, 'drain_p', 'INP', 'src_main'),
    'Mmain_n':      ('nmos', 5.0, 0.5, 2, 'drain_n', 'INN', 'src_main'),
    'Maux_p':       ('nmos', 2.5, 0.5, 1, 'drain_p', 'TRIMP', 'src_aux'),
    'Maux_n':       ('nmos', 2.5, 0.5, 1, 'drain_n', 'TRIMN', 'src_aux'),
    'Mtail_main':   ('nmos', 7.0, 0.5, 7, 'tail_main', 'VBN', 'VSS'),
    'Mtail_aux':    ('nmos', 3.0, 0.5, 3, 'tail_aux', 'VBN', 'VSS'),
    'Mtail_rep':    ('nmos', 14.0, 0.5, 14, 'tail_rep', 'VBN', 'VSS'),
    'Mkeep_main':   ('nmos', 1.0, 0.5, 1, 'src_main', 'VBN', 'VSS'),
    'Mkeep_aux':    ('nmos', 1.0, 0.5, 1, 'src_aux', 'VBN', 'VSS'),
    'Mswitch_main': ('nmos', 2.0, 0.13, 2, 'src_main', 'SAE', 'stop_main'),
    'Mswitch_aux':  ('nmos', 1.0, 0.13, 1, 'src_aux', 'SAE', 'stop_aux'),
    'Mstop_main':   ('nmos', 2.0, 0.13, 2, 'stop_main', 'sharp2', 'tail_main'),
    'Mstop_aux':    ('nmos', 1.0, 0.13, 1, 'stop_aux', 'sharp2', 'tail_aux'),
    'Mswitch_rep':  ('nmos', 1.0, 0.13, 1, 'rep', 'SAE', 'tail_rep'),
    'Mreset_p':     ('pmos', 0.5, 0.13, 1, 'drain_p', 'SAE', 'VDD'),
    'Mreset_n':     ('pmos', 0.5, 0.13, 1, 'drain_n', 'SAE', 'VDD'),
    'Mreset_lat_p': ('pmos', 1.0, 0.13, 1, 'lat_p', 'SAE', 'VDD'),
    'Mreset_lat_n': ('pmos', 1.0, 0.13, 1, 'lat_n', 'SAE', 'VDD'),
    'Mreset_rep':   ('pmos', 0.3, 0.13, 1, 'rep', 'SAE', 'VDD'),
    'Msharp1_p':    ('pmos', 2.0, 0.13, 1, 'sharp1', 'rep', 'VDD'),
    'Msharp1_n':    ('nmos', 0.5, 0.13, 1, 'sharp1', 'rep', 'VSS'),
    'Msharp2_p':    ('pmos', 3.0, 0.13, 1, 'sharp2', 'sharp1', 'VDD'),
    'Msharp2_n':    ('nmos', 3.0, 0.13, 1, 'sharp2', 'sharp1', 'VSS'),
    'Mfire_p':      ('pmos', 3.0, 0.13, 1, 'fire', 'sharp2', 'VDD'),
    'Mfire_n':      ('nmos', 1.5, 0.13, 1, 'fire', 'sharp2', 'VSS'),
    'Miso_p':       ('pmos', 1.0, 0.13, 1, 'lat_p', 'fire', 'drain_p'),
    'Miso_n':       ('pmos', 1.0, 0.13, 1, 'lat_n', 'fire', 'drain_n'),
    'Mcross_n_p':   ('nmos', 3.0, 0.25, 1, 'lat_p', 'lat_n', 'sharp2'),
    'Mcross_n_n':   ('nmos', 3.0, 0.25, 1, 'lat_n', 'lat_p', 'sharp2'),
    'Mcross_p_p':   ('pmos', 2.0, 0.13, 1, 'lat_p', 'lat_n', 'VDD'),
    'Mcross_p_n':   ('pmos', 2.0, 0.13, 1, 'lat_n', 'lat_p', 'VDD'),
    'Mout_p':       ('pmos', 2.0, 0.13, 1, 'OUT', 'lat_p', 'VDD'),
    'Mout_n':       ('nmos', 1.0, 0.13, 1, 'OUT', 'lat_p', 'VSS'),
    'Mout_b_p':     ('pmos', 2.0, 0.13, 1, 'OUT_B', 'lat_n', 'VDD'),
    'Mout_b_n':     ('nmos', 1.0, 0.13, 1, 'OUT_B', 'lat_n', 'VSS'),
    'dummy':        ('nmos', 2.5, 0.5, 1, 'VSS', 'VSS', 'VSS'),
}

PORTS = ['INP', 'INN', 'TRIMP', 'TRIMN', 'VBN', 'SAE', 'OUT', 'OUT_B', 'VDD', 'VSS']

# FLOOR PLAN (um)
# Rows from the bottom up: tie strip, gate tracks, tails and switches (row 1), input pairs (row 2),
# drain tracks, PMOS row (row 3), gate gap, NMOS latch row (row 4), latch gate tracks, tie strip
# and the replica tail (row 5). The dn strip of the input pair sits at x = 0 and the latch is
# centred on it.
ROW1_Y = -2.4
TIE_TOP = -4.2
ROW2_Y = 0.0
P_TOP = 7.0             # top of every PMOS active in row 3
GAP = 1.2               # row 3 to row 4, holds the shared gate poly and two Metal2 tracks
N_BOTTOM = P_TOP + GAP
N_TOP = N_BOTTOM + 3.0
# Bottom of the substrate tie above row 4. It sits 1.9 um above the NMOS active, not 1.4, so the
# upper latch track (lat_n) couples less to it (0.16 fF more to VSS than lat_p, from 0.22 fF):
# a latch node's wiring to VSS shifts the amplifier's offset by about 25 mV a femtofarad.
ROW4_TIE = N_TOP + 1.9
LEFT = -10.31
RIGHT = 10.1
VSS_SPINE = -10.01
SAE_SPINE = -9.41

# column gates of rows 3 and 4, left to right
COLUMN_X0 = {'rep': -8.94, 'sharp1': -7.83, 'sharp2': -6.72, 'fire': -5.61, 'out': -4.50,
             'reset': -3.39, 'iso': -2.28, 'reset_lat': -1.77}

# RULE VALUES (um)
GRID = 0.005
CONT = 0.16
CONT_PAD = 0.26
POLY_PAD = 0.3
VIA = 0.19
VIA_PAD = 0.29
M2_WIDTH = 0.2
M1_WIDTH = 0.2
STRIP = 0.16
PAD_RISE = 0.45         # gate contact centre beyond the active
PAD_SHIFT = 0.2         # gate contact off a 0.13 um gate, clear of the drain strip beside it

LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'Via1': (19, 0),
    'Metal2': (10, 0), 'NWell': (31, 0), 'pSD': (14, 0),
    'Metal1.pin': (8, 2), 'Metal1.text': (8, 25), 'Metal2.pin': (10, 2), 'Metal2.text': (10, 25),
}


def um(value):
    return '%gu' % value


def snap(value):
    return round(value / GRID) * GRID


class Device:

    def __init__(self, x0, y0, w, l, ng):
        pitch = 0.38 + l
        self.strips = [snap(x0 + 0.15 + k * pitch) for k in range(ng + 1)]
        self.gates = [snap(x0 + 0.34 + l / 2 + k * pitch) for k in range(ng)]
        self.bottom, self.top = y0, y0 + w / ng
        self.l = l


class Builder:

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell('sense_amp')
        self.layer = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.cells = {}
        self.devices = {}

    # SHAPES
    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer[layer]).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, layer, x1, y1, x2, y2, width):
        """Horizontal or vertical line between two centres."""
        half = width / 2
        if abs(y1 - y2) < 1e-6:
            self.box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        else:
            self.box(layer, x1 - half, min(y1, y2), x1 + half, max(y1, y2))

    def m1(self, x1, y1, x2, y2, width=M1_WIDTH):
        self.wire('Metal1', x1, y1, x2, y2, width)

    def m2(self, x1, y1, x2, y2, width=M2_WIDTH):
        if abs(y1 - y2) < 1e-6:
            self.box('Metal2', min(x1, x2) - VIA_PAD / 2, y1 - width / 2,
                     max(x1, x2) + VIA_PAD / 2, y1 + width / 2)
        else:
            self.box('Metal2', x1 - width / 2, min(y1, y2) - VIA_PAD / 2,
                     x1 + width / 2, max(y1, y2) + VIA_PAD / 2)

    def via(self, x, y):
        self.square('Via1', x, y, VIA)
        self.square('Metal1', x, y, VIA_PAD)
        self.square('Metal2', x, y, VIA_PAD)

    def strip(self, x, y1, y2):
        """Source or drain strip carried on beyond its active."""
        self.box('Metal1', x - STRIP / 2, min(y1, y2), x + STRIP / 2, max(y1, y2))

    def gate_contact(self, x, y, gate_x, gate_l, gate_y, via=False, grow=None):
        """Poly from a gate end at gate_y to a contact at (x, y).

        grow widens the Metal1 pad (left, down, right, up) where it would stay under the
        0.09 um2 minimum area.
        """
        self.box('GatPoly', gate_x - gate_l / 2, gate_y, gate_x + gate_l / 2, y)
        pad = max(POLY_PAD, gate_l if abs(x - gate_x) < 1e-6 else POLY_PAD)
        self.box('GatPoly', x - pad / 2, y - POLY_PAD / 2, x + pad / 2, y + POLY_PAD / 2)
        self.square('Cont', x, y, CONT)
        self.square('Metal1', x, y, VIA_PAD if via else CONT_PAD)
        if via:
            self.via(x, y)
        if grow:
            half = (VIA_PAD if via else CONT_PAD) / 2
            left, down, right, up = grow
            self.box('Metal1', x - half - left, y - half - down, x + half + right, y + half + up)

    def label(self, net, layer, x, y, port=False):
        if port:
            self.square(layer + '.pin', x, y, 0.16)
            self.top.shapes(self.layer[layer + '.pin']).insert(
                db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))
        else:
            self.top.shapes(self.layer[layer + '.text']).insert(
                db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))

    # DEVICES
    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, 'SG13_dev', params)
            if cell is None:
                raise RuntimeError('PCell %s %s not made' % (name, params))
            self.cells[key] = cell
        return self.cells[key]

    def place(self, name, x0, y0, parts=1, key=None):
        """One device, or one of its parts where it is drawn as parallel pieces."""
        kind, w, l, ng, _, _, _ = DEVICES[name]
        w = w / parts
        ng = max(ng // parts, 1)
        cell = self.pcell(kind, {'w': um(w), 'l': um(l), 'ng': str(ng)})
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x0, y0))))
        device = Device(x0, y0, w, l, ng)
        self.devices[key or name] = device
        return device

    def tie(self, kind, x1, y1, x2, y2):
        cell = self.pcell(kind, {'w': um(x2 - x1), 'l': um(y2 - y1)})
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x1, y1))))

    # BUILD
    def build(self):
        self.ties()
        self.tails()
        self.pairs()
        self.drain_tracks()
        self.columns()
        self.latch()
        self.replica_tail()
        self.spines()
        return self.layout

    def ties(self):
        self.tie('ptap1', LEFT, TIE_TOP - 0.6, RIGHT, TIE_TOP)
        self.tie('ptap1', LEFT, ROW4_TIE, 8.6, ROW4_TIE + 1.0)
        self.tie('ptap1', -4.69, ROW2_Y, -3.69, ROW2_Y + 2.5)
        self.tie('ptap1', 5.45, ROW2_Y, 6.45, ROW2_Y + 2.5)
        self.tie('ntap1', 5.01, P_TOP - 2.0, 6.01, P_TOP)
        self.box('NWell', -9.31, P_TOP - 3.31, 6.25, P_TOP + 0.31)
        self.label('VSS', 'Metal1', 0.0, TIE_TOP - 0.3, port=True)

    # ROW 1: TAILS, KEEPERS, SWITCHES AND STOPS
    def tails(self):
        y = ROW1_Y
        top = y + 1.0
        pad_y = y - PAD_RISE
        vbn_y, sae_y, sharp2_y = pad_y, pad_y - 0.5, pad_y - 1.0
        tail_y, stop_y = y + 0.2, y + 0.8
        vss_y = TIE_TOP - 0.3

        # Each SAE switch sits between its stops on shared diffusion, so stop_main and stop_aux
        # carry no wiring. The main chain starts on the last drain of Mtail_main.
        tail_main = self.place('Mtail_main', -7.84, y)
        stop_left = self.place('Mstop_main', -1.68, y, 2, 'stop_main_left')
        switch_main = self.place('Mswitch_main', -1.17, y)
        stop_right = self.place('Mstop_main', -0.15, y, 2, 'stop_main_right')
        keep_main = self.place('Mkeep_main', 0.96, y)
        keep_aux = self.place('Mkeep_aux', 2.49, y)
        switch_aux = self.place('Mswitch_aux', 3.97, y)
        stop_aux = self.place('Mstop_aux', 4.48, y)
        tail_aux = self.place('Mtail_aux', 4.99, y)
        tail_main_xs = tail_main.strips[1::2] + [stop_right.strips[1]]
        tail_aux_xs = tail_aux.strips[0::2]

        # VSS strips down to the tie strip
        for x in tail_main.strips[0::2] + tail_aux.strips[1::2]:
            self.strip(x, y, vss_y)
        for device in (keep_main, keep_aux):
            self.strip(device.strips[1], y, vss_y)

        # VBN: one poly bar a device, one contact each
        vbn_xs = []
        for device in (tail_main, keep_main, keep_aux, tail_aux):
            left, right = device.gates[0], device.gates[-1]
            self.box('GatPoly', left - 0.25, pad_y - POLY_PAD / 2, right + 0.25, pad_y + POLY_PAD / 2)
            for x in device.gates:
                self.box('GatPoly', x - 0.25, pad_y, x + 0.25, y)
            self.gate_contact(left, pad_y, left, 0.5, y, via=True, grow=(0, 0.12, 0, 0))
            vbn_xs.append(left)
        self.m2(vbn_xs[0], vbn_y, 9.2, vbn_y)

        # SAE to the switches
        for device in (switch_main, switch_aux):
            for x in device.gates:
                self.gate_contact(x, pad_y, x, device.l, y)
        self.m1(switch_main.gates[0], pad_y, switch_main.gates[1], pad_y, CONT_PAD)
        sae_main = (switch_main.gates[0] + switch_main.gates[1]) / 2
        for x in (sae_main, switch_aux.gates[0]):
            self.m1(x, pad_y, x, sae_y)
            self.via(x, sae_y)
        self.m2(SAE_SPINE, sae_y, switch_aux.gates[0], sae_y)
        self.via(SAE_SPINE, sae_y)

        # sharp2 to the stops, on the lowest track
        self.sharp2_lane = tail_main.gates[1]
        stop_xs = [device.gates[0] for device in (stop_left, stop_right, stop_aux)]
        for x in stop_xs:
            self.gate_contact(x, pad_y, x, 0.13, y)
            self.m1(x, pad_y, x, sharp2_y)
            self.via(x, sharp2_y)
        self.via(self.sharp2_lane, sharp2_y)
        self.m2(self.sharp2_lane, sharp2_y, max(stop_xs), sharp2_y)
        self.sharp2_y = sharp2_y

        # tail nodes and the two stop_main strips over the actives
        stop_main_xs = [switch_main.strips[0], switch_main.strips[2]]
        for xs, track_y in ((tail_main_xs, tail_y), (tail_aux_xs, tail_y), (stop_main_xs, stop_y)):
            for x in xs:
                self.via(x, track_y)
            self.m2(min(xs), track_y, max(xs), track_y)

        # sources up to the pair row
        for x in (switch_main.strips[1], keep_main.strips[0], switch_aux.strips[0]):
            self.strip(x, top, -0.9)
        self.strip(keep_aux.strips[0], top, ROW2_Y)
        self.m1(-0.88, -1.0, keep_main.strips[0], -1.0)
        self.m1(keep_aux.strips[0], -1.0, switch_aux.strips[0], -1.0)
        self.label('src_main', 'Metal1', 0.2, -1.0)
        self.label('src_aux', 'Metal1', 3.3, -1.0)
        self.label('VBN', 'Metal2', 8.5, vbn_y, port=True)

    # ROW 2: INPUT PAIRS
    def pairs(self):
        y = ROW2_Y
        top = y + 2.5
        pad_y = y - PAD_RISE
        main = [self.place('Mmain_p', -1.91, y, 2, 'A0'), self.place('Mmain_n', -1.03, y, 2, 'B0'),
                self.place('Mmain_n', -0.15, y, 2, 'B1'), self.place('Mmain_p', 0.73, y, 2, 'A1'),
                self.place('Maux_p', 1.61, y), self.place('Maux_n', 2.49, y)]
        a0, b0, b1, a1, aux_p, aux_n = main

        # INN: the inner gates share one poly bar
        self.box('GatPoly', b0.gates[0] - 0.25, pad_y - POLY_PAD / 2, b1.gates[0] + 0.25,
                 pad_y + POLY_PAD / 2)
        for device in (b0, b1):
            x = device.gates[0]
            self.box('GatPoly', x - 0.25, pad_y, x + 0.25, y)
        self.square('Cont', 0.0, pad_y, CONT)
        self.box('Metal1', -0.25, pad_y - CONT_PAD / 2, 0.25, pad_y + CONT_PAD / 2)
        self.label('INN', 'Metal1', 0.0, pad_y, port=True)

        # INP: outer gates joined on Metal2
        for device in (a0, a1):
            self.gate_contact(device.gates[0], pad_y, device.gates[0], 0.5, y, via=True,
                              grow=(0, 0, 0, 0.1))
        self.m2(a0.gates[0], pad_y, a1.gates[0], pad_y)
        self.label('INP', 'Metal2', -0.9, pad_y, port=True)

        for device, net in ((aux_p, 'TRIMP'), (aux_n, 'TRIMN')):
            x = device.gates[0]
            self.gate_contact(x, pad_y, x, 0.5, y, grow=(0, 0.12, 0, 0))
            self.label(net, 'Metal1', x, pad_y, port=True)

        # sources down to row 1
        for x in (b0.strips[0], b1.strips[1]):
            self.strip(x, y, -1.1)

        # dummies, tied to the tie islands beside them
        for x0, tie_x in ((-3.39, -4.19), (3.97, 5.95)):
            dummy = self.place('dummy', x0, y, key='dummy%g' % x0)
            outer = dummy.strips[0] if tie_x < 0 else dummy.strips[1]
            self.m1(tie_x, y + 1.25, dummy.strips[1 if tie_x < 0 else 0], y + 1.25, 0.3)
            self.gate_contact(dummy.gates[0], pad_y, dummy.gates[0], 0.5, y)
            self.strip(outer, y, pad_y)
            self.m1(outer, pad_y, dummy.gates[0], pad_y, CONT_PAD)
            spine = VSS_SPINE if tie_x < 0 else 9.8
            self.via(tie_x, y + 1.25)
            self.via(spine, y + 1.25)
            self.m2(tie_x, y + 1.25, spine, y + 1.25)
        self.pair_top = top

    # DRAIN TRACKS BETWEEN ROW 2 AND ROW 3
    def drain_tracks(self):
        top = self.pair_top
        dp_y, dn_y = top + 0.5, top + 1.0
        a0, b0, a1, aux_n = (self.devices[key] for key in ('A0', 'B0', 'A1', 'Maux_n'))
        iso_bottom = P_TOP - 1.0
        iso_x = -COLUMN_X0['iso'] - 0.15

        for x in (a0.strips[0], a1.strips[1]):
            self.strip(x, top, dp_y)
            self.via(x, dp_y)
        self.strip(-iso_x, iso_bottom, dp_y)
        self.m1(-iso_x, dp_y, a0.strips[0], dp_y, VIA_PAD)
        self.m2(a0.strips[0], dp_y, a1.strips[1], dp_y)

        for x in (b0.strips[1], aux_n.strips[1]):
            self.strip(x, top, dn_y)
            self.via(x, dn_y)
        self.strip(iso_x, iso_bottom, dn_y)
        self.via(iso_x, dn_y)
        self.m2(b0.strips[1], dn_y, aux_n.strips[1], dn_y)
        self.label('drain_p', 'Metal2', 0.5, dp_y)
        self.label('drain_n', 'Metal2', 0.5, dn_y)

    # ROWS 3 AND 4: COLUMNS WITH SHARED GATES
    def column(self, p_name, n_name, x0, key):
        p_device = self.place(p_name, x0, P_TOP - DEVICES[p_name][1], key=key + '_p')
        n_device = None
        if n_name:
            n_device = self.place(n_name, x0, N_BOTTOM, key=key + '_n')
            x = p_device.gates[0]
            self.box('GatPoly', x - 0.065, P_TOP, x + 0.065, N_BOTTOM)
        return p_device, n_device

    def columns(self):
        gap_sae, gap_link, gap_fire = P_TOP + 0.35, P_TOP + 0.6, P_TOP + 0.85
        vdd_y = P_TOP - 0.25
        vdd_xs = []
        vss_xs = []
        chain = [('rep', 'Mreset_rep', 'Mswitch_rep'), ('sharp1', 'Msharp1_p', 'Msharp1_n'),
                 ('sharp2', 'Msharp2_p', 'Msharp2_n'), ('fire', 'Mfire_p', 'Mfire_n')]

        # REPLICA AND ITS INVERTERS
        previous = None
        for key, p_name, n_name in chain:
            p_device, n_device = self.column(p_name, n_name, COLUMN_X0[key], key)
            source, drain = p_device.strips
            gate = p_device.gates[0]
            self.strip(drain, P_TOP, N_BOTTOM)
            vdd_xs.append(source)
            if key == 'rep':
                self.gate_contact(gate - PAD_SHIFT, gap_sae, gate, 0.13, P_TOP, via=True,
                                  grow=(0.17, 0, 0, 0))
                self.via(source, N_BOTTOM + 0.5)
                self.label('rep', 'Metal1', drain, gap_link)
            else:
                vss_xs.append((source, n_device.top))
                self.gate_contact(gate - PAD_SHIFT, gap_link, gate, 0.13, P_TOP)
                self.m1(previous, gap_link, gate - PAD_SHIFT, gap_link, CONT_PAD)
            previous = drain
        fire_x = previous
        self.via(fire_x, gap_fire)

        # sharp2 down past the pair row to its track under row 1
        sharp2 = self.devices['sharp2_p']
        bend_y = self.pair_top + 0.5
        self.strip(sharp2.strips[1], sharp2.bottom + 0.2, bend_y)
        self.m1(sharp2.strips[1], bend_y, self.sharp2_lane, bend_y)
        self.m1(self.sharp2_lane, bend_y, self.sharp2_lane, self.sharp2_y)

        # OUTPUTS, RESETS AND ISOLATION SWITCHES, MIRRORED ABOUT X = 0
        self.fire_xs = [fire_x]
        self.sae_xs = [COLUMN_X0['rep'] + 0.405 - PAD_SHIFT, SAE_SPINE]
        reset_sae = P_TOP - 0.5 - PAD_RISE
        reset_xs = [SAE_SPINE]
        for side in (-1, 1):
            def x0(key):
                return COLUMN_X0[key] if side < 0 else -COLUMN_X0[key] - 0.81

            suffix = '_p' if side < 0 else '_n'
            out_name = 'Mout' + ('' if side < 0 else '_b')
            out_p, out_n = self.column(out_name + '_p', out_name + '_n', x0('out'), 'out' + suffix)
            reset, _ = self.column('Mreset' + suffix, None, x0('reset'), 'reset' + suffix)
            iso, _ = self.column('Miso' + suffix, None, x0('iso'), 'iso' + suffix)
            reset_lat = self.place('Mreset_lat' + suffix, x0('reset_lat'), P_TOP - 1.0)

            # output: drain strip outward, gate contact in the gap and Metal1 from the latch drain
            outer = 0 if side < 0 else 1
            drain, source = out_p.strips[outer], out_p.strips[1 - outer]
            self.strip(drain, P_TOP, N_BOTTOM)
            vdd_xs.append(source)
            vss_xs.append((source, out_n.top))
            gate = out_p.gates[0]
            pad_x = gate - side * PAD_SHIFT
            self.gate_contact(pad_x, gap_sae, gate, 0.13, P_TOP)
            self.m1(pad_x, gap_sae, side * 0.57, gap_sae)
            self.label('OUT' if side < 0 else 'OUT_B', 'Metal1', drain, P_TOP + 0.6, port=True)

            # reset: gate on SAE from below, drain bridged to the isolation switch
            gate = reset.gates[0]
            self.gate_contact(gate, reset_sae, gate, 0.13, reset.bottom, via=True,
                              grow=(0.1, 0, 0.1, 0))
            reset_xs.append(gate)
            outer_reset = reset.strips[0] if side < 0 else reset.strips[1]
            inner_reset = reset.strips[1] if side < 0 else reset.strips[0]
            vdd_xs.append(outer_reset)
            iso_outer = iso.strips[0] if side < 0 else iso.strips[1]
            iso_inner = iso.strips[1] if side < 0 else iso.strips[0]
            self.m1(inner_reset, vdd_y, iso_outer, vdd_y)

            # latch reset: drain shared with the isolation switch, gate on SAE from below
            gate = reset_lat.gates[0]
            pad_y = reset_lat.bottom - PAD_RISE
            self.gate_contact(gate, pad_y, gate, 0.13, reset_lat.bottom, via=True,
                              grow=(0.1, 0, 0.1, 0))
            self.m2(gate, pad_y, gate, reset_sae)
            vdd_xs.append(reset_lat.strips[1] if side < 0 else reset_lat.strips[0])

            # isolation switch on fire from above
            gate = iso.gates[0]
            self.gate_contact(gate, gap_fire, gate, 0.13, P_TOP, via=True, grow=(0.1, 0, 0.1, 0))
            self.fire_xs.append(gate)
            self.strip(iso_inner, P_TOP - 0.3, gap_sae + 0.1)

        self.m2(min(self.fire_xs), gap_fire, max(self.fire_xs), gap_fire)
        self.m2(min(self.sae_xs), gap_sae, max(self.sae_xs), gap_sae)
        self.via(SAE_SPINE, gap_sae)
        self.m2(min(reset_xs), reset_sae, max(reset_xs), reset_sae)
        self.via(SAE_SPINE, reset_sae)
        self.label('fire', 'Metal2', 0.0, gap_fire)
        self.label('SAE', 'Metal2', SAE_SPINE, gap_sae, port=True)

        # VDD over row 3, to the n-well tie
        vdd_xs += [0.0, 5.51]
        for x in vdd_xs:
            self.via(x, vdd_y)
        self.m2(min(vdd_xs), vdd_y, max(vdd_xs), vdd_y)
        self.label('VDD', 'Metal2', 5.51, vdd_y, port=True)

        # VSS strips of row 4 up to the top tie strip
        for x, bottom in vss_xs:
            self.strip(x, bottom, ROW4_TIE + 0.1)

    # LATCH
    def latch(self):
        lat_p_y, lat_n_y = N_TOP + PAD_RISE, N_TOP + PAD_RISE + 0.5
        cross_pp = self.place('Mcross_p_p', -0.66, P_TOP - 2.0)
        self.place('Mcross_p_n', -0.15, P_TOP - 2.0)
        cross_np = self.place('Mcross_n_p', -0.78, N_BOTTOM)
        cross_nn = self.place('Mcross_n_n', -0.15, N_BOTTOM)

        # poly through the gap, drains joined across it
        for p_gate, n_gate in ((cross_pp.gates[0], cross_np.gates[0]),
                               (-cross_pp.gates[0], cross_nn.gates[0])):
            left = min(p_gate - 0.065, n_gate - 0.125)
            right = max(p_gate + 0.065, n_gate + 0.125)
            self.box('GatPoly', left, P_TOP + 0.18, right, N_BOTTOM - 0.18)
        for side in (-1, 1):
            self.box('Metal1', side * 0.43, P_TOP, side * 0.71, N_BOTTOM)

        # pSD across the 0.3 um gap to the latch resets, which would be a notch otherwise
        for side in (-1, 1):
            self.box('pSD', side * 0.5, P_TOP - 1.3, side * 1.14, P_TOP + 0.3)

        # the cross pair's common source to the sharp2 inverter's drain, which is the latch tail
        sharp2_x = self.devices['sharp2_p'].strips[1]
        for x in (sharp2_x, 0.0):
            self.via(x, N_BOTTOM + 0.4)
        self.m2(sharp2_x, N_BOTTOM + 0.4, 0.0, N_BOTTOM + 0.4)

        # cross-coupling above row 4: lat_p on the lower track, lat_n on the upper
        tracks = ((-0.63, lat_p_y, cross_nn.gates[0], 0.2, (0, 0.125, 0, 0), 'lat_p'),
                  (0.63, lat_n_y, cross_np.gates[0], -0.2, (0, 0, 0, 0.115), 'lat_n'))
        # Both drain strips and both gate risers reach the upper track, so lat_p carries the same
        # Metal1 and poly as lat_n; with lat_p's stopping at its own track, lat_n had 0.22 fF more
        # to VSS and the amplifier an offset of -6.2 mV at tt.
        for strip_x, y, gate, pad_x, grow, net in tracks:
            self.strip(strip_x, N_TOP, lat_n_y)
            self.box('GatPoly', gate - 0.125, N_TOP, gate + 0.125, lat_n_y)
            self.via(strip_x, y)
            self.gate_contact(pad_x, y, gate, 0.25, N_TOP, via=True, grow=grow)
            self.m2(strip_x, y, pad_x, y)
            self.label(net, 'Metal2', strip_x, y)

    # ROW 5: REPLICA TAIL
    def replica_tail(self):
        y = ROW4_TIE + 1.4
        tail = self.place('Mtail_rep', -8.53, y)
        for x in tail.strips[0::2]:
            self.strip(x, y, ROW4_TIE + 0.9)
        track_y = y + 0.5
        for x in tail.strips[1::2]:
            self.via(x, track_y)
        source = self.devices['rep_n'].strips[0]
        self.m2(source, track_y, tail.strips[-2], track_y)
        self.m2(source, N_BOTTOM + 0.5, source, track_y)

        pad_y = y + 1.0 + PAD_RISE
        self.box('GatPoly', tail.gates[0] - 0.25, pad_y - POLY_PAD / 2, tail.gates[-1] + 0.25,
                 pad_y + POLY_PAD / 2)
        for x in tail.gates:
            self.box('GatPoly', x - 0.25, y + 1.0, x + 0.25, pad_y)
        self.square('Cont', tail.gates[-1], pad_y, CONT)
        self.square('Metal1', tail.gates[-1], pad_y, CONT_PAD)
        self.m1(tail.gates[-1], pad_y, 9.2, pad_y, CONT_PAD)
        self.vbn_top = pad_y

    # EDGE SPINES
    def spines(self):
        self.m1(VSS_SPINE, TIE_TOP - 0.3, VSS_SPINE, ROW4_TIE + 0.5, 0.3)
        self.m1(9.8, TIE_TOP - 0.3, 9.8, ROW2_Y + 1.25, 0.3)
        self.m1(9.2, ROW1_Y - PAD_RISE, 9.2, self.vbn_top, 0.29)
        self.via(9.2, ROW1_Y - PAD_RISE)
        self.m1(SAE_SPINE, ROW1_Y - PAD_RISE - 0.5, SAE_SPINE, P_TOP + 0.35, 0.29)


if __name__ == '__main__':
    target = sys.argv[1] if len(sys.argv) > 1 else 'build/gds/sense_amp.gds'
    os.makedirs(os.path.dirname(target) or '.', exist_ok=True)
    Builder().build().write(target)
