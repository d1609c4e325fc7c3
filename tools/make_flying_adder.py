#!/usr/bin/env python3
"""Flying adder netlists"""

import textwrap

GENERATED = 'written by tools/make_flying_adder.py'

KIT_PINS = {
    'dfxtp_1': ['CLK', 'D', 'VGND', 'VNB', 'VPB', 'VPWR', 'Q'],
    'dfxtp_2': ['CLK', 'D', 'VGND', 'VNB', 'VPB', 'VPWR', 'Q'],
    'dfrtp_1': ['CLK', 'D', 'RESET_B', 'VGND', 'VNB', 'VPB', 'VPWR', 'Q'],
    'dfrbp_2': ['CLK', 'D', 'RESET_B', 'VGND', 'VNB', 'VPB', 'VPWR', 'Q', 'Q_N'],
    'a21o_1': ['A1', 'A2', 'B1', 'VGND', 'VNB', 'VPB', 'VPWR', 'X'],
    'and2_0': ['A', 'B', 'VGND', 'VNB', 'VPB', 'VPWR', 'X'],
    'and2_1': ['A', 'B', 'VGND', 'VNB', 'VPB', 'VPWR', 'X'],
    'and3_1': ['A', 'B', 'C', 'VGND', 'VNB', 'VPB', 'VPWR', 'X'],
    'and3_2': ['A', 'B', 'C', 'VGND', 'VNB', 'VPB', 'VPWR', 'X'],
    'and4_1': ['A', 'B', 'C', 'D', 'VGND', 'VNB', 'VPB', 'VPWR', 'X'],
    'xnor2_1': ['A', 'B', 'VGND', 'VNB', 'VPB', 'VPWR', 'Y'],
    'xor2_1': ['A', 'B', 'VGND', 'VNB', 'VPB', 'VPWR', 'X'],
    'xor2_2': ['A', 'B', 'VGND', 'VNB', 'VPB', 'VPWR', 'X'],
    'nor2_1': ['A', 'B', 'VGND', 'VNB', 'VPB', 'VPWR', 'Y'],
    'a21oi_1': ['A1', 'A2', 'B1', 'VGND', 'VNB', 'VPB', 'VPWR', 'Y'],
    'or2_4': ['A', 'B', 'VGND', 'VNB', 'VPB', 'VPWR', 'X'],
    'or3_4': ['A', 'B', 'C', 'VGND', 'VNB', 'VPB', 'VPWR', 'X'],
    'a21o_2': ['A1', 'A2', 'B1', 'VGND', 'VNB', 'VPB', 'VPWR', 'X'],
    'and2_2': ['A', 'B', 'VGND', 'VNB', 'VPB', 'VPWR', 'X'],
    'dfrbp_1': ['CLK', 'D', 'RESET_B', 'VGND', 'VNB', 'VPB', 'VPWR', 'Q', 'Q_N'],
    'nor4_1': ['A', 'B', 'C', 'D', 'VGND', 'VNB', 'VPB', 'VPWR', 'Y'],
    'nand2_1': ['A', 'B', 'VGND', 'VNB', 'VPB', 'VPWR', 'Y'],
    'nand3_1': ['A', 'B', 'C', 'VGND', 'VNB', 'VPB', 'VPWR', 'Y'],
    'mux2_1': ['A0', 'A1', 'S', 'VGND', 'VNB', 'VPB', 'VPWR', 'X'],
    'inv_1': ['A', 'VGND', 'VNB', 'VPB', 'VPWR', 'Y'],
    'inv_2': ['A', 'VGND', 'VNB', 'VPB', 'VPWR', 'Y'],
    'inv_4': ['A', 'VGND', 'VNB', 'VPB', 'VPWR', 'Y'],
    'buf_1': ['A', 'VGND', 'VNB', 'VPB', 'VPWR', 'X'],
    'buf_2': ['A', 'VGND', 'VNB', 'VPB', 'VPWR', 'X'],
    'buf_4': ['A', 'VGND', 'VNB', 'VPB', 'VPWR', 'X'],
}

SUPPLY = {'VGND': 'vss', 'VNB': 'vss', 'VPB': 'vdd', 'VPWR': 'vdd'}

