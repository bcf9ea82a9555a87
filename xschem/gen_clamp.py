#!/usr/bin/env python3
"""Types out xschem/cadet_wl_clamp.sch. Run: python3 xschem/gen_clamp.py"""

import sys
import os
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic_writer import Sch
s = Sch()
ports = [('ipin', 'CLAMP')] + [('iopin', 'WL%d' % i) for i in range(8)] + [('iopin', 'VSS')]
for k, (kind, net) in enumerate(ports):
    s.port(kind, net, -300, k * 40)
s.y = len(ports) * 40 + 80
s.ncols = 4
s.title('wordline clamps')
for i in range(8):
    s.mos('n', 'MC%d' % i, 'WL%d' % i, 'CLAMP', 'VSS', 'VSS', '1u', note='beats a 3u driver pmos on a ramping rail')
s.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), 'cadet_wl_clamp.sch'), 'xschem/gen_clamp.py')
