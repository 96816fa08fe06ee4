import json
import sys
from pathlib import Path
sys.path.insert(0, str(Path(__file__).parent))
from schlib import Sch

# resistors are W0.5 L5 high_po units (about 4 kohm, as R1 and R2)
P = dict(
    # pmos copies of the bias current
    WPB=16,
    # summing-node sinks and their reference: same density, degeneration in the inverse ratio
    WSB=8, LS=4, KS=24, NRB=18,
    # sink and dump resistors as KR times the units in series and in parallel, for their matching
    KR=2,
    # 1:4 split, each side degenerated, resistors in the inverse ratio of the widths
    WA=16, NFA=2, LA=2, NRA=12,
    # nmos cascodes
    WC=8, LC=2,
    # bias stack of the split and cascode gates: diode over replicas of the sink and split drops
    WV=1.5, LV=4, NRZ=32, NRV=44,
    # cascoded loads and their bias
    WL=64, NFL=4, LL=8, WQ=32, NFQ=4, LQ=2, WPC=6, LPC=8, KPC=1,
    # class-a output stage, sink on the sink reference
    WO=48, NFO=4, LO=2, KO=9,
    # cmfb: sense and reference devices of each pair, tails on IB
    WCS=10, WCR=20, LCM=1, WCT=10, LCT=4, WCD=64, NFCD=4, LCD=8,
    # compensation: 30 x 30 plates
    MFC=18,
)
if len(sys.argv) > 2:
    P.update(json.loads(sys.argv[2]))

s = Sch()
X = lambda i: int(-100 + 200 * i)


def rstring(name, x, y, top, bottom, n, mid, par=1):
    """par strings of n units in series from top to bottom, internal nets mid[...]"""
    if n == 1 and par == 1:
        s.res(name, x, y, 0.5, 5, top, bottom, 'VSS')
        return
    a, b = [], []
    for j in range(par):
        m = [f"{mid}[{j*(n-1)+k}]" for k in range(1, n)]
        a += [top] + m
        b += m + [bottom]
    s.res(f"{name}[{n*par-1}:0]", x, y, 0.5, 5, ','.join(a), ','.join(b), 'VSS')


def mim(name, x, y, a, bnet, mf):
    s.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W=30 L=30 "
                   f"MF={mf} spiceprefix=X}}")
    s.lab(x, y - 30, a, 1)
    s.lab(x, y + 30, bnet, 1)


NRD = P['NRA'] // 4


def chopper(name, y, inp, inn, outp, outn):
    """Four cmos switches that pass inp to outp in phase 1 and cross over in phase 2."""
    pairs = [(inp, 'P1', outp), (inn, 'P1', outn), (inp, 'P2', outn), (inn, 'P2', outp)]
    for i, (drain, phase, source) in enumerate(pairs):
        s.mos('nfet_01v8', f'{name}{"ACEG"[i]}', X(2 * i + 0.5), y, 2, 0.15, drain, phase, source, 'VSS')
        s.mos('pfet_01v8_lvt', f'{name}{"BDFH"[i]}', X(2 * i + 1.5), y, 2, 0.35, drain, f'{phase}B', source, 'VDD')


def frac(units):
    """units as n in series times p in parallel"""
    for p in range(1, 9):
        if abs(units * p - round(units * p)) < 1e-9:
            return int(round(units * p)), p
    raise ValueError(f'{units} units')


s.text(-100, -1760, f'bias: 2 uA into a W{P["WSB"]} diode over {P["NRB"]} units; every nmos source on IB has the same '
       'drop, so the copies keep their ratio')
s.mos('nfet_01v8', 'MNB', X(0.5), -1600, P['WSB'], P['LS'], 'IB', 'IB', 'XB', 'VSS')
rstring('RB', X(1.5), -1600, 'XB', 'VSS', P['NRB'], 'RB')
s.mos('nfet_01v8', 'MNP', X(2.5), -1600, P['WSB'], P['LS'], 'PB', 'IB', 'XNP', 'VSS')
rstring('RNP', X(3.5), -1600, 'XNP', 'VSS', P['NRB'], 'RNP')
s.mos('pfet_01v8', 'MPB', X(4.5), -1600, P['WPB'], 2, 'PB', 'PB', 'VDD', 'VDD')
s.mos('pfet_01v8', 'MPV', X(5.5), -1600, P['WPB'], 2, 'VCN2', 'PB', 'VDD', 'VDD')
s.mos('nfet_01v8', 'MNQ', X(6.5), -1600, P['WSB'], P['LS'], 'VCP', 'IB', 'XNQ', 'VSS')
rstring('RNQ', X(7.5), -1600, 'XNQ', 'VSS', P['NRB'], 'RNQ')

