# ------------------------------------------------------------------------------
# core.py  Drawn core of Magelin: tia, agcdet and s2d
# ------------------------------------------------------------------------------
# Writes build/gds/{cell}.gds with klayout.db from the kit's layers.
#
#   python3 layout/core.py [cell ...]
#
# Each cell is a stack of device rows. A device brings every terminal to an
# M2 bar or pad, and from there a vertical M3 stub drops into the channel under
# its row, where each net has one horizontal M2 track. A net that reaches more
# than one channel climbs a vertical M3 trunk to the right of the rows. Wells,
# the isolated p-well and the guard ring belong to a row.

import sys
import os
import klayout.db as db

G = 0.005


def q(v):
    return int(round(v / G)) * 5


# kit layers, from the kit's KLayout layer properties
LAY = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "capm": (89, 44),
    "m2pin": (69, 16), "m2lbl": (69, 5),
}

# channel tracks and stubs
TRACK_W = 0.4
POWER_W = 1.2
STUB_W = 0.4
STUB_PITCH = 0.9
TRACK_GAP = 1.0
TRUNK_PITCH = 2.0
POWER = ("vdd", "vss")


class Shapes:
    """Rectangles on named layers, in um, moved by an offset."""

    def __init__(self):
        self.boxes = []
        self.dx = 0.0
        self.dy = 0.0

    def box(self, lay, x1, y1, x2, y2):
        self.boxes.append((lay, min(x1, x2) + self.dx, min(y1, y2) + self.dy,
                           max(x1, x2) + self.dx, max(y1, y2) + self.dy))

    def bbox(self, lays=None):
        b = [s for s in self.boxes if lays is None or s[0] in lays]
        return (min(s[1] for s in b), min(s[2] for s in b),
                max(s[3] for s in b), max(s[4] for s in b))

    def extend(self, other, dx, dy):
        for lay, x1, y1, x2, y2 in other.boxes:
            self.boxes.append((lay, x1 + dx, y1 + dy, x2 + dx, y2 + dy))


# ------------------------------------------------------------------------------
# Contacts and vias
# ------------------------------------------------------------------------------

def sq(s, lay, x, y, a):
    s.box(lay, x - a / 2, y - a / 2, x + a / 2, y + a / 2)


