import math
import os
import pya

# drawn comparator: the kit's pcells in rows, mirrored about x = 0. two rows face each other across a channel of
# metal2 tracks; nets of the rail side run on metal2 bars between rail and devices; metal3 verticals join bands.
# sizes in um.
# run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/comparator.py

try:
    out
except NameError:
    out = 'build/layout/comparator.gds'

LAYERS = {
    'activ': (1, 0), 'gatpoly': (5, 0), 'cont': (6, 0), 'psd': (14, 0), 'nwell': (31, 0),
    'm1': (8, 0), 'via1': (19, 0), 'm2': (10, 0), 'via2': (29, 0), 'm3': (30, 0),
    'via3': (49, 0), 'm4': (50, 0), 'via4': (66, 0), 'm5': (67, 0), 'topvia1': (125, 0), 'tm1': (126, 0),
    'm2pin': (10, 2), 'm3pin': (30, 2),
}

PITCH = 1.0  # channel tracks
LATCH_PITCH = 2.0  # the latch nodes' tracks, apart against coupling
FAR = 0.7  # rail-side bars
TW = 0.24  # track width
RAIL = 0.5
DEVGAP = 0.25
AXIS = 1.3  # half gap at the axis, room for the latch-node crossover
CROSS = 0.45  # crossover legs either side of the axis
CROSS_STEP = 0.6  # nested crossovers, outwards

SWAP = {}
for a, b in [('lp', 'ln'), ('sp', 'sn'), ('inp', 'inn'), ('vtrp', 'vtrn'), ('ra', 'rb'), ('qa', 'qb'),
             ('outn', 'outp')]:
    SWAP[a], SWAP[b] = b, a


def sw(n):
    return SWAP.get(n, n)


ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = 'sg13g2'
lib = pya.Library.library_by_name('SG13_dev')
top = ly.create_cell('comparator')
li = {k: ly.layer(*v) for k, v in LAYERS.items()}
T = pya.Trans()  # frame of the item being drawn


def db(v):
    return int(round(v * 1000))


def rect(layer, x1, y1, x2, y2, frame=None):
    b = pya.Box(db(min(x1, x2)), db(min(y1, y2)), db(max(x1, x2)), db(max(y1, y2)))
    top.shapes(li[layer]).insert((frame or T) * b)


def arect(layer, x1, y1, x2, y2):
    rect(layer, x1, y1, x2, y2, pya.Trans())


def square(layer, x, y, a, frame=None):
    rect(layer, x - a / 2, y - a / 2, x + a / 2, y + a / 2, frame)


def asquare(layer, x, y, a):
    square(layer, x, y, a, pya.Trans())


def absolute(x, y):
    p = T * pya.Point(db(x), db(y))
    return p.x / 1000, p.y / 1000


_pcells = {}


def pcell(name, **params):
    # the kit's pcells are built one at a time, parameters as strings
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = ly.create_cell(name, 'SG13_dev', params)
    return _pcells[key]


