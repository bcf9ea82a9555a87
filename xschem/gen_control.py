#!/usr/bin/env python3
"""Types out xschem/cadet_control.sch. Run: python3 xschem/gen_control.py [name=value ...]"""

import sys
import os
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schematic_writer import Sch
P = dict(sae_l='0.25u', done_l=['0.3u', '0.3u'], wdly_l=['0.13u', '0.8u', '0.8u'], keep_l='1u', rep_wire='0.6f',
         aq_p='2.4u', aq_n='1.2u')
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


def inv(name, a, y, wp, wn, l='0.13u', note=None, pnote=None):
    s.mos('p', 'MP' + name, y, a, 'VDDP', 'VDDP', wp, l, note=pnote or note)
    s.mos('n', 'MN' + name, y, a, 'VSS', 'VSS', wn, l, note=note)


def nand(name, ins, y, wp, wn, l='0.13u', note=None):
    for k, a in enumerate(ins):
        s.mos('p', 'MP%s%d' % (name, k), y, a, 'VDDP', 'VDDP', wp, l, note=note)
    low = y
    for k, a in enumerate(ins):
        nxt = 'VSS' if k == len(ins) - 1 else '%s_N%d' % (name, k)
        s.mos('n', 'MN%s%d' % (name, k), low, a, nxt, 'VSS', wn, l, note=note)
        low = nxt


def nor(name, ins, y, wp, wn, l='0.13u', note=None):
    high = 'VDDP'
    for k, a in enumerate(ins):
        nxt = y if k == len(ins) - 1 else '%s_P%d' % (name, k)
        s.mos('p', 'MP%s%d' % (name, k), nxt, a, high, 'VDDP', wp, l, note=note)
        high = nxt
    for k, a in enumerate(ins):
        s.mos('n', 'MN%s%d' % (name, k), y, a, 'VSS', 'VSS', wn, l, note=note)


def tgate(name, a, b, on, off, w='0.15u', note=None):
    s.mos('n', 'MN' + name, a, on, b, 'VSS', w, note=note or 'minimum, clock load')
    s.mos('p', 'MP' + name, a, off, b, 'VDDP', w, note=note or 'minimum, clock load')


def clocked_inv(name, a, y, on, off, note=None):
    s.mos('p', 'MP%s0' % name, name + '_P', a, 'VDDP', 'VDDP', '0.15u', note=note)
    s.mos('p', 'MP%s1' % name, y, off, name + '_P', 'VDDP', '0.15u', note='minimum, clock load')
    s.mos('n', 'MN%s1' % name, y, on, name + '_N', 'VSS', '0.15u', note='minimum, clock load')
    s.mos('n', 'MN%s0' % name, name + '_N', a, 'VSS', 'VSS', '0.15u', note=note)


def flop(name, d, q, wp, wn, reset=None, qn=None, fwp='0.3u', fwn='0.15u', tgw='0.15u', ck='CK', ckn='CKN'):
    # the slave keeper is long and always on, so the slave pass gate only has to overpower
    # a weak inverter; the master keeper is clocked and never loads the input
    m, mb, sl = name + '_M', name + '_MB', name + '_S'
    tgate(name + 'I', d, m, ckn, ck)
    if reset:
        nand(name + 'F', [m, reset], mb, fwp, fwn, note='drives the slave pass gate')
    else:
        inv(name + 'F', m, mb, fwp, fwn, note='drives the slave pass gate')
    clocked_inv(name + 'K', mb, m, ck, ckn, note='master keeper')
    tgate(name + 'O', mb, sl, ck, ckn, tgw, note=None if tgw == '0.15u' else 'wide: early output')
    if reset:
        # only the devices gated by Q are long, so the keeper stays weak while RESET sees short gates
        s.mos('p', 'MP%sL0' % name, sl, q, 'VDDP', 'VDDP', '0.15u', P['keep_l'], note='weak keeper')
        s.mos('p', 'MP%sL1' % name, sl, reset, 'VDDP', 'VDDP', '0.15u', note='sets S in reset')
        s.mos('n', 'MN%sL0' % name, sl, q, name + 'L_N', 'VSS', '0.15u', P['keep_l'], note='weak keeper')
        s.mos('n', 'MN%sL1' % name, name + 'L_N', reset, 'VSS', 'VSS', '0.15u', note='minimum')
    else:
        inv(name + 'L', q, sl, '0.15u', '0.15u', P['keep_l'], note='weak keeper')
    inv(name + 'Q', sl, q, wp, wn, note='sized for the output load')
    if qn:
        inv(name + 'N', q, qn, '0.3u', '0.15u', note='local gate loads only')


s.title('clock phases')
inv('CK1', 'CLK', 'CKN', '1u', '0.5u', note='15 gates, wire and CK2')
inv('CK2', 'CKN', 'CK', '1.2u', '0.6u', note='15 gates and wire, sets CLK to ACT')
s.cpar('CCKN', 'CKN', 'VSS', '1f', note='10 um of clock wire')
s.cpar('CCK', 'CK', 'VSS', '1f', note='10 um of clock wire')
inv('CKD1', 'CLK', 'CKND', '0.8u', '0.4u', note='24 gates, wire and CKD2')
inv('CKD2', 'CKND', 'CKD', '0.8u', '0.4u', note='24 gates and wire')
s.cpar('CCKND', 'CKND', 'VSS', '1.5f', note='15 um of clock wire')
s.cpar('CCKD', 'CKD', 'VSS', '1.5f', note='15 um of clock wire')

