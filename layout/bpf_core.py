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
WIRE = {'li': 0.33, 'm1': 0.4, 'm2': 0.3, 'm3': 0.5, 'm4': 0.6, 'm5': 2.0}
SD = 0.5        # source/drain strip: one licon column, 0.165 to each gate
UNIT = 30.0     # mim unit side
GAP = 2.0       # between mim units: dummy ties fit in it
DUM = 3.0       # narrow dummy row of the ring
RING = 2.0      # n-well ring and separators around isolated p-wells
DNW = 1.6       # deep n-well edge from the holes: the ring overlaps it 1.6 in, 0.4 out (nwell.5a: 1.03, 0.4)
INNER = -0.8    # between device areas that share a p-well: 1.6 of field between diffusions
PITCH = 1.0     # metal3 tracks of the routing channel
CLEAR = 0.2     # metal2 clearance the router keeps (rule 0.14)


def nm(v):
    return int(round(v * 1000))


def snap(v):
    return round(v * 200) / 200


class Pin:
    # a place for a via stack from layer lo up to metal2, anywhere along one of spans at height y
    def __init__(self, net, y, spans, lo):
        self.net, self.y, self.spans, self.lo = net, y, spans, lo


class Cell:
    def __init__(self, name):
        self.ly = kdb.Layout()
        self.ly.dbu = 0.001
        self.name = name
        self.top = self.ly.create_cell(name)
        self.pins = []
        self.report = True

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
        i, j = sorted((METALS.index(lo), METALS.index(hi)))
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

    def pin(self, net, y, spans, lo):
        self.pins.append(Pin(net, y, spans, lo))

    def save(self, folder):
        os.makedirs(folder, exist_ok=True)
        gds = os.path.join(folder, self.name + '.gds')
        self.ly.write(gds)
        return gds


def between(lo, hi, cols):
    # the span lo..hi less a window around each metal1 column at cx (column metal cx+0.085..cx+0.415)
    spans, a = [], lo
    for cx in sorted(cols):
        w0, w1 = cx - 0.255, cx + 0.755
        if w1 <= a or w0 >= hi:
            continue
        if w0 > a:
            spans.append((a, w0))
        a = max(a, w1)
    if a < hi:
        spans.append((a, hi))
    return [(snap(s), snap(e)) for s, e in spans if e - s >= 0]


def sd_strips(c, X, Y, nf, l, wf):
    # the source and drain strips between fingers: drains up to the bus above, sources down
    drains, sources = [], []
    for j in range(nf + 1):
        cx = j * (SD + l)
        c.cuts('licon', X(cx + 0.165), Y(0.1), X(cx + 0.335), Y(wf - 0.1), 0.17, 0.17)
        c.box('li', X(cx + 0.085), Y(0.02), X(cx + 0.415), Y(wf - 0.02))
        c.cuts('mcon', X(cx + 0.165), Y(0.1), X(cx + 0.335), Y(wf - 0.1), 0.17, 0.19)
        if j % 2:
            c.box('m1', X(cx + 0.085), Y(0.02), X(cx + 0.415), Y(wf + 1.0))
            drains.append(X(cx))
        else:
            c.box('m1', X(cx + 0.085), Y(-1.1), X(cx + 0.415), Y(wf - 0.02))
            sources.append(X(cx))
    return drains, sources


def mos(c, x0, y0, w, l, nf, nets, pol='n', body_is_source=True):
    # diff's lower left at x0, y0; gate bar above, drain bus above it, source bus below the
    # body tap, body pad right of the tap. nets: drain, gate, source, body
    d, g, s, b = nets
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
    drains, sources = sd_strips(c, X, Y, nf, l, wf)
    if body_is_source:
        for x in sources:
            c.box('mcon', x + 0.165, Y(-0.69), x + 0.335, Y(-0.52))
    c.box('m1', X(0), Y(wf + 1.0), X(wt), Y(wf + 1.4))
    c.box('m1', X(0), Y(-1.5), X(wt), Y(-1.1))
    c.box('tap', X(0), Y(-0.81), X(wt), Y(-0.4))
    c.box(timp, X(-0.2), Y(-1.0), X(wt + 0.2), Y(-0.2))
    c.cuts('licon', X(0.12), Y(-0.69), X(wt - 0.12), Y(-0.52), 0.17, 0.17)
    c.pin(g, Y(wf + 0.525), between(X(-0.7), X(wt - 0.7), drains), 'li')
    c.pin(d, Y(wf + 1.2), [(snap(X(0.2)), snap(X(wt - 0.2)))], 'm1')
    c.pin(s, Y(-1.3), [(snap(X(0.2)), snap(X(wt - 0.2)))], 'm1')
    right = wt + 1.2
    if body_is_source:
        assert b == s
        c.box('li', X(0), Y(-0.77), X(wt), Y(-0.44))
    else:
        c.box('li', X(0), Y(-0.77), X(wt + 0.9), Y(-0.44))
        c.via(X(wt + 0.7), Y(-0.605), 'li', 'm1')
        c.pin(b, Y(-0.605), [(snap(X(wt + 0.7)), snap(X(wt + 0.7)))], 'm1')
        right += 0.9
    # room in its hole or n-well: ndiff 0.34 from n-well, p-tap 0.13
    return (X(-1.2), Y(-1.2), X(right), Y(wf + 1.0))


