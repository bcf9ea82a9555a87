#!/usr/bin/env python3
"""Types out xschem/cadet_decoder.sch. Run: python3 xschem/gen_decoder.py"""

import sys
import os
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic_writer import Sch

s = Sch()
ports = [('ipin', 'A0'), ('ipin', 'A1'), ('ipin', 'A2'), ('ipin', 'WLEN')] + \
        [('opin', 'WL%d' % i) for i in range(8)] + [('iopin', 'VDDP'), ('iopin', 'VSS')]
for k, (kind, net) in enumerate(ports):
    s.port(kind, net, -300, k * 40)
s.y = len(ports) * 40 + 80

s.title('address complements and enable')
for k in range(3):
    s.mos('p', 'MPA%d' % k, 'AN%d' % k, 'A%d' % k, 'VDDP', 'VDDP', '2u', note='drives 4 tree pmos and 4 nmos')
    s.mos('n', 'MNA%d' % k, 'AN%d' % k, 'A%d' % k, 'VSS', 'VSS', '1u', note='half the pmos')
s.mos('p', 'MPE', 'ENB', 'WLEN', 'VDDP', 'VDDP', '2u', note='ends the wordline pulse')
s.mos('n', 'MNE', 'ENB', 'WLEN', 'VSS', 'VSS', '1.5u', note='fast fall opens the tree root')

s.title('shared pull-up tree')
s.mos('p', 'MPR', 'T', 'ENB', 'VDDP', 'VDDP', '4u', note='root, one path at a time')
for b2 in range(2):
    lit2 = 'AN2' if b2 else 'A2'
    n2 = 'T%d' % b2
    s.mos('p', 'MPT%d' % b2, n2, lit2, 'T', 'VDDP', '3u', note='stack of four, wide')
    for b1 in range(2):
        lit1 = 'AN1' if b1 else 'A1'
        n1 = 'T%d%d' % (b2, b1)
        s.mos('p', 'MPT%d%d' % (b2, b1), n1, lit1, n2, 'VDDP', '3u', note='stack of four, wide')
        for b0 in range(2):
            lit0 = 'AN0' if b0 else 'A0'
            word = b2 * 4 + b1 * 2 + b0
            s.mos('p', 'MPT%d%d%d' % (b2, b1, b0), 'NOR%d' % word, lit0, n1, 'VDDP', '3u', note='stack of four, wide')

s.title('nor pull-downs')
for word in range(8):
    lits = ['ENB'] + [('AN%d' if (word >> k) & 1 else 'A%d') % k for k in (2, 1, 0)]
    for j, lit in enumerate(lits):
        s.mos('n', 'MN%d%d' % (word, j), 'NOR%d' % word, lit, 'VSS', 'VSS', '0.5u',
              note='holds low, small drain' if j else 'clears the word at pulse end')

s.title('wordline drivers')
for word in range(8):
    s.mos('p', 'MPD%d' % word, 'WLB%d' % word, 'NOR%d' % word, 'VDDP', 'VDDP', '1u', note='light load on nor node')
    s.mos('n', 'MND%d' % word, 'WLB%d' % word, 'NOR%d' % word, 'VSS', 'VSS', '0.5u', note='light load on nor node')
    s.mos('p', 'MPW%d' % word, 'WL%d' % word, 'WLB%d' % word, 'VDDP', 'VDDP', '3u', note='7 fF wordline, fast rise')
    s.mos('n', 'MNW%d' % word, 'WL%d' % word, 'WLB%d' % word, 'VSS', 'VSS', '1.2u', note='fall sets the read swing')

s.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), 'cadet_decoder.sch'), 'xschem/gen_decoder.py')
