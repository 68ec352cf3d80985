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
    'Mtail_main':   ('nmos', 5.0, 0.5, 5, 'tail_main', 'VBN', 'VSS'),
    'Mtail_aux':    ('nmos', 2.0, 0.5, 2, 'tail_aux', 'VBN', 'VSS'),
    'Mtail_rep':    ('nmos', 10.0, 0.5, 10, 'tail_rep', 'VBN', 'VSS'),
    'Mkeep_main':   ('nmos', 1.0, 0.5, 1, 'src_main', 'VBN', 'VSS'),
    'Mkeep_aux':    ('nmos', 1.0, 0.5, 1, 'src_aux', 'VBN', 'VSS'),
    'Mswitch_main': ('nmos', 2.0, 0.13, 2, 'src_main', 'SAE', 'tail_main'),
    'Mswitch_aux':  ('nmos', 1.0, 0.13, 1, 'src_aux', 'SAE', 'tail_aux'),
    'Mswitch_rep':  ('nmos', 1.0, 0.13, 1, 'rep', 'SAE', 'tail_rep'),
    'Mreset_p':     ('pmos', 0.5, 0.13, 1, 'drain_p', 'SAE', 'VDD'),
    'Mreset_n':     ('pmos', 0.5, 0.13, 1, 'drain_n', 'SAE', 'VDD'),
    'Mreset_rep':   ('pmos', 0.3, 0.13, 1, 'rep', 'SAE', 'VDD'),
    'Msharp1_p':    ('pmos', 0.6, 0.13, 1, 'sharp1', 'rep', 'VDD'),
    'Msharp1_n':    ('nmos', 0.3, 0.13, 1, 'sharp1', 'rep', 'VSS'),
    'Msharp2_p':    ('pmos', 1.0, 0.13, 1, 'sharp2', 'sharp1', 'VDD'),
    'Msharp2_n':    ('nmos', 0.5, 0.13, 1, 'sharp2', 'sharp1', 'VSS'),
    'Mfire_p':      ('pmos', 3.0, 0.13, 1, 'fire', 'sharp2', 'VDD'),
    'Mfire_n':      ('nmos', 1.5, 0.13, 1, 'fire', 'sharp2', 'VSS'),
    'Miso_p':       ('pmos', 0.5, 0.13, 1, 'lat_p', 'fire', 'drain_p'),
    'Miso_n':       ('pmos', 0.5, 0.13, 1, 'lat_n', 'fire', 'drain_n'),
    'Mlat_tail':    ('nmos', 3.0, 0.13, 1, 'lat_tail', 'fire', 'VSS'),
    'Mcross_n_p':   ('nmos', 3.0, 0.25, 1, 'lat_p', 'lat_n', 'lat_tail'),
    'Mcross_n_n':   ('nmos', 3.0, 0.25, 1, 'lat_n', 'lat_p', 'lat_tail'),
    'Mcross_p_p':   ('pmos', 2.0, 0.13, 1, 'lat_p', 'lat_n', 'VDD'),
    'Mcross_p_n':   ('pmos', 2.0, 0.13, 1, 'lat_n', 'lat_p', 'VDD'),
    'Mout_p':       ('pmos', 2.0, 0.13, 1, 'OUT', 'lat_p', 'VDD'),
    'Mout_n':       ('nmos', 1.0, 0.13, 1, 'OUT', 'lat_p', 'VSS'),
    'Mout_b_p':     ('pmos', 2.0, 0.13, 1, 'OUT_B', 'lat_n', 'VDD'),
    'Mout_b_n':     ('nmos', 1.0, 0.13, 1, 'OUT_B', 'lat_n', 'VSS'),
    'dummy':        ('nmos', 2.5, 0.5, 1, 'VSS', 'VSS', 'VSS'),
}

# FLOOR PLAN
# Rows from the bottom up. NAME/K places finger K of a device as a device of its own, which
# makes the common centroid of the main pair (A B B A between dummies).
ROWS = [
    ('ptap', []),
    ('nmos', ['Mtail_main', 'Mkeep_main', 'Mtail_aux', 'Mkeep_aux', 'Mtail_rep']),
    ('ptap', []),
    ('nmos', ['dummy', 'Mmain_p/0', 'Mmain_n/0', 'Mmain_n/1', 'Mmain_p/1', 'dummy',
              'Maux_p', 'Maux_n']),
    ('ptap', []),
    ('nmos', ['Mswitch_rep', 'Msharp1_n', 'Msharp2_n', 'Mfire_n', 'Mcross_n_p', 'Mlat_tail',
              'Mcross_n_n', 'Mout_n', 'Mout_b_n', 'Mswitch_main', 'Mswitch_aux']),
    ('ptap', []),
    ('pmos', ['Mreset_rep', 'Msharp1_p', 'Msharp2_p', 'Mfire_p', 'Mcross_p_p', 'Mcross_p_n',
              'Miso_p', 'Miso_n', 'Mreset_p', 'Mreset_n', 'Mout_p', 'Mout_b_p']),
    ('ntap', []),
]