def strip(c, x0, y0, wf, l, order, nets):
    # two nfets on one diffusion, fingers in the given order of 'A' and 'B': A's gates are
    # contacted above, B's below. nets: drain, gate A, gate B, source (and body, tapped below)
    d, ga, gb, s = nets
    nf = len(order)
    wt = nf * l + (nf + 1) * SD
    X = lambda v: x0 + v
    Y = lambda v: y0 + v
    c.box('diff', X(0), Y(0), X(wt), Y(wf))
    c.box('nsdm', X(-0.2), Y(-0.2), X(wt + 0.2), Y(wf + 0.2))
    for i, u in enumerate(order):
        gx = SD + i * (l + SD)
        if u == 'A':
            c.box('poly', X(gx), Y(-0.13), X(gx + l), Y(wf + 0.75))
            c.cuts('licon', X(gx + 0.1), Y(wf + 0.44), X(gx + l - 0.1), Y(wf + 0.61), 0.17, 0.17)
        else:
            c.box('poly', X(gx), Y(-0.75), X(gx + l), Y(wf + 0.13))
            c.cuts('licon', X(gx + 0.1), Y(-0.61), X(gx + l - 0.1), Y(-0.44), 0.17, 0.17)
    c.box('npc', X(SD), Y(wf + 0.34), X(wt - SD), Y(wf + 0.71))
    c.box('npc', X(SD), Y(-0.71), X(wt - SD), Y(-0.34))
    c.box('li', X(-0.9), Y(wf + 0.36), X(wt - SD), Y(wf + 0.69))
    c.box('li', X(SD), Y(-0.69), X(wt + 0.9), Y(-0.36))
    drains, sources = sd_strips(c, X, Y, nf, l, wf)
    c.box('m1', X(0), Y(wf + 1.0), X(wt), Y(wf + 1.4))
    # source bus over the body tap
    c.box('m1', X(0), Y(-2.3), X(wt), Y(-1.1))
    c.box('tap', X(0), Y(-2.355), X(wt), Y(-1.945))
    c.box('psdm', X(-0.2), Y(-2.555), X(wt + 0.2), Y(-1.745))
    c.cuts('licon', X(0.12), Y(-2.235), X(wt - 0.12), Y(-2.065), 0.17, 0.17)
    c.box('li', X(0), Y(-2.315), X(wt), Y(-1.985))
    c.cuts('mcon', X(0.12), Y(-2.235), X(wt - 0.12), Y(-2.065), 0.17, 0.19)
    c.pin(ga, Y(wf + 0.525), between(X(-0.7), X(wt - 0.7), drains), 'li')
    c.pin(gb, Y(-0.525), between(X(SD + 0.2), X(wt + 0.7), sources), 'li')
    c.pin(d, Y(wf + 1.2), [(snap(X(0.2)), snap(X(wt - 0.2)))], 'm1')
    c.pin(s, Y(-1.3), [(snap(X(0.2)), snap(X(wt - 0.2)))], 'm1')
    return (X(-1.2), Y(-2.75), X(wt + 1.2), Y(wf + 1.0))


def iso_wells(c, holes, others=()):
    # holes in one n-well over one deep n-well; n-tap ring around, none in the separators.
    # others: areas in the same n-well that are no hole (pfets)
    bx = kdb.DBox()
    for h in list(holes) + list(others):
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
    c.pin('VDD', bx.bottom - 1.005, [(snap(bx.left - 0.6), snap(bx.right + 0.6))], 'li')
    return bx


