import json
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).parent))
from schlib import Sch
P = dict(LNF=16, N=3, WF=12, LF=20, NF=3, WT=7.5, LT=20, NT=3, WS=2, LS=20, NS=3, WA=1, LA=4, MA='pfet_01v8_lvt',
         WK=4, LK=1)
if len(sys.argv) > 2:
    P.update(json.loads(sys.argv[2]))
N = P['N']
s = Sch()
X = lambda i: int(-100 + 200 * i)

s.text(-100, -760, 'bias: 2 uA in, 0.55 uA into the pf diode, a copy of the cell fold stacks')
s.mos('nfet_01v8', 'MNB', X(0.5), -600, 4, 4, 'IB', 'IB', 'VSS', 'VSS')
s.mos('nfet_01v8', 'MNF', X(1.5), -600, 4, P['LNF'], 'PF', 'IB', 'VSS', 'VSS')
s.stack('pfet_01v8', 'MPF', X(2.5), -600, P['WF'], P['LF'], P['NF'], 'VDD', 'PF', 'PF', 'VDD', 'XF')
s.text(X(3.5), -760, f'amplifier tail: {2*N} cell fold sources')
s.stack('pfet_01v8', 'MAT', X(3.5), -600, P['WF'], P['LF'], P['NF'], 'VDD', 'T', 'PF', 'VDD', 'XA', mult=2 * N)

s.text(-100, -460, 'follower tails about 0.4 uA')
s.mos('nfet_01v8', 'MTP', X(0.5), -300, 1, 4, 'AP', 'IB', 'VSS', 'VSS')
s.mos('nfet_01v8', 'MTN', X(1.5), -300, 1, 4, 'AN', 'IB', 'VSS', 'VSS')
s.mos('nfet_01v8', 'MTR', X(2.5), -300, 1, 4, 'REF', 'IB', 'VSS', 'VSS')

s.text(-100, -160, 'sense followers and the VCM replica: gates only on the filter node')
s.mos('nfet_01v8_lvt', 'MFP', X(0.5), 0, 20, 1, 'VDD', 'OP', 'AP', 'VSS', nf=2)
s.mos('nfet_01v8_lvt', 'MFN', X(1.5), 0, 20, 1, 'VDD', 'ON', 'AN', 'VSS', nf=2)
s.mos('nfet_01v8_lvt', 'MFR', X(2.5), 0, 20, 1, 'VDD', 'VCM', 'REF', 'VSS', nf=2)
s.text(X(3.5), -160, 'averaging: 2 Mohm a side keeps the follower currents within 25 % at full scale')
s.res('RA[29:0]', X(3.5), 0, 0.5, 100, 'AP,RA[1:29]', 'RA[1:29],M', 'VSS')
s.res('RB[29:0]', X(4.5), 0, 0.5, 100, 'AN,RB[1:29]', 'RB[1:29],M', 'VSS')

s.text(-100, 140, f'error pair: well on the tail, CMO is a diode of {N} cell sinks')
s.text(-100, 180, 'the pair runs in strong inversion so that the loop crosses below the pole at CMI')
s.mos(P['MA'], 'MA1', X(0.5), 300, P['WA'], P['LA'], 'DA', 'M', 'T', 'T')
s.mos(P['MA'], 'MA2', X(1.5), 300, P['WA'], P['LA'], 'CMO', 'REF', 'T', 'T')
s.stack('nfet_01v8', 'MDA', X(2.5), 300, P['WS'], P['LS'], P['NS'], 'DA', 'VSS', 'DA', 'VSS', 'XDA', mult=N)
s.stack('nfet_01v8', 'MDO', X(3.5), 300, P['WS'], P['LS'], P['NS'], 'CMO', 'VSS', 'CMO', 'VSS', 'XDO', mult=N)
s.text(X(4.5), 140, f'cell tail replicas on both sides: MDO carries fold minus tail current of {N} cells, as their sinks do at balance')
s.stack('nfet_01v8', 'MBA', X(4.5), 300, P['WT'], P['LT'], P['NT'], 'DA', 'VSS', 'IB', 'VSS', 'XBA', mult=N)
s.stack('nfet_01v8', 'MBL', X(5.5), 300, P['WT'], P['LT'], P['NT'], 'CMO', 'VSS', 'IB', 'VSS', 'XBL', mult=N)
s.text(X(6.5), 180, 'keepers one lvt drop below VCM: until PF brings up the tail, MBA and MBL pull DA and CMO to VSS and the')
s.text(X(6.5), 210, 'long stacks on them carry no current, where the kit model gives their inner nodes a capacitance that')
s.text(X(6.5), 240, 'changes sign with vds. The keepers are off once the loop runs.')
s.mos('nfet_01v8_lvt', 'MKA', X(6.5), 300, P['WK'], P['LK'], 'VDD', 'VCM', 'DA', 'VSS')
s.mos('nfet_01v8_lvt', 'MKO', X(7.5), 300, P['WK'], P['LK'], 'VDD', 'VCM', 'CMO', 'VSS')

s.text(-100, 440, 'estimated wiring, the cmo route reaches every cell on the node')
s.capa('CWM', X(0.5), 600, '10f', 'M', 'VSS')
s.capa('CWO', X(1.5), 600, '50f', 'CMO', 'VSS')
s.ports([('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'OP'), ('ipin', 'ON'), ('opin', 'CMO'), ('ipin', 'VCM'),
         ('ipin', 'IB')])
s.write(sys.argv[1], Path(__file__).name)
