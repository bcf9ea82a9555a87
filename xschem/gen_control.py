#!/usr/bin/env python3
"""Types out xschem/cadet_control.sch. Run: python3 xschem/gen_control.py"""

import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic_writer import Sch

LONG = '1.5u'
WRITE_LENGTH = '3u'

s = Sch()
inputs = ['CLK', 'EN', 'WE', 'A0', 'A1', 'A2'] + ['D%d' % i for i in range(8)] + ['PRE_HOLD']
outputs = ['AQ0', 'AQ1', 'AQ2'] + ['DQ%d' % i for i in range(8)] + ['WLEN', 'PRE_N', 'WEN', 'SAE', 'READ_END']
ports = [('ipin', n) for n in inputs] + [('opin', n) for n in outputs] + [('iopin', 'VDDP'), ('iopin', 'VSS')]
for k, (kind, net) in enumerate(ports):
    s.port(kind, net, -300, k * 40)
s.y = len(ports) * 40 + 80
s.ncols = 4
s.pitch = (460, 160)


def flop(name, d, q, clock, clock_n, wp, wn, reset_n=None, reset=None, slave_gate='0.15u', delay_input=True):
    # static master-slave flip-flop, both keepers clocked so that no node is ratioed
    # two small inverters delay the pin, because the master's pmos closes only when the gated
    # clock has risen, and at ss a rising pin 0.2 ns after the edge leaked into the master
    master, master_b, slave = name + '_M', name + '_MB', name + '_S'
    if delay_input:
        s.inv(name + 'D0', d, name + '_DN', '0.15u', '0.15u')
        s.inv(name + 'D1', name + '_DN', name + '_D', '0.15u', '0.15u')
        d = name + '_D'
    s.tgate(name + 'I', d, master, clock_n, clock)
    if reset_n:
        s.nand(name + 'F', [master, reset_n], master_b, '0.3u', '0.3u')
    else:
        s.inv(name + 'F', master, master_b, '0.3u', '0.15u')
    s.clocked_inv(name + 'K', master_b, master, clock, clock_n)
    s.tgate(name + 'O', master_b, slave, clock, clock_n, slave_gate)
    if reset:
        s.nor(name + 'Q', [slave, reset], q, wp, wn)
    else:
        s.inv(name + 'Q', slave, q, wp, wn)
    s.clocked_inv(name + 'L', q, slave, clock_n, clock)
    return slave


s.title('clock and access enables')
s.inv('CK', 'CLK', 'CLKN', '0.3u', '0.15u', note='the only node clocked in idle cycles')
s.inv('ENI', 'EN', 'EN_B', '0.3u', '0.15u')
s.inv('WEI', 'WE', 'WE_B', '0.3u', '0.15u')
s.nor('AE', ['EN_B', 'PRE_HOLD'], 'ACCESS_ENABLE', '0.3u', '0.15u', note='refused while held')
s.nor('WRE', ['EN_B', 'WE_B', 'PRE_HOLD'], 'WRITE_ENABLE', '0.45u', '0.15u')

# the enables come from the pins through latches open while CLK is low, so they are
# settled before the edge and cannot change while the gated clock is high
s.title('clock gates')
# the falling edge is as sharp as the rising one: on a slow fall the masters open while the
# slaves still pass, and at sf a margin run stopped there with a time step too small
for gate, enable, load_p, load_n in (('A', 'ACCESS_ENABLE', '2u', '1.2u'), ('W', 'WRITE_ENABLE', '2.4u', '1.2u')):
    latch = 'LATCH_' + gate
    s.tgate('L%sI' % gate, enable, latch, 'CLKN', 'CLK')
    s.inv('L%sF' % gate, latch, latch + '_B', '0.15u', '0.15u')
    s.clocked_inv('L%sK' % gate, latch + '_B', latch, 'CLK', 'CLKN')
    s.nand('G%s' % gate, ['CLK', latch], 'GCLK%s_N' % gate, '1.2u', '1.2u')
    s.inv('G%sB' % gate, 'GCLK%s_N' % gate, 'GCLK' + gate, load_p, load_n)
s.cpar('CWGA', 'GCLKA', 'VSS', '1f', note='clock wire')
s.cpar('CWGW', 'GCLKW', 'VSS', '1.5f', note='clock wire')

s.title('access flip-flop')
access_n = flop('FACC', 'VDDP', 'ACT', 'GCLKA', 'GCLKA_N', '0.8u', '0.3u', reset_n='RSTB', reset='RST',
                slave_gate='0.3u', delay_input=False)
s.nor('RS', ['PRE_HOLD', 'END_READ_SHARP', 'END_WRITE'], 'RSTB', '0.45u', '0.15u', note='held in reset while held')
s.inv('RSI', 'RSTB', 'RST', '0.3u', '0.15u')

s.title('write and address flip-flops')
read = flop('FWE', 'WE', 'WEQ', 'GCLKA', 'GCLKA_N', '0.3u', '0.15u')
for k in range(3):
    flop('FA%d' % k, 'A%d' % k, 'AQ%d' % k, 'GCLKA', 'GCLKA_N', '0.6u', '0.3u')

s.title('data flip-flops, clocked in writes only')
for k in range(8):
    flop('FD%d' % k, 'D%d' % k, 'DQ%d' % k, 'GCLKW', 'GCLKW_N', '0.6u', '0.3u')

