#!/usr/bin/env python3
"""Types out xschem/cadet_control.sch. Run: python3 xschem/gen_control.py"""

import sys
import os
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic_writer import Sch
P = dict(sae_inv=3, done_inv=6, wl_buf='inv_4', wdelay=['dlygate4sd1_1'], detp='1u', detn='1u')
for a in sys.argv[1:]:
    k, v = a.split('=')
    P[k] = eval(v)

s = Sch()
names = ['CLK', 'EN', 'WE', 'A0', 'A1', 'A2'] + ['D%d' % i for i in range(8)] + ['PRE_HOLD']
outs = ['AQ0', 'AQ1', 'AQ2'] + ['DQ%d' % i for i in range(8)] + ['WLEN', 'PRE_N', 'WEN', 'SAE']
ports = [('ipin', n) for n in names] + [('opin', n) for n in outs] + [('iopin', 'VDDP'), ('iopin', 'VSS')]
for k, (kind, net) in enumerate(ports):
    s.port(kind, net, -300, k * 40)
s.y = len(ports) * 40 + 80
s.ncols = 4
s.pitch = (460, 160)

s.title('clock buffer and input flip-flops')
s.std('buf_8', 'xclk', {'A': 'CLK', 'X': 'CLKB'}, note='13 clock pins')
s.std('nor2b_1', 'xgate', {'A': 'PRE_HOLD', 'B_N': 'EN', 'Y': 'ENG'}, note='en refused while held')
s.std('nor3_1', 'xrst', {'A': 'PRE_HOLD', 'B': 'DONER', 'C': 'DONEW', 'Y': 'RSTB'}, note='clears the access flop')
s.std('dfrbp_1', 'xen', {'CLK': 'CLKB', 'D': 'ENG', 'RESET_B': 'RSTB', 'Q': 'ACT', 'Q_N': 'ACTN'})
s.std('dfrbp_1', 'xwe', {'CLK': 'CLKB', 'D': 'WE', 'RESET_B': 'VDDP', 'Q': 'WEQ', 'Q_N': 'RDQ'})
for k in range(3):
    s.std('dfrbp_1', 'xa%d' % k, {'CLK': 'CLKB', 'D': 'A%d' % k, 'RESET_B': 'VDDP', 'Q': 'AQ%d' % k, 'Q_N': 'AQN%d' % k})
for k in range(8):
    s.std('dfrbp_1', 'xd%d' % k, {'CLK': 'CLKB', 'D': 'D%d' % k, 'RESET_B': 'VDDP', 'Q': 'DQ%d' % k, 'Q_N': 'DQN%d' % k})

s.title('wordline enable')
s.std('nand2_2', 'xwl1', {'A': 'ACT', 'B': 'RSTB', 'Y': 'WLENB'}, note='stop ahead of the flop reset')
s.std(P['wl_buf'], 'xwl2', {'A': 'WLENB', 'Y': 'WLEN'}, note='decoder and replica enables')

s.title('replica wordline')
s.mos('p', 'MRPE', 'RENB', 'WLEN', 'VDDP', 'VDDP', '2u', note='as decoder enable')
s.mos('n', 'MRNE', 'RENB', 'WLEN', 'VSS', 'VSS', '1.5u', note='as decoder enable')
for k in range(7):
    s.mos('n', 'MRL%d' % k, 'VSS', 'RENB', 'VSS', 'VSS', '0.5u', note='gate load of the other words')
s.mos('p', 'MRPR', 'RT', 'RENB', 'VDDP', 'VDDP', '4u', note='as tree root')
s.mos('p', 'MRP2', 'RT2', 'VSS', 'RT', 'VDDP', '3u', note='as tree, always on')
s.mos('p', 'MRP1', 'RT1', 'VSS', 'RT2', 'VDDP', '3u', note='as tree, always on')
s.mos('p', 'MRP0', 'RNOR', 'VSS', 'RT1', 'VDDP', '3u', note='as tree, always on')
for k, node in enumerate(('RT', 'RT2', 'RT1')):
    s.mos('p', 'MRS%d' % k, node, 'VDDP', node, 'VDDP', '3u', note='off sibling branch')