# Tracks in a channel and spines from the devices outward follow this order. The two sides of
# every differential net sit next to each other between two supply tracks and get tracks of equal
# length, so their wiring loads match. The latch and drain nets come first, which keeps them short.
NET_ORDER = ['drain_p', 'drain_n', 'VSS', 'lat_p', 'lat_n', 'VDD', 'fire', 'rep', 'sharp1', 'sharp2',
             'OUT', 'OUT_B', 'SAE', 'src_main', 'src_aux', 'tail_main', 'tail_aux', 'tail_rep',
             'lat_tail', 'VBN', 'INP', 'INN', 'TRIMP', 'TRIMN']
PAIRS = [('drain_p', 'drain_n'), ('lat_p', 'lat_n'), ('INP', 'INN'), ('TRIMP', 'TRIMN'),
         ('OUT', 'OUT_B')]

PORTS = ['INP', 'INN', 'TRIMP', 'TRIMN', 'VBN', 'SAE', 'OUT', 'OUT_B', 'VDD', 'VSS']
PROBED = ['drain_p', 'drain_n', 'lat_p', 'lat_n', 'fire', 'rep', 'src_main', 'src_aux']
TIE_NET = {'ptap': 'VSS', 'ntap': 'VDD'}

# RULE-DERIVED PITCHES (um)
DEVICE_GAP = 1.0
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3       # not above 0.39, so Metal2 needs no wide-line spacing
SPINE_PITCH = 1.0
SPINE_WIDTH = 0.29      # not above 0.3, so Metal1 needs no wide-line spacing
STUB_WIDTH = 0.16
VIA = 0.19
VIA_PAD = 0.29
CONT = 0.16
POLY_PAD = 0.3
CONT_PAD = 0.26
GATE_PAD_RISE = 0.45    # gate contact centre above the active
TIE_HEIGHT = 1.0
TIE_VIA_STEP = 2.0
GRID = 0.005

LAYERS = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'Via1': (19, 0),
    'Metal2': (10, 0), 'NWell': (31, 0), 'Metal2.pin': (10, 2), 'Metal2.text': (10, 25),
}


def um(value):
    return '%gu' % value


def snap(value):
    return round(value / GRID) * GRID


