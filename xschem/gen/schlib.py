HEAD = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

class Sch:
    def __init__(self):
        self.lines = []
        self.n = 0

    def lab(self, x, y, net, flip):
        self.n += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.n} lab={net}}}")

    def text(self, x, y, s):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 0.3 0.3 {{}}")

    def mos(self, model, name, x, y, W, L, d, g, s, b, nf=1, mult=1):
        p = model.startswith('pfet')
        if nf == 1:
            ad = as_ = round(W * 0.29, 4)
            pd = ps = round(2 * (W + 0.29), 4)
        else:
            wf = W / nf
            nd, ns = nf // 2, nf // 2 + 1
            ad = round(nd * wf * 0.29, 4)
            as_ = round(ns * wf * 0.29, 4)
            pd = round(nd * 2 * (wf + 0.29), 4)
            ps = round(ns * 2 * (wf + 0.29), 4)
        fmt = lambda v: ('%g' % v)
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={fmt(W)} L={fmt(L)} nf={nf} mult={mult} "
            f"ad={fmt(ad)} as={fmt(as_)} pd={fmt(pd)} ps={fmt(ps)} nrd=0 nrs=0 sa=0 sb=0 sd=0 model={model} spiceprefix=X}}")
        dy = 30 if p else -30
        self.lab(x + 20, y + dy, d, 1)
        self.lab(x - 20, y, g, 0)
        self.lab(x + 20, y - dy, s, 1)
        self.lab(x + 20, y, b, 1)

    def stack(self, model, name, x, y, W, L, n, top, bottom, g, b, mid, par=1, mult=1):
        # par strings of n devices in series from top to bottom, internal nets mid[1:(n-1)*par]; mult gives
        # every device of one string the kit's multiplier, which scales its mismatch as parallel strings would
        if par == 1:
            nets_top = f"{top},{mid}[1:{n-1}]" if n > 2 else f"{top},{mid}"
            nets_bot = f"{mid}[1:{n-1}],{bottom}" if n > 2 else f"{mid},{bottom}"
        else:
            t, bo = [], []
            for j in range(par):
                m = [f"{mid}[{j*(n-1)+k}]" for k in range(1, n)]
                t += [top] + m
                bo += m + [bottom]
            nets_top, nets_bot = ','.join(t), ','.join(bo)
        n = n * par
        p = model.startswith('pfet')
        # pfet: source on top; nfet: drain on top
        if p:
            self.mos(model, f"{name}[{n-1}:0]", x, y, W, L, nets_bot, g, nets_top, b, mult=mult)
        else:
            self.mos(model, f"{name}[{n-1}:0]", x, y, W, L, nets_top, g, nets_bot, b, mult=mult)

    def res(self, name, x, y, W, L, a, bnet, body, mult=1):
        self.lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={W} L={L} model=res_high_po spiceprefix=X mult={mult}}}")
        self.lab(x, y - 30, a, 1)
        self.lab(x, y + 30, bnet, 1)
        self.lab(x - 20, y, body, 0)

    def capa(self, name, x, y, value, a, bnet, mult=1):
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} value={value} m={mult}}}")
        self.lab(x, y - 30, a, 1)
        self.lab(x, y + 30, bnet, 1)

    def ports(self, ports):
        y = -400
        for i, (kind, net) in enumerate(ports):
            self.lines.append(f"C {{{kind}.sym}} -400 {y} 0 0 {{name=p{i+1} lab={net}}}")
            y += 40

    def write(self, path, source):
        note = f"T {{typed out by xschem/gen/{source}; change the script, not this file}} -400 -560 0 0 0.3 0.3 {{}}"
        open(path, 'w').write(HEAD + note + '\n' + '\n'.join(self.lines) + '\n')