# two stages after ACT, so that the address and its complement settle before the tree opens;
# the write end comes from two inverters after the slow timing node, which then drives no wide gate
s.title('wordline enable')
s.nand('WLB', ['ACT', 'END_READ_B', 'WRITE6'], 'WLEN_B', '0.6u', '0.6u')
s.inv('WL', 'WLEN_B', 'WLEN', '1.6u', '0.6u', note='decoder and replica enables')

# the sense timing device's gate is most of the replica's load, about a third of a word's
s.title('replica wordline on a quarter-size driver')
s.inv('RE', 'WLEN', 'REPLICA_ENB', '0.25u', '0.15u')
s.mos('p', 'MRR', 'REPLICA_T', 'REPLICA_ENB', 'VDDP', 'VDDP', '0.4u', note='tree root')
s.mos('p', 'MRT2', 'REPLICA_T2', 'VSS', 'REPLICA_T', 'VDDP', '0.25u', note='tree, always on')
s.mos('p', 'MRT1', 'REPLICA_T1', 'VSS', 'REPLICA_T2', 'VDDP', '0.2u')
s.mos('p', 'MRT0', 'REPLICA_NOR', 'VSS', 'REPLICA_T1', 'VDDP', '0.15u')
s.mos('n', 'MRN', 'REPLICA_NOR', 'REPLICA_ENB', 'VSS', 'VSS', '0.15u')
s.inv('RD', 'REPLICA_NOR', 'REPLICA_WLB', '0.25u', '0.15u')
s.inv('RW', 'REPLICA_WLB', 'RWL', '0.4u', '0.2u')
s.cpar('CRWL', 'RWL', 'VSS', '0.8f', note='wire')

s.title('precharge and write enable')
s.inv('DET', 'RWL', 'RWL_LOW', '0.15u', '0.3u', note='trips with the replica low')
s.nand('PA', [access_n, 'RWL_LOW'], 'PRE_OFF', '0.3u', '0.3u')
s.inv('PB', 'PRE_OFF', 'PRE_OFF_B', '0.6u', '0.3u')
s.inv('PD', 'PRE_OFF_B', 'PRE_N', '2u', '1u', note='30 fF of precharge gates')
s.nor('WA', ['PRE_OFF_B', read], 'WRITE_ON', '0.3u', '0.15u', note='write flop settled by now')
s.inv('WB', 'WRITE_ON', 'WRITE_ON_B', '0.45u', '0.3u')
s.inv('WD', 'WRITE_ON_B', 'WEN', '1.6u', '0.8u', note='22 fF of write gates')

# the read stage is a cell on a small bitline: the access-sized device is gated by the replica
# wordline over the read flop and a pull-down, so the sense enable follows the cell's read current
s.title('read timing and sense enable')
s.mos('p', 'MPS0', 'SENSE_BL', 'RWL', 'VDDP', 'VDDP', '0.15u')
s.mos('p', 'MPS1', 'SENSE_BL', read, 'VDDP', 'VDDP', '0.15u')
s.mos('n', 'MNS0', 'SENSE_BL', 'RWL', 'SENSE_A', 'VSS', '0.75u', LONG, note='five access devices')
s.mos('n', 'MNS1', 'SENSE_A', read, 'SENSE_B', 'VSS', '1u', note='reads only')
s.mos('n', 'MNS2', 'SENSE_B', 'VDDP', 'VSS', 'VSS', '1u', note='as pull-down')
s.inv('S3', 'SENSE_BL', 'READ_END', '0.6u', '0.15u', note='trips early')
s.inv('S4', 'READ_END', 'SENSE4', '1u', '0.5u')
s.inv('SE', 'READ_END', 'END_READ_B', '0.3u', '0.3u')
s.inv('SR', 'END_READ_B', 'END_READ_SHARP', '0.3u', '0.15u')
s.inv('S5', 'SENSE4', 'SAE', '2u', '1u', note='38 fF of sense amplifiers')

# each write stage pulls down through one device twice as long as the access device, so the
# pulse follows the cell's flip time over process, supply and temperature
s.title('write end')
s.nand('W0', ['RWL', 'WEQ'], 'WRITE0', '0.3u', '0.3u')
s.inv('W1', 'WRITE0', 'WRITE1', '0.3u', '0.15u')
previous = 'WRITE1'
# the last stage's inverter is wide because its gate is the load that sets that stage's delay
for stage, wp, wn in ((2, '0.3u', '0.15u'), (4, '1.2u', '0.45u')):
    node = 'WRITE%d' % stage
    s.mos('p', 'MPW%d' % stage, node, previous, 'VDDP', 'VDDP', '0.15u')
    s.mos('n', 'MNW%d' % stage, node, previous, 'VSS', 'VSS', '0.15u', WRITE_LENGTH, note='twice the access device')
    following = 'WRITE%d' % (stage + 1)
    s.inv('W%d' % (stage + 1), node, following, wp, wn)
    previous = following

# the timing nodes fall slowly, so the reset of the access flip-flop is taken through two more
# inverters; driven straight from them, the flip-flop's loop regenerated so slowly that the
# access bench stopped with a time step too small at the end of a write
s.inv('W6', 'WRITE5', 'WRITE6', '0.3u', '0.15u')
s.inv('W7', 'WRITE6', 'END_WRITE', '0.3u', '0.15u')

s.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), 'cadet_control.sch'), 'xschem/gen_control.py')
