#!/usr/bin/env python3
"""Types out xschem/cadet_sense_amp.sch. Run: python3 xschem/gen_sense_amp.py"""

import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic_writer import Sch


def um(value):
    return '%gu' % value


# width, length and fingers in um, a line for each device group
SIZES = {
    'isolation': (0.5, 0.13, 1),
    'delay_first_p': (0.15, 0.13, 1),
    'delay_first_n': (0.6, 0.13, 1),
    'delay_second_p': (1, 0.13, 1),
    'delay_second_n': (0.15, 0.13, 1),
    'input_pair': (4, 0.36, 2),
    'tail': (3, 0.13, 1),
    'latch_n': (2, 0.3, 1),
    'latch_p': (0.6, 0.3, 1),
    'reset_int': (0.5, 0.13, 1),
    'reset_lat': (0.3, 0.13, 1),
    'output_p': (0.6, 0.13, 1),
    'output_n': (1.2, 0.13, 1),
    'sign_p': (0.45, 0.13, 1),
    'sign_n': (0.3, 0.13, 1),
    'magnitude_p': (0.45, 0.13, 1),
    'magnitude_n': (0.3, 0.13, 1),
    'nor_p': (0.9, 0.13, 1),
    'nor_n': (0.3, 0.13, 1),
    'switch': (0.3, 0.13, 1),
}

# trim units: Ca and Cb sides in um and the magnitude bit that switches the unit; bit 2 is two units of bit 1,
# so its weight is twice bit 1's whatever the wiring adds to each middle net
UNITS = ((1.14, 2.4, 0), (1.28, 1.7, 1), (1.28, 1.7, 2), (1.28, 1.7, 2))

# sign input of each nor pair: the first side makes EN and loads INT, the second makes ENB and loads INTB
SIDES = (('EN', 'SIGN_N'), ('ENB', 'TRIM3'))

# core columns, mirrored about x = 0
LATCH_X = 160
GATE_X = 100
RESET_X = 400
BANK_X = 1000
OUTPUT_X = 1000

# core rows
LATCH_P_Y = 0
LATCH_N_Y = 160
RESET_INT_Y = 200
INT_Y = 260
PAIR_Y = 320
TAIL_Y = 480

# isolation and its delay
ISOLATION_Y = 400
DELAY_Y = 580
SAE_Y = 780

# trim banks and steering
RAIL_Y = 860
BANK_FIRST = 400
BANK_PITCH = 460
STEERING_TOP = 1290
MAGNITUDE_Y = 1390
NOR_Y = (1620, 1960)
STEERING_BOTTOM = 2260
SIGN_X = -1100
BIT_X = -500
BIT_PITCH = 620

s = Sch()

# ports first, in the order of the subcircuit's pins
s.port('ipin', 'SAE', -840, DELAY_Y + 50)
s.port('ipin', 'BL', -280, ISOLATION_Y + 90, flip=True)
s.port('ipin', 'BLB', -560, ISOLATION_Y + 90)
s.port('ipin', 'TRIM3', SIGN_X - 120, (NOR_Y[0] + NOR_Y[1]) / 2 - 40)
for bit in (2, 1, 0):
    s.port('ipin', 'TRIM%d' % bit, BIT_X + bit * BIT_PITCH - 280, MAGNITUDE_Y + 50)
s.port('opin', 'OUT', OUTPUT_X, -80)
s.port('opin', 'OUTB', OUTPUT_X, 60)
s.port('iopin', 'VDDP', -1200, -200)
s.port('iopin', 'VSS', -1200, -160)


def device(kind, name, group, column, y, gate='left', upside_down=False):
    """Places a device by its drain and source column; returns its pins and the side its body faces."""
    w, l, ng = SIZES[group]
    flip = gate == 'right'
    pins = s.place_mos(kind, name, column + 20 if flip else column - 20, y, um(w), um(l), ng=ng, flip=flip,
                       upside_down=upside_down)
    pins['side'] = -1 if flip else 1
    return pins


def rail(pins, net):
    """Ties source and body to a rail stub, the loop on the body's side."""
    (x, y), (bx, by), side = pins['S'], pins['B'], pins['side']
    end = y + (20 if y > by else -20)
    s.wire(x, y, x, end, net)
    s.path([(bx, by), (bx + 30 * side, by), (bx + 30 * side, end), (x, end)], net)
    s.pin_label(x, end, net, right=side < 0)


