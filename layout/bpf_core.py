import os
import sys
import klayout.db as kdb

LAYER = {
    'dnwell': (64, 18), 'nwell': (64, 20), 'diff': (65, 20), 'tap': (65, 44),
    'poly': (66, 20), 'licon': (66, 44), 'npc': (95, 20), 'nsdm': (93, 44),
    'psdm': (94, 20), 'li': (67, 20), 'mcon': (67, 44), 'm1': (68, 20),
    'via': (68, 44), 'm2': (69, 20), 'via2': (69, 44), 'm3': (70, 20),
    'via3': (70, 44), 'm4': (71, 20), 'via4': (71, 44), 'm5': (72, 20),
    'capm': (89, 44),
}
TEXT = {'li': (67, 5), 'm1': (68, 5), 'm2': (69, 5), 'm3': (70, 5), 'm4': (71, 5), 'm5': (72, 5)}
METALS = ['li', 'm1', 'm2', 'm3', 'm4', 'm5']
# cut above each metal: layer, size, space
CUT = {'li': ('mcon', 0.17, 0.19), 'm1': ('via', 0.15, 0.17), 'm2': ('via2', 0.2, 0.2),
       'm3': ('via3', 0.2, 0.2), 'm4': ('via4', 0.8, 0.8)}
PAD = {'li': 0.33, 'm1': 0.4, 'm2': 0.4, 'm3': 0.5, 'm4': 0.5, 'm5': 2.0}
WIRE = {'li': 0.33, 'm1': 0.4, 'm2': 0.4, 'm3': 0.5, 'm4': 0.6, 'm5': 2.0}
SD = 0.5        # source/drain strip: one licon column, 0.165 to each gate
UNIT = 30.0     # mim unit side
GAP = 2.0       # between mim units: dummy ties fit in it
RING = 2.0      # n-well ring and separators around isolated p-wells
DNW = 1.6       # deep n-well edge from the holes: the ring overlaps it 1.6 in, 0.4 out (nwell.5a: 1.03, 0.4)


def nm(v):
    return int(round(v * 1000))