def mim_array(c, x0, y0, pattern, nets):
    # rows of units from the top, one net letter each; one metal3 sheet under all of them is
    # the bottom plate, and a ring of narrow dummies closes it. Each column holds one run of
    # each net, strapped on metal5 to its own side, so no strap crosses another net's units.
    # A and B: buses above and below, A far (metal5) above and near (metal4) below, B the
    # other way, joined at the sides on metal4. Any other letter fills a whole column and
    # leaves below. Dummies tie their top plate to the sheet: LVS drops them.
    rows, cols = len(pattern), len(pattern[0])
    pitch = UNIT + GAP
    ring = DUM + GAP
    x1 = x0 + 2 * ring + cols * pitch
    top = y0 + 2 * ring + rows * pitch
    c.box('m3', x0, y0, x1, top)
    lane = {'A': 7.5, 'B': 22.5}
    uy = lambda r: top - ring - (r + 1) * pitch + GAP / 2
    ux = lambda k: x0 + ring + GAP / 2 + k * pitch

    def dummy(x, y, w, h):
        # tie on metal4 from the plate across its right or upper edge to the sheet
        c.box('capm', x, y, x + w, y + h)
        if w >= h:
            c.box('m4', x + w - 3, y + 0.5, x + w + 0.75, y + h - 0.5)
            c.cuts('via3', x + w - 2.7, y + 0.8, x + w - 0.3, y + h - 0.8, 0.2, 0.2)
            c.cuts('via3', x + w + 0.3, y + 0.8, x + w + 0.5, y + h - 0.8, 0.2, 0.2)
        else:
            c.box('m4', x + 0.5, y + h - 3, x + w - 0.5, y + h + 0.75)
            c.cuts('via3', x + 0.8, y + h - 2.7, x + w - 0.8, y + h - 0.3, 0.2, 0.2)
            c.cuts('via3', x + 0.8, y + h + 0.3, x + w - 0.8, y + h + 0.5, 0.2, 0.2)

    xl, xr = x0 + GAP / 2, x1 - GAP / 2 - DUM
    yl, yh = y0 + GAP / 2, top - GAP / 2 - DUM
    for x in (xl, xr):
        for y in (yl, yh):
            dummy(x, y, DUM, DUM)
        for r in range(rows):
            dummy(x, uy(r), DUM, UNIT)
    for k in range(cols):
        for y in (yl, yh):
            dummy(ux(k), y, UNIT, DUM)
        for r in range(rows):
            u, x, y = pattern[r][k], ux(k), uy(r)
            c.box('capm', x, y, x + UNIT, y + UNIT)
            # small top-plate pads: a pad over the whole unit adds m4-m3 overlap that magic counts
            sx = x + lane.get(u, 15.0)
            c.box('m4', sx - 1.5, y + 9, sx + 1.5, y + 21)
            c.cuts('via3', sx - 1.2, y + 9.3, sx + 1.2, y + 12.7, 0.2, 0.2)
            c.cuts('via4', sx - 0.4, y + 13.5, sx + 0.4, y + 20.5, 0.8, 0.8)
    ya, yb, yf = y0 - 6, y0 - 10, y0 - 2.5
    bus = {('A', 'top'): (top + 7, False), ('B', 'top'): (top + 2.5, True),
           ('A', 'bot'): (ya, True), ('B', 'bot'): (yb, False)}
    reach = {key: [] for key in bus}
    for k in range(cols):
        col = [pattern[r][k] for r in range(rows)]
        if col[0] not in lane:
            assert len(set(col)) == 1, 'a filter column holds one net'
            sx = ux(k) + 15.0
            c.wire('m5', sx, uy(0) + 20, sx, yf)
            c.pin(nets[col[0]], yf, [(snap(sx), snap(sx))], 'm5')
            continue
        n_top = next((i for i, u in enumerate(col) if u != col[0]), rows)
        assert all(u == col[-1] for u in col[n_top:]), 'a column holds one run of each net'
        for net, side, r in [(col[0], 'top', n_top - 1), (col[-1], 'bot', n_top)]:
            sx = ux(k) + lane[net]
            by, near = bus[(net, side)]
            c.wire('m5', sx, uy(r) + (14 if side == 'top' else 20), sx, by)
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
    # drops to the channel below: a and b anywhere along their near-side buses
    c.pin(nets['A'], ya, [(snap(x0 + 40), snap(max(reach[('A', 'bot')]) - 2))], 'm4')
    c.pin(nets['B'], yb, [(snap(min(reach[('B', 'bot')]) + 2), snap(x1 - 40))], 'm5')
    # the sheet to vss by metal3 tabs between the straps
    for k in (1, cols - 2):
        sx = ux(k) + 15.0
        c.box('m3', sx - 0.25, yf, sx + 0.25, y0)
        c.pin('VSS', yf, [(snap(sx), snap(sx))], 'm3')
    return (xa - 1, yb - 1, xb + 1, top + 8)