class Builder:

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell('sense_amp')
        self.layer = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.cells = {}
        self.tracks = []        # (net, y, x positions of its vias)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y):
        self.square('Via1', x, y, VIA)
        self.square('Metal1', x, y, VIA_PAD)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, 'SG13_dev', params)
            if cell is None:
                raise RuntimeError('PCell %s %s not made' % (name, params))
            self.cells[key] = cell
        return self.cells[key]

    def boxes(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))).merged()
        found = [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]
        return sorted(found, key=lambda box: box.left)

    # DEVICES
    def device(self, entry):
        name, _, finger = entry.partition('/')
        kind, w, l, ng, drain, gate, source = DEVICES[name]
        if finger:
            w, ng = w / ng, 1
        cell = self.pcell(kind, {'w': um(w), 'l': um(l), 'ng': str(ng)})
        return cell, w / ng, drain, gate, source

    def place_device(self, entry, x, y):
        cell, finger_w, drain, gate, source = self.device(entry)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        sd = []
        for index, strip in enumerate(self.boxes(cell, 'Metal1')):
            sd.append((source if index % 2 == 0 else drain, x + strip.center().x))
        gates = []
        for poly in self.boxes(cell, 'GatPoly'):
            gx = x + poly.center().x
            gy = y + finger_w + GATE_PAD_RISE
            pad = max(poly.width(), POLY_PAD)
            self.box('GatPoly', gx - poly.width() / 2, y + finger_w, gx + poly.width() / 2, gy)
            self.box('GatPoly', gx - pad / 2, gy - POLY_PAD / 2, gx + pad / 2, gy + POLY_PAD / 2)
            self.square('Cont', gx, gy, CONT)
            self.square('Metal1', gx, gy, CONT_PAD)
            gates.append((gate, gx, gy))
        return sd, gates, cell.dbbox().right

    # CHANNELS
    @staticmethod
    def track_order(nets, supply):
        order = []
        for net in sorted(set(nets), key=NET_ORDER.index):
            pair = next((pair for pair in PAIRS if net in pair), None)
            if pair and net == pair[0]:
                order.append((supply, pair))
            order.append((net, None))
            if pair and net == pair[1]:
                order.append((supply, pair))
        return order

    def channel(self, stubs, base, supply):
        """One Metal2 track a net, stacked up from base; Metal1 stubs reach up or down to it."""
        nets = self.track_order([net for net, _, _ in stubs], supply)
        for index, (net, shielded) in enumerate(nets):
            ty = base + TRACK_PITCH / 2 + index * TRACK_PITCH
            xs = []
            if shielded:
                xs = [sx for stub_net, sx, _ in stubs if stub_net in shielded]
            for stub_net, sx, sy in stubs:
                if stub_net == net and not shielded:
                    self.box('Metal1', sx - STUB_WIDTH / 2, sy, sx + STUB_WIDTH / 2, ty)
                    self.via(sx, ty)
                    xs.append(sx)
            self.tracks.append((net, ty, xs))
        return len(nets) * TRACK_PITCH

    def channel_nets(self, entries):
        sd, gates = [], []
        for entry in entries:
            cell, _, drain, gate, source = self.device(entry)
            strips = len(self.boxes(cell, 'Metal1'))
            sd += [source, drain][:strips]
            gates.append(gate)
        return sd, gates

    # ROWS AND TIES
    def build(self):
        y = 0.0
        right = 0.0
        ties = []
        well = None
        for kind, entries in ROWS:
            if kind in TIE_NET:
                ties.append((kind, y))
                y += TIE_HEIGHT + 0.8
                continue
            supply = TIE_NET['ptap' if kind == 'nmos' else 'ntap']
            sd_nets, _ = self.channel_nets(entries)
            device_y = y + len(self.track_order(sd_nets, supply)) * TRACK_PITCH + 0.5
            x = 0.0
            sd_stubs, gate_stubs, height = [], [], 0.0
            for entry in entries:
                sd, gates, width = self.place_device(entry, x, device_y)
                sd_stubs += [(net, sx, device_y) for net, sx in sd]
                gate_stubs += gates
                height = max(height, self.device(entry)[1])
                x += width + DEVICE_GAP
            right = max(right, x - DEVICE_GAP)
            self.channel(sd_stubs, y, supply)
            gate_base = device_y + height + GATE_PAD_RISE + 0.55
            y = gate_base + self.channel(gate_stubs, gate_base, supply) + 0.5
            if kind == 'pmos':
                well = device_y - 0.6

        # Tie strips are wide Metal1, so every other Metal1 shape keeps 0.5 um or more from them.
        for kind, ty in ties:
            cell = self.pcell(kind + '1', {'w': um(right), 'l': um(TIE_HEIGHT)})
            self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, ty)))
            steps = int((right - 1.0) / TIE_VIA_STEP) + 1
            xs = [snap(0.5 + index * (right - 1.0) / max(steps - 1, 1)) for index in range(steps)]
            mid = ty + TIE_HEIGHT / 2
            for x in xs:
                self.via(x, mid)
            self.tracks.append((TIE_NET[kind], mid, xs))
            if kind == 'ntap':
                self.box('NWell', -0.6, well, right + 0.6, ty + TIE_HEIGHT + 0.6)

        self.route_spines()
        self.label()
        return self.layout

    # SPINES AND LABELS
    def route_spines(self):
        count = {}
        for net, _, _ in self.tracks:
            count[net] = count.get(net, 0) + 1
        spined = sorted((net for net in count if count[net] > 1), key=NET_ORDER.index)
        self.spine_x = {net: -1.2 - index * SPINE_PITCH for index, net in enumerate(spined)}
        ends = {}
        for net, ty, xs in self.tracks:
            ends[net, ty] = max(xs)
        for first, second in PAIRS:
            for net, ty, xs in self.tracks:
                if net in (first, second):
                    partner = second if net == first else first
                    for other, other_y, other_xs in self.tracks:
                        if other == partner and abs(other_y - ty) <= TRACK_PITCH + 1e-6:
                            ends[net, ty] = max(ends[net, ty], max(other_xs))
        for net, ty, xs in self.tracks:
            left, rightmost = min(xs), ends[net, ty]
            if net in self.spine_x:
                left = self.spine_x[net]
                self.via(left, ty)
            if rightmost - left < 0.2:
                rightmost = left + 0.2
            self.box('Metal2', left - 0.2, ty - TRACK_WIDTH / 2, rightmost + 0.2,
                     ty + TRACK_WIDTH / 2)
        for net, sx in self.spine_x.items():
            ys = [ty for n, ty, _ in self.tracks if n == net]
            self.box('Metal1', sx - SPINE_WIDTH / 2, min(ys) - VIA_PAD / 2,
                     sx + SPINE_WIDTH / 2, max(ys) + VIA_PAD / 2)

    def label(self):
        for net in PORTS + PROBED:
            net_y, xs = next((ty, xs) for n, ty, xs in self.tracks if n == net)
            x = self.spine_x.get(net, min(xs))
            layer = 'Metal2.pin' if net in PORTS else 'Metal2.text'
            if net in PORTS:
                self.box(layer, x - 0.2, net_y - TRACK_WIDTH / 2, x + 0.2, net_y + TRACK_WIDTH / 2)
            self.top.shapes(self.layer[layer]).insert(db.DText(net, db.DTrans(x, net_y)))


if __name__ == '__main__':
    target = sys.argv[1] if len(sys.argv) > 1 else 'build/gds/sense_amp.gds'
    os.makedirs(os.path.dirname(target) or '.', exist_ok=True)
    Builder().build().write(target)