def body(pins, net):
    """Takes a body whose source is a signal to a label of its own."""
    (bx, by), side = pins['B'], pins['side']
    end = by + (50 if pins['S'][1] > by else -50)
    s.path([(bx, by), (bx + 30 * side, by), (bx + 30 * side, end)], net)
    s.pin_label(bx + 30 * side, end, net, right=side > 0)


def inverter(names, groups, column, y, input_net, output_net):
    """Draws an inverter with its gate line at the left; returns the input line's x and the output point."""
    p = device('p', names[0], groups[0], column, y)
    n = device('n', names[1], groups[1], column, y + 100)
    s.path([p['D'], n['D']], output_net)
    s.path([p['G'], (column - 60, y), (column - 60, y + 100), n['G']], input_net)
    rail(p, 'VDDP')
    rail(n, 'VSS')
    return column - 60, (column, y + 50)


# title and notes
s.text('strongarm core', -300, -160)
s.text('input isolation', -980, ISOLATION_Y - 80)

# input isolation and its delay
iso1 = device('p', 'MISO1', 'isolation', -320, ISOLATION_Y, upside_down=True)
iso2 = device('p', 'MISO2', 'isolation', -520, ISOLATION_Y, gate='right', upside_down=True)
s.wire(*iso2['G'], *iso1['G'], 'ISO')
s.wire_label(-420, ISOLATION_Y, 'ISO')
s.path([iso1['D'], (-320, PAIR_Y), (-200, PAIR_Y)], 'IN')
s.wire_label(-240, PAIR_Y, 'IN')
s.wire(*iso2['D'], -520, PAIR_Y + 10, 'INB')
s.pin_label(-520, PAIR_Y + 10, 'INB')
s.path([iso1['S'], (-320, ISOLATION_Y + 90), (-280, ISOLATION_Y + 90)], 'BL')
s.path([iso2['S'], (-520, ISOLATION_Y + 90), (-560, ISOLATION_Y + 90)], 'BLB')
body(iso1, 'VDDP')
body(iso2, 'VDDP')
s.text('turns off as the tail falls, so the pair takes', -980, ISOLATION_Y - 40)
s.text('little of its channel charge from the bitlines', -980, ISOLATION_Y - 20)

first_input, sae_n = inverter(('MDLY1', 'MDLY2'), ('delay_first_p', 'delay_first_n'), -700, DELAY_Y, 'SAE', 'SAE_N')
second_input, iso = inverter(('MDLY3', 'MDLY4'), ('delay_second_p', 'delay_second_n'), -480, DELAY_Y, 'SAE_N', 'ISO')
s.wire(*sae_n, second_input, sae_n[1], 'SAE_N')
s.wire_label(second_input - 20, sae_n[1], 'SAE_N')
s.path([iso, (-380, iso[1]), (-380, ISOLATION_Y)], 'ISO')
s.wire(-840, DELAY_Y + 50, first_input, DELAY_Y + 50, 'SAE')
s.text('skewed so ISO rises early, two inverters after SAE because', -740, SAE_Y + 20)
s.text('switching at SAE itself leaves the gates floating near threshold', -740, SAE_Y + 40)

# input pair and tail
pair = [device('n', 'MIN1', 'input_pair', -LATCH_X, PAIR_Y),
        device('n', 'MIN2', 'input_pair', LATCH_X, PAIR_Y, gate='right')]
tail = device('n', 'MTAIL', 'tail', 0, TAIL_Y)
s.pin_label(*pair[1]['G'], 'INB', right=True)
s.path([pair[0]['S'], (-LATCH_X, TAIL_Y - 80), (LATCH_X, TAIL_Y - 80), pair[1]['S']], 'TAIL')
s.wire(0, TAIL_Y - 80, *tail['D'], 'TAIL')
s.wire_label(-40, TAIL_Y - 80, 'TAIL')
for half in pair:
    body(half, 'VSS')
rail(tail, 'VSS')
s.path([(first_input, DELAY_Y + 100), (first_input, SAE_Y), (-80, SAE_Y), (-80, TAIL_Y), tail['G']], 'SAE')
w, l, ng = SIZES['input_pair']
s.text('%g um2 each, floating gates keep the overdrive low' % (w * l), 180, PAIR_Y + 110)

# latch, each half's gates facing the axis
HALVES = ((-1, '1', 'LAT', 'LATB', 'INT'), (1, '2', 'LATB', 'LAT', 'INTB'))
latch_n = {side: device('n', 'MLN' + suffix, 'latch_n', side * LATCH_X, LATCH_N_Y, 'right' if side < 0 else 'left')
           for side, suffix, *_ in HALVES}