s.mos('n', 'MRN0', 'RNOR', 'RENB', 'VSS', 'VSS', '0.5u', note='as nor enable')
for k in range(1, 4):
    s.mos('n', 'MRN%d' % k, 'RNOR', 'VSS', 'VSS', 'VSS', '0.5u', note='off literal, drain load')
s.mos('p', 'MRPD', 'RWLB', 'RNOR', 'VDDP', 'VDDP', '1u', note='as driver')
s.mos('n', 'MRND', 'RWLB', 'RNOR', 'VSS', 'VSS', '0.5u', note='as driver')
s.mos('p', 'MRPW', 'RWL', 'RWLB', 'VDDP', 'VDDP', '3u', note='as driver')
s.mos('n', 'MRNW', 'RWL', 'RWLB', 'VSS', 'VSS', '1.2u', note='as driver')
for k in range(8):
    s.mos('n', 'MRG%d' % k, 'VSS', 'RWL', 'VSS', 'VSS', '0.3u', note='0.35 fF access gate')
s.mos('n', 'MRC', 'RWL', 'VSS', 'VSS', 'VSS', '1u', note='as clamp, off')
s.cpar('CRWL', 'RWL', 'VSS', '3.75f', note='25 um of wordline')

s.title('replica low detect')
s.mos('p', 'MDP', 'DETB', 'RWL', 'VDDP', 'VDDP', P['detp'], note='weak, trips low')
s.mos('n', 'MDN', 'DETB', 'RWL', 'VSS', 'VSS', P['detn'], note='strong, trips low')

s.title('precharge and write enables')
s.std('nand3_1', 'xpre', {'A': 'ACTN', 'B': 'WLENB', 'C': 'DETB', 'Y': 'PREI'})
s.std('buf_4', 'xpreb', {'A': 'PREI', 'X': 'PRE_N'}, note='24 fF of precharge gates')
s.std('nand2_1', 'xwx', {'A': 'WLENB', 'B': 'DETB', 'Y': 'WX'})
s.std('nand2_1', 'xwen', {'A': 'WEQ', 'B': 'WX', 'Y': 'WENB'})
s.std('inv_4', 'xwenb', {'A': 'WENB', 'Y': 'WEN'}, note='16 fF of write gates')

s.title('sense enable chain')
s.std('nand2_1', 'xs0', {'A': 'RWL', 'B': 'RDQ', 'Y': 'S0'}, note='read gate at chain input')
for k in range(P['sae_inv']):
    s.std('inv_1', 'xs%d' % (k + 1), {'A': 'S%d' % k, 'Y': 'S%d' % (k + 1)})
last = 'S%d' % P['sae_inv']
prev = last
for k in range(P['done_inv']):
    nxt = 'DONER' if k == P['done_inv'] - 1 else 'R%d' % (k + 1)
    s.std('inv_1', 'xr%d' % (k + 1), {'A': prev, 'Y': nxt})
    prev = nxt
s.std('buf_4', 'xsae', {'A': last, 'X': 'SAE'}, note='32 fF of sense amplifiers')

s.title('write pulse')
s.std('nand2_1', 'xw0', {'A': 'RWL', 'B': 'WEQ', 'Y': 'W0'})
s.std('inv_1', 'xw1', {'A': 'W0', 'Y': 'W1'})
prev = 'W1'
for k, cell in enumerate(P['wdelay']):
    nxt = 'DONEW' if k == len(P['wdelay']) - 1 else 'W%d' % (k + 2)
    s.std(cell, 'xwd%d' % k, {'A': prev, 'X': nxt})
    prev = nxt

s.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), 'cadet_control.sch'), 'xschem/gen_control.py')
