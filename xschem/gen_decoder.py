#!/usr/bin/env python3
"""Types out xschem/cadet_decoder.sch. Run: python3 xschem/gen_decoder.py"""

import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic_writer import Sch

# pull-up tree widths from the root to the leaves
ROOT_WIDTH = '0.6u'
TREE_WIDTHS = {2: '0.6u', 1: '0.5u', 0: '0.4u'}
PULL_DOWN_WIDTH = '0.15u'
READ_END_WIDTH = '0.3u'
ENABLE_SIZES = ('0.6u', '0.3u')
FIRST_DRIVER_SIZES = ('0.3u', '0.3u')
WORDLINE_DRIVER_SIZES = ('1.2u', '0.6u')

WORD_PITCH = 820
TREE_Y = {3: 80, 2: 220, 1: 360, 0: 500}
NOR_Y = 600
PULL_DOWN_Y = 680
DRIVER_Y = 860

s = Sch()


def word_x(word):
    return 400 + word * WORD_PITCH


def wordline_pin(word):
    return word_x(word) + 440, DRIVER_Y + 50


# ports first, in the order of the subcircuit's pins
for k, name in enumerate(['A0', 'A1', 'A2', 'WLEN']):
    s.port('ipin', name, -1500 + k * 340, DRIVER_Y + 50)
s.port('ipin', 'READ_END', -1140, 560)
for word in range(8):
    s.port('opin', 'WL%d' % word, *wordline_pin(word))
s.port('iopin', 'VDDP', -1160, 620)
s.port('iopin', 'VSS', -1160, 660)


def literal(word, bit, complement):
    one = (word >> bit) & 1
    return ('AN%d' if one != complement else 'A%d') % bit


def inverter(name, x, input_net, output_net, sizes, note=None):
    """Draws an inverter with its rails; returns the input and output points."""
    p = s.place_mos('p', 'MP' + name, x, DRIVER_Y, sizes[0])
    n = s.place_mos('n', 'MN' + name, x, DRIVER_Y + 100, sizes[1])
    top, bottom = DRIVER_Y - 60, DRIVER_Y + 170
    s.path([p['D'], n['D']], output_net)
    s.path([p['G'], (x - 40, DRIVER_Y), (x - 40, DRIVER_Y + 100), n['G']], input_net)
    s.path([p['S'], (x + 20, top)], 'VDDP')
    s.path([p['B'], (x + 50, DRIVER_Y), (x + 50, top)], 'VDDP')
    s.path([n['S'], (x + 20, bottom)], 'VSS')
    s.path([n['B'], (x + 50, DRIVER_Y + 100), (x + 50, bottom)], 'VSS')
    s.wire(x + 20, top, x + 50, top, 'VDDP')
    s.wire(x + 20, bottom, x + 50, bottom, 'VSS')
    if note:
        s.text(note, x - 40, bottom + 30)
    return (x - 40, DRIVER_Y + 50), (x + 20, DRIVER_Y + 50), (x + 20, top), (x + 20, bottom)


# address complements and enable
s.text('address complements and enable', -1500, DRIVER_Y - 110)
for k, name in enumerate(['A0', 'A1', 'A2', 'WLEN']):
    x = -1400 + k * 340
    output = 'ENB' if name == 'WLEN' else 'AN%d' % k
    sizes = ENABLE_SIZES if name == 'WLEN' else ('0.3u', '0.15u')
    note = 'root and eight pull-downs' if name == 'WLEN' else None
    a, y, vddp, vss = inverter('E' if name == 'WLEN' else 'A%d' % k, x, name, output, sizes, note)
    s.wire(a[0] - 60, a[1], a[0], a[1], name)
    s.wire(y[0], y[1], y[0] + 60, y[1], output)
    s.pin_label(y[0] + 60, y[1], output, right=True)
    s.pin_label(vddp[0], vddp[1], 'VDDP')
    s.pin_label(vss[0], vss[1], 'VSS')


leaf_x = {word: word_x(word) + 300 for word in range(8)}
s.text('shared pull-up tree: one path open at a time', leaf_x[0] - 200, -40)