class Cell:
    def __init__(self, name):
        self.ly = kdb.Layout()
        self.ly.dbu = 0.001
        self.name = name
        self.top = self.ly.create_cell(name)

    def shapes(self, layer):
        return self.top.shapes(self.ly.layer(*LAYER[layer]))

    def box(self, layer, x1, y1, x2, y2):
        self.shapes(layer).insert(kdb.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))

    def region(self, layer, reg):
        self.shapes(layer).insert(reg)

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        # as many cuts as fit, centred on the 5 nm grid
        s, p = nm(size), nm(space)
        X1, Y1, X2, Y2 = nm(x1), nm(y1), nm(x2), nm(y2)
        nx = max(1, (X2 - X1 + p) // (s + p))
        ny = max(1, (Y2 - Y1 + p) // (s + p))
        ox = (X2 - X1 - nx * s - (nx - 1) * p) // 2 // 5 * 5
        oy = (Y2 - Y1 - ny * s - (ny - 1) * p) // 2 // 5 * 5
        sh = self.shapes(layer)
        for i in range(nx):
            for j in range(ny):
                x, y = X1 + ox + i * (s + p), Y1 + oy + j * (s + p)
                sh.insert(kdb.Box(x, y, x + s, y + s))

    def via(self, x, y, lo, hi):
        i, j = METALS.index(lo), METALS.index(hi)
        for k in range(i, j + 1):
            m = METALS[k]
            p = 1.2 if m == 'm4' and j == 5 else PAD[m]
            self.box(m, x - p / 2, y - p / 2, x + p / 2, y + p / 2)
            if k < j:
                cut, s, _ = CUT[m]
                self.box(cut, x - s / 2, y - s / 2, x + s / 2, y + s / 2)

    def wire(self, layer, x1, y1, x2, y2, w=None):
        h = (w or WIRE[layer]) / 2
        if y1 == y2:
            self.box(layer, min(x1, x2) - h, y1 - h, max(x1, x2) + h, y1 + h)
        else:
            self.box(layer, x1 - h, min(y1, y2) - h, x1 + h, max(y1, y2) + h)

    def label(self, layer, x, y, text):
        self.top.shapes(self.ly.layer(*TEXT[layer])).insert(kdb.Text(text, nm(x), nm(y)))

    def save(self, folder):
        os.makedirs(folder, exist_ok=True)
        gds = os.path.join(folder, self.name + '.gds')
        self.ly.write(gds)
        return gds


def mos(c, x0, y0, w, l, nf, pol='n', body_is_source=True):
    # diff's lower left at x0, y0; metal1 pins: gate bar's left end, drain bus above,
    # source bus below the body tap, body pad right of the tap
    wf = w / nf
    wt = nf * l + (nf + 1) * SD
    imp, timp = ('nsdm', 'psdm') if pol == 'n' else ('psdm', 'nsdm')
    X = lambda v: x0 + v
    Y = lambda v: y0 + v
    c.box('diff', X(0), Y(0), X(wt), Y(wf))
    c.box(imp, X(-0.2), Y(-0.2), X(wt + 0.2), Y(wf + 0.9))
    for i in range(nf):
        gx = SD + i * (l + SD)
        c.box('poly', X(gx), Y(-0.15), X(gx + l), Y(wf + 0.75))
        c.cuts('licon', X(gx + 0.1), Y(wf + 0.44), X(gx + l - 0.1), Y(wf + 0.61), 0.17, 0.17)
    c.box('poly', X(SD), Y(wf + 0.3), X(wt - SD), Y(wf + 0.75))
    c.box('npc', X(SD), Y(wf + 0.34), X(wt - SD), Y(wf + 0.71))
    c.box('li', X(-0.9), Y(wf + 0.36), X(wt - SD), Y(wf + 0.69))
    c.via(X(-0.7), Y(wf + 0.525), 'li', 'm1')
    for j in range(nf + 1):
        cx = j * (SD + l)
        c.cuts('licon', X(cx + 0.165), Y(0.1), X(cx + 0.335), Y(wf - 0.1), 0.17, 0.17)
        c.box('li', X(cx + 0.085), Y(0.02), X(cx + 0.415), Y(wf - 0.02))
        c.cuts('mcon', X(cx + 0.165), Y(0.1), X(cx + 0.335), Y(wf - 0.1), 0.17, 0.19)
        if j % 2:
            c.box('m1', X(cx + 0.085), Y(0.02), X(cx + 0.415), Y(wf + 1.0))
        else:
            c.box('m1', X(cx + 0.085), Y(-1.1), X(cx + 0.415), Y(wf - 0.02))
            if body_is_source:
                c.box('mcon', X(cx + 0.165), Y(-0.69), X(cx + 0.335), Y(-0.52))
    c.box('m1', X(0), Y(wf + 1.0), X(wt), Y(wf + 1.4))
    c.box('m1', X(0), Y(-1.5), X(wt), Y(-1.1))
    c.box('tap', X(0), Y(-0.81), X(wt), Y(-0.4))
    c.box(timp, X(-0.2), Y(-1.0), X(wt + 0.2), Y(-0.2))
    c.cuts('licon', X(0.12), Y(-0.69), X(wt - 0.12), Y(-0.52), 0.17, 0.17)
    pins = {'g': (X(-0.7), Y(wf + 0.525)), 'd': (X(wt - 0.25), Y(wf + 1.2)), 's': (X(0.25), Y(-1.3))}
    if body_is_source:
        c.box('li', X(0), Y(-0.77), X(wt), Y(-0.44))
    else:
        c.box('li', X(0), Y(-0.77), X(wt + 0.9), Y(-0.44))
        c.via(X(wt + 0.7), Y(-0.605), 'li', 'm1')
        pins['b'] = (X(wt + 0.7), Y(-0.605))
    # room in its hole or n-well: ndiff 0.34 from n-well, p-tap 0.13
    pins['area'] = (X(-1.2), Y(-1.2), X(wt + 1.2), Y(wf + 1.0))
    return pins


def iso_wells(c, holes):
    # holes in one n-well over one deep n-well; n-tap ring around, none in the separators
    bx = kdb.DBox()
    for h in holes:
        bx += kdb.DBox(*h)
    grow = lambda d: kdb.Region(kdb.Box(nm(bx.left - d), nm(bx.bottom - d), nm(bx.right + d), nm(bx.top + d)))
    hole = kdb.Region()
    for h in holes:
        hole.insert(kdb.Box(*[nm(v) for v in h]))
    c.region('nwell', grow(RING) - hole)
    c.region('dnwell', grow(DNW))
    c.region('tap', grow(1.21) - grow(0.8))
    c.region('nsdm', grow(1.335) - grow(0.675))
    c.region('li', grow(1.17) - grow(0.84))
    c.cuts('licon', bx.left - 1.21, bx.bottom - 1.09, bx.right + 1.21, bx.bottom - 0.92, 0.17, 0.17)
    c.cuts('licon', bx.left - 1.21, bx.top + 0.92, bx.right + 1.21, bx.top + 1.09, 0.17, 0.17)
    c.cuts('licon', bx.left - 1.09, bx.bottom - 0.6, bx.left - 0.92, bx.top + 0.6, 0.17, 0.17)
    c.cuts('licon', bx.right + 0.92, bx.bottom - 0.6, bx.right + 1.09, bx.top + 0.6, 0.17, 0.17)
    for h in holes:
        w, t = h[2] - h[0], h[3] - h[1]
        print('p-well %.2f x %.2f um: area %.1f um2, perimeter %.1f um' % (w, t, w * t, 2 * (w + t)))
    return bx


def nwell(c, area):
    x1, y1, x2, y2 = area
    c.box('nwell', x1 + 0.2, y1, x2 - 0.2, y2)


def stub(c, pin, y, lo='m1', hi='m3'):
    # pin up (or down) to a horizontal track on a straight metal2 line
    x, py = pin[0], pin[1]
    c.via(x, py, lo, 'm2')
    c.wire('m2', x, py, x, y)
    c.via(x, y, 'm2', hi)


def mim_array(c, x0, y0, pattern, ya, yb):
    # rows of A, B and D (dummy) from the top; bottom plates on one metal3 sheet.
    # Each column holds one run of each net, strapped on metal5 to its own side, so no
    # strap crosses the other net's units. Buses: A far (metal5) at the top and near
    # (metal4) at the bottom, B the other way; A's side is left, B's right, on metal4
    # down to ya and yb. Dummies tie their top plate to the sheet: LVS drops them.
    rows, cols = len(pattern), len(pattern[0])
    pitch = UNIT + GAP
    x1, top, bot = x0 + cols * pitch, y0 + rows * pitch, y0
    c.box('m3', x0, y0, x1, top)
    # small top-plate pads: a pad over the whole unit adds m4-m3 overlap that magic counts
    for r in range(rows):
        for k in range(cols):
            u = pattern[r][k]
            ux, uy = x0 + GAP / 2 + k * pitch, top - pitch + GAP / 2 - r * pitch
            c.box('capm', ux, uy, ux + UNIT, uy + UNIT)
            if u == 'D':
                c.box('m4', ux + 27, uy + 13, ux + UNIT + 0.75, uy + 17)
                c.cuts('via3', ux + 27.3, uy + 13.3, ux + UNIT - 0.3, uy + 16.7, 0.2, 0.2)
                c.cuts('via3', ux + UNIT + 0.3, uy + 13.3, ux + UNIT + 0.5, uy + 16.7, 0.2, 0.2)
            else:
                sx = ux + (7.5 if u == 'A' else 22.5)
                c.box('m4', sx - 1.5, uy + 9, sx + 1.5, uy + 21)
                c.cuts('via3', sx - 1.2, uy + 9.3, sx + 1.2, uy + 12.7, 0.2, 0.2)
                c.cuts('via4', sx - 0.4, uy + 13.5, sx + 0.4, uy + 20.5, 0.8, 0.8)
    # net, side: bus y, near (metal4) or far (metal5)
    bus = {('A', 'top'): (top + 7, False), ('B', 'top'): (top + 2.5, True),
           ('B', 'bot'): (bot - 7, False), ('A', 'bot'): (bot - 2.5, True)}
    reach = {key: [] for key in bus}
    for k in range(cols):
        run = [(r, pattern[r][k]) for r in range(rows) if pattern[r][k] != 'D']
        if not run:
            continue
        first, last = run[0][1], run[-1][1]
        n_top = next((i for i, (_, u) in enumerate(run) if u != first), len(run))
        assert all(u == last for _, u in run[n_top:]), 'a column holds one run of each net'
        ends = [(first, 'top', run[n_top - 1][0])]
        if n_top < len(run):
            ends.append((last, 'bot', run[n_top][0]))
        for net, side, r in ends:
            sx = x0 + GAP / 2 + k * pitch + (7.5 if net == 'A' else 22.5)
            by, near = bus[(net, side)]
            c.wire('m5', sx, top - pitch + GAP / 2 - r * pitch + (14 if side == 'top' else 20), sx, by)
            if near:
                c.via(sx, by, 'm4', 'm5')
            reach[(net, side)].append(sx)
    xa, xb = x0 - 4, x1 + 4
    for (net, side), (by, near) in bus.items():
        xs = reach[(net, side)] + [xa if net == 'A' else xb]
        c.wire('m4' if near else 'm5', min(xs), by, max(xs), by, 2.0)
        if not near:
            c.via(xs[-1], by, 'm4', 'm5')
    c.wire('m4', xa, ya, xa, bus[('A', 'top')][0])
    c.wire('m4', xb, yb, xb, bus[('B', 'top')][0])
    return xa, xb


def bpf_proto(c):
    # two isolated p-wells side by side, a substrate nfet, a pfet
    xm1 = mos(c, 1.2, 0, 40, 4, 4)
    xm2 = mos(c, 24.1, 0, 40, 4, 4)
    ring = iso_wells(c, [xm1['area'], xm2['area']])
    xmn = mos(c, 50, 0, 5, 20, 1, body_is_source=False)
    xmp = mos(c, 78, 0, 5, 20, 1, pol='p', body_is_source=False)
    nwell(c, xmp['area'])
    c.via(21.9, ring.top + 1.005, 'li', 'm1')
    track = {'IN': 16.0, 'VB': 17.5, 'VDD': 19.0, 'V1': 20.5, 'V2': 22.0, 'VSS': 23.5}
    for net, y in track.items():
        c.wire('m3', -6, y, 200, y)
        c.label('m3', -5.5, y, net)
    for pin, net in [(xm1['g'], 'IN'), (xm1['s'], 'V1'), (xm1['d'], 'VDD'),
                     (xm2['g'], 'V1'), (xm2['s'], 'V2'), (xm2['d'], 'V1'),
                     (xmn['g'], 'VB'), (xmn['s'], 'VSS'), (xmn['d'], 'V2'), (xmn['b'], 'VSS'),
                     (xmp['g'], 'IN'), (xmp['s'], 'VDD'), (xmp['d'], 'IN'), (xmp['b'], 'VDD'),
                     ((21.9, ring.top + 1.005), 'VDD')]:
        stub(c, pin, track[net])
    # c1 and c2 of 8 units each in crossed quadrants (common centroid), dummy ring
    pattern = ['DDDDDD', 'DABBAD', 'DABBAD', 'DBAABD', 'DBAABD', 'DDDDDD']
    xa, xb = mim_array(c, 0, 34, pattern, track['V1'], track['V2'])
    c.box('m3', 4, track['VSS'], 6, 34)
    c.via(xa, track['V1'], 'm3', 'm4')
    c.via(xb, track['V2'], 'm3', 'm4')


CELLS = {'bpf_proto': bpf_proto}


def png(gds, out):
    import klayout.lay as lay
    lv = lay.LayoutView()
    lv.load_layout(gds)
    lyp = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'sky130A/libs.tech/klayout/tech/sky130A.lyp')
    if os.path.exists(lyp):
        lv.load_layer_props(lyp)
    lv.max_hier()
    lv.zoom_fit()
    lv.save_image(out, 900, 900)


if __name__ == '__main__':
    name = sys.argv[1] if len(sys.argv) > 1 else 'bpf_core'
    if name not in CELLS:
        sys.exit('no drawing for ' + name + '; drawn: ' + ' '.join(CELLS))
    cell = Cell(name)
    CELLS[name](cell)
    gds = cell.save('build/layout')
    png(gds, os.path.join('build/layout', name + '.png'))
    print(gds)