def mim(c, x, y, side, net, pins_left):
    # one mim capacitor on its own metal3 plate at vss; both pins on metal2 stacks left of the plate
    c.box('m3', x - 0.5, y - 0.5, x + side + 0.5, y + side + 0.5)
    c.box('capm', x, y, x + side, y + side)
    px, py = pins_left
    c.box('m4', px - 0.3, y + side - 4, x + 4, y + side - 1)
    c.cuts('via3', x + 0.3, y + side - 3.7, x + 3.7, y + side - 1.3, 0.2, 0.2)
    c.pin(net, y + side - 2.5, [(snap(px), snap(px))], 'm4')
    c.box('m3', px - 0.25, y + 1, x, y + 4)
    c.pin('VSS', y + 2.5, [(snap(px + 1.0), snap(px + 1.0))], 'm3')


def route(c, track_y=None):
    # one metal3 track a net (nets whose spans do not meet share one), metal2 stubs from
    # each pin straight up or down to it
    nets = {}
    for p in c.pins:
        lo = min(s[0] for s in p.spans)
        hi = max(s[1] for s in p.spans)
        a, b = nets.get(p.net, (lo, hi))
        nets[p.net] = (min(a, lo), max(b, hi))
    if track_y is None:
        ends = []
        track = {}
        for net in sorted(nets, key=lambda n: nets[n][0]):
            a, b = nets[net]
            for i, e in enumerate(ends):
                if e + 3.0 < a:
                    ends[i] = b
                    track[net] = i
                    break
            else:
                track[net] = len(ends)
                ends.append(b)
        return track, len(ends)
    segs = []

    def free(net, x, ya, yb):
        x1, x2 = x - 0.2 - CLEAR, x + 0.2 + CLEAR
        y1, y2 = min(ya, yb) - 0.2 - CLEAR, max(ya, yb) + 0.2 + CLEAR
        for n, a, b, s, t in segs:
            if a < x2 and b > x1 and s < y2 and t > y1:
                return False
        return True

    def candidates(p):
        xs = []
        for a, b in p.spans:
            n = int(round((b - a) / 0.05))
            mid = (a + b) / 2
            xs += sorted((snap(a + i * 0.05) for i in range(n + 1)), key=lambda v: abs(v - mid))
        return xs

    placed = {}
    for p in sorted(c.pins, key=lambda p: sum(b - a for a, b in p.spans)):
        ty = track_y[p.net]
        for x in candidates(p):
            if free(p.net, x, p.y, ty):
                break
        else:
            raise RuntimeError('no room for a stub of %s at y %.2f' % (p.net, p.y))
        segs.append((p.net, x - 0.2, x + 0.2, min(p.y, ty) - 0.2, max(p.y, ty) + 0.2))
        c.via(x, p.y, p.lo, 'm2')
        c.wire('m2', x, p.y, x, ty)
        c.via(x, ty, 'm2', 'm3')
        placed.setdefault(p.net, []).append(x)
    for net, xs in placed.items():
        c.wire('m3', min(xs), track_y[net], max(xs), track_y[net])
    return placed


def place(c, row, y0):
    # a row of items left to right: ('iso', [[devices in one p-well], ...], [pfets]),
    # ('nwell', [pfets]) or a device; each device is (name, (function, args, keywords)),
    # its diffusion's bottom on y0
    x = 0.0
    spans = {}
    for item in row:
        if item[0] == 'iso':
            holes, others = [], []
            for group in item[1]:
                areas = []
                for name, dev in group:
                    a = draw(c, dev, x + 1.2, y0)
                    areas.append(a)
                    spans[name] = a
                    x = a[2] + INNER
                h = (min(a[0] for a in areas), min(a[1] for a in areas),
                     max(a[2] for a in areas), max(a[3] for a in areas))
                holes.append(h)
                w, t = h[2] - h[0], h[3] - h[1]
                if c.report:
                    print('p-well of %s: %.1f x %.1f um, %.0f um2, perimeter %.0f um'
                          % (' '.join(n for n, _ in group), w, t, w * t, 2 * (w + t)))
                x = h[2] + RING
            for name, dev in item[2]:
                a = draw(c, dev, x + 1.2, y0)
                others.append(a)
                spans[name] = a
                x = a[2] + 0.4
            bx = iso_wells(c, holes, others)
            x = bx.right + RING + 2.0
            continue
        if item[0] == 'nwell':
            areas = []
            for name, dev in item[1]:
                a = draw(c, dev, x + 1.2, y0)
                areas.append(a)
                spans[name] = a
                x = a[2] + 0.4
            c.box('nwell', areas[0][0] + 0.2, min(a[1] for a in areas), areas[-1][2] - 0.2, max(a[3] for a in areas))
            x += 1.0
            continue
        name, dev = item
        a = draw(c, dev, x + 1.2, y0)
        spans[name] = a
        x = a[2] + 0.6
    return x, spans