def boxes(cell, layer):
    found = set()
    for s in cell.shapes(ly.layer(*LAYERS[layer])).each():
        if s.is_box():
            b = s.box
            found.add((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
    return sorted(found)


class Mos:
    # one pcell; strips alternate source, drain from the left unless flipped
    def __init__(self, kind, w, l, ng, d, g, s, flip=False, side=False):
        self.kind, self.g, self.l = kind, g, l
        self.cell = pcell(kind, w='%gu' % w, l='%gu' % l, ng=str(ng))
        self.strips = boxes(self.cell, 'm1')
        self.nets = [s if i % 2 == 0 else d for i in range(len(self.strips))]
        if flip:
            self.nets = self.nets[::-1]
        act = boxes(self.cell, 'activ')
        self.act_r = max(b[2] for b in act)
        self.act_t = max(b[3] for b in act)
        self.poly = boxes(self.cell, 'gatpoly')
        self.pb = min(b[1] for b in self.poly)
        self.pt = max(b[3] for b in self.poly)
        # one long finger takes its gate contact over the finger, clear of both strips; others at the side
        self.over = ng == 1 and l >= 0.5 and g not in ('vss', 'vdd') and not side
        self.width = self.act_r + (0.04 if self.over else 0.43)

    def top(self):
        return self.pt + 0.3

    def place(self, row, x, ya):
        top.insert(pya.CellInstArray(self.cell.cell_index(), T * pya.Trans(db(x), db(ya))))
        for b, net in zip(self.strips, self.nets):
            cx = x + (b[0] + b[2]) / 2
            if net == row.rail:
                rect('m1', x + b[0], RAIL / 2, x + b[2], ya + b[1])
            elif row.isfar(net):
                row.stub(net, cx, ya + b[1], 'far')
            else:
                row.stub(net, cx, ya + b[3], 'ch')
        # gate: poly bar over the fingers, contact right of the active (or over one long finger), on the side
        # where its net runs
        far = row.isfar(self.g) or self.g == row.rail
        xc = x + self.act_r + 0.28
        if self.over:
            xc = x + (self.poly[0][0] + self.poly[0][2]) / 2
        yc = ya + (self.pb - 0.15 if far else self.pt + 0.15)
        rect('gatpoly', x + self.poly[0][0], yc - 0.15, max(xc + 0.15, x + self.poly[-1][2]), yc + 0.15)
        square('cont', xc, yc, 0.16)
        square('m1', xc, yc, 0.3)
        last = x + (self.strips[-1][0] + self.strips[-1][2]) / 2
        if self.g == row.rail:
            rect('m1', xc - 0.15, RAIL / 2, xc + 0.15, yc)
        elif not self.over and not far and self.nets[-1] == self.g:
            # diode: gate pad to its drain strip
            rect('m1', last - 0.08, yc - 0.15, xc, yc + 0.15)
        else:
            row.stub(self.g, xc, yc, 'far' if far else 'ch', True)


class Res:
    # rhigh turned to lie along the row, its ends' metal1 pads
    def __init__(self, w, l, a, b):
        self.cell = pcell('rhigh', w='%gu' % w, l='%gu' % l)
        bb = self.cell.bbox()
        self.h = (bb.right - bb.left) / 1000
        self.len = (bb.top - bb.bottom) / 1000
        self.ybot = bb.bottom / 1000
        self.pads = boxes(self.cell, 'm1')
        self.nets = (a, b)
        self.width = self.len + 0.3
        self.pb = 0.0
        self.act_t = 0.0

    def top(self):
        return self.h

    def place(self, row, x, ya):
        # r90 maps (u, v) to (-v, u); shift so the cell starts at x, ya
        bb = self.cell.bbox()
        dx, dy = x + self.len + self.ybot, ya - bb.left / 1000
        top.insert(pya.CellInstArray(self.cell.cell_index(), T * pya.Trans(pya.Trans.R90, db(dx), db(dy))))
        for p, net in zip(self.pads, self.nets):
            px, py = dx - (p[1] + p[3]) / 2, dy + (p[0] + p[2]) / 2
            row.stub(net, px, py, 'ch')


class Cap:
    # cmim; the bottom plate (metal5) and the top plate (topmetal1, out to a metal5 island) each come down to
    # metal3 and on to the channel
    def __init__(self, w, l, plus, minus):
        self.cell = pcell('cmim', w='%gu' % w, l='%gu' % l)
        self.w, self.l, self.plus, self.minus = w, l, plus, minus
        self.width = w + 2.4
        self.pb = 0.0
        self.act_t = 0.0

    def top(self):
        return self.l + 1.2 + 1.73

    def place(self, row, x, ya):
        top.insert(pya.CellInstArray(self.cell.cell_index(), T * pya.Trans(db(x + 0.6), db(ya + 0.6))))
        m5t = ya + self.l + 1.2
        self.stack(x + 0.3, m5t - 0.3)
        row.stub(self.minus, x + 0.3, m5t - 0.5, 'm3')
        cx = x + 0.6 + boxes(self.cell, 'tm1')[0][2] - 0.82
        ic = m5t + 0.6 + 0.31
        rect('tm1', cx - 0.82, ya + 0.6 + self.l - 1.0, cx + 0.82, ic + 0.82)
        square('m5', cx, ic, 0.62)
        square('topvia1', cx, ic, 0.42)
        self.stack(cx, ic)
        row.stub(self.plus, cx, ic - 0.2, 'm3')

    @staticmethod
    def stack(x, y):
        square('via4', x, y, 0.19)
        square('m4', x, y, 0.4)
        square('via3', x, y, 0.19)
        square('m3', x, y, 0.4)


class Row:
    # kind n: vss rail with a substrate tie; p: vdd rail with a well tie; c: capacitors, no rail.
    # left and right: lists from the outer end to the axis, the right one drawn mirrored; mid: centred, unmirrored.
    # far: nets on bars between rail and devices, the first nearest the rail
    def __init__(self, name, kind, left=(), right=(), mid=(), far=(), flush=False, apart=False):
        # flush: devices' channel ends in line, so the short devices' stubs are short too. apart: each half takes
        # its own way to the channel, for a band whose tracks swap at the axis
        self.name, self.kind, self.flush, self.apart = name, kind, flush, apart
        self.left, self.right, self.mid = list(left), list(right), list(mid)
        self.far = list(far)
        self.rail = {'n': 'vss', 'p': 'vdd'}.get(kind)
        self.stubs = []
        self.pads = set()
        items = self.left + self.right + self.mid
        fy = RAIL + 0.45 + FAR * (len(self.far) - 1) if self.far else RAIL - 0.1
        self.base = 0.0 if kind == 'c' else fy + 0.7 - min(it.pb for it in items)
        self.tmax = max(it.top() for it in items)
        self.height = self.base + self.tmax
        self.act_t = self.base + max(it.act_t for it in items)

    def isfar(self, net):
        return net is not None and (net in self.far or sw(net) in self.far)

    def halfwidth(self):
        def run(lst):
            return sum(it.width + DEVGAP for it in lst)
        m = run(self.mid) / 2 if self.mid else 0.0
        return max(AXIS + run(self.left), AXIS + run(self.right), m)

    def stub(self, net, x, y, side, gate=False):
        ax, ay = absolute(x, y)
        self.stubs.append((net, ax, ay, side))
        if gate:
            self.pads.add((ax, ay))

    def far_y(self, i):
        return RAIL + 0.45 + FAR * i

    def place(self, y0, face):
        global T
        self.face = face
        sy = 1 if face == 'up' else -1
        self.y0 = y0
        frames = [(self.left, pya.Trans(pya.Trans.R0, 0, db(y0)) if sy > 0 else pya.Trans(pya.Trans.M0, 0, db(y0))),
                  (self.right, pya.Trans(pya.Trans.M90, 0, db(y0)) if sy > 0 else pya.Trans(pya.Trans.R180, 0, db(y0)))]
        for lst, fr in frames:
            T = fr
            x = -AXIS
            for it in reversed(lst):
                x -= it.width
                it.place(self, x, self.base + (self.tmax - it.top() if self.flush else 0.0))
                x -= DEVGAP
        if self.mid:
            T = frames[0][1]
            x = -sum(it.width + DEVGAP for it in self.mid) / 2
            for it in self.mid:
                it.place(self, x, self.base)
                x += it.width + DEVGAP
        T = pya.Trans()
        self.fr = frames[0][1]
        if self.kind != 'c':
            self.join()

    def join(self):
        # neighbouring stubs of one net share one way to the channel over a metal1 strap at the gate pads' level
        ch = sorted([s for s in self.stubs if s[3] == 'ch'], key=lambda s: s[1])
        yj = (self.fr * pya.Point(0, db(self.height - 0.15))).y / 1000
        groups = []
        for st in ch:
            across = self.apart and groups and groups[-1][-1][1] < 0 < st[1]
            if groups and groups[-1][-1][0] == st[0] and st[1] - groups[-1][-1][1] < 3.0 and not across:
                groups[-1].append(st)
            else:
                groups.append([st])
        keep = [s for s in self.stubs if s[3] != 'ch']
        for g in groups:
            if len(g) > 1:
                arect('m1', g[0][1] - 0.08, yj - 0.08, g[-1][1] + 0.08, yj + 0.08)
                mid = (g[0][1] + g[-1][1]) / 2
                rep = min(g, key=lambda s: (round(abs(s[1] - mid), 3), abs(s[1])))
                for s in g:
                    a = 0.15 if (s[1], s[2]) in self.pads else 0.08
                    arect('m1', s[1] - a, min(s[2], yj), s[1] + a, max(s[2], yj))
                keep.append(rep)
            else:
                keep.append(g[0])
        self.stubs = keep

    def rails(self, hw, strap):
        # rail, tie and wells across the whole width; the rail runs out to its strap
        if not self.rail:
            return
        global T
        T = self.fr
        xs = strap[self.rail]
        rect('m1', min(-hw, xs) - 0.3, 0, max(hw, xs) + 0.3, RAIL)
        square('via1', xs, RAIL / 2, 0.19)
        square('m2', xs, RAIL / 2, 0.4)
        square('via2', xs, RAIL / 2, 0.19)
        rect('activ', -hw, 0.07, hw, 0.43)
        k = -hw + 0.1
        while k + 0.16 < hw - 0.1:
            rect('cont', k, 0.17, k + 0.16, 0.33)
            k += 0.5
        if self.kind == 'n':
            rect('psd', -hw - 0.3, -0.03, hw + 0.3, 0.53)
        else:
            rect('nwell', -hw - 0.6, -0.4, hw + 0.6, self.height + 0.4)
            rect('psd', -hw + 0.3, self.base - 0.3, hw - 0.3, self.act_t + 0.3)
        T = pya.Trans()


class Tracks:
    # metal2 tracks of one channel or of one row's rail side; nets listed for the left half, the right half
    # takes each net's mirror name when swap is set
    def __init__(self, name, nets, swap=False):
        self.name, self.nets, self.swap = name, list(nets), swap
        self.ys = []
        self.points = []  # (net, x, kind)
        self.vias = {}

    def key(self, net, x):
        return sw(net) if (self.swap and x > 0) else net

    def index(self, net, x):
        n = self.key(net, x)
        if n not in self.nets:
            raise ValueError('net %s has no track in %s' % (net, self.name))
        return self.nets.index(n)

    def y(self, net, x):
        return self.ys[self.index(net, x)]

    def order(self, lower, upper, fixed=()):
        # a stub from below must end on a lower track than any other net's stub from above at the same place;
        # otherwise nets reached mostly from below go low, those reached mostly from above high
        after = {n: set() for n in self.nets}
        for na, xa, _, sa in lower:
            for nb, xb, _, sb in upper:
                if sa == 'ch' and sb == 'ch' and abs(xa - xb) < 0.41:
                    a, b = self.key(na, xa), self.key(nb, xb)
                    if a != b:
                        after[b].add(a)
        for a, b in zip(fixed, fixed[1:]):
            after[b].add(a)
        count = {n: [0, 0] for n in self.nets}
        for k, stubs in enumerate((lower, upper)):
            for n, x, _, sd in stubs:
                if sd == 'ch' and self.key(n, x) in count:
                    count[self.key(n, x)][k] += 1
        up = {n: (c[1] + 0.5) / (c[0] + c[1] + 1.0) for n, c in count.items()}
        done, left = [], list(self.nets)
        while left:
            free = [n for n in left if not (after[n] - set(done))]
            if not free:
                cross = {n: sorted(after[n] - set(done)) for n in left}
                raise ValueError('tracks of %s cross: %s' % (self.name, cross))
            n = min(free, key=lambda m: (up[m], left.index(m)))
            done.append(n)
            left.remove(n)
        self.nets = done

    def via(self, net, x, y, kind):
        # stubs of one net that land close together share one via
        k = (round(y, 3), self.key(net, x))
        for vx in self.vias.setdefault(k, []):
            if abs(vx - x) < 0.45:
                arect(kind, min(x, vx) - 0.15, y - 0.15, max(x, vx) + 0.15, y + 0.15)
                return False
        self.vias[k].append(x)
        return True

    def draw(self, ports, labelled):
        at = self.cross_at()
        segs = {}
        for net, x, kind in self.points:
            i = self.index(net, x)
            side = 0 if (not self.swap or sw(self.nets[i]) == self.nets[i]) else (-1 if x < 0 else 1)
            e = segs.setdefault((i, side), [x, x, net])
            e[0], e[1] = min(e[0], x), max(e[1], x)
        for (i, side), (a, b, net) in segs.items():
            y = self.ys[i]
            if side and net in at:
                # a pair swaps tracks at the axis
                if side < 0:
                    b = -at[net]
                else:
                    a = at[net]
            grow = math.ceil(max(0.0, 0.62 - (b - a + 0.4)) / 0.01) * 0.005  # metal2 minimum area
            arect('m2', a - 0.2 - grow, y - TW / 2, b + 0.2 + grow, y + TW / 2)
            if net in ports and net not in labelled:
                labelled.add(net)
                label('m2', net, (a + b) / 2, y)
        for p, q in self.cross_pairs():
            ya, yb = self.ys[self.nets.index(p)], self.ys[self.nets.index(q)]
            c = at[p]
            # p (left, lower track) rises on metal3 and crosses; q (left, upper track) drops on metal1
            asquare('via2', -c, ya, 0.19)
            arect('m3', -c - 0.15, ya - 0.15, -c + 0.15, yb + 0.15)
            arect('m3', -c - 0.15, yb - 0.15, c + 0.15, yb + 0.15)
            asquare('via2', c, yb, 0.19)
            asquare('via1', -c, yb, 0.19)
            asquare('m1', -c, yb, 0.3)
            arect('m1', -c - 0.1, ya, -c + 0.1, yb)
            arect('m1', -c - 0.1, ya - 0.1, c + 0.1, ya + 0.1)
            asquare('m1', c, ya, 0.3)
            asquare('via1', c, ya, 0.19)

    def cross_at(self):
        # nested pairs, the innermost nearest the axis; pairs that interleave would short
        pairs = sorted(self.cross_pairs(), key=lambda pq: self.nets.index(pq[1]) - self.nets.index(pq[0]))
        at = {}
        for k, (p, q) in enumerate(pairs):
            i, j = self.nets.index(p), self.nets.index(q)
            for p2, q2 in pairs[:k]:
                if not i < self.nets.index(p2) < self.nets.index(q2) < j:
                    raise ValueError('crossovers of %s interleave: %s, %s' % (self.name, p, p2))
            at[p] = at[q] = CROSS + CROSS_STEP * k
        return at

    def cross_pairs(self):
        if not self.swap:
            return []
        pairs = []
        for n in self.nets:
            if n and sw(n) != n and sw(n) in self.nets and self.nets.index(n) < self.nets.index(sw(n)):
                lefts = [x for m, x, k in self.points if m == n and x < 0]
                rights = [x for m, x, k in self.points if m == n and x > 0]
                if lefts and rights:
                    pairs.append((n, sw(n)))
        return pairs


def label(layer, net, x, y):
    pin = layer + 'pin'
    arect(pin, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(li[pin]).insert(pya.Text(net, pya.Trans(db(x), db(y))))


def N(w, l, ng, d, g, s, flip=False, side=False):
    return Mos('nmos', w, l, ng, d, g, s, flip, side)


def P(w, l, ng, d, g, s, flip=False, side=False):
    return Mos('pmos', w, l, ng, d, g, s, flip, side)


def dummy(w, l):
    return N(w, l, 1, 'vss', 'vss', 'vss')


def mirror(items, swap=True):
    # the same devices for the other half, nets swapped
    f = sw if swap else (lambda n: n)
    out_ = []
    for it in items:
        if isinstance(it, Mos):
            m = Mos.__new__(Mos)
            m.__dict__.update(it.__dict__)
            m.nets = [f(n) for n in it.nets]
            m.g = f(it.g)
            out_.append(m)
        elif isinstance(it, Cap):
            out_.append(Cap(it.w, it.l, f(it.plus), f(it.minus)))
        else:
            raise ValueError('no mirror for %r' % it)
    return out_


n1 = 0.13


class Gap:
    # an empty slot
    def __init__(self, w):
        self.width, self.pb, self.act_t = w - DEVGAP, 0.0, 0.0

    def top(self):
        return 0.0

    def place(self, row, x, ya):
        pass


def columns(*pairs):
    # n and p devices of one gate in one column, so their common nets' stubs meet
    ns, ps = [], []
    for a, b in pairs:
        w = max(it.width for it in (a, b) if it)
        for it, lst in ((a, ns), (b, ps)):
            if it is None:
                it = Gap(w)
            it.width = w
            lst.append(it)
    return ns, ps


def floorplan():
    # bands bottom to top: (name, lower row facing up, channel nets, upper row facing down, swap, fixed order)

    # firing delay, clock and enable buffers, evaluate gate
    fd_nl, fd_pl = columns(
        (N(0.15, 5.6, 1, 'fd1', 'eval', 'vss', True), P(0.15, 2.8, 1, 'fd1', 'eval', 'vdd', True)),
        (N(0.15, 5.6, 1, 'fd2', 'fd1', 'vss', True), P(0.15, 2.8, 1, 'fd2', 'fd1', 'vdd', True)),
        (N(0.15, 5.6, 1, 'fd3', 'fd2', 'vss', True), P(0.15, 2.8, 1, 'fd3', 'fd2', 'vdd', True)),
        (N(0.15, 5.6, 1, 'fd4', 'fd3', 'vss', True), P(0.15, 2.8, 1, 'fd4', 'fd3', 'vdd', True)),
        (N(0.3, n1, 1, 'fireb', 'fd4', 'vss', True), P(0.6, n1, 1, 'fireb', 'fd4', 'vdd', True)))
    fd_n, fd_p = Row('fd_n', 'n', mid=fd_nl), Row('fd_p', 'p', mid=fd_pl)
    # clock and enable buffers, evaluate gate
    clk_nl, clk_pl = columns(
        (N(0.3, n1, 1, 'clkb', 'clk', 'vss', True), P(0.6, n1, 1, 'clkb', 'clk', 'vdd', True)),
        (N(0.3, n1, 1, 'clkd', 'clkb', 'vss', True), P(0.6, n1, 1, 'clkd', 'clkb', 'vdd', True)),
        (N(0.3, n1, 1, 'eval', 'clkd', 'vss', True), P(1.2, n1, 1, 'evalm', 'clkd', 'vdd', True)),
        (N(0.3, n1, 1, 'eval', 'cenb', 'vss', True), P(1.2, n1, 1, 'eval', 'cenb', 'evalm', True)),
        (N(0.3, n1, 1, 'cenb', 'cen', 'vss', True), P(0.6, n1, 1, 'cenb', 'cen', 'vdd', True)))
    clk_p, clk_n = Row('clk_p', 'p', mid=clk_pl), Row('clk_n', 'n', mid=clk_nl)
    # window precharge, tail and reset gates
    gate_nl, gate_pl = columns(
        (N(0.3, n1, 1, 'reset', 'resetb', 'vss', True), P(0.6, n1, 1, 'reset', 'resetb', 'vdd', True)),
        (N(0.3, n1, 1, 'resetm', 'tailon', 'vss', True), P(0.3, n1, 1, 'resetb', 'tailon', 'vdd', True)),
        (N(3, n1, 1, 'tail', 'tailon', 'vss', True), None),
        (N(0.3, n1, 1, 'tailm', 'eval', 'vss', True), P(0.3, n1, 1, 'tailon', 'eval', 'vdd', True)),
        (N(0.3, n1, 1, 'tailm', 'window', 'tailon'), P(0.3, n1, 1, 'tailon', 'window', 'vdd', True)),
        (N(0.3, n1, 1, 'resetm', 'window', 'resetb'), P(0.3, n1, 1, 'resetb', 'window', 'vdd', True)),
        (None, P(0.3, n1, 1, 'window', 'eval', 'vdd', True)),
        (None, P(0.3, 2, 1, 'htail', 'window', 'vdd')))
    gate_p = Row('gate_p', 'p', mid=gate_pl, far=['htail'])
    gate_n = Row('gate_n', 'n', mid=gate_nl, far=['tail', 'tailm', 'resetm'])
    # latch core, mirrored with lp and ln swapped: clamp, pair and clamp units interleave a b a b across the axis
    core_l = [N(1, 0.5, 1, 'lp', 'lp', 'ln', side=True), N(1.5, 0.5, 1, 'lp', 'ln', 'tail', True, True),
              N(1.5, 0.5, 1, 'ln', 'lp', 'tail', True, True), N(1, 0.5, 1, 'ln', 'ln', 'lp', side=True),
              N(0.5, n1, 1, 'lp', 'reset', 'ln'), N(0.5, 1.5, 1, 'window', 'lp', 'vss')]
    core = Row('core', 'n', core_l, mirror(core_l), far=['tail', None, 'reset', None, 'window'], flush=True)
    casc_l = [P(4, 0.5, 2, 'lp', 'ncasc', 'sp'), P(0.5, n1, 1, 'ra', 'lp', 'rs'),
              P(0.3, n1, 1, 'lp', 'ln', 'htail', True)]
    casc = Row('casc', 'p', casc_l, mirror(casc_l), far=['rs', 'ra', 'ncasc', 'sp', 'htail'], flush=True)
    # restoring latch, mirrored; the output latch of nor gates beside it
    rl_nl, rl_pl = columns(
        (N(0.3, n1, 1, 'outn', 'cenb', 'vss', True), P(0.9, n1, 1, 'outn', 'cenb', 'outn_m2', True)),
        (N(0.3, n1, 1, 'outn', 'outp', 'vss', True), P(0.9, n1, 1, 'outn_m2', 'outp', 'outn_m1', True)),
        (N(0.3, n1, 1, 'outn', 'qa', 'vss', True), P(0.9, n1, 1, 'outn_m1', 'qa', 'vdd', True)),
        (N(0.3, n1, 1, 'qa', 'qb', 'vss', True), P(0.5, n1, 1, 'qa', 'qb', 'ra', True)),
        (N(0.3, n1, 1, 'qa', 'fireb', 'vss', True), P(0.25, 1, 1, 'rs', 'fireb', 'vdd', True)),
        (N(0.15, n1, 1, 'ra', 'fireb', 'vss', True), None))
    rl_nr, rl_pr = columns(
        (N(0.15, n1, 1, 'rs', 'fireb', 'vss', True), None),
        (N(0.3, n1, 1, 'outp', 'outn', 'vss', True), P(0.6, n1, 1, 'outp', 'outn', 'outp_m', True)),
        (N(0.3, n1, 1, 'outp', 'qb', 'vss', True), P(0.6, n1, 1, 'outp_m', 'qb', 'vdd', True)),
        (N(0.3, n1, 1, 'qb', 'qa', 'vss', True), P(0.5, n1, 1, 'qb', 'qa', 'rb', True)),
        (N(0.3, n1, 1, 'qb', 'fireb', 'vss', True), P(0.25, 1, 1, 'rs', 'fireb', 'vdd', True)),
        (N(0.15, n1, 1, 'rb', 'fireb', 'vss', True), None))
    rl_p = Row('rl_p', 'p', rl_pl, rl_pr)
    rl_n = Row('rl_n', 'n', rl_nl, rl_nr)
    # folding sources a b b a, the bias diodes halved at the ends
    fold_l = [P(0.25, 5, 1, 'ncasc', 'ncasc', 'vdd'), P(1, 2, 1, 'nfold', 'nfold', 'vdd'),
              P(4, 2, 2, 'sp', 'nfold', 'vdd'), P(4, 2, 2, 'sn', 'nfold', 'vdd')]
    fold = Row('fold', 'p', fold_l, mirror(fold_l, False), apart=True)
    # a pair's quad: a b b a over b a a b, dummies at the ends, one device of its own outside on each side
    def quad(name, gate_p, gate_n, tail, outside_left, outside_right):
        def a():
            return [dummy(4, 0.5), N(4, 0.5, 1, 'sp', gate_p, tail), N(4, 0.5, 1, 'sn', gate_n, tail)]

        def b():
            return [dummy(4, 0.5), N(4, 0.5, 1, 'sn', gate_n, tail), N(4, 0.5, 1, 'sp', gate_p, tail)]

        return (Row(name + '_a', 'n', [outside_left] + a(), [outside_right] + a(), apart=True),
                Row(name + '_b', 'n', b(), b(), apart=True))

    # input pair with the anti-collapse clamps outside, correction pair with the neutralisation devices outside
    in_a, in_b = quad('in', 'inp', 'inn', 'taili', N(0.5, 4, 1, 'vdd', 'vdd', 'sp'), N(0.5, 4, 1, 'vdd', 'vdd', 'sn'))
    cor_a, cor_b = quad('cor', 'vtrp', 'vtrn', 'tailc', N(8, 0.5, 2, 'sn', 'vtrp', 'sn'), N(8, 0.5, 2, 'sp', 'vtrn', 'sp'))
    # bias: reference diode and its filter, mirror devices
    bias_a = Row('bias_a', 'n', mid=[Res(0.5, 18, 'ibias', 'nbias'), N(20, 4, 5, 'ibias', 'ibias', 'vss')])
    bias_b = Row('bias_b', 'n', mid=[N(12, 4, 3, 'taili', 'nbias', 'vss'), N(12, 4, 3, 'tailc', 'nbias', 'vss'),
                                     N(3.8, 4, 1, 'nfold', 'nbias', 'vss'), N(2, 4, 1, 'ncasc', 'nbias', 'vss')])
    # capacitors: summing-node filter mirrored, bias decoupling
    caps_a = Row('caps_a', 'c', [Cap(14, 14, 'sp', 'vdd')], [Cap(14, 14, 'sn', 'vdd')])
    caps_b = Row('caps_b', 'c', mid=[Cap(10, 10, 'ncasc', 'vdd'), Cap(18, 18, 'nbias', 'vss'),
                                     Cap(10, 10, 'nfold', 'vdd')])
    return [
        ('fd', fd_n, ['eval', 'fd1', 'fd2', 'fd3', 'fd4', 'fireb'], fd_p, False),
        ('clk', clk_p, ['clk', 'clkb', 'cen', 'clkd', 'cenb', 'evalm', 'eval'], clk_n, False),
        ('gate', gate_p, ['eval', 'window', 'tailon', 'resetb', 'reset'], gate_n, False),
        ('latch', core, ['lp', 'ln'], casc, True),
        ('rl', rl_p, ['outn_m2', 'outn_m1', 'outp_m', 'rs', 'ra', 'rb', 'qa', 'qb', 'fireb', 'cenb', 'outn', 'outp'],
         rl_n, False),
        # the preamp's bands swap their tracks at the axis as the latch band does, so each p net runs the near
        # track on one half and the far one on the other; the band below each quad band lists its pairs the other
        # way round, so the p and n nets take the metal3 leg of the crossovers in turn
        ('fold', fold, ['sn', 'sp', 'nfold', 'ncasc'], None, True),
        ('in', in_a, ['vdd', 'inp', 'sp', 'taili', 'sn', 'inn'], None, True),
        ('in2', in_b, ['inn', 'sn', 'taili', 'sp', 'inp'], None, True),
        ('cor', cor_a, ['vtrp', 'sp', 'tailc', 'sn', 'vtrn'], None, True),
        ('cor2', cor_b, ['vtrn', 'sn', 'tailc', 'sp', 'vtrp'], None, True),
        ('bias', bias_a, ['ibias', 'nbias', 'taili', 'tailc', 'nfold', 'ncasc'], bias_b, False),
        ('caps', caps_a, ['sp', 'sn', 'vdd', 'ncasc', 'nfold', 'nbias', 'vss'], caps_b, True),
    ]


def guard(hw, rows):
    # the pairs' rows lie between two tie rails (the first pair row's and the bias row's); ties down both sides
    # close the ring, under the tracks, at the outer end of the rails
    y1, y2 = rows[0].y0 + 0.07, rows[-1].y0 + 0.43
    busy = [(r.y0 - 0.3, r.y0 + RAIL + 0.3) for r in rows]
    for sx in (-1, 1):
        x1, x2 = sx * (hw - 0.36), sx * hw
        arect('activ', x1, y1, x2, y2)
        arect('psd', sx * (hw - 0.56), y1 - 0.1, sx * (hw + 0.3), y2 + 0.1)
        arect('m1', sx * (hw - 0.31), y1, sx * (hw - 0.05), y2)
        k = y1 + 0.2
        while k + 0.16 < y2 - 0.1:
            if not any(a < k + 0.16 and k < b for a, b in busy):
                arect('cont', sx * (hw - 0.26), k, sx * (hw - 0.10), k + 0.16)
            k += 0.5


def draw(bands, verticals, ports):
    rows = [r for b in bands for r in (b[1], b[3]) if r]
    hw = max(r.halfwidth() for r in rows)
    strap = {'vss': -hw - 1.0, 'vdd': hw + 1.0}
    tracks = {}
    y = 0.0
    prev = None
    for name, lo, nets, hi, swap in bands:
        if prev is not None and prev.rail == lo.rail:
            y -= RAIL
        elif prev is not None:
            y += 1.2
        lo.place(y, 'up')
        if lo.far:
            tracks[lo.name] = Tracks(lo.name, lo.far, swap)
            tracks[lo.name].ys = [y + lo.far_y(k) for k in range(len(lo.far))]
        y += lo.height + 0.35
        t = tracks[name] = Tracks(name, nets, swap)
        pitch = LATCH_PITCH if name == 'latch' else PITCH
        t.ys = [y + pitch * i for i in range(len(nets))]
        y += pitch * (len(nets) - 1) + 0.35
        if hi:
            y += hi.height
            hi.place(y, 'down')
            if hi.far:
                tracks[hi.name] = Tracks(hi.name, hi.far, swap)
                tracks[hi.name].ys = [y - hi.far_y(k) for k in range(len(hi.far))]
            t.order(lo.stubs, hi.stubs, ['ln', 'lp'] if name == 'latch' else ())
        else:
            y += 0.55
        prev = hi
        for r in (lo, hi):
            if not r:
                continue
            for net, x, sy, side in r.stubs:
                tr = t if side in ('ch', 'm3') else tracks[r.name]
                ty = tr.y(net, x)
                if side == 'm3':
                    arect('m3', x - 0.15, min(sy, ty) - 0.15, x + 0.15, max(sy, ty) + 0.15)
                    if tr.via(net, x, ty, 'm3'):
                        asquare('via2', x, ty, 0.19)
                else:
                    arect('m1', x - 0.08, min(sy, ty), x + 0.08, max(sy, ty))
                    if tr.via(net, x, ty, 'm1'):
                        asquare('m1', x, ty, 0.3)
                        asquare('via1', x, ty, 0.19)
                tr.points.append((net, x, side))
    top_y = y
    for r in rows:
        r.rails(hw, strap)
    guard(hw, [r for r in rows if r.name in ('in_a', 'in_b', 'cor_a', 'cor_b', 'bias_a')])
    # verticals: metal3 from one set of tracks to another
    for net, x, refs in verticals:
        yy = []
        for ref in refs:
            tr = tracks[ref]
            ty = tr.y(net, x)
            asquare('via2', x, ty, 0.19)
            tr.points.append((net, x, 'v'))
            yy.append(ty)
        arect('m3', x - 0.15, min(yy) - 0.2, x + 0.15, max(yy) + 0.2)
    # supply straps; every vdd and vss track runs out to its strap
    for net, xs in strap.items():
        for tr in tracks.values():
            for i, n in enumerate(tr.nets):
                if n == net:
                    asquare('via2', xs, tr.ys[i], 0.19)
                    tr.points.append((net, xs, 'v'))
        arect('m3', xs - 0.2, -0.2, xs + 0.2, top_y + 0.2)
        label('m3', net, xs, top_y / 2)
    labelled = set()
    for tr in tracks.values():
        tr.draw(ports, labelled)
    return hw, top_y


VERTICALS = [
    # latch core to its gates and the restoring latch. The reset gate in a mirrored pair, so that its coupling
    # reaches lp and ln alike; the tail and the window one vertical each, which reach lp and ln within 3 %: a
    # mirrored pair of each added wire that lengthened the integration and made it grow faster than linear
    ('tail', -3.0, ['core', 'gate_n']),
    ('reset', -5.5, ['core', 'gate']), ('reset', 5.5, ['core', 'gate']),
    ('window', 1.49, ['core', 'gate']),
    ('rs', -4.3, ['casc', 'rl']), ('ra', -3.37, ['casc', 'rl']), ('rb', 3.37, ['casc', 'rl']),
    # the help tail crosses the latch channel on both sides, so its rise kicks lp and ln alike, and more than 8 um
    # (magic's side halo) from the latch nodes' crossover, whose metal3 leg is one node's alone
    ('htail', -9.0, ['casc', 'gate_p']),
    ('htail', 9.0, ['casc', 'gate_p']),
    ('eval', -4.5, ['fd', 'clk', 'gate']), ('fireb', 15.5, ['fd', 'rl']), ('cenb', -15.2, ['clk', 'rl']),
    # preamp nodes and bias
    ('sp', -12.0, ['casc', 'fold', 'in', 'in2', 'cor', 'cor2', 'caps']),
    ('sn', 12.0, ['casc', 'fold', 'in', 'in2', 'cor', 'cor2', 'caps']),
    # outside the crossovers, over the inner devices
    ('inp', -1.6, ['in', 'in2']), ('inn', 1.6, ['in', 'in2']), ('vtrp', -3.7, ['cor', 'cor2']),
    ('vtrn', 3.7, ['cor', 'cor2']),
    # bias and tails in mirrored pairs, so that each crosses the p and the n tracks alike
    ('ncasc', -14.0, ['casc', 'fold', 'bias', 'caps']), ('ncasc', 14.0, ['casc', 'fold', 'bias', 'caps']),
    ('nfold', -15.0, ['fold', 'bias', 'caps']), ('nfold', 15.0, ['fold', 'bias', 'caps']),
    ('nbias', -16.0, ['bias', 'caps']), ('nbias', 16.0, ['bias', 'caps']),
    ('taili', -17.0, ['in', 'in2', 'bias']), ('taili', 17.0, ['in', 'in2', 'bias']),
    ('tailc', -18.0, ['cor', 'cor2', 'bias']), ('tailc', 18.0, ['cor', 'cor2', 'bias']),
]

PORTS = ['inp', 'inn', 'vtrp', 'vtrn', 'clk', 'cen', 'ibias', 'outp', 'outn']

hw, height = draw(floorplan(), VERTICALS, PORTS)
area = '%.1f x %.1f um, %.0f um2' % (2 * hw + 2.4, height, (2 * hw + 2.4) * height)
os.makedirs(os.path.dirname(out), exist_ok=True)
ly.write(out)

# picture for the datasheet: klayout -zz -rd png=doc/plots/comparator_layout.png -r layout/comparator.py
if 'png' in globals():
    view = pya.LayoutView()
    view.load_layout(out, True)
    view.max_hier()
    view.load_layer_props(os.path.join(os.environ['KLAYOUT_PATH'], 'tech', 'sg13g2.lyp'))
    view.set_config('background-color', '#ffffff')
    view.zoom_fit()
    view.save_image(png, 400, 600)