for side, suffix, node, other, integration in HALVES:
    p = device('p', 'MLP' + suffix, 'latch_p', side * LATCH_X, LATCH_P_Y, 'right' if side < 0 else 'left')
    n = latch_n[side]
    s.wire(*p['D'], *n['D'], node)
    s.path([p['G'], (side * GATE_X, LATCH_P_Y), (side * GATE_X, LATCH_N_Y), n['G']], other)
    s.path([n['S'], (side * LATCH_X, PAIR_Y - 30)], integration)
    rail(p, 'VDDP')
    body(n, 'VSS')

# cross coupling: each node runs over the other's gate line, and LAT goes on over the top to its inverter
s.wire(-LATCH_X, 80, GATE_X, 80, 'LAT')
s.wire(LATCH_X, 100, -GATE_X, 100, 'LATB')
s.wire(GATE_X, LATCH_P_Y, GATE_X, -80, 'LAT')

# reset, beside the nodes it resets
reset_int = {side: device('p', 'MRI' + suffix, 'reset_int', side * RESET_X, RESET_INT_Y,
                          'left' if side < 0 else 'right') for side, suffix, *_ in HALVES}
for side, suffix, node, other, integration in HALVES:
    reset_lat = device('p', 'MRL' + suffix, 'reset_lat', side * RESET_X, LATCH_P_Y, 'left' if side < 0 else 'right')
    s.path([reset_lat['D'], (side * RESET_X, 60), (side * LATCH_X, 60)], node)
    s.wire_label(-200 if side < 0 else 560, 60, node)
    s.path([reset_int[side]['D'], (side * RESET_X, INT_Y)], integration)
    s.wire(side * LATCH_X, INT_Y, side * BANK_X, INT_Y, integration)
    s.wire_label(side * 640 + 40, INT_Y, integration)
    for reset in (reset_lat, reset_int[side]):
        rail(reset, 'VDDP')
        s.pin_label(*reset['G'], 'SAE', right=side > 0)

# output inverters
out_input, out = inverter(('MOP1', 'MON1'), ('output_p', 'output_n'), 840, -130, 'LAT', 'OUT')
outb_input, outb = inverter(('MOP2', 'MON2'), ('output_p', 'output_n'), 640, 10, 'LATB', 'OUTB')
s.wire(GATE_X, -80, out_input, -80, 'LAT')
s.wire(RESET_X, 60, outb_input, 60, 'LATB')
s.wire(*out, OUTPUT_X, -80, 'OUT')
s.wire(*outb, OUTPUT_X, 60, 'OUTB')
s.text('nmos-heavy, so the losing side dip', 660, 200)
s.text('stays below the trip point', 660, 220)


# trim steering
def nor(tag, column, y, sign, enable, magnitude_x, bus_y):
    """Draws a nor of sign and MAG_N with the magnitude line at the left and the sign line at the right."""
    bit = tag[0]
    magnitude = 'MAG_N%s' % bit
    middle = 'NOR%s' % tag
    top = device('p', 'MNP%s1' % tag, 'nor_p', column, y, gate='right')
    low = device('p', 'MNP%s2' % tag, 'nor_p', column, y + 100)
    pull_magnitude = device('n', 'MNN%s1' % tag, 'nor_n', column, y + 200)
    pull_sign = device('n', 'MNN%s2' % tag, 'nor_n', column + 200, y + 200, gate='right')
    s.wire(*top['D'], *low['S'], middle)
    s.wire_label(column, y + 60, middle)
    s.wire(*low['D'], *pull_magnitude['D'], enable)
    s.path([(column, y + 150), (column + 200, y + 150), pull_sign['D']], enable)
    s.wire_label(column + 130, y + 150, enable)
    s.wire(*low['G'], *pull_magnitude['G'], magnitude)
    s.wire(magnitude_x, y + 150, column - 40, y + 150, magnitude)
    s.path([top['G'], (column + 260, y), (column + 260, y + 200), pull_sign['G']], sign)
    s.wire(column + 260, bus_y, column + 260, y if bus_y < y else y + 200, sign)
    rail(top, 'VDDP')
    body(low, 'VDDP')
    rail(pull_magnitude, 'VSS')
    rail(pull_sign, 'VSS')