def draw(c, dev, x, y):
    fn, args, kw = dev
    return fn(c, x, y, *args, **kw)


def N(w, l, nf, d, g, s, b):
    return (mos, (w, l, nf, (d, g, s, b)), {'body_is_source': s == b})


def P(w, l, nf, d, g, s, b):
    return (mos, (w, l, nf, (d, g, s, b)), {'pol': 'p', 'body_is_source': s == b})


# each replica beside the device it copies; the w=40 l=4 state devices in one row, one
# orientation, ma1 and mb1 interdigitated in their shared p-well, mo under ma2 and mc1.
# parallel units of the schematic are fingers of one device: xmsa is xmsa and xmsa2,
# xmf1 is xmf1 to xmf1c, xmsp, xmp1, xmp2, xmp3, xmsns and xmqs likewise
ROW_A = [
    ('iso', [
        [('xmr1', N(5, 20, 1, 'VTH', 'VTH', 'NR0', 'NR0'))],
        [('xmf1', N(15, 20, 3, 'LS1_A', 'V1', 'V1C', 'V1C'))],
        [('xmsa', N(10, 20, 2, 'GA1', 'GA1', 'NSA', 'NSA'))],
        [('xmsb', N(100, 4, 10, 'NSA', 'NSA', 'IN', 'IN'))],
        [('xmab1', (strip, (10, 4, 'ABBAABBA', ('VDD', 'GA1', 'VB1', 'V1')), {}))],
        [('xmrb', N(14, 4, 2, 'VB1', 'VB1', 'VTH', 'VTH'))],
        [('xmc1', N(40, 4, 4, 'V1', 'GC1', 'V1C', 'V1C'))],
        [('xma2', N(40, 4, 4, 'VDD', 'V1', 'V2', 'V2'))],
        [('xmc2', N(40, 4, 4, 'V2', 'VB2', 'V2C', 'V2C')), ('xmf2', N(80, 4, 8, 'LS2_A', 'V2', 'V2C', 'V2C'))],
        [('xmr2', N(40, 4, 4, 'VDD', 'VTH', 'VB2', 'VB2'))],
        [('xmd2a', N(138, 4, 12, 'ND2', 'ND2', 'V2C', 'V2C'))],
        [('xmd2b', N(138, 4, 12, 'GC1', 'GC1', 'ND2', 'ND2'))],
    ], [('xmp4', P(5, 20, 1, 'VB1', 'VCP', 'VDD', 'VDD'))]),
]
ROW_B = [
    ('nwell', [
        ('xmsp', P(10, 20, 2, 'GA1', 'VCP', 'VDD', 'VDD')),
        ('xmp1', P(15, 20, 3, 'NP1', 'VCP', 'VDD', 'VDD')),
        ('xmp1c', P(15, 5, 3, 'LS1_A', 'VCPC', 'NP1', 'VDD')),
        ('xmp3', P(10, 20, 2, 'NP3', 'VCP', 'VDD', 'VDD')),
        ('xmp3c', P(10, 5, 2, 'GC1', 'VCPC', 'NP3', 'VDD')),
    ]),
    ('xmi', N(25, 10, 2, 'IN', 'IN', 'VSS', 'VSS')),
    ('xmsn', N(10, 5, 1, 'IN', 'VCNC', 'NSN', 'VSS')),
    ('xmsns', N(10, 20, 2, 'NSN', 'VCN', 'VSS', 'VSS')),
    ('xmo', N(40, 4, 4, 'NO', 'V1C', 'VSS', 'VSS')),
    ('xmr0', N(10.4, 4, 1, 'NR0', 'NR0', 'VSS', 'VSS')),
    ('xmoc', N(17.5, 5, 2, 'OUT', 'VCNC', 'NO', 'VSS')),
    ('xmq', N(12.5, 5, 1, 'V1', 'VCNC', 'NQ', 'VSS')),
    ('xmqs', N(10, 20, 2, 'NQ', 'VCN', 'VSS', 'VSS')),
    ('xmqsh', N(5, 20, 1, 'NQ', 'VCN', 'NQH', 'VSS')),
    ('xmqshs', N(5, 20, 1, 'NQH', 'VCN', 'VSS', 'VSS')),
    ('xms1', N(5, 20, 1, 'V1C', 'LS1_B', 'VSS', 'VSS')),
    ('xms2', N(5, 20, 1, 'V2C', 'LS2_B', 'VSS', 'VSS')),
    ('xmr2s', N(5, 20, 1, 'VB2', 'VCN', 'VSS', 'VSS')),
    ('nwell', [
        ('xmp2', P(10, 20, 2, 'NP2', 'VCP', 'VDD', 'VDD')),
        ('xmp2c', P(10, 5, 2, 'LS2_A', 'VCPC', 'NP2', 'VDD')),
    ]),
]
PORTS = 'VDD VSS VCN VCNC VCP VCPC IN OUT V1 V2 VTH LS1_A LS1_B LS2_A LS2_B'.split()
# c1 and c2 in crossed column pairs (common centroid in x and y), the filter units at the sides
CAPS = ['E' + ''.join('AB'[(k % 4) in (1, 2)] for k in range(16)) + 'F'] * 5 + \
       ['E' + ''.join('BA'[(k % 4) in (1, 2)] for k in range(16)) + 'F'] * 5


