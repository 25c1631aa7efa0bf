import os
import textwrap

out = []
def add(s):
    out.append(s)

count = [0]
def lab(x, y, net, right):
    count[0] += 1
    flip = 1 if right else 0
    add('C {lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}' % (x, y, flip, count[0], net))

def text(note, x, y):
    add('T {%s} %d %d 0 0 0.2 0.2 {}' % ('\n'.join(textwrap.wrap(note, 28)), x, y))

def mos(kind, name, x, y, d, g, s, b, w, l, ng, note=None):
    add('C {sg13g2_pr/sg13_hv_%s.sym} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=1 model=sg13_hv_%s spiceprefix=X}' % (kind, x, y, name, l, w, ng, kind))
    top, bottom = (s, d) if kind == 'pmos' else (d, s)
    lab(x + 20, y - 30, top, True)
    lab(x - 20, y, g, False)
    lab(x + 20, y + 30, bottom, True)
    lab(x + 20, y, b, True)
    if note:
        add('T {%s} %d %d 0 0 0.2 0.2 {}' % ('\n'.join(textwrap.wrap(note, 24)), x - 20, y + 45))

def npn(name, x, y, c, b, e, note=None):
    add('C {sg13g2_pr/npn13G2.sym} %d %d 0 0 {name=%s model=npn13G2 spiceprefix=X Nx=1}' % (x, y, name))
    lab(x + 20, y - 30, c, True)
    lab(x - 20, y, b, False)
    lab(x + 20, y + 30, e, True)
    lab(x + 20, y, 'vss', True)
    if note:
        add('T {%s} %d %d 0 0 0.2 0.2 {}' % ('\n'.join(textwrap.wrap(note, 24)), x - 20, y + 45))

add('v {xschem version=3.4.5 file_version=1.2}')
for tag in 'GKVSE':
    add('%s {}' % tag)
add('T {typed out by pangap_dvbe.py beside this file; edit the script, not the schematic} -420 -520 0 0 0.25 0.25 {}')

ports = [('iopin', 'vdd'), ('iopin', 'vss'), ('ipin', 'vbp'), ('ipin', 'vbpc'), ('ipin', 'vbn'),
         ('ipin', 'vbnc'), ('ipin', 'in'), ('opin', 'out'), ('opin', 'k'), ('ipin', 'sense')]
for i, (kind, net) in enumerate(ports):
    add('C {%s.sym} -400 %d 0 0 {name=p%d lab=%s}' % (kind, -400 + 40 * i, i + 1, net))
text('vbn, vbnc: unused here, the sink mirror and its cascode bias are local', -420, 30)

# anode source
add('T {anode source, 9 Iu into A} 0 -160 0 0 0.3 0.3 {}')
for i in range(9):
    x = 220 * i
    note = 'unit source, 180 um2 for the 8:1 split' if i == 0 else 'unit source'
    mos('pmos', 'MA%d' % (i + 1), x, -60, 'anode_mid', 'vbp', 'vdd', 'vdd', '30u', '6u', 2, note)
    note = 'unit cascode' if i == 0 else None
    mos('pmos', 'MAC%d' % (i + 1), x, 120, 'a', 'vbpc', 'anode_mid', 'vdd', '30u', '3u', 2, note)

# ratio pair
add('T {ratio pair, density 64} 0 280 0 0 0.3 0.3 {}')
npn('Q1', 0, 380, 'a', 'a', 'k', 'one emitter, 8 Iu')
for i in range(8):
    npn('Q8_%d' % (i + 1), 220 * (i + 1), 380, 'a', 'a', 'out', 'Q8, Iu/8 each' if i == 0 else None)

# output sink and its local reference
add('T {output sink, Iu from a tenth unit} 2100 -160 0 0 0.3 0.3 {}')
mos('pmos', 'MR', 2100, -60, 'ref_mid', 'vbp', 'vdd', 'vdd', '30u', '6u', 2, 'tenth unit, sets the sink')
mos('pmos', 'MRC', 2100, 120, 'ref', 'vbpc', 'ref_mid', 'vdd', '30u', '3u', 2, 'unit cascode')
mos('nmos', 'MNRC', 2100, 360, 'ref_gate', 'ref', 'ref_low', 'vss', '40u', '2u', 2, 'wide cascode, low VDSsat for stage 1 at ff 85 C')
mos('nmos', 'MNR', 2100, 560, 'ref_low', 'ref_gate', 'vss', 'vss', '52u', '13.5u', 1, '700 um2 for the 8:1 split, W/L 3.9 for headroom')
mos('nmos', 'MNSC', 2400, 360, 'out', 'ref', 'sink_low', 'vss', '40u', '2u', 2, 'matches MNRC')
mos('nmos', 'MNS', 2400, 560, 'sink_low', 'ref_gate', 'vss', 'vss', '52u', '13.5u', 1, 'matches MNR')
add('C {sg13g2_pr/rhigh.sym} 1960 360 0 0 {name=RB w=1e-6 l=51e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}')
lab(1960, 330, 'ref', True)
lab(1960, 390, 'ref_gate', True)
text('75 kohm: Iu x RB sets the sink VDS, a ratio to the rhigh ptat core', 1940, 410)
text('the cascode gate is made here and not taken from vbnc, so that the sink keeps its cascode in saturation with stage 1 at ff 85 C', 1940, 700)

# sink-only buffer
add('T {sink-only buffer, tail 4 Iu} 2800 -160 0 0 0.3 0.3 {}')
for i in range(4):
    x = 2800 + 220 * i
    mos('pmos', 'MT%d' % (i + 1), x, -60, 'tail_mid', 'vbp', 'vdd', 'vdd', '30u', '6u', 2, 'unit source' if i == 0 else None)
    mos('pmos', 'MTC%d' % (i + 1), x, 120, 'tail', 'vbpc', 'tail_mid', 'vdd', '30u', '3u', 2, 'unit cascode' if i == 0 else None)
mos('pmos', 'MP1', 2800, 360, 'gate', 'in', 'tail', 'tail', '240u', '2u', 16, 'large gm for white noise, 480 um2 for offset')
mos('pmos', 'MP2', 3100, 360, 'mirror', 'sense', 'tail', 'tail', '240u', '2u', 16, 'matches MP1')
mos('nmos', 'ML1', 3100, 560, 'mirror', 'mirror', 'vss', 'vss', '28u', '7u', 1, 'W/L 4: drain low enough for 0.45 V in at ff 85 C')
mos('nmos', 'ML2', 2800, 560, 'gate', 'mirror', 'vss', 'vss', '28u', '7u', 1, 'matches ML1')
mos('nmos', 'MS', 3450, 560, 'k', 'gate', 'vss', 'vss', '56u', '3.5u', 4, 'shunt, 8 Iu at the load current density, short for a small gate')

add('C {sg13g2_pr/cap_cmim.sym} 3700 360 0 0 {name=C1 model=cap_cmim w=120e-6 l=120e-6 m=1 spiceprefix=X}')
lab(3700, 330, 'k', True)
lab(3700, 390, 'zero', True)
text('Miller, about 22 pF for 1 MHz unity gain', 3680, 410)
add('C {sg13g2_pr/rppd.sym} 3700 560 0 0 {name=R1 w=1e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}')
lab(3700, 530, 'zero', True)
lab(3700, 590, 'gate', True)
text('3.6 kohm, near 1/gm of MS: cancels the right-half-plane zero', 3680, 610)

open(os.path.join(os.path.dirname(os.path.abspath(__file__)), 'pangap_dvbe.sch'), 'w').write('\n'.join(out) + '\n')