s.text('trim steering: a positive code (TRIM3 low) loads INTB, which cancels a positive offset', SIGN_X - 120,
       STEERING_TOP - 60)
BUS_Y = (STEERING_TOP, STEERING_BOTTOM)
sign_y = (NOR_Y[0] + NOR_Y[1]) / 2 - 90
sign_input, sign_output = inverter(('MSP', 'MSN'), ('sign_p', 'sign_n'), SIGN_X, sign_y, 'TRIM3', 'SIGN_N')
s.wire(SIGN_X - 120, sign_y + 50, sign_input, sign_y + 50, 'TRIM3')
s.wire(*sign_output, SIGN_X + 100, sign_output[1], 'SIGN_N')
s.wire_label(SIGN_X + 90, sign_output[1], 'SIGN_N')

# a bus above the nors of the first side and one below those of the second, each fed from the sign
# inverter's output or input as SIDES says
for side, (enable, sign) in enumerate(SIDES):
    if sign == 'SIGN_N':
        riser = (SIGN_X + 100, sign_output[1])
    else:
        riser = (sign_input, sign_y + 100 if side else sign_y)
    s.path([riser, (riser[0], BUS_Y[side]), (BIT_X + 2 * BIT_PITCH + 260, BUS_Y[side])], sign)

for bit in range(3):
    column = BIT_X + bit * BIT_PITCH
    magnitude = 'MAG_N%d' % bit
    magnitude_input, magnitude_output = inverter(('MMP%d' % bit, 'MMN%d' % bit), ('magnitude_p', 'magnitude_n'),
                                                 column - 180, MAGNITUDE_Y, 'TRIM%d' % bit, magnitude)
    s.wire(column - 280, MAGNITUDE_Y + 50, magnitude_input, MAGNITUDE_Y + 50, 'TRIM%d' % bit)
    s.path([magnitude_output, (column - 80, magnitude_output[1]), (column - 80, NOR_Y[1] + 150)], magnitude)
    s.wire_label(column - 90, magnitude_output[1], magnitude)
    for side, (enable, sign) in enumerate(SIDES):
        nor('%d%s' % (bit, 'AB'[side]), column, NOR_Y[side], sign, '%s%d' % (enable, bit), column - 80,
            BUS_Y[side])

# trim banks, mirrored about the core's axis
for side, node, enable, middle in ((-1, 'INT', 'EN', 'MID'), (1, 'INTB', 'ENB', 'MIDB')):
    s.text('trim bank on %s, weights 1, 2 and 4' % node, -1320 if side < 0 else 1040, RAIL_Y - 40)
    outer = side * (BANK_FIRST + (len(UNITS) - 1) * BANK_PITCH)
    s.wire(side * BANK_X, INT_Y, side * BANK_X, RAIL_Y, node)
    s.wire(side * BANK_FIRST, RAIL_Y, outer, RAIL_Y, node)
    for index, (top, bottom, bit) in enumerate(UNITS):
        # the kit's symbol prints its capacitance formula unevaluated when the sides are in um, and the text
        # runs far to the outer side, so the bits are spaced for it and each switch sits between two such lines
        x = side * (BANK_FIRST + index * BANK_PITCH)
        net = '%s%d' % (middle, index)
        length = max(top, 1.15)
        top_plate, mid = s.place_mim('C%s%d' % (middle, index), x, RAIL_Y + 50, um(top), um(length), flip=side > 0)
        mid_top, low = s.place_mim('C%s%dB' % (middle, index), x, RAIL_Y + 250, um(bottom), um(bottom), flip=side > 0)
        switch = device('n', 'MSW%s%d' % (middle, index), 'switch', x + side * 110, RAIL_Y + 150,
                        gate='left' if side < 0 else 'right')
        s.wire(x, RAIL_Y, *top_plate, node)
        s.wire(*mid, *mid_top, net)
        s.path([(x, RAIL_Y + 95), (x + side * 110, RAIL_Y + 95), switch['D']], net)
        s.wire_label(x - 10 if side < 0 else x + 100, RAIL_Y + 95, net)
        s.wire(*low, low[0], low[1] + 20, 'VSS')
        s.pin_label(low[0], low[1] + 20, 'VSS', right=side > 0)
        s.pin_label(*switch['G'], '%s%d' % (enable, bit), right=side > 0)
        rail(switch, 'VSS')

s.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), 'cadet_sense_amp.sch'), 'xschem/gen_sense_amp.py')