def bpf_core(c, channel=None):
    # row b (pfets, substrate nfets), the channel, row a (isolated p-wells), the mim array
    yb = 1.5
    xb_end, _ = place(c, ROW_B, yb)
    y_lo = yb + 12.5 + 1.4 + 1.5
    y_hi = y_lo + ((channel or 1) - 1) * PITCH
    # the strip's tap 2.75 under its diffusion, the ring's vdd pin 1 under that
    ya = y_hi + 7.5
    xa_end, _ = place(c, ROW_A, ya)
    row_a_top = ya + 11.5 + 1.0 + RING
    # the two loop capacitors in a column at the right end, pins toward the rows
    xc = max(xa_end, xb_end) + 4.0
    mim(c, xc, ya - 2.0, 24, 'LS1_A', (xc - 2.5, 0))
    mim(c, xc, y_lo - 19.0, 18, 'LS2_A', (xc - 4.5, 0))
    x0 = 5.0
    mim_array(c, x0, row_a_top + 12.5, CAPS, {'A': 'V1', 'B': 'V2', 'E': 'VB1', 'F': 'VB2'})
    track, n = route(c)
    if channel is None:
        return n
    ty = {net: y_lo + i * PITCH for net, i in track.items()}
    placed = route(c, ty)
    for net in PORTS:
        c.label('m3', min(placed[net]), ty[net], net)
    return n


CELLS = {'bpf_core': bpf_core}


def png(gds, out, width=1000):
    import klayout.lay as lay
    lv = lay.LayoutView()
    lv.load_layout(gds)
    lyp = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'sky130A/libs.tech/klayout/tech/sky130A.lyp')
    if os.path.exists(lyp):
        lv.load_layer_props(lyp)
    lv.max_hier()
    lv.zoom_fit()
    bb = lv.active_cellview().cell.dbbox()
    os.makedirs(os.path.dirname(out), exist_ok=True)
    lv.save_image(out, width, int(width * bb.height() / bb.width()) + 20)


if __name__ == '__main__':
    name = sys.argv[1] if len(sys.argv) > 1 else 'bpf_core'
    if name not in CELLS:
        sys.exit('no drawing for ' + name + '; drawn: ' + ' '.join(CELLS))
    # a first pass counts the channel's tracks
    dry = Cell(name)
    dry.report = False
    n = CELLS[name](dry)
    cell = Cell(name)
    CELLS[name](cell, n)
    gds = cell.save('build/layout')
    png(gds, os.path.join('doc', name + '_layout.png'))
    bb = cell.top.dbbox()
    print('%s: %.1f x %.1f um, %.0f um2' % (gds, bb.width(), bb.height(), bb.width() * bb.height()))
