#!/usr/bin/env python3
"""Types out xschem/cadet_decoder.sch. Run: python3 xschem/gen_decoder.py"""

import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic_writer import Sch

# pull-up tree widths from the root to the leaves
ROOT_WIDTH = '1.5u'
TREE_WIDTHS = {2: '1u', 1: '0.8u', 0: '0.6u'}

s = Sch()
ports = [('ipin', 'A0'), ('ipin', 'A1'), ('ipin', 'A2'), ('ipin', 'WLEN'), ('ipin', 'READ_END')] + \
        [('opin', 'WL%d' % i) for i in range(8)] + [('iopin', 'VDDP'), ('iopin', 'VSS')]
for k, (kind, net) in enumerate(ports):
    s.port(kind, net, -300, k * 40)
s.y = len(ports) * 40 + 80
s.ncols = 4
s.pitch = (460, 160)

s.title('address complements and enable')
for k in range(3):
    s.inv('A%d' % k, 'A%d' % k, 'AN%d' % k, '0.3u', '0.15u')
s.inv('E', 'WLEN', 'ENB', '1u', '0.5u', note='root gate and eight nor pull-downs')

s.title('shared pull-up tree')
s.mos('p', 'MPR', 'T', 'ENB', 'VDDP', 'VDDP', ROOT_WIDTH, note='one path open at a time')
for b2 in range(2):
    node2 = 'T%d' % b2
    s.mos('p', 'MPT%d' % b2, node2, 'AN2' if b2 else 'A2', 'T', 'VDDP', TREE_WIDTHS[2])
    for b1 in range(2):
        node1 = 'T%d%d' % (b2, b1)
        s.mos('p', 'MPT%d%d' % (b2, b1), node1, 'AN1' if b1 else 'A1', node2, 'VDDP', TREE_WIDTHS[1])
        for b0 in range(2):
            word = b2 * 4 + b1 * 2 + b0
            s.mos('p', 'MPT%d%d%d' % (b2, b1, b0), 'NOR%d' % word, 'AN0' if b0 else 'A0', node1, 'VDDP',
                  TREE_WIDTHS[0])

s.title('nor pull-downs')
for word in range(8):
    literals = ['ENB'] + [('AN%d' if (word >> k) & 1 else 'A%d') % k for k in (2, 1, 0)]
    for j, literal in enumerate(literals):
        s.mos('n', 'MN%d%d' % (word, j), 'NOR%d' % word, literal, 'VSS', 'VSS', '0.3u' if j == 0 else '0.15u',
              note='ends the word with the pulse' if j == 0 else None)

# each wordline carries sixteen access gates of 0.15/1.5 um (about 30 fF) and 4 fF of wire
s.title('wordline drivers')
for word in range(8):
    s.inv('D%d' % word, 'NOR%d' % word, 'WLB%d' % word, '1u', '0.3u')
    s.inv('W%d' % word, 'WLB%d' % word, 'WL%d' % word, '1.6u', '0.8u', note='34 fF wordline')

s.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), 'cadet_decoder.sch'), 'xschem/gen_decoder.py')