s.text(-100, -1460, 'split and cascode gates: a diode over copies of the sink and split degeneration drops, '
       'and a resistor for the split device')
s.mos('nfet_01v8', 'MNV', X(0.5), -1300, P['WV'], P['LV'], 'VCN1', 'VCN1', 'XV', 'VSS')
rstring('RV', X(1.5), -1300, 'XV', 'VSS', P['NRV'], 'RV')
rstring('RZ', X(2.5), -1300, 'VCN2', 'VCN1', P['NRZ'], 'RZ')
s.text(X(3.5), -1460, 'pmos cascode gate: a load-type diode')
s.mos('pfet_01v8_lvt', 'MPC', X(3.5), -1300, P['WPC'], P['LPC'], 'VCP', 'VCP', 'VDD', 'VDD', nf=P['KPC'])

s.text(-100, -1160, 'summing-node sinks, degenerated')
for i, (side, sn) in enumerate((('P', 'SP'), ('N', 'SN'))):
    s.mos('nfet_01v8', f'MS{side}', X(2 * i + 0.5), -1000, P['WSB'] * P['KS'], P['LS'], sn, 'IB', f'XS{side}', 'VSS',
          nf=max(1, P['WSB'] * P['KS'] // 10))
    n, par = frac(P['NRB'] / P['KS'])
    rstring(f'RS{side}', X(2 * i + 1.5), -1000, f'XS{side}', 'VSS', n * P['KR'], f'RS{side}', par=par * P['KR'])

s.text(X(4.5), -1160, '1:4 split, so N = 5 in GBW = 1/(pi N R1 Cc) with R1 = 2 kohm; resistors set the ratio')
for i, (side, sn) in enumerate((('P', 'SP'), ('N', 'SN'))):
    x0 = 4.5 + 4 * i
    s.mos('nfet_01v8', f'MA{side}', X(x0), -1000, P['WA'], P['LA'], f'A{side}', 'VCN1', f'XA{side}', 'VSS', nf=P['NFA'])
    rstring(f'RA{side}', X(x0 + 1), -1000, f'XA{side}', sn, P['NRA'], f'RA{side}')
    s.mos('nfet_01v8', f'MD{side}', X(x0 + 2), -1000, 4 * P['WA'], P['LA'], 'VDD', 'VCN1', f'XD{side}', 'VSS',
          nf=4 * P['NFA'])
    rstring(f'RD{side}', X(x0 + 3), -1000, f'XD{side}', sn, NRD * P['KR'], f'RD{side}', par=P['KR'])

s.text(-100, -860, 'X2: demodulates the signal current at the split outputs')
chopper('MX2', -700, 'AP', 'AN', 'BP', 'BN')

s.text(-100, -560, 'nmos cascodes')
s.mos('nfet_01v8', 'MCP', X(0.5), -400, P['WC'], P['LC'], 'HP', 'VCN2', 'BP', 'VSS')
s.mos('nfet_01v8', 'MCN', X(1.5), -400, P['WC'], P['LC'], 'HN', 'VCN2', 'BN', 'VSS')
s.text(X(2.5), -560, 'loads from the cmfb; X3 turns their mismatch into ripple at O1')
s.mos('pfet_01v8_lvt', 'MLP', X(2.5), -400, P['WL'], P['LL'], 'LP', 'CMI', 'VDD', 'VDD', nf=P['NFL'])
s.mos('pfet_01v8_lvt', 'MLN', X(3.5), -400, P['WL'], P['LL'], 'LN', 'CMI', 'VDD', 'VDD', nf=P['NFL'])
s.text(X(4.5), -560, 'load cascodes keep X3 at low-impedance nodes and the dc gain high')
s.mos('pfet_01v8_lvt', 'MQP', X(4.5), -400, P['WQ'], P['LQ'], 'HP', 'VCP', 'QP', 'VDD', nf=P['NFQ'])
s.mos('pfet_01v8_lvt', 'MQN', X(5.5), -400, P['WQ'], P['LQ'], 'HN', 'VCP', 'QN', 'VDD', nf=P['NFQ'])

s.text(-100, -260, 'X3: remodulates the load offset and flicker')
chopper('MX3', -100, 'LP', 'LN', 'QP', 'QN')

s.text(-100, 40, f'class-a output, {2 * P["KO"]} uA, sinks on the sink reference')
s.mos('pfet_01v8_lvt', 'MOP', X(0.5), 200, P['WO'], P['LO'], 'O1P', 'HP', 'VDD', 'VDD', nf=P['NFO'])
s.mos('pfet_01v8_lvt', 'MON', X(1.5), 200, P['WO'], P['LO'], 'O1N', 'HN', 'VDD', 'VDD', nf=P['NFO'])
for i, side in enumerate('PN'):
    s.mos('nfet_01v8', f'MOS{side}', X(2 * i + 2.5), 200, P['WSB'] * P['KO'], P['LS'], f'O1{side}', 'IB',
          f'XO{side}', 'VSS', nf=max(1, P['WSB'] * P['KO'] // 10))
    n, par = frac(P['NRB'] / P['KO'])
    rstring(f'RO{side}', X(2 * i + 3.5), 200, f'XO{side}', 'VSS', n, f'RO{side}', par=par)
s.text(X(6.5), 40, f'Cc about {1.8 * P["MFC"]:.0f} pF with a 4 kohm nulling resistor')
s.text(X(6.5), 70, '30 x 30 plates with MF, netlisted as m, as larger plates saturate')
s.res('RZP', X(6.5), 200, 0.5, 5, 'ZP', 'HP', 'VSS')
mim('CCP', X(7.5), 200, 'ZP', 'O1P', P['MFC'])
s.res('RZN', X(8.5), 200, 0.5, 5, 'ZN', 'HN', 'VSS')
mim('CCN', X(9.5), 200, 'ZN', 'O1N', P['MFC'])

s.text(-100, 340, 'cmfb: one pair per output against VCM; the sense device is the narrower one, so the loads can take '
       'three times their working current when O1 is high')
s.text(-100, 370, 'a high output common mode pulls CMO down, so the loads source more and HP rises')
s.mos('nfet_01v8_lvt', 'MCM1', X(0.5), 500, P['WCS'], P['LCM'], 'CMO', 'O1P', 'T1', 'VSS')
s.mos('nfet_01v8_lvt', 'MCM2', X(1.5), 500, P['WCR'], P['LCM'], 'VDD', 'VCM', 'T1', 'VSS')
s.mos('nfet_01v8', 'MCT1', X(2.5), 500, P['WCT'], P['LCT'], 'T1', 'NT', 'VSS', 'VSS')
s.mos('nfet_01v8_lvt', 'MCM3', X(3.5), 500, P['WCS'], P['LCM'], 'CMO', 'O1N', 'T2', 'VSS')
s.mos('nfet_01v8_lvt', 'MCM4', X(4.5), 500, P['WCR'], P['LCM'], 'VDD', 'VCM', 'T2', 'VSS')
s.mos('nfet_01v8', 'MCT2', X(5.5), 500, P['WCT'], P['LCT'], 'T2', 'NT', 'VSS', 'VSS')
s.text(X(7.5), 340, 'tails without degeneration, as T1 and T2 sit only about 0.3 V up: a plain diode of 2 uA')
s.mos('pfet_01v8', 'MPT', X(7.5), 500, P['WPB'], 2, 'NT', 'PB', 'VDD', 'VDD')
s.mos('nfet_01v8', 'MNT', X(8.5), 500, 4, P['LCT'], 'NT', 'NT', 'VSS', 'VSS')
s.mos('pfet_01v8_lvt', 'MCD', X(6.5), 500, P['WCD'], P['LCD'], 'CMO', 'CMO', 'VDD', 'VDD', nf=P['NFCD'])

s.text(-100, 840, 'estimated wiring')
for i, (nm, v, net) in enumerate([('CWSP', '40f', 'SP'), ('CWSN', '40f', 'SN'), ('CWHP', '20f', 'HP'),
                                  ('CWHN', '20f', 'HN'), ('CWO1P', '30f', 'O1P'), ('CWO1N', '30f', 'O1N')]):
    s.capa(nm, X(i + 0.5), 1000, v, net, 'VSS')

s.ports([('iopin', 'VDD'), ('iopin', 'VSS'), ('ipin', 'SP'), ('ipin', 'SN'), ('opin', 'O1P'), ('opin', 'O1N'),
         ('opin', 'CMO'), ('ipin', 'CMI'), ('ipin', 'VCM'), ('ipin', 'P1'), ('ipin', 'P1B'), ('ipin', 'P2'),
         ('ipin', 'P2B'), ('ipin', 'IB')])
s.write(sys.argv[1], Path(__file__).name)
