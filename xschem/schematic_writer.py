"""A small writer of xschem schematics: devices in a grid joined by labels, or placed and wired."""

import re, os
LIB = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.tech/xschem')

def sym_pins(sym):
    pins = {}
    for line in open(os.path.join(LIB, sym)):
        m = re.match(r'B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)', line)
        if m:
            x1, y1, x2, y2 = map(float, m.groups()[:4])
            pins[m.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins

MOS_PINS = {'n': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
            'p': {'S': (20, -30), 'G': (-20, 0), 'D': (20, 30), 'B': (20, 0)}}

def fmt(v):
    s = ('%.3f' % v).rstrip('0').rstrip('.')
    return s

class Sch:
    def __init__(self):
        self.lines = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.nlab = 0
        self.y = 0
        self.col = 0
        self.ncols = 6
        self.pitch = (420, 160)

    def port(self, kind, net, x, y, flip=False):
        self.nlab += 1
        self.lines.append('C {%s.sym} %s %s 0 %d {name=p%d lab=%s}' % (kind, fmt(x), fmt(y), flip, self.nlab, net))

    def label(self, x, y, net):
        self.nlab += 1
        self.lines.append('C {lab_pin.sym} %s %s 0 0 {name=l%d lab=%s}' % (fmt(x), fmt(y), self.nlab, net))

    def text(self, s, x, y):
        self.lines.append('T {%s} %s %s 0 0 0.2 0.2 {}' % (s, fmt(x), fmt(y)))

    def title(self, s):
        # start a new row with a group label
        if self.col:
            self.y += self.pitch[1]
        self.col = 0
        self.y += 60
        self.text(s, 0, self.y - 60)

    def slot(self):
        x = self.col * self.pitch[0]
        y = self.y
        self.col += 1
        if self.col >= self.ncols:
            self.col = 0
            self.y += self.pitch[1]
        return x + 100, y + 40

    def mos_line(self, kind, name, x, y, w, l, ng=1, rot=0, flip=False):
        model = 'sg13_lv_nmos' if kind == 'n' else 'sg13_lv_pmos'
        self.lines.append('C {sg13g2_pr/%s.sym} %s %s %d %d {name=%s l=%s w=%s ng=%d m=1 model=%s spiceprefix=X}'
                          % (model, fmt(x), fmt(y), rot, flip, name, l, w, ng, model))

    def mos(self, kind, name, d, g, s, b, w, l='0.13u', note=None, ng=1):
        x, y = self.slot()
        self.mos_line(kind, name, x, y, w, l, ng)
        for pin, net in zip('DGSB', (d, g, s, b)):
            dx, dy = MOS_PINS[kind][pin]
            self.label(x + dx, y + dy, net)
        if note:
            self.text(note, x + 60, y - 10)

    def cpar(self, name, a, b, c, note=None):
        x, y = self.slot()
        self.lines.append('C {sg13g2_pr/cap_cpara.sym} %s %s 0 0 {name=%s model=cparasitic C=%s spiceprefix=X}'
                          % (fmt(x), fmt(y), name, c))
        self.label(x, y - 30, a)
        self.label(x, y + 30, b)
        if note:
            self.text(note, x + 60, y + 20)

    def mim(self, name, plus, minus, w, l, note=None):
        x, y = self.slot()
        self.lines.append('C {sg13g2_pr/cap_cmim.sym} %s %s 0 0 {name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X}'
                          % (fmt(x), fmt(y), name, w, l))
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)
        if note:
            self.text(note, x + 60, y + 20)

    def std(self, cell, name, nets, vdd='VDDP', vss='VSS', note=None):
        sym = 'sg13g2_stdcells/sg13g2_%s.sym' % cell
        pins = sym_pins(sym)
        x, y = self.slot()
        x += 40
        self.lines.append('C {%s} %s %s 0 0 {name=%s VDD=%s VSS=%s prefix=sg13g2_}' % (sym, fmt(x), fmt(y), name, vdd, vss))
        for pin, net in nets.items():
            dx, dy = pins[pin]
            self.label(x + dx, y + dy, net)
        assert set(nets) == set(pins), (cell, set(pins) - set(nets))
        if note:
            self.text(note, x - 40, y + 40)

    # placed devices joined by wires
    def wire(self, x1, y1, x2, y2, net=None):
        self.lines.append('N %s %s %s %s {%s}' % (fmt(x1), fmt(y1), fmt(x2), fmt(y2), 'lab=%s' % net if net else ''))

    def path(self, points, net=None):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.wire(x1, y1, x2, y2, net)

    def pin_label(self, x, y, net, right=False):
        self.nlab += 1
        self.lines.append('C {lab_pin.sym} %s %s 0 %d {name=l%d lab=%s}' % (fmt(x), fmt(y), 1 if right else 0,
                                                                          self.nlab, net))

    def wire_label(self, x, y, net):
        self.nlab += 1
        self.lines.append('C {lab_wire.sym} %s %s 0 0 {name=l%d lab=%s}' % (fmt(x), fmt(y), self.nlab, net))

    def place_mos(self, kind, name, x, y, w, l='0.13u', note=None, ng=1, flip=False, upside_down=False):
        """Places a device with its gate at the left, or at the right when flipped, and its source at the
        rail side unless upside down; returns its pins' coordinates."""
        # upside down is a half turn with the mirror undone, so the gate keeps its side
        rot, mirror = (2, not flip) if upside_down else (0, flip)
        self.mos_line(kind, name, x, y, w, l, ng, rot, mirror)
        if note:
            self.text(note, x + 70, y - 10)
        return {pin: (x - dx if flip else x + dx, y - dy if upside_down else y + dy)
                for pin, (dx, dy) in MOS_PINS[kind].items()}

    def place_mim(self, name, x, y, w, l, flip=False):
        """Places a MIM capacitor with its top plate up; returns the top and bottom pins."""
        self.lines.append('C {sg13g2_pr/cap_cmim.sym} %s %s 0 %d {name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X}'
                          % (fmt(x), fmt(y), flip, name, w, l))
        return (x, y - 30), (x, y + 30)

    def write(self, path, generator):
        note = 'T {generated by %s; edit the generator, not this file} -300 -120 0 0 0.3 0.3 {}' % generator
        open(path, 'w').write('\n'.join(self.lines[:6] + [note] + self.lines[6:]) + '\n')

    # static gates from single devices; series nodes are named after the gate
    def inv(self, name, a, y, wp, wn, l='0.13u', note=None, vdd='VDDP', vss='VSS'):
        self.mos('p', 'MP' + name, y, a, vdd, vdd, wp, l, note=note)
        self.mos('n', 'MN' + name, y, a, vss, vss, wn, l)

    def nand(self, name, inputs, y, wp, wn, l='0.13u', note=None, vdd='VDDP', vss='VSS'):
        for k, a in enumerate(inputs):
            self.mos('p', 'MP%s%d' % (name, k), y, a, vdd, vdd, wp, l, note=note if k == 0 else None)
        drain = y
        for k, a in enumerate(inputs):
            source = vss if k == len(inputs) - 1 else '%s_N%d' % (name, k)
            self.mos('n', 'MN%s%d' % (name, k), drain, a, source, vss, wn, l)
            drain = source

    def nor(self, name, inputs, y, wp, wn, l='0.13u', note=None, vdd='VDDP', vss='VSS'):
        source = vdd
        for k, a in enumerate(inputs):
            drain = y if k == len(inputs) - 1 else '%s_P%d' % (name, k)
            self.mos('p', 'MP%s%d' % (name, k), drain, a, source, vdd, wp, l, note=note if k == 0 else None)
            source = drain
        for k, a in enumerate(inputs):
            self.mos('n', 'MN%s%d' % (name, k), y, a, vss, vss, wn, l)

    def tgate(self, name, a, b, on, off, w='0.15u', note=None, vdd='VDDP', vss='VSS'):
        self.mos('n', 'MN' + name, a, on, b, vss, w, note=note)
        self.mos('p', 'MP' + name, a, off, b, vdd, w)

    def clocked_inv(self, name, a, y, on, off, w='0.15u', note=None, vdd='VDDP', vss='VSS'):
        self.mos('p', 'MP%s0' % name, name + '_P', a, vdd, vdd, w, note=note)
        self.mos('p', 'MP%s1' % name, y, off, name + '_P', vdd, w)
        self.mos('n', 'MN%s1' % name, y, on, name + '_N', vss, w)
        self.mos('n', 'MN%s0' % name, name + '_N', a, vss, vss, w)