def v1(s, x, y):
    sq(s, "via1", x, y, 0.15)
    s.box("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    s.box("m2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def v2(s, x, y):
    sq(s, "via2", x, y, 0.2)
    sq(s, "m2", x, y, 0.37)
    sq(s, "m3", x, y, 0.4)


def v3(s, x, y):
    sq(s, "via3", x, y, 0.2)
    sq(s, "m3", x, y, 0.4)
    sq(s, "m4", x, y, 0.4)


def mcon_m1(s, x, y):
    sq(s, "mcon", x, y, 0.17)
    s.box("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def licon_col(s, x, y1, y2):
    """Column of licons between y1 and y2, centred, with li over them."""
    n = max(1, int((y2 - y1 + 0.17) / 0.34 + 1e-6))
    y0 = (y1 + y2) / 2 - (n - 1) * 0.17
    for i in range(n):
        sq(s, "licon", x, y0 + 0.34 * i, 0.17)
    s.box("li", x - 0.085, y0 - 0.085 - 0.08, x + 0.085, y0 + 0.34 * (n - 1) + 0.165)
    return y0 - 0.085, y0 + 0.34 * (n - 1) + 0.085


def mcon_col(s, x, y1, y2):
    """Column of mcons between y1 and y2 on li, with an M1 strip."""
    n = max(1, int((y2 - y1 + 0.19) / 0.36 + 1e-6))
    y0 = (y1 + y2) / 2 - (n - 1) * 0.18
    for i in range(n):
        sq(s, "mcon", x, y0 + 0.36 * i, 0.17)
    return y0 - 0.085 - 0.06, y0 + 0.36 * (n - 1) + 0.085 + 0.06


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# A device is a Shapes at the origin with: name, kind, w (width of its box),
# y0 and y1 (bottom and top of its box), terms {net: (x, y, layer)} where the
# stub starts, and for MOS the y range of its diffusion.

class Dev:
    def __init__(self, name, kind):
        self.name = name
        self.kind = kind
        self.s = Shapes()
        self.terms = {}
        self.diff = None


def stub_xs(nets, x0, width):
    """Stub positions, one per net, spread from x0."""
    xs = {}
    for i, n in enumerate(nets):
        xs[n] = x0 + 0.45 + STUB_PITCH * i
    return xs


def mos(name, kind, l, fw, gates, cols, body, dummies=False, bars=None, thin=()):
    """Fingers of one or more devices in one diffusion.

    gates: the gate net of each finger; cols: the net of each of the nf + 1
    source and drain columns; body: the tap net at both ends; bars: the order
    of the M2 bars under the diffusion, nearest first; thin: column nets
    strapped on li alone along the finger, which cuts their coupling to the
    next column to a fifth where the finger's current allows the drop.
    """
    d = Dev(name, kind)
    s = d.s
    nf = len(gates)
    cp = l + 0.28
    tap_gap = 0.27 + 0.205 + (0.6 if dummies else 0.0)
    # x of the columns; the left tap sits at x = 0.205, 0.41 wide
    xc0 = 0.205 + tap_gap + 0.145
    xcol = [xc0 + cp * i for i in range(nf + 1)]
    dl, dr = xcol[0] - 0.145, xcol[-1] + 0.145
    xtap = [0.205, dr + tap_gap]
    # nets of bars and gate levels
    bar_nets = list(bars or [])
    for n in cols + [body]:
        if n not in bar_nets:
            bar_nets.append(n)
    lev_nets = []
    for g in gates:
        if g not in lev_nets:
            lev_nets.append(g)
    ybar = {n: -0.6 - 0.5 * i for i, n in enumerate(bar_nets)}
    ylev = {g: fw + 0.35 + 0.6 * i for i, g in enumerate(lev_nets)}
    nets = bar_nets + [g for g in lev_nets if g not in bar_nets]
    width = max(xtap[1] + 0.205 + 0.2, 0.45 + STUB_PITCH * len(nets))
    xs = stub_xs(nets, 0.0, width)
    imp_dev = "nsdm" if kind == "n" else "psdm"
    imp_tap = "psdm" if kind == "n" else "nsdm"
    # diffusion and implant
    s.box("diff", dl, 0, dr, fw)
    mid_l = (xtap[0] + 0.205 + dl) / 2
    mid_r = (xtap[1] - 0.205 + dr) / 2
    if dummies:
        mid_l = dl - 0.135
        mid_r = dr + 0.135
    s.box(imp_dev, mid_l, -0.135, mid_r, fw + 0.135)
    # taps
    for xt in xtap:
        s.box("tap", xt - 0.205, 0, xt + 0.205, fw)
    s.box(imp_tap, xtap[0] - 0.34, -0.135, mid_l, fw + 0.135)
    s.box(imp_tap, mid_r, -0.135, xtap[1] + 0.34, fw + 0.135)
    # columns: licons, li, mcons and an M1 strip down to the net's bar
    for x, n in list(zip(xcol, cols)) + [(xt, body) for xt in xtap]:
        lb, lt = licon_col(s, x, 0.06, fw - 0.06)
        yb = ybar[n]
        if n in thin and x in xcol:
            # li alone along the finger, M1 only from below the diffusion
            s.box("li", x - 0.085, -0.435, x + 0.085, lb)
            sq(s, "mcon", x, -0.35, 0.17)
            mt = -0.205
        else:
            mb, mt = mcon_col(s, x, lb - 0.08, lt + 0.08)
        s.box("m1", x - 0.13, yb - 0.16, x + 0.13, mt)
        v1(s, x, yb)
    for n, yb in ybar.items():
        s.box("m2", 0.0, yb - 0.13, width, yb + 0.13)
        v2(s, xs[n], yb)
        d.terms[n] = (xs[n], yb)
    # gates: fingers up to their level, poly bars over runs at one level
    xg = [xcol[i] + cp / 2 for i in range(nf)]
    for x, g in zip(xg, gates):
        s.box("poly", x - l / 2, -0.13, x + l / 2, ylev[g] + 0.165)
    i = 0
    hw = max(l / 2, 0.135)
    while i < nf:
        j = i
        while j + 1 < nf and gates[j + 1] == gates[i]:
            j += 1
        y = ylev[gates[i]]
        s.box("poly", xg[i] - hw, y - 0.165, xg[j] + hw, y + 0.165)
        for k in range(i, j + 1):
            sq(s, "licon", xg[k], y, 0.17)
        i = j + 1
    for g, y in ylev.items():
        s.box("li", 0.0, y - 0.085, width, y + 0.085)
        x = xs[g]
        mcon_m1(s, x, y)
        v1(s, x, y)
        v2(s, x, y)
        d.terms[g] = (x, y)
    ytop = max(ylev.values())
    s.box("npc", min(xg) - 0.3, fw + 0.35 - 0.185, max(xg) + 0.3, ytop + 0.185)
    if dummies:
        for x in (dl - 0.08 - l / 2, dr + 0.08 + l / 2):
            s.box("poly", x - l / 2, -0.13, x + l / 2, fw + 0.13)
    if kind == "p":
        s.box("nwell", xtap[0] - 0.405, -0.2, xtap[1] + 0.405, fw + 0.2)
    d.w = width
    d.y0 = min(ybar.values()) - 0.4
    d.y1 = ytop + 0.4
    d.diff = (0.0, fw)
    return d


def fet(name, kind, d, g, s_, b, w, l, nf=1, thin=()):
    """A plain device: fingers alternate source and drain, source outermost."""
    fw = round(w / nf / G) * G
    cols = [s_ if i % 2 == 0 else d for i in range(nf + 1)]
    return mos(name, kind, l, fw, [g] * nf, cols, b, thin=thin)


def res(name, a, b, w, l):
    """High-resistance poly, vertical: head a at the bottom, b at the top.

    The body between the heads is drawn l long, which Magic reports as l.
    """
    d = Dev(name, "r")
    s = d.s
    e = max(0.29, (1.3 - w) / 2)
    xa = 0.45
    x0 = xa + 0.2 + 0.5 + e
    xb = x0 + w + e + 0.5 + 0.2
    yb = 2.6
    yt = yb + l
    s.box("poly", x0, yb - 2.1, x0 + w, yt + 2.1)
    s.box("polyres", x0, yb, x0 + w, yt)
    s.box("psdm", x0 - 0.11, yb - 2.21, x0 + w + 0.11, yt + 2.21)
    s.box("npc", x0 - 0.095, yb - 2.195, x0 + w + 0.095, yt + 2.195)
    s.box("rpm", x0 - e, yb - 2.3, x0 + w + e, yt + 2.3)
    n = max(1, int((w + 0.1) / 0.71 + 1e-6))
    xc = x0 + w / 2
    for y1, y2 in ((yb - 2.02, yb - 0.02), (yt + 0.02, yt + 2.02)):
        for i in range(n):
            x = xc + (i - (n - 1) / 2) * 0.71
            s.box("licon", x - 0.095, y1, x + 0.095, y2)
    for ya, yz in ((yb - 2.1, yb + 0.06), (yt - 0.06, yt + 2.1)):
        s.box("li", x0, ya, x0 + w, yz)
    mw = max(w - 0.1, 0.23)
    for ya, yz in ((yb - 2.07, yb + 0.035), (yt - 0.035, yt + 2.07)):
        s.box("m1", xc - mw / 2, ya, xc + mw / 2, yz)
        m = (ya + yz) / 2
        for k in (-2, -1, 0, 1, 2):
            sq(s, "mcon", xc, m + 0.36 * k, 0.17)
    # heads to their stub lanes on M2
    ya, yz = yb - 1.0, yt + 1.0
    v1(s, xc, ya)
    v1(s, xc, yz)
    s.box("m2", xa - 0.185, ya - 0.13, xc + 0.16, ya + 0.13)
    s.box("m2", xc - 0.16, yz - 0.13, xb + 0.185, yz + 0.13)
    v2(s, xa, ya)
    v2(s, xb, yz)
    d.terms[a] = (xa, ya)
    d.terms[b] = (xb, yz)
    d.w = xb + 0.45
    d.y0 = 0.0
    d.y1 = yt + 2.3 + 0.6
    return d


def mim(name, top, bot, w, l):
    """MIM capacitor: M3 bottom plate, capm top plate on M4 through via3."""
    d = Dev(name, "c")
    s = d.s
    xa, ya = 1.8, 2.4
    s.box("capm", xa, ya, xa + w, ya + l)
    s.box("m3", xa - 0.2, ya - 0.2, xa + w + 0.2, ya + l + 0.2)
    s.box("m4", xa + 0.195, ya + 0.195, xa + w - 0.195, ya + l - 0.195)
    nx = max(1, int((w - 0.39 - 0.13 - 0.2) / 1.0) + 1)
    ny = max(1, int((l - 0.39 - 0.13 - 0.2) / 1.0) + 1)
    px = (w - 0.39 - 0.13 - 0.2) / max(1, nx - 1) if nx > 1 else 0
    py = (l - 0.39 - 0.13 - 0.2) / max(1, ny - 1) if ny > 1 else 0
    for i in range(nx):
        for j in range(ny):
            x = xa + 0.195 + 0.065 + 0.1 + px * i
            y = ya + 0.195 + 0.065 + 0.1 + py * j
            if nx == 1:
                x = xa + w / 2
            if ny == 1:
                y = ya + l / 2
            sq(s, "via3", x, y, 0.2)
    # bottom plate stub on M3, at the left
    xbt = xa + 0.2
    s.box("m3", xbt - 0.2, 0.0, xbt + 0.2, ya)
    # top plate down on M4 past the plate, then via3 to M3
    xtp = xa + w - 0.5
    xtp = max(xtp, xbt + 1.4)
    s.box("m4", xtp - 0.2, 0.4, xtp + 0.2, ya + 0.5)
    if xtp > xa + w - 0.4:
        s.box("m4", xa + w - 0.6, ya + 0.3, xtp + 0.2, ya + 0.7)
    v3(s, xtp, 0.6)
    d.terms[bot] = (xbt, ya - 0.4)
    d.terms[top] = (xtp, 0.6)
    d.m3only = True
    d.w = max(xa + w + 1.8, xtp + 1.8)
    d.y0 = 0.0
    d.y1 = ya + l + 1.8
    return d


# ------------------------------------------------------------------------------
# Rows, channels and trunks
# ------------------------------------------------------------------------------

class Row:
    def __init__(self, kind, devs, gap=1.0, guard=None, iso=None):
        self.kind = kind          # "n", "p", "r" or "c"
        self.devs = devs
        self.gap = gap
        self.guard = guard        # net of a p-tap guard ring around the row
        self.iso = iso            # (well net, deep n-well net) for an isolated p-well


def tap_ring(s, x1, y1, x2, y2, kind, ports):
    """A tap ring of width 0.34 on li, its inner edge at x1..x2, y1..y2.

    ports: x positions on the bottom side where the ring gets M1, via1 and
    via2 for a stub. Returns the y of those pads.
    """
    t = 0.34
    imp = "psdm" if kind == "p" else "nsdm"
    for a, b, c, e in ((x1 - t, y1 - t, x2 + t, y1), (x1 - t, y2, x2 + t, y2 + t),
                       (x1 - t, y1, x1, y2), (x2, y1, x2 + t, y2)):
        s.box("tap", a, b, c, e)
        s.box("li", a + 0.085, b + 0.085, c - 0.085, e - 0.085)
        s.box(imp, a - 0.13, b - 0.13, c + 0.13, e + 0.13)
    # licons along each side
    yc = y1 - t / 2
    for yy in (y1 - t / 2, y2 + t / 2):
        n = int((x2 - x1) / 0.5)
        for i in range(n):
            sq(s, "licon", x1 + 0.25 + 0.5 * i, yy, 0.17)
    for xx in (x1 - t / 2, x2 + t / 2):
        n = int((y2 - y1) / 0.5)
        for i in range(n):
            sq(s, "licon", xx, y1 + 0.25 + 0.5 * i, 0.17)
    for x in ports:
        mcon_m1(s, x, yc)
        v1(s, x, yc)
        v2(s, x, yc)
    return yc


def shielded(nets, fast):
    """Order of tracks or trunks: the fast nets first, each followed by a
    supply where one is left, so no two fast nets run side by side."""
    quiet = [n for n in nets if n not in fast and n not in POWER]
    power = [n for n in POWER if n in nets]
    order = []
    for n in fast:
        if n in nets:
            order.append(n)
            if power:
                order.append(power.pop(0))
            elif quiet:
                order.append(quiet.pop(0))
    return order + power + quiet


def build(name, rows, ports, fast=()):
    """Places the rows bottom up and routes every stub.

    fast: nets whose trunks go nearest the rows, in that order, so their
    tracks are shortest.
    """
    top = Shapes()
    # first pass: heights of channels need their track counts, which depend on
    # the stubs, which do not depend on y; so place x first.
    row_stubs = []
    row_geo = []
    for r in rows:
        x = 0.0
        stubs = []
        geo = []
        if r.guard or r.iso:
            x = 3.0 if r.iso else 1.2
        for dv in r.devs:
            geo.append((dv, x))
            for n, (tx, ty) in dv.terms.items():
                stubs.append((n, x + tx, ty))
            x += dv.w + r.gap
        # ring taps get a stub each
        row_stubs.append(stubs)
        row_geo.append((geo, x - r.gap))
    width = max(g[1] for g in row_geo) + 3.0
    # nets by channel
    nets_in = [sorted(set(n for n, _, _ in st)) for st in row_stubs]
    count = {}
    for ns in nets_in:
        for n in ns:
            count[n] = count.get(n, 0) + 1
    # ring stubs
    ring_nets = []
    for i, r in enumerate(rows):
        extra = []
        if r.guard:
            extra.append(r.guard)
        if r.iso:
            extra += [r.iso[0], r.iso[1]]
        ring_nets.append(extra)
        for n in extra:
            if n not in nets_in[i]:
                nets_in[i].append(n)
                count[n] = count.get(n, 0) + 1
    trunk_nets = shielded(sorted(n for n, c in count.items() if c > 1 or n in ports), fast)
    xtrunk = {n: width + 1.0 + TRUNK_PITCH * i for i, n in enumerate(trunk_nets)}
    tracks = {}
    y = 0.0
    ybot = {}
    for i, r in enumerate(rows):
        # channel under row i
        yc = {}
        y += 1.0
        for n in shielded(nets_in[i], fast):
            tw = POWER_W if n in POWER else TRACK_W
            y += tw / 2
            yc[n] = (y, tw)
            y += tw / 2 + TRACK_GAP
        y += 1.0
        margin = 0.0
        if r.guard:
            margin = 1.6
        if r.iso:
            margin = 5.0
        y += margin
        geo, rw = row_geo[i]
        # devices aligned at their bottom
        y0 = y
        ytop = y
        for dv, x in geo:
            top.extend(dv.s, x, y0 - dv.y0)
            ytop = max(ytop, y0 - dv.y0 + dv.y1)
        ybot[i] = (y0, ytop)
        # stubs down to the tracks
        for dv, x in geo:
            for n, (tx, ty) in dv.terms.items():
                yt, tw = yc[n]
                ys = y0 - dv.y0 + ty
                top.box("m3", x + tx - STUB_W / 2, yt, x + tx + STUB_W / 2, ys)
                v2(top, x + tx, yt)
                tracks.setdefault((i, n), []).append(x + tx)
        # wells of the row
        p_devs = [(dv, x) for dv, x in geo if dv.kind == "p"]
        if p_devs:
            xa = min(x for dv, x in p_devs)
            xb = max(x + dv.w for dv, x in p_devs)
            ya = min(y0 - dv.y0 + dv.diff[0] for dv, x in p_devs) - 0.2
            yb = max(y0 - dv.y0 + dv.diff[1] for dv, x in p_devs) + 0.2
            top.box("nwell", xa, ya, xb, yb)
        if r.guard:
            xa, xb = 0.2, rw + 0.6
            ya, yb = y0 - 0.6, ytop + 0.6
            yp = tap_ring(top, xa, ya, xb, yb, "p", [xa + 0.5])
            tracks.setdefault((i, r.guard), []).append(xa + 0.5)
            yt, tw = yc[r.guard]
            top.box("m3", xa + 0.5 - 0.2, yt, xa + 0.5 + 0.2, yp)
            v2(top, xa + 0.5, yt)
        if r.iso:
            well, dnw = r.iso
            xa, xb = 1.5, rw + 1.5
            ya, yb = y0 - 1.0, ytop + 1.0
            # p-tap ring of the well, then n-well ring over the deep n-well edge
            yp = tap_ring(top, xa, ya, xb, yb, "p", [xa + 0.6])
            ntx1, nty1, ntx2, nty2 = xa - 2.2, ya - 2.2, xb + 2.2, yb + 2.2
            top.box("dnwell", ntx1 - 0.6, nty1 - 0.6, ntx2 + 0.6, nty2 + 0.6)
            for a, b, c, e in ((ntx1 - 1.0, nty1 - 1.0, ntx2 + 1.0, nty1 + 0.34 + 0.5),
                               (ntx1 - 1.0, nty2 - 0.34 - 0.5, ntx2 + 1.0, nty2 + 1.0),
                               (ntx1 - 1.0, nty1 - 1.0, ntx1 + 0.34 + 0.5, nty2 + 1.0),
                               (ntx2 - 0.34 - 0.5, nty1 - 1.0, ntx2 + 1.0, nty2 + 1.0)):
                top.box("nwell", a, b, c, e)
            yn = tap_ring(top, ntx1 + 0.34 + 0.1, nty1 + 0.34 + 0.1,
                          ntx2 - 0.34 - 0.1, nty2 - 0.34 - 0.1, "n", [ntx1 + 1.4])
            for net, xp, ypp in ((well, xa + 0.6, yp), (dnw, ntx1 + 1.4, yn)):
                tracks.setdefault((i, net), []).append(xp)
                yt, tw = yc[net]
                top.box("m3", xp - 0.2, yt, xp + 0.2, ypp)
                v2(top, xp, yt)
        y = ytop + margin
        for n, (yt, tw) in yc.items():
            xs = tracks.get((i, n), [])
            if n in xtrunk:
                xs = xs + [xtrunk[n]]
                v2(top, xtrunk[n], yt)
            top.box("m2", min(xs) - 0.3, yt - tw / 2, max(xs) + 0.3, yt + tw / 2)
            tracks[(i, n, "y")] = yt
    # trunks
    for n, xt in xtrunk.items():
        ys = [tracks[(i, n, "y")] for i in range(len(rows)) if (i, n, "y") in tracks]
        top.box("m3", xt - 0.3, min(ys) - 0.3, xt + 0.3, max(ys) + 0.3)
    # port labels on the trunk's lowest track
    labels = []
    for n in ports:
        ys = [tracks[(i, n, "y")] for i in range(len(rows)) if (i, n, "y") in tracks]
        labels.append((n, xtrunk[n], min(ys)))
    return top, labels


def write(name, top, labels, path):
    ly = db.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(name)
    idx = {k: ly.layer(*v) for k, v in LAY.items()}
    regions = {}
    for lay, x1, y1, x2, y2 in top.boxes:
        regions.setdefault(lay, db.Region()).insert(db.Box(q(x1), q(y1), q(x2), q(y2)))
    for lay, r in regions.items():
        cell.shapes(idx[lay]).insert(r.merged())
    for n, x, y in labels:
        cell.shapes(idx["m2pin"]).insert(db.Box(q(x - 0.15), q(y - 0.15), q(x + 0.15), q(y + 0.15)))
        cell.shapes(idx["m2lbl"]).insert(db.Text(n, db.Trans(q(x), q(y))))
        cell.shapes(idx["m2pin"]).insert(db.Text(n, db.Trans(q(x), q(y))))
    os.makedirs(os.path.dirname(path), exist_ok=True)
    ly.write(path)


# ------------------------------------------------------------------------------
# s2d: single-ended to differential converter
# ------------------------------------------------------------------------------

def s2d():
    n, p = "n", "p"
    # pair as one common-centroid array, A B B A, two fingers a unit, with
    # dummy poly at both ends. The tail's bar lies between the outputs, so
    # the outputs do not couple across.
    a, b = "vo", "vref"
    pair = mos("xmp_xmn", n, 0.15, 10.0,
               [a, a, b, b, b, b, a, a],
               ["ns", "outp", "ns", "outn", "ns", "outn", "ns", "outp", "ns"],
               "vss", dummies=True, bars=["outp", "ns", "outn"])
    rows = [
        # reference capacitor
        Row("c", [mim("xcref", "vref", "vss", 31.6, 31.6)]),
        # reference integrator, 80 kohm as five units of 0.35 um poly
        Row("r", [res("xri1a", "vo", "ni1", 0.35, 19.125),
                  res("xri1b", "ni1", "ni2", 0.35, 19.125),
                  res("xri1c", "ni2", "ni3", 0.35, 19.125),
                  res("xri1d", "ni3", "nri", 0.35, 19.125),
                  res("xri2", "nri", "vref", 0.35, 7.63)]),
        # fast-mode switch, tail, and the pair between its loads at the
        # row's end, so the outputs are short
        Row("n", [fet("xmni", n, "fastb", "fast", "vss", "vss", 0.5, 0.15),
                  fet("xmfn", n, "vo", "fast", "nri", "vss", 1, 0.15),
                  fet("xmnr", n, "ib", "ib", "vss", "vss", 5, 0.3),
                  fet("xmt", n, "ns", "ib", "vss", "vss", 100, 0.3, 10),
                  res("xrlp", "vdd", "outp", 4, 4.9),
                  pair,
                  res("xrln", "vdd", "outn", 4, 4.9)]),
        Row("p", [fet("xmpi", p, "fastb", "fast", "vdd", "vdd", 1, 0.15),
                  fet("xmfp", p, "vo", "fastb", "nri", "vdd", 2, 0.15)]),
    ]
    return rows, ["vo", "outp", "outn", "fast", "ib", "vdd", "vss"]


# ------------------------------------------------------------------------------
# agcdet: gain-control detector with dark replica
# ------------------------------------------------------------------------------

def res_dummy(name, w, l):
    """Resistor unit with both heads strapped to vss on M3."""
    d = res(name, "head", "vss", w, l)
    xa, ya = d.terms.pop("head")
    xb, yb = d.terms["vss"]
    d.s.box("m3", xa - 0.2, ya - 0.2, xa + 0.2, yb + 0.2)
    d.s.box("m3", xa - 0.2, yb - 0.2, xb + 0.2, yb + 0.2)
    return d


def res_row(prefix, nets, w, l):
    """Matched units in series, with a dummy unit at each end."""
    units = [res_dummy(prefix + "d0", w, l)]
    for i in range(len(nets) - 1):
        units.append(res(prefix + str(i + 1), nets[i], nets[i + 1], w, l))
    units.append(res_dummy(prefix + "d1", w, l))
    return units


def agcdet():
    n, p = "n", "p"
    # comparator pair as one common-centroid array, A B B A, with dummy poly
    a, b = "vo", "rvo"
    pair = mos("xmca_xmcb", n, 0.15, 2.0,
               [a, b, b, a],
               ["vdd", "ncs", "nup", "ncs", "vdd"],
               "vss", dummies=True)
    rows = [
        # integrator and replica pole
        Row("c", [mim("xcagc1", "vagc", "vss", 35.5, 35.5),
                  mim("xcagc2", "vagc", "vss", 35.5, 35.5)]),
        Row("c", [mim("xcagc3", "vagc", "vss", 35.5, 35.5),
                  mim("xcagc4", "vagc", "vss", 35.5, 35.5)]),
        Row("c", [mim("xcrin", "rin", "vss", 30, 30)]),
        # mirrors, replica bleed and pump
        Row("p", [fet("xmpi", p, "enb", "en", "vdd", "vdd", 2, 0.15),
                  fet("xmpx1", p, "npd", "en", "vdd", "vdd", 1, 0.15),
                  fet("xmpd", p, "npd", "npd", "vdd", "vdd", 16, 1),
                  fet("xmpc", p, "rcas", "npd", "vdd", "vdd", 4, 1),
                  fet("xrpx", p, "rps", "en", "vdd", "vdd", 1, 0.15),
                  fet("xrps", p, "rps", "rps", "vdd", "vdd", 16, 1),
                  fet("xrbl", p, "rn1", "rps", "vdd", "vdd", 144, 1, 8),
                  fet("xmpx3", p, "npw", "en", "vdd", "vdd", 1, 0.15),
                  fet("xmpw", p, "npw", "npw", "vdd", "vdd", 16, 1),
                  fet("xrpd", p, "rin", "npw", "vdd", "vdd", 22, 1),
                  fet("xmpu", p, "nup", "nup", "vdd", "vdd", 8, 0.5),
                  fet("xmpu2", p, "vagc", "nup", "vdd", "vdd", 8, 0.5)]),
        # mirrors, replica and comparator, the pair at the right end to keep vo short
        Row("n", [fet("xmni", n, "enb", "en", "vss", "vss", 1, 0.15),
                  fet("xmrs", n, "vagc", "enb", "vss", "vss", 1, 0.15),
                  fet("xmnr", n, "ib", "ib", "vss", "vss", 5, 0.5),
                  fet("xmnm", n, "npd", "ib", "vss", "vss", 5, 0.5),
                  fet("xrnb2", n, "rps", "ib", "vss", "vss", 5, 0.5),
                  fet("xmsd", n, "isw", "isw", "vss", "vss", 20, 0.3),
                  fet("xrnb", n, "rps", "isw", "vss", "vss", 10, 0.3),
                  fet("xmnw", n, "npw", "isw", "vss", "vss", 10, 0.3),
                  fet("xrsk", n, "rfb", "isw", "vss", "vss", 200, 0.3, 20),
                  fet("xr1", n, "rn1", "rin", "vss", "vss", 50, 0.15, 5),
                  fet("xr2", n, "rvo", "rcas", "rn1", "vss", 30, 0.15, 3),
                  fet("xmnc", n, "rnc", "rnc", "vss", "vss", 2.5, 0.15),
                  fet("xmdn", n, "vagc", "ib", "vss", "vss", 0.42, 2),
                  fet("xmct", n, "ncs", "ib", "vss", "vss", 1, 0.5),
                  pair]),
        # follower, its body on its source in an isolated p-well
        Row("n", [fet("xr3", n, "vdd", "rvo", "rfb", "rfb", 100, 0.15, 10)],
            iso=("rfb", "vdd")),
        # replica load and cascode bias resistors
        Row("r", res_row("xrrl", ["vdd", "rl1", "rl2", "rl3", "rvo"], 4, 4.9)
            + [res("xrrc1", "rcas", "rc1", 0.35, 21.5),
               res("xrrc2", "rc1", "rnc", 0.35, 21.5)]),
        # replica Rf
        Row("r", res_row("xrrf", ["rin", "rf1", "rf2", "rf3", "rfb"], 1, 5)),
    ]
    return rows, ["vo", "vagc", "en", "ib", "isw", "vdd", "vss"]



# ------------------------------------------------------------------------------
# tia: transimpedance amplifier
# ------------------------------------------------------------------------------

def mim_plate(s, xa, ya, w, l):
    """One MIM unit at xa, ya: capm, M3 bottom plate, M4 top plate and via3."""
    s.box("capm", xa, ya, xa + w, ya + l)
    s.box("m3", xa - 0.2, ya - 0.2, xa + w + 0.2, ya + l + 0.2)
    s.box("m4", xa + 0.195, ya + 0.195, xa + w - 0.195, ya + l - 0.195)
    span_x = w - 0.39 - 0.13 - 0.2
    span_y = l - 0.39 - 0.13 - 0.2
    nx = max(1, int(span_x / 1.0) + 1)
    ny = max(1, int(span_y / 1.0) + 1)
    for i in range(nx):
        for j in range(ny):
            x = xa + 0.36 + span_x / (nx - 1) * i if nx > 1 else xa + w / 2
            y = ya + 0.36 + span_y / (ny - 1) * j if ny > 1 else ya + l / 2
            sq(s, "via3", x, y, 0.2)


def mim_array(name, top, bot, w, l, nx, ny):
    """MIM units in nx columns and ny rows, strapped on M3 and M4.

    Both plates leave the array under the last column, as in mim(), so the
    whole array has one stub per terminal, near the trunks.
    """
    d = Dev(name, "c")
    s = d.s
    gap = 2.0
    x0, y0 = 1.8, 2.4
    px, py = w + gap, l + gap
    for i in range(nx):
        for j in range(ny):
            xa, ya = x0 + px * i, y0 + py * j
            mim_plate(s, xa, ya, w, l)
            # bottom plates low on M3, top plates high on M4
            if i + 1 < nx:
                s.box("m3", xa + w, ya + l / 4 - 0.5, xa + px, ya + l / 4 + 0.5)
                s.box("m4", xa + w - 0.6, ya + 3 * l / 4 - 0.5, xa + px + 0.6, ya + 3 * l / 4 + 0.5)
            if j + 1 < ny:
                s.box("m3", xa + w / 4 - 0.5, ya + l, xa + w / 4 + 0.5, ya + py)
                s.box("m4", xa + 3 * w / 4 - 0.5, ya + l - 0.6, xa + 3 * w / 4 + 0.5, ya + py + 0.6)

    # stubs of the bottom unit in the last column
    xa = x0 + px * (nx - 1)
    xbt = xa + 0.2
    s.box("m3", xbt - 0.2, 0.0, xbt + 0.2, y0)
    xtp = max(xa + w - 0.5, xbt + 1.4)
    s.box("m4", xtp - 0.2, 0.4, xtp + 0.2, y0 + 0.5)
    v3(s, xtp, 0.6)
    d.terms[bot] = (xbt, y0 - 0.4)
    d.terms[top] = (xtp, 0.6)
    d.w = x0 + px * nx - gap + 1.8
    d.y0 = 0.0
    d.y1 = y0 + py * ny - gap + 1.8
    return d


def tia():
    n, p = "n", "p"
    leak = ["vsw", "nlk1", "nlk2", "nlk3", "nlk4", "vss"]
    clamp = ["nc0", "nc1", "nc2", "nc3", "vgc", "vss"]

    rows = [
        # follower sink and its mirror. The ring keeps the middle of the
        # 48 um array within 15 um of a p-tap (LU.2).
        Row("n", [fet("xmnw", n, "npw", "isw", "vss", "vss", 20, 0.3),
                  fet("xmsd", n, "isw", "isw", "vss", "vss", 20, 0.3),
                  fet("xmsk", n, "fb", "isw", "vss", "vss", 800, 0.3, 80, thin=["vss"])],
            guard="vss"),
        # everything on iin, n1 and vo's low side in one ring, the input at
        # the right end next to the trunks
        Row("n", [fet("xmsw", n, "nsw", "vsw", "vss", "vss", 160, 0.15, 16, thin=["vss"]),
                  res("xrsh", "nsh", "nsw", 20, 2.4),
                  res("xrl", "vdd", "vo", 4, 4.9),
                  fet("xt2", n, "vo", "vcas", "n1", "vss", 120, 0.15, 12),
                  fet("xt1", n, "n1", "iin", "vss", "vss", 200, 0.15, 20),
                  mim("xcz", "nz", "fb", 2.2, 2.2),
                  res("xrz", "iin", "nz", 1, 2.1),
                  res("xrf", "iin", "fb", 1, 5),
                  fet("xmdc", n, "iin", "iin", "fb", "vss", 10, 0.15),
                  fet("xmcl", n, "iin", "enb", "vss", "vss", 20, 0.15, 2, thin=["vss"]),
                  fet("xmbl", p, "n1", "nps", "vdd", "vdd", 576, 1, 16),
                  fet("xmped", p, "iin", "npw", "vdd", "vdd", 56, 1, 2),
                  fet("xmoc", p, "vss", "vgc", "iin", "vdd", 200, 0.15, 20, thin=["vss"]),
                  mim("xclf", "iin", "nlf", 24, 24)],
            guard="vss"),
        # follower and the devices on its body
        Row("n", [fet("xmse", n, "nse", "vagc", "fb", "fb", 8, 0.5),
                  fet("xmlf", n, "nlf", "vagc", "fb", "fb", 20, 0.15, 2),
                  fet("xt3", n, "nd3", "vo", "fb", "fb", 400, 0.15, 40, thin=["nd3"]),
                  fet("xmagc", n, "iin", "vagc", "fb", "fb", 60, 0.15, 6)],
            iso=("fb", "vdd")),
        # shunt capacitor, 16 units on one stub each for vo and nsh
        Row("c", [mim("xccas", "vcas", "vss", 20, 20),
                  mim_array("xcsh", "vo", "nsh", 25, 25, 4, 4)]),
        # switch leak, cascode resistor and clamp divider
        Row("r", [res("xrlk%d" % (i + 1), leak[i], leak[i + 1], 0.35, 21.4) for i in range(5)]
            + [res("xrc", "vcas", "nc", 0.35, 10)]
            + [res("xrc%d" % (i + 1), clamp[i], clamp[i + 1], 0.35, 20.5) for i in range(5)]),
        # enable, mirrors and clamp gate
        Row("n", [fet("xmni", n, "enb", "en", "vss", "vss", 1, 0.15),
                  fet("xmcz", n, "vgc", "enb", "vss", "vss", 1, 0.15),
                  fet("xmnr", n, "ib", "ib", "vss", "vss", 5, 0.5),
                  fet("xmnm", n, "npd", "ib", "vss", "vss", 5, 0.5),
                  fet("xmnd", n, "vsw", "vsw", "vss", "vss", 4, 1),
                  fet("xmnc", n, "nc", "nc", "vss", "vss", 10, 0.15),
                  fet("xmnb2", n, "nps", "ib", "vss", "vss", 5, 0.5),
                  fet("xmnb", n, "nps", "isw", "vss", "vss", 10, 0.3)]),
        Row("p", [fet("xmhd", p, "nd3", "enb", "vdd", "vdd", 400, 0.5, 20),
                  fet("xmpse", p, "nse", "nse", "vdd", "vdd", 32, 0.15, 4),
                  fet("xmpsm", p, "vsw", "nse", "vdd", "vdd", 32, 0.15, 4),
                  fet("xmpk", p, "nps", "nse", "vdd", "vdd", 128, 0.15, 16),
                  fet("xmps", p, "nps", "nps", "vdd", "vdd", 16, 1),
                  fet("xmpx2", p, "nps", "en", "vdd", "vdd", 1, 0.15),
                  fet("xmpd", p, "npd", "npd", "vdd", "vdd", 16, 1),
                  fet("xmpx1", p, "npd", "en", "vdd", "vdd", 1, 0.15),
                  fet("xmpc", p, "vcas", "npd", "vdd", "vdd", 16, 1),
                  fet("xmpi", p, "enb", "en", "vdd", "vdd", 2, 0.15),
                  fet("xmcp", p, "nc0", "enb", "vdd", "vdd", 2, 0.15),
                  fet("xmpw", p, "npw", "npw", "vdd", "vdd", 32, 1),
                  fet("xmpx3", p, "npw", "en", "vdd", "vdd", 1, 0.15)]),
        # pedestal bypass
        Row("c", [mim_array("xcpw", "npw", "vdd", 20, 20, 2, 2)]),
    ]
    fast = ["iin", "fb", "vo", "n1", "nlf", "nsh", "nz"]
    return rows, ["iin", "vo", "vagc", "en", "ib", "isw", "vdd", "vss"], fast



CELLS = {"s2d": s2d, "agcdet": agcdet, "tia": tia}


def main(argv):
    names = argv[1:] or list(CELLS)
    for name in names:
        cell = CELLS[name]()
        rows, ports = cell[0], cell[1]
        fast = cell[2] if len(cell) > 2 else ()
        top, labels = build(name, rows, ports, fast)
        write(name, top, labels, os.path.join("build", "gds", name + ".gds"))
        print("layout: wrote build/gds/%s.gds" % name)


if __name__ == "__main__":
    main(sys.argv)
