import json
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).parent))
from schlib import Sch
P = dict(LNF=16, WF=12, LF=20, NF=3, WT=7.5, LT=20, NT=3, WS=2, LS=20, NS=3, WK=4, LK=1,
         WNK=0.5, LNK=20, WPK=2, LPK=20, NRD=44, WI=80, LI=1, NFI=8, M=1)
if len(sys.argv) > 2:
    P.update(json.loads(sys.argv[2]))
M = P['M']
s = Sch()
X = lambda i: int(-100 + 200 * i)

s.text(-100, -800, 'every device carries the multiplier M, so gmc4 is four gmc cells in parallel with the same model bin')
s.text(-100, -760, 'bias: 2 uA in, about 0.4 uA into pb and 0.55 uA into pf (times M)')
s.mos('nfet_01v8', 'MNB', X(0.5), -600, 4, 4, 'IB', 'IB', 'VSS', 'VSS', mult=M)
s.mos('nfet_01v8', 'MNP', X(1.5), -600, 1, 4, 'PB', 'IB', 'VSS', 'VSS', mult=M)
s.mos('pfet_01v8', 'MPB', X(2.5), -600, 4, 4, 'PB', 'PB', 'VDD', 'VDD', mult=M)
s.text(X(3.5), -700, 'mnf is w4 l16, since a w1 l4 mirror comes out 20 % low')
s.mos('nfet_01v8', 'MNF', X(3.5), -600, 4, P['LNF'], 'PF', 'IB', 'VSS', 'VSS', mult=M)
s.stack('pfet_01v8', 'MPF', X(4.5), -600, P['WF'], P['LF'], P['NF'], 'VDD', 'PF', 'PF', 'VDD', 'XF', mult=M)
s.text(X(5.5), -760, 'nk sits about 0.85 V so that the sinks keep 0.4 V')
s.mos('pfet_01v8', 'MPK', X(5.5), -600, P['WPK'], P['LPK'], 'NK', 'PF', 'VDD', 'VDD', mult=M)
s.mos('nfet_01v8', 'MNK', X(6.5), -600, P['WNK'], P['LNK'], 'NK', 'NK', 'VSS', 'VSS', mult=M)

s.text(-100, -460, 'fold sources 0.55 uA, three in series: at fixed current the error gm*dVt falls as 1/L')
s.stack('pfet_01v8', 'MP1', X(0.5), -300, P['WF'], P['LF'], P['NF'], 'VDD', 'F1', 'PF', 'VDD', 'XP1', mult=M)
s.stack('pfet_01v8', 'MP2', X(1.5), -300, P['WF'], P['LF'], P['NF'], 'VDD', 'F2', 'PF', 'VDD', 'XP2', mult=M)
s.text(X(2.5), -460, 'tails 0.28 uA from the ib diode, long for the same reason')
s.stack('nfet_01v8', 'MT1', X(2.5), -300, P['WT'], P['LT'], P['NT'], 'S1', 'VSS', 'IB', 'VSS', 'XT1', mult=M)
s.stack('nfet_01v8', 'MT2', X(3.5), -300, P['WT'], P['LT'], P['NT'], 'S2', 'VSS', 'IB', 'VSS', 'XT2', mult=M)

s.text(-100, -160, 'input pair: split tails, weak inversion and lvt for headroom down to 0.6 V at the gates')
s.mos('nfet_01v8_lvt', 'MI1', X(0.5), 0, P['WI'], P['LI'], 'F1', 'IP', 'S1', 'VSS', nf=P['NFI'], mult=M)
s.mos('nfet_01v8_lvt', 'MI2', X(1.5), 0, P['WI'], P['LI'], 'F2', 'IN', 'S2', 'VSS', nf=P['NFI'], mult=M)
s.text(X(2.5), -160, 'degeneration: gm = 1/(R/2 + 1/gm_i), about 0.5 uS')
n = P['NRD']
s.res(f'RD[{n-1}:0]', X(2.5), 0, 0.5, 100, f'S1,R[1:{n-1}]', f'R[1:{n-1}],S2', 'VSS', mult=M)

s.text(-100, 140, 'folded cascodes')
s.mos('pfet_01v8_lvt', 'MC1', X(0.5), 300, 1, 4, 'ON', 'PB', 'F1', 'VDD', mult=M)
s.mos('pfet_01v8_lvt', 'MC2', X(1.5), 300, 1, 4, 'OP', 'PB', 'F2', 'VDD', mult=M)
s.mos('nfet_01v8_lvt', 'MK1', X(2.5), 300, P['WK'], P['LK'], 'ON', 'NK', 'K1', 'VSS', mult=M)
s.mos('nfet_01v8_lvt', 'MK2', X(3.5), 300, P['WK'], P['LK'], 'OP', 'NK', 'K2', 'VSS', mult=M)
s.text(X(4.5), 140, 'output sinks 0.28 uA from CMI, narrow for a small load on the common-mode loop')
s.stack('nfet_01v8', 'MS1', X(4.5), 300, P['WS'], P['LS'], P['NS'], 'K1', 'VSS', 'CMI', 'VSS', 'XS1', mult=M)
s.stack('nfet_01v8', 'MS2', X(5.5), 300, P['WS'], P['LS'], P['NS'], 'K2', 'VSS', 'CMI', 'VSS', 'XS2', mult=M)

s.text(-100, 440, 'estimated wiring')
for i, (nm, v, net) in enumerate([('CWF1', '5f', 'F1'), ('CWF2', '5f', 'F2'), ('CWS1', '10f', 'S1'), ('CWS2', '10f', 'S2'),
                                  ('CWOP', '10f', 'OP'), ('CWON', '10f', 'ON')]):
    s.capa(nm, X(i + 0.5), 600, v, net, 'VSS', mult=M)
s.ports([('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'IP'), ('ipin', 'IN'), ('opin', 'OP'), ('opin', 'ON'),
         ('ipin', 'CMI'), ('ipin', 'IB')])
s.write(sys.argv[1], Path(__file__).name)
