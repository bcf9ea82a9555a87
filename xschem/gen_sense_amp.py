#!/usr/bin/env python3
"""Types out xschem/cadet_sense_amp.sch. Run: python3 xschem/gen_sense_amp.py"""

import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic_writer import Sch


def um(value):
    return '%gu' % value


# minimum mim is 1.14 um square, Ca = 2.13 fF
UNIT = 1.14

# bottom plates of the divider for weights 1, 2 and 4 (9, 4 and 1.5 Ca), so a unit swings 0.1, 0.2 and 0.4 Ca
BOTTOM = (3.42, 2.28, 1.4)

s = Sch()
ports = [('ipin', 'SAE'), ('ipin', 'BL'), ('ipin', 'BLB'), ('ipin', 'TRIM3'), ('ipin', 'TRIM2'), ('ipin', 'TRIM1'),
         ('ipin', 'TRIM0'), ('opin', 'OUT'), ('opin', 'OUTB'), ('iopin', 'VDDP'), ('iopin', 'VSS')]
for index, (kind, net) in enumerate(ports):
    s.port(kind, net, -300, index * 40)
s.y = len(ports) * 40 + 80
s.ncols = 4

s.title('input isolation')
s.mos('p', 'MISO1', 'IN', 'ISO', 'BL', 'VDDP', um(0.5),
      note='turns off while the tail falls, so the pair draws only part of its channel charge from the bitlines')
s.mos('p', 'MISO2', 'INB', 'ISO', 'BLB', 'VDDP', um(0.5))
s.mos('p', 'MDLY1', 'SAE_N', 'SAE', 'VDDP', 'VDDP', um(0.15),
      note='skewed so ISO rises early; switching at SAE itself leaves the gates floating near threshold and slow')
s.mos('n', 'MDLY2', 'SAE_N', 'SAE', 'VSS', 'VSS', um(0.6))
s.mos('p', 'MDLY3', 'ISO', 'SAE_N', 'VDDP', 'VDDP', um(1))
s.mos('n', 'MDLY4', 'ISO', 'SAE_N', 'VSS', 'VSS', um(0.15))

s.title('input pair and tail')
s.mos('n', 'MIN1', 'INT', 'IN', 'TAIL', 'VSS', um(4), um(0.36), ng=2,
      note='1.44 um2 each; the floating gates keep the overdrive low after isolation')
s.mos('n', 'MIN2', 'INTB', 'INB', 'TAIL', 'VSS', um(4), um(0.36), ng=2)
s.mos('n', 'MTAIL', 'TAIL', 'SAE', 'VSS', 'VSS', um(3))

s.title('latch')
s.mos('n', 'MLN1', 'LAT', 'LATB', 'INT', 'VSS', um(1), um(0.3))
s.mos('n', 'MLN2', 'LATB', 'LAT', 'INTB', 'VSS', um(1), um(0.3))
s.mos('p', 'MLP1', 'LAT', 'LATB', 'VDDP', 'VDDP', um(0.6), um(0.3))
s.mos('p', 'MLP2', 'LATB', 'LAT', 'VDDP', 'VDDP', um(0.6), um(0.3))

s.title('reset')
s.mos('p', 'MRI1', 'INT', 'SAE', 'VDDP', 'VDDP', um(0.5))
s.mos('p', 'MRI2', 'INTB', 'SAE', 'VDDP', 'VDDP', um(0.5))
s.mos('p', 'MRL1', 'LAT', 'SAE', 'VDDP', 'VDDP', um(0.3))
s.mos('p', 'MRL2', 'LATB', 'SAE', 'VDDP', 'VDDP', um(0.3))

s.title('output inverters')
s.mos('p', 'MOP1', 'OUT', 'LAT', 'VDDP', 'VDDP', um(0.6),
      note='nmos-heavy, so the losing side dip stays below the trip point')
s.mos('n', 'MON1', 'OUT', 'LAT', 'VSS', 'VSS', um(1.2))
s.mos('p', 'MOP2', 'OUTB', 'LATB', 'VDDP', 'VDDP', um(0.6))
s.mos('n', 'MON2', 'OUTB', 'LATB', 'VSS', 'VSS', um(1.2))

s.title('trim steering: a positive code (TRIM3 low) loads INTB, which cancels a positive offset')
s.mos('p', 'MSP', 'SIGN_N', 'TRIM3', 'VDDP', 'VDDP', um(0.45))
s.mos('n', 'MSN', 'SIGN_N', 'TRIM3', 'VSS', 'VSS', um(0.3))
for bit in range(3):
    s.mos('p', 'MMP%d' % bit, 'MAG_N%d' % bit, 'TRIM%d' % bit, 'VDDP', 'VDDP', um(0.45))
    s.mos('n', 'MMN%d' % bit, 'MAG_N%d' % bit, 'TRIM%d' % bit, 'VSS', 'VSS', um(0.3))
    for side, (enable, sign) in enumerate([('EN%d' % bit, 'SIGN_N'), ('ENB%d' % bit, 'TRIM3')]):
        tag = '%d%s' % (bit, 'AB'[side])
        s.mos('p', 'MNP%s1' % tag, 'NOR%s' % tag, sign, 'VDDP', 'VDDP', um(0.9))
        s.mos('p', 'MNP%s2' % tag, enable, 'MAG_N%d' % bit, 'NOR%s' % tag, 'VDDP', um(0.9))
        s.mos('n', 'MNN%s1' % tag, enable, 'MAG_N%d' % bit, 'VSS', 'VSS', um(0.3))
        s.mos('n', 'MNN%s2' % tag, enable, sign, 'VSS', 'VSS', um(0.3))

for node, enable, middle in (('INT', 'EN', 'MID'), ('INTB', 'ENB', 'MIDB')):
    s.title('trim bank on %s, weights 1, 2 and 4' % node)
    for bit, bottom in enumerate(BOTTOM):
        s.mim('C%s%d' % (middle, bit), node, '%s%d' % (middle, bit), um(UNIT), um(UNIT))
        s.mim('C%s%dB' % (middle, bit), '%s%d' % (middle, bit), 'VSS', um(bottom), um(bottom))
        s.mos('n', 'MSW%s%d' % (middle, bit), '%s%d' % (middle, bit), '%s%d' % (enable, bit), 'VSS', 'VSS', um(0.3))

s.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), 'cadet_sense_amp.sch'), 'xschem/gen_sense_amp.py')