def tree(level, words, name, gate, width):
    """Draws the device feeding the words below it and its subtree; returns its x."""
    x = sum(leaf_x[word] for word in words) / len(words)
    y = TREE_Y[level]
    pins = s.place_mos('p', name, x, y, width)
    s.pin_label(*pins['G'], gate)
    s.path([pins['B'], (x + 50, y), (x + 50, y - 40)], 'VDDP')
    s.pin_label(x + 50, y - 40, 'VDDP', right=True)
    if level == 3:
        s.wire(*pins['S'], x + 20, y - 50, 'VDDP')
        s.pin_label(x + 20, y - 50, 'VDDP')
    if level == 0:
        word = words[0]
        s.path([pins['D'], (x + 20, NOR_Y)], 'NOR%d' % word)
        return x
    half = len(words) // 2
    bus = TREE_Y[level - 1] - 60
    node = 'T' if level == 3 else name.replace('MPT', 'T')
    children = []
    for branch, group in enumerate((words[:half], words[half:])):
        bit = level - 1
        child_name = 'MPT' if level == 3 else name
        child_name += str(branch)
        child_gate = ('AN%d' if branch else 'A%d') % bit
        child_x = tree(level - 1, group, child_name, child_gate, TREE_WIDTHS[bit])
        s.wire(child_x + 20, bus, child_x + 20, TREE_Y[level - 1] - 30, node)
        children.append(child_x)
    s.wire(children[0] + 20, bus, children[1] + 20, bus, node)
    s.wire(*pins['D'], x + 20, bus, node)
    s.wire_label(children[0] + 60, bus, node)
    return x


tree(3, list(range(8)), 'MPR', 'ENB', ROOT_WIDTH)

# nor pull-downs and wordline drivers, one column a word
# READ_END pulls the open nor node down for the 0.2 ns until ENB rises, so the read wordline falls with SAE;
# eight of them load READ_END with about 4 fF
s.text('nor pull-downs: READ_END overpowers the open tree path until ENB rises, so a read ends with SAE',
       word_x(0) - 60, NOR_Y - 40)
s.text('wordline drivers', word_x(0) - 60, DRIVER_Y - 110)
for word in range(8):
    x0 = word_x(word)
    nor = 'NOR%d' % word
    gates = ['ENB'] + [literal(word, bit, False) for bit in (2, 1, 0)] + ['READ_END']
    last = x0 + 100 + (len(gates) - 1) * 150
    s.wire(x0 - 20, NOR_Y, last + 20, NOR_Y, nor)
    s.wire_label(x0 + 140, NOR_Y, nor)
    for j, gate in enumerate(gates):
        read_end = gate == 'READ_END'
        x = x0 + 60 + j * 150 + (40 if read_end else 0)
        name = 'MNR%d' % word if read_end else 'MN%d%d' % (word, j)
        pins = s.place_mos('n', name, x, PULL_DOWN_Y, READ_END_WIDTH if read_end else PULL_DOWN_WIDTH)
        s.pin_label(*pins['G'], gate)
        s.wire(x + 20, NOR_Y, *pins['D'], nor)
        s.path([pins['S'], (x + 20, PULL_DOWN_Y + 60)], 'VSS')
        s.path([pins['B'], (x + 50, PULL_DOWN_Y), (x + 50, PULL_DOWN_Y + 60)], 'VSS')
    s.wire(x0 + 80, PULL_DOWN_Y + 60, last + 50, PULL_DOWN_Y + 60, 'VSS')
    s.pin_label(last + 50, PULL_DOWN_Y + 60, 'VSS', right=True)

    first_note = 'trips low: the nor node rises slowly' if word == 0 else None
    a, wlb, vddp, vss = inverter('D%d' % word, x0 + 60, nor, 'WLB%d' % word, FIRST_DRIVER_SIZES, first_note)
    s.path([(x0 - 20, NOR_Y), (x0 - 20, a[1]), a], nor)
    s.pin_label(vddp[0], vddp[1], 'VDDP')
    s.pin_label(vss[0], vss[1], 'VSS')
    a, wl, vddp, vss = inverter('W%d' % word, x0 + 300, 'WLB%d' % word, 'WL%d' % word, WORDLINE_DRIVER_SIZES,
                                '38 fF wordline' if word == 0 else None)
    s.pin_label(vddp[0], vddp[1], 'VDDP')
    s.pin_label(vss[0], vss[1], 'VSS')
    s.wire(*wlb, *a, 'WLB%d' % word)
    s.wire_label(wlb[0] + 90, wlb[1], 'WLB%d' % word)
    s.wire(*wl, *wordline_pin(word), 'WL%d' % word)

s.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), 'cadet_decoder.sch'), 'xschem/gen_decoder.py')