# tap transistors of the first-level gate, um
TAP_NMOS_W = 0.42
TAP_NMOS_REASON = 'smallest width, least select-dependent charge on the tap'
TAP_PMOS_W = 0.65
TAP_PMOS_REASON = 'narrower than the kit cell, less select-dependent charge as the tap falls'

# lap bits that each sub-path compares: counter 0's and counter 16's
LAPS = ['lapa0', 'lapa1', 'lapa2', 'lapb0', 'lapb1', 'lapb2']


def wrap(words, first=''):
    text = textwrap.wrap(' '.join(words), 98, initial_indent=first, subsequent_indent='+ ',
                         break_long_words=False, break_on_hyphens=False)
    return '\n'.join(text)


def kit(name, cell, comment=None, **pins):
    nets = [SUPPLY.get(p) or pins[p] for p in KIT_PINS[cell]]
    line = wrap(['x' + name] + nets + ['sky130_fd_sc_hd__' + cell])
    if comment:
        line += ' $ ' + comment
    return line


def bus(name, n, start=0):
    return [f'{name}{i}' for i in range(start, start + n)]


# write the predecode and the tree
def tree():
    out = [f'* Gated 32:1 tree and its select predecode, {GENERATED}', '']

    # predecode
    out.append(wrap(['.subckt letfa_predecode'] + bus('sum', 5, 4) + ['clock'] + bus('row', 4) +
                    bus('col', 8) + ['vdd', 'vss']))
    out += ['', '* invert the next select']
    for i in range(4, 9):
        load = 'four decode inputs' if i < 7 else 'two decode inputs'
        out.append(kit(f'sumn{i}', 'inv_1', load, A=f'sum{i}', Y=f'sumn{i}'))
    out += ['', '* decode columns from select bits 0 to 2 and rows from bits 3 and 4']
    for c in range(8):
        bits = [f'sum{4 + b}' if (c >> b) & 1 else f'sumn{4 + b}' for b in range(3)]
        out.append(kit(f'colnext{c}', 'and3_1', A=bits[0], B=bits[1], C=bits[2], X=f'colnext{c}'))
    for r in range(4):
        bits = [f'sum{7 + b}' if (r >> b) & 1 else f'sumn{7 + b}' for b in range(2)]
        out.append(kit(f'rownext{r}', 'and2_1', A=bits[0], B=bits[1], X=f'rownext{r}'))
    out += ['', '* register with the target',
            '* These flops take the same path clock edge as the target bits that feed the',
            '* transmission gates, so the gated input and the gate selects change together.']
    for c in range(8):
        out.append(kit(f'col{c}', 'dfxtp_1', 'four NAND3 pins and wire', CLK='clock', D=f'colnext{c}',
                       Q=f'col{c}'))
    for r in range(4):
        out.append(kit(f'row{r}', 'dfxtp_1', 'eight NAND3 pins and wire', CLK='clock', D=f'rownext{r}',
                       Q=f'row{r}'))
    out += ['', '.ends', '', '']

    # first-level gate
    out += ['* NAND3 as the kit cell nand3_1, pins in its order, with narrower tap transistors',
            '* While the row and column are high, the tap NMOS\'s drain sits near the supply before',
            '* the tap rises and is pulled down during the edge, so the selected gate draws more charge',
            '* from its tap. A narrow tap NMOS draws less and pulls the drain down later, after the tap',
            '* has crossed mid-supply. As the tap falls, the selected gate\'s low output likewise',
            '* changes the tap PMOS\'s charge, which a narrower PMOS reduces.',
            '.subckt letfa_tapnand3 A B C VGND VNB VPB VPWR Y',
            'xpa VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 $ as the kit cell',
            'xpb Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 $ as the kit cell',
            f'xpc VPWR C Y VPB sky130_fd_pr__pfet_01v8_hvt w={TAP_PMOS_W:g} l=0.15 $ {TAP_PMOS_REASON}',
            'xna a_193_47# A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 $ as the kit cell',
            'xnb a_109_47# B a_193_47# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 $ as the kit cell',
            f'xnc VGND C a_109_47# VNB sky130_fd_pr__nfet_01v8 w={TAP_NMOS_W:g} l=0.15 $ {TAP_NMOS_REASON}',
            '.ends', '', '']

    # tree
    out.append(wrap(['.subckt letfa_tree32'] + bus('tap', 32) + bus('s', 5) + bus('row', 4) +
                    bus('col', 8) + ['out', 'vdd', 'vss']))
    out += ['', '* gate the taps',
            '* Input k takes tap k + 16, so the inversion puts its edges at tap k. Every tap sees one',
            '* NAND3 pin whatever is selected, and only the selected input switches. The tap goes on C,',
            '* next to ground. On A or B the selected pin loaded its tap visibly more than the others.']
    for k in range(32):
        out.append(wrap([f'xgate{k}', f'row{k // 8}', f'col{k % 8}', f'tap{(k + 16) % 32}', 'vss', 'vss', 'vdd',
                         'vdd', f'in{k}', 'letfa_tapnand3']))
    out += ['', '* estimated wire loads of the predecode lines',
            *[f'cwire_row{r} row{r} vss 4f' for r in range(4)],
            *[f'cwire_col{c} col{c} vss 3f' for c in range(8)]]
    out += ['', '* buffer the selects']
    drive = {0: ('inv_4', '16 muxes'), 1: ('inv_2', '8 muxes'), 2: ('inv_2', '4 muxes'),
             3: ('inv_1', '2 muxes'), 4: ('inv_1', 'one mux')}
    for level in range(5):
        cell, load = drive[level]
        out.append(kit(f'isolate{level}', 'inv_1', 'keeps the register output light',
                       A=f's{level}', Y=f'sn{level}'))
        out.append(kit(f'sel{level}', cell, f'{load}', A=f'sn{level}', Y=f'sel{level}'))
        out.append(kit(f'selb{level}', cell, f'{load}', A=f'sel{level}', Y=f'selb{level}'))
    out += ['* estimated wire load of the widest select pair',
            'cwire_sel0 sel0 vss 6f', 'cwire_selb0 selb0 vss 6f']
    inputs = bus('in', 32)
    for level in range(5):
        out += ['', f'* level {level}']
        nxt = []
        for i in range(len(inputs) // 2):
            node = f'l{level}_{i}' if level < 4 else 'mid'
            out.append(wrap([f'xm{level}_{i}', inputs[2 * i], inputs[2 * i + 1], f'sel{level}',
                             f'selb{level}', node, 'vdd', 'vss', 'letfa_tgmux2']))
            nxt.append(node)
        inputs = nxt
        if level == 1:
            out += ['', '* restore after two levels',
                    '* The gates are weaker than the tap buffers, so they drive two levels and the',
                    '* restoring inverters three.']
            for i in range(8):
                out.append(kit(f'restore{i}', 'inv_1', 'one mux input', A=f'l1_{i}', Y=f'r{i}'))
            inputs = [f'r{i}' for i in range(8)]
    out += ['', '* restore the edge',
            kit('restore', 'inv_2', 'edge gate input and wire', A='mid', Y='out'),
            '', '.ends', '']
    return '\n'.join(out)


# write the target adder
def adder(bits=12):
    """Kogge-Stone carries, so the worst carry crosses four AND-OR stages instead of twelve
    full-adder carries (over 5 ns at tt, more than a 300 MHz period)."""
    out = [f'* Target adder of a flying-adder path, sum modulo 4096, {GENERATED}', '',
           wrap(['.subckt letfa_adder12'] + bus('a', bits) + bus('b', bits) + bus('s', bits) + ['vdd', 'vss']),
           '', '* generate and propagate']
    generate, propagate = {}, {}
    for i in range(bits):
        out.append(kit(f'p{i}', 'xor2_1', A=f'a{i}', B=f'b{i}', X='s0' if i == 0 else f'p{i}'))
        if i < bits - 1:
            out.append(kit(f'g{i}', 'and2_1', A=f'a{i}', B=f'b{i}', X=f'g{i}_0'))
            generate[i], propagate[i] = f'g{i}_0', f'p{i}'
    level, span = 1, 1
    while span < bits - 1:
        out += ['', f'* carry level {level}, groups of {2 * span}']
        merged_generate, merged_propagate = dict(generate), dict(propagate)
        for i in range(span, bits - 1):
            low = i - span
            merged_generate[i] = f'g{i}_{level}'
            out.append(kit(f'g{i}_{level}', 'a21o_1', A1=propagate[i], A2=generate[low], B1=generate[i],
                           X=merged_generate[i]))
            if i - 2 * span + 1 > 0:
                merged_propagate[i] = f'p{i}_{level}'
                out.append(kit(f'p{i}_{level}', 'and2_1', A=propagate[i], B=propagate[low],
                               X=merged_propagate[i]))
        generate, propagate = merged_generate, merged_propagate
        level += 1
        span *= 2
    out += ['', '* sum']
    for i in range(1, bits):
        out.append(kit(f's{i}', 'xor2_1', A=f'p{i}', B=generate[i - 1], X=f's{i}'))
    out += ['', '.ends', '']
    return '\n'.join(out)


def subpath():
    ports = bus('tap', 32) + bus('lt', 8) + LAPS + \
        bus('sum', 8, 4) + ['sclk', 'other', 'armed', 'enable', 'gate', 'edgen', 'vdd', 'vss']
    out = [f'* Flying-adder sub-path, {GENERATED}', '', wrap(['.subckt letfa_fa_sub'] + ports), '']
    out += ['* target copy']
    for i in range(4, 12):
        out.append(kit(f't{i}', 'dfxtp_1', CLK='sclk', D=f'sum{i}', Q=f't{i}'))
    out += ['', '* predecode the select', wrap(['xpredecode'] + bus('sum', 5, 4) + ['sclk'] + bus('row', 4) +
                                                bus('col', 8) + ['vdd', 'vss', 'letfa_predecode'])]
    out += ['', '* select the tap',
            wrap(['xtree'] + bus('tap', 32) + bus('t', 5, 4) + bus('row', 4) + bus('col', 8) +
                 ['tree', 'vdd', 'vss', 'letfa_tree32']), '']
    out += ['* Gray bits that the counter shows one lap before the target lap',
            kit('low', 'and2_1', A='t9', B='t10', X='lowboth'),
            kit('none', 'nor2_1', A='t9', B='t10', Y='lownone'),
            kit('want1', 'xor2_1', A='t11', B='lowboth', X='want1'),
            kit('want2', 'xor2_1', A='t11', B='lownone', X='want2'), '']
    out += ['* Gray bits of the target lap itself',
            kit('own0', 'xor2_1', A='t9', B='t10', X='own0'),
            kit('own1', 'xor2_1', A='t10', B='t11', X='own1'), '']
    out += ['* compare the lap']
    for i, want in enumerate(('t10', 'want1', 'want2')):
        out.append(kit(f'eqa{i}', 'xnor2_1', A=want, B=f'lapa{i}', Y=f'eqa{i}'))
        out.append(kit(f'eqb{i}', 'xnor2_1', A=want, B=f'lapb{i}', Y=f'eqb{i}'))
    for i, want in enumerate(('own0', 'own1', 't11')):
        out.append(kit(f'eqo{i}', 'xnor2_1', A=want, B=f'lapa{i}', Y=f'eqo{i}'))
    out.append(kit('eqa', 'and3_1', A='eqa0', B='eqa1', C='eqa2', X='eqa'))
    out.append(kit('eqb', 'and3_1', A='eqb0', B='eqb1', C='eqb2', X='eqb'))
    out.append(kit('eqo', 'and3_1', A='eqo0', B='eqo1', C='eqo2', X='eqo'))
    out += ['', '* decode the group']
    for i in (6, 7, 8):
        out.append(kit(f'tn{i}', 'inv_1', A=f't{i}', Y=f'tn{i}'))
    out += ['* Flop j serves the targets 4 to 7 taps after lt j. Its clock to output and the and2',
            '* place the gate inside the low half that the tree output shows one tree latency after',
            '* the target tap.',
            '* Flops on lt1 to lt4 read counter 16 and the others counter 0, settled 10 taps after',
            '* its clock. Only the flops on lt5 and lt6 see the target lap itself on counter 0.']
    for j in range(8):
        group = (j + 1) % 8
        bits = [f't{6 + b}' if (group >> b) & 1 else f'tn{6 + b}' for b in range(3)]
        eq = 'eqb' if 1 <= j <= 4 else 'eqo' if j in (5, 6) else 'eqa'
        out.append(kit(f'match{j}', 'and4_1', A=bits[0], B=bits[1], C=bits[2], D=eq, X=f'match{j}'))
    out += ['', '* register the group one-hot with the target copy']
    for i in (6, 7, 8):
        out.append(kit(f'sumn{i}', 'inv_1', A=f'sum{i}', Y=f'sumn{i}'))
    for group in range(8):
        bits = [f'sum{6 + b}' if (group >> b) & 1 else f'sumn{6 + b}' for b in range(3)]
        out.append(kit(f'groupnext{group}', 'and3_1', A=bits[0], B=bits[1], C=bits[2], X=f'groupnext{group}'))
    for group in range(8):
        out.append(kit(f'group{group}', 'dfxtp_1', CLK='sclk', D=f'groupnext{group}', Q=f'group{group}'))
    out += ['', '* clock only the gate flop of the registered group',
            '* A group bit moves a clock to output after the sub-path clock, while the hold below',
            '* already clears the gate flops and before the new match settles. A bit that rises',
            '* while its lap tap is high therefore gives a clock edge that the reset overrides, and',
            '* one that falls gives only a falling edge.']
    for j in range(8):
        out.append(kit(f'gateclock{j}', 'and2_1', A=f'lt{j}', B=f'group{(j + 1) % 8}', X=f'gateclock{j}'))
    out += ['', '* gate flops']
    for j in range(8):
        out.append(kit(f'gate{j}', 'dfrtp_1', CLK=f'gateclock{j}', D=f'match{j}', RESET_B='gateclear',
                       Q=f'g{j}'))
    out += ['', '* settling replica',
            '* A toggle flop on the sub-path clock and a copy of the deepest match input, five gates',
            '* from t9 to a match, show when the match of the new target has settled.',
            kit('replica', 'dfrtp_1', CLK='sclk', D='replican', RESET_B='armed', Q='replica'),
            kit('replicainv', 'inv_1', A='replica', Y='replican'),
            kit('replica1', 'and2_1', 'lowboth', A='replica', B='vdd', X='replica1'),
            kit('replica2', 'xor2_1', 'want1', A='replica1', B='vss', X='replica2'),
            kit('replica3', 'xnor2_1', 'eqa1', A='replica2', B='vdd', Y='replica3'),
            kit('replica4', 'and3_1', 'eqa', A='replica3', B='vdd', C='vdd', X='replica4'),
            kit('replica5', 'and4_1', 'match', A='replica4', B='vdd', C='vdd', D='vdd', X='settled'),
            kit('seen', 'dfrtp_1', CLK='other', D='replica', RESET_B='armed', Q='seen'),
            kit('fresh', 'xnor2_1', A='settled', B='seen', Y='fresh'), '']
    out += ['* hold the gate flops from the sub-path\'s own edge until the match has settled',
            kit('holdgate', 'nand2_1', A='sclk', B='fresh', Y='holdn'),
            kit('release', 'and2_1', A='holdn', B='armed', X='release'),
            kit('clear', 'buf_2', 'eight reset inputs', A='release', X='gateclear'), '']
    out += ['* open the edge gate, and close it at the sub-path\'s own steered clock',
            '* The hold clears the gate flops 0.65 to 0.90 ns after the steered clock at slow. On a',
            '* falling path at CN 15 the other path\'s edge returns the enable before that, and a',
            '* tree that reselects into a high tap fired a runt. The steered clock on B1 closes the',
            '* gate one gate delay after it; it falls again only with the other path\'s edge, CN',
            '* later, when the flops have long been cleared.',
            kit('gatelow', 'nor4_1', A='g0', B='g1', C='g2', D='g3', Y='gatel'),
            kit('gatehigh', 'nor4_1', A='g4', B='g5', C='g6', D='g7', Y='gateh'),
            kit('gateany', 'a21oi_1', 'edge gate input and the arming buffer', A1='gatel', A2='gateh',
                B1='sclk', Y='gate')]
    out += ['* The gate flops\' clock and2 delays the opening by about as much as the and2 of the gate',
            '* with itself that it replaced, which centred the gate in the low half that the tree',
            '* output shows.',
            kit('edge', 'nand3_1', 'merge gate input', A='gate', B='tree', C='enable', Y='edgen'),
            '', '.ends', '']
    return '\n'.join(out)


def path():
    ports = bus('tap', 32) + bus('lt', 8) + [f'{n}_s0' for n in LAPS] + [f'{n}_s1' for n in LAPS] + \
        bus('inc', 12) + ['run', 'ldclk', 'start', 'clock', 'other', 'sel0', 'sel1', 'enable', 'edge',
                          'vdd', 'vss']
    out = [f'* Flying-adder path, {GENERATED}', '', wrap(['.subckt letfa_fa_path'] + ports), '']
    out += ['* path clock', kit('pclk', 'or3_4', 'clocks 24 flops and the adder\'s wire', A='clock',
                                B='ldclk', C='start', X='pclk'),
            '* estimated wire load of the path clock', 'cwire_pclk pclk vss 10f', '']
    out += ['* local run', kit('runbuf', 'buf_2', 'twelve adder gates and two sub-paths', A='run', X='runl'), '']
    out.append('* word register')
    for i in range(12):
        out.append(kit(f'w{i}', 'dfxtp_1', CLK='pclk', D=f'inc{i}', Q=f'w{i}'))
    out += ['', '* clear the target while run is low']
    for i in range(12):
        out.append(kit(f'hold{i}', 'and2_0', A=f't{i}', B='runl', X=f'a{i}'))
    out += ['', '* add the word',
            wrap(['xadd'] + bus('a', 12) + bus('w', 12) + bus('sum', 12) + ['vdd', 'vss', 'letfa_adder12'])]
    out += ['', '* target register, one edge ahead of the sub-paths']
    for i in range(12):
        out.append(kit(f't{i}', 'dfxtp_1', CLK='pclk', D=f'sum{i}', Q=f't{i}'))
    out += ['', '* steer the edge to the sub-path that fired',
            '* The selects move a clock to output after the own clock falls, so a steered clock has',
            '* no glitch. The load pulses go to the first sub-path and the start pulse to the second.',
            kit('sclk0', 'a21o_2', '21 flop clocks and wire', A1='clock', A2='sel0', B1='ldclk', X='sclk0'),
            kit('sclk1', 'a21o_2', '21 flop clocks and wire', A1='clock', A2='sel1', B1='start', X='sclk1'),
            'cwire_sclk0 sclk0 vss 8f', 'cwire_sclk1 sclk1 vss 8f', '']
    out += ['* arm the second sub-path when the first edge gate opens',
            '* Its first target lies up to 3.5 CN ahead of the ring when the start pulse loads it,',
            '* past 256 taps at fast, so its gate flops wait for the first sub-path\'s gate. The path',
            '* clock came too late for the first gate flop clock at CN 16 at slow. The gate is tapped',
            '* through a buf_1 because it is off the edge\'s timing path, whereas a load on edgen0',
            '* would delay the first sub-path\'s edges against the second\'s.',
            kit('armclock', 'buf_1', 'keeps the gate light', A='gate0', X='armclock'),
            kit('armdummy', 'buf_1', 'same load on the second sub-path\'s gate', A='gate1', X='armdummy'),
            kit('begun', 'dfrtp_1', CLK='armclock', D='vdd', RESET_B='runl', Q='begun'),
            kit('armed1', 'and2_1', A='begun', B='runl', X='armed1'), '']
    for s, armed in ((0, 'runl'), (1, 'armed1')):
        out.append(f'* sub-path {s}')
        out.append(wrap([f'xsub{s}'] + bus('tap', 32) + bus('lt', 8) + [f'{n}_s{s}' for n in LAPS] +
                        bus('sum', 8, 4) + [f'sclk{s}', 'other', armed, 'enable', f'gate{s}', f'edgen{s}',
                                            'vdd', 'vss', 'letfa_fa_sub']))
        out.append('')
    out += ['* merge the two edges, each through the same stack position',
            'xedge edgen0 edgen1 edge vdd vss letfa_edge_merge $ toggle mux input',
            '', '.ends', '']
    return '\n'.join(out)


def top():
    ports = bus('tap', 32) + bus('lt', 8) + bus('cnt0_', 6) + bus('cnt16_', 6)
    ports += bus('rise', 12) + bus('fall', 12) + ['run', 'ldclk', 'clk_out', 'vdd', 'vss']
    out = [f'* Flying adder pair, {GENERATED}', '',
           '* One pair makes one clock: its rising path and falling path are interlocked by the',
           '* toggle flop. The flying adder is two pairs, paths B and A for clk_core and paths QB',
           '* and QA for clkq_core. Two pairs keep each subcircuit under the 99 ports that',
           '* ngspice 45 reads correctly.', '',
           wrap(['.subckt letfa_fa_pair'] + ports), '']
    out += ['* The paths compare Gray bits 0 and 1 and binary bit 2 of each counter with bits that',
            '* they derive from their own target. Counter 0 feeds two comparators in each sub-path,',
            '* counter 16 one.',
            '* Bit 2 through three xor levels reached the gate flops on lap taps 4 and 20 after',
            '* their clock at slow, so each pair registers the next lap\'s bit 2 on the counter\'s',
            '* own clock tap. The register\'s input has most of a lap to settle.']
    for name in ('0', '16'):
        lap = 'lapa' if name == '0' else 'lapb'
        fanout = 'four comparators' if name == '0' else 'two comparators'
        g = f'cnt{name}_'
        clock = 'lt0' if name == '0' else 'lt4'
        out += [f'* lap bits of counter {name}']
        out.append(kit(f'gx{name}_54', 'xor2_1', A=g + '5', B=g + '4', X=f'x{name}_54'))
        out.append(kit(f'gx{name}_32', 'xor2_1', A=g + '3', B=g + '2', X=f'x{name}_32'))
        out.append(kit(f'bin{name}_2', 'xor2_1', A=f'x{name}_54', B=f'x{name}_32', X=f'b{name}_2'))
        out += [f'* next binary bit 2 of counter {name}',
                kit(f'bin{name}_1', 'xor2_1', A=g + '1', B=f'b{name}_2', X=f'b{name}_1'),
                kit(f'bin{name}_0', 'xor2_1', A=g + '0', B=f'b{name}_1', X=f'b{name}_0'),
                kit(f'carry{name}', 'and2_1', A=f'b{name}_0', B=f'b{name}_1', X=f'carry{name}'),
                kit(f'next{name}', 'xor2_1', A=f'b{name}_2', B=f'carry{name}', X=f'next{name}_2')]
        out += ['* Each sub-path of the two paths has its own buffers and bit 2 register, so the',
                '* gate flops on lap taps 4 and 20 see no more load than with one tree a path.']
        for s in (0, 1):
            out.append(kit(f'{lap}0_s{s}', 'buf_2', fanout, A=g + '0', X=f'{lap}0_s{s}'))
            out.append(kit(f'{lap}1_s{s}', 'buf_2', fanout, A=g + '1', X=f'{lap}1_s{s}'))
            out.append(kit(f'{lap}2_s{s}', 'dfxtp_2', fanout, CLK=clock, D=f'next{name}_2', Q=f'{lap}2_s{s}'))
        out.append('')
    out += ['* run and load clock',
            kit('runbuf', 'buf_4', 'two paths, the toggle, arming and phase flops', A='run', X='runs'),
            kit('ldbuf', 'buf_4', 'two path clocks', A='ldclk', X='ldclks'),
            '* estimated wire loads across the two paths',
            'cwire_runs runs vss 10f', 'cwire_ldclks ldclks vss 10f', '']
    out += ['* start pulse',
            '* Run is synchronised on lap tap 0 and lap tap 16, and the pulse lasts from lap tap 16 to',
            '* lap tap 24, half a lap to a lap and a half after run rises, when the adders have settled',
            '* on the first targets. It loads each path\'s second target into its second sub-path and',
            '* ends before the first edge.',
            '* Their clocks stop once the pulse has ended and start again when run resets them.',
            '* The end flop gates its own clock, which falls only after its output has switched.',
            kit('startclock0', 'and2_1', A='lt0', B='startopen', X='startclock0'),
            kit('startclock1', 'and2_1', A='lt4', B='startopen', X='startclock1'),
            kit('startclock2', 'and2_1', A='lt6', B='startopen', X='startclock2'),
            kit('startsync0', 'dfrtp_1', CLK='startclock0', D='runs', RESET_B='runs', Q='startsync0'),
            kit('startsync1', 'dfrtp_1', CLK='startclock1', D='startsync0', RESET_B='runs', Q='startsync1'),
            kit('startend', 'dfrbp_1', CLK='startclock2', D='startsync1', RESET_B='runs', Q='startended',
                Q_N='startopen'),
            kit('start', 'and2_1', 'two path clocks and two sub-path clocks', A='startsync1', B='startopen',
                X='start'), '']
    out += ['* sub-path phase',
            '* Each path\'s phase flop moves when its own register clock falls, so a steered clock',
            '* has always fallen before its select changes. Both paths fire first with their first',
            '* sub-path.',
            kit('ownnrise', 'inv_1', A='clkb', Y='ownnrise'),
            kit('ownnfall', 'inv_1', A='fallclock', Y='ownnfall'),
            kit('phaserise', 'dfrbp_1', CLK='ownnrise', D='phasenrise', RESET_B='runs', Q='phaserise',
                Q_N='phasenrise'),
            kit('phasefall', 'dfrbp_1', CLK='ownnfall', D='phasenfall', RESET_B='runs', Q='phasefall',
                Q_N='phasenfall'), '']
    for p, inc, clock, other, sel0, sel1, enable in (
            ('rise', 'rise', 'clkb', 'clknb', 'phasenrise', 'phaserise', 'clkn'),
            ('fall', 'fall', 'fallclock', 'clkb', 'phasenfall', 'phasefall', 'clkp')):
        out.append(f'* {p} path')
        out.append(wrap([f'xpath_{p}'] + bus('tap', 32) + bus('lt', 8) + [f'{n}_s0' for n in LAPS] +
                        [f'{n}_s1' for n in LAPS] + bus(inc, 12) +
                        ['runs', 'ldclks', 'start', clock, other, sel0, sel1, enable, f'edge_{p}', 'vdd',
                         'vss', 'letfa_fa_path']))
        out.append('')
    out += ['* toggle',
            '* Each edge gate takes the toggle output that its own edge changes, so the edge pulse',
            '* ends when the flop has switched. The paths\' registers and gate holds take the',
            '* flop\'s transitions, never the edge pulse, so a runt that does not switch the flop',
            '* clocks nothing.',
            kit('pick', 'mux2_1', A0='edge_rise', A1='edge_fall', S='clkp', X='tick'),
            kit('toggle', 'dfrbp_2', 'mux select, an edge gate and two buffers', CLK='tick', D='clkn',
                RESET_B='runs', Q='clkp', Q_N='clkn'),
            kit('bufp', 'buf_4', 'nine pins and the output', A='clkp', X='clkb'),
            kit('bufn', 'buf_2', 'fall path clock gate and two seen flops', A='clkn', X='clknb'),
            'cwire_clkb clkb vss 10f', '']
    out += ['* register clock of the fall path',
            '* The fall path takes clk_core falling, but not the toggle\'s reset state when run rises,',
            '* so its clock and its gate hold wait for the first rising edge.',
            kit('arm', 'dfrtp_1', CLK='clkb', D='vdd', RESET_B='runs', Q='armed'),
            kit('fallclock', 'and2_2', 'five pins', A='clknb', B='armed', X='fallclock'), '']
    out += ['* output',
            '* The output gate is an and2 with both inputs on clkb rather than a buffer. Its output',
            '* rises later than it falls by about as much as the toggle flop and bufp fall later than',
            '* they rise, so the rising and falling edges of clk_core see equal latency at every corner.',
            kit('out', 'and2_2', 'driver input and loop logic, rise and fall balanced', A='clkb', B='clkb',
                X='clk_out'), '']
    out += ['.ends', '']
    return '\n'.join(out)


if __name__ == '__main__':
    import os
    import sys
    root = sys.argv[1]
    os.makedirs(f'{root}/spice', exist_ok=True)
    open(f'{root}/spice/letfa_tree32.spice', 'w').write(tree())
    open(f'{root}/spice/letfa_fa_path.spice', 'w').write(adder() + '\n' + subpath() + '\n' + path())
    open(f'{root}/spice/letfa_fa.spice', 'w').write(top())