s.title('access request')
inv('ENI', 'EN', 'ENN', '0.3u', '0.15u', note='minimum')
nor('GATE', ['PRE_HOLD', 'ENN'], 'ENG', '0.3u', '0.15u', note='en refused while held')
nor('RST', ['PRE_HOLD', 'DONER', 'DONEW'], 'RSTB', '0.6u', '0.3u', note='clears the access flop')

s.title('access flip-flop')
flop('FEN', 'ENG', 'ACT', '1u', '0.5u', reset='RSTB', fwp='0.4u', fwn='0.6u', tgw='0.3u')

s.title('write flip-flop')
flop('FWE', 'WE', 'WEQ', '1u', '0.5u', qn='RDQ', fwp='0.6u', fwn='0.3u', tgw='0.3u')

s.title('address flip-flops')
for k in range(3):
    flop('FA%d' % k, 'A%d' % k, 'AQ%d' % k, P['aq_p'], P['aq_n'], fwp='0.8u', fwn='0.5u', tgw='0.5u')

s.title('data flip-flops')
for k in range(8):
    flop('FD%d' % k, 'D%d' % k, 'DQ%d' % k, '0.6u', '0.3u', ck='CKD', ckn='CKND')

s.title('wordline enable')
nand('WL', ['ACT', 'RSTB'], 'WLENB', '0.6u', '0.6u', note='stop ahead of the flop reset')
inv('WLE', 'WLENB', 'WLEN', '1.6u', '0.8u', note='decoder and replica enables')

s.title('replica wordline, one quarter scale')
inv('RE', 'WLEN', 'RENB', '0.5u', '0.4u', note='as decoder enable')
s.mos('n', 'MRL', 'VSS', 'RENB', 'VSS', 'VSS', '0.85u', note='gate load of the other words')
s.mos('p', 'MRPR', 'RT', 'RENB', 'VDDP', 'VDDP', '1u', note='as tree root')
s.mos('p', 'MRP2', 'RT2', 'VSS', 'RT', 'VDDP', '0.75u', note='as tree, always on')
s.mos('p', 'MRP1', 'RT1', 'VSS', 'RT2', 'VDDP', '0.75u', note='as tree, always on')
s.mos('p', 'MRP0', 'RNOR', 'VSS', 'RT1', 'VDDP', '0.75u', note='as tree, always on')
for k, node in enumerate(('RT', 'RT2', 'RT1')):
    s.mos('p', 'MRS%d' % k, node, 'VDDP', node, 'VDDP', '0.75u', note='off sibling branch')
s.mos('n', 'MRN0', 'RNOR', 'RENB', 'VSS', 'VSS', '0.15u', note='as nor enable')
s.mos('n', 'MRN1', 'RNOR', 'VSS', 'VSS', 'VSS', '0.4u', note='off literals, drain load')
inv('RD', 'RNOR', 'RWLB', '0.25u', '0.15u', note='as driver')
inv('RW', 'RWLB', 'RWL', '0.75u', '0.3u', note='as driver')
s.mos('n', 'MRG', 'VSS', 'RWL', 'VSS', 'VSS', '0.6u', note='two access gates')
s.mos('n', 'MRC', 'RWL', 'VSS', 'VSS', 'VSS', '0.25u', note='as clamp, off')
s.cpar('CRWL', 'RWL', 'VSS', P['rep_wire'], note='wire less the detect and gate inputs')

s.title('replica low detect')
inv('DET', 'RWL', 'DETB', '0.15u', '0.3u', note='trips low')

s.title('precharge enable')
nand('PRE', ['FEN_S', 'WLENB', 'DETB'], 'PREI', '0.3u', '0.45u', note='slave node: one stage ahead of ACT')
inv('PB1', 'PREI', 'PREIB', '0.6u', '0.3u', note='a third of the driver')
inv('PB2', 'PREIB', 'PRE_N', '2u', '1u', note='30 fF of precharge gates')

s.title('write enable')
nand('WX', ['WLENB', 'DETB'], 'WX', '0.3u', '0.3u', note='minimum')
nand('WEN', ['WEQ', 'WX'], 'WENB', '0.6u', '0.6u', note='a third of the driver')
inv('WENO', 'WENB', 'WEN', '1.6u', '0.8u', note='22 fF of write gates')

s.title('sense enable chain')
nand('S0', ['RWL', 'RDQ'], 'S0', '0.3u', '0.3u', note='read gate at chain input')
inv('S1', 'S0', 'S1', '0.3u', '0.15u', P['sae_l'], note='delay')
inv('S2', 'S1', 'S2', '0.6u', '0.3u', note='a third of the driver')
inv('SAE', 'S2', 'SAE', '2u', '1u', note='38 fF of sense amplifiers')
prev = 'S1'
for k, l in enumerate(P['done_l']):
    nxt = 'DONER' if k == len(P['done_l']) - 1 else 'R%d' % (k + 1)
    inv('R%d' % (k + 1), prev, nxt, '0.15u', '0.15u', l, note='long: delay')
    prev = nxt

s.title('write pulse')
nand('W0', ['RWL', 'WEQ'], 'W0', '0.3u', '0.3u', note='light load on the replica')
prev = 'W0'
for k, l in enumerate(P['wdly_l']):
    nxt = 'DONEW' if k == len(P['wdly_l']) - 1 else 'W%d' % (k + 1)
    inv('W%d' % (k + 1), prev, nxt, '0.15u', '0.15u', l, note='long: delay' if l != '0.13u' else 'minimum')
    prev = nxt

s.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), 'cadet_control.sch'), 'xschem/gen_control.py')
