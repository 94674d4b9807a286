# ----------------------------------------------------------------------------
# drawkit.py: what the layout scripts share
# ----------------------------------------------------------------------------
"""drawkit: what the layout scripts share.

- the kit's KLayout PCells (sg13_lv_nmos/pmos, cap_cmim, rppd, ptap1, ntap1), made with KLayout's
  Python module one at a time, each flattened into a static cell of its own name;
- a wrapper around each device: gate poly bar and contact, source and drain straps on Metal1, and
  one Via1 per terminal from which a Metal2 stub leaves (devices: upwards; capacitors: up or down);
- rows of wrappers, mirrored about x = 0, each with one wiring channel on its stub side: Metal2
  stubs from the terminals, Metal3 tracks along the channel, Metal4 trunks between channels.

Fixed wiring, not a router: a net's track in a channel spans its own stubs and trunks and takes the
lowest free track (left-edge packing); a pair of mirrored nets takes the same track on both sides;
sensitive nets take the tracks farthest from the row, which no other stub crosses; a trunk stands at
the median of its net's terminals, on the nearest free Metal4 slot. Every spacing below is at least
the kit's wide-line spacing (Metal2-4: 0.24 um for lines over 0.39 um wide), so spacing is kept by
construction. Units: um; grid 5 nm.
"""
import math
import os
import sys
from dataclasses import dataclass, field

import gdstk

GRID = 0.005
LAYER = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), psd=(14, 0), nwell=(31, 0),
             via1=(19, 0), m2=(10, 0), via2=(29, 0), m3=(30, 0), via3=(49, 0), m4=(50, 0),
             via4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0), mim=(36, 0))
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}

PITCH = 0.5     # Metal3 track and Metal4 slot pitch: 0.2 um lines, 0.3 um gaps (> 0.24, wide-line)
LINE = 0.2      # Metal2/3/4 line width (M2.a .. M4.a)
ENDCAP = 0.145  # half a 0.19 um via plus the 0.05 um endcap (V1.c1 .. V3.c1, M2.c1 .. M4.c1)
GAP = 0.4       # between device wrappers (any layer but NWell: >= pSD.b 0.31, Act.b, Gat.b, M1.b)
WELL = 0.4      # NWell beyond every active in it (NW.c 0.31 for P+, 0.24 for the N+ tie)
WELL_GAP = 2.6  # between NWells of different nets (NW.b1 1.8; NBL.d 2.2 from an ntap's nBuLay)
MARGIN = 0.7    # between a channel's outer tracks and the rows
SENS_GAP = 2.0  # beside a device with a sensitive terminal (its stub runs beside its neighbours')


def snap(v):
    return round(round(v / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *LAYER[layer]))


def square(cell, layer, x, y, half):
    rect(cell, layer, x - half, y - half, x + half, y + half)


# ------------------------------------------------------------------------------------------
# PCells
# ------------------------------------------------------------------------------------------

def make_pcells(variants, gds_path):
    """variants: {cell name: (PCell name, {parameter: string})}. Written to gds_path."""
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
    os.environ["KLAYOUT_PATH"] = kit
    for sub in ("python/pycell4klayout-api/source/python", "python"):
        if os.path.join(kit, sub) not in sys.path:
            sys.path.insert(0, os.path.join(kit, sub))
    import klayout.db as db
    if "sg13g2" not in db.Technology.technology_names():
        tech = db.Technology()
        tech.load(os.path.join(kit, "tech/sg13g2.lyt"))
        db.Technology.register_technology(tech)
    import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    for name, (pcell, params) in variants.items():  # one PCell at a time
        variant = layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise RuntimeError(f"the kit has no PCell {pcell}")
        cell = layout.create_cell(name)
        cell.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        cell.flatten(True)
        if cell.bbox().empty():
            raise RuntimeError(f"PCell {pcell} {params} drew nothing")
    layout.write(str(gds_path))


def boxes(cell, layer):
    """Distinct bounding boxes of a cell's polygons on one layer, sorted by x."""
    found = set()
    for poly in cell.get_polygons(layer=LAYER[layer][0], datatype=LAYER[layer][1]):
        (x0, y0), (x1, y1) = poly.bounding_box()
        found.add((snap(x0), snap(y0), snap(x1), snap(y1)))
    return sorted(found)


# ------------------------------------------------------------------------------------------
# Wrappers: a device and its straps, with one Via1 (or a via stack) per terminal
# ------------------------------------------------------------------------------------------

@dataclass
class Wrapper:
    cell: gdstk.Cell
    pins: dict            # terminal -> (x, y of its Via1 or Via2 landing)
    box: tuple            # x0, y0, x1, y1 of everything but NWell
    actives: list = field(default_factory=list)  # P+/N+ actives that the NWell must enclose
    kind: str = ""        # nmos pmos cap res ptap ntap


def outline(cell, skip=("nwell",)):
    x0 = y0 = math.inf
    x1 = y1 = -math.inf
    for poly in cell.get_polygons():
        if any((poly.layer, poly.datatype) == LAYER[s] for s in skip):
            continue
        (a, b), (c, d) = poly.bounding_box()
        x0, y0, x1, y1 = min(x0, a), min(y0, b), max(x1, c), max(y1, d)
    return snap(x0), snap(y0), snap(x1), snap(y1)


def mos(pcell, name, kind):
    """Terminals d, g, s. Sources (even strips) on a Metal1 strap below the active, drains (odd
    strips) on a strap above the gate bar; gates joined by a poly bar with one contact at the left.
    Stubs: gate at the left, drain over the first drain strip, source right of the active."""
    strips = boxes(pcell, "m1")
    gates = boxes(pcell, "poly")
    act = boxes(pcell, "activ")
    ax1 = max(b[2] for b in act)
    w = max(b[3] for b in act)
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(pcell))
    # sources: strips 0, 2, .. down to a strap at y -0.60 .. -0.30
    xs = ax1 + 0.30
    for s in strips[0::2]:
        rect(cell, "m1", s[0], -0.30, s[2], 0.10)
    rect(cell, "m1", strips[0][0], -0.60, xs + ENDCAP, -0.30)
    square(cell, "via1", xs, -0.45, 0.095)
    # drains: strips 1, 3, .. up to a strap at w+0.75 .. w+1.10, over the gate bar
    drains = strips[1::2]
    for s in drains:
        rect(cell, "m1", s[0], w - 0.10, s[2], w + 0.75)
    xd = snap((drains[0][0] + drains[0][2]) / 2)
    rect(cell, "m1", drains[0][0] - 0.06, w + 0.75, max(drains[-1][2] + 0.06, xd + 0.155), w + 1.10)
    square(cell, "via1", xd, w + 0.925, 0.095)
    # gate bar from above the active (Gat.d) with its contact left of the first strip
    xg = -0.20
    rect(cell, "poly", xg - 0.15, w + 0.17, gates[-1][2], w + 0.55)
    rect(cell, "cont", xg - 0.08, w + 0.30, xg + 0.08, w + 0.46)
    rect(cell, "m1", xg - 0.145, w + 0.22, xg + 0.145, w + 0.55)   # 0.096 um2 (M1.d)
    square(cell, "via1", xg, w + 0.38, 0.095)
    pins = {"g": (xg, w + 0.38), "d": (xd, w + 0.925), "s": (xs, -0.45)}
    return Wrapper(cell, pins, outline(cell), act, kind)


def tap(pcell, name, kind):
    """A ptap1 or ntap1 with one Via1 near its top: terminal t."""
    m1 = boxes(pcell, "m1")
    act = boxes(pcell, "activ")
    x = snap((m1[0][0] + m1[0][2]) / 2)
    y = snap(max(b[3] for b in m1) - 0.30)
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(pcell))
    square(cell, "via1", x, y, 0.095)
    return Wrapper(cell, {"t": (x, y)}, outline(cell), act, kind)


def res(pcell, name):
    """An rppd laid along x (rotated by -90 degrees): terminals a (left) and b (right)."""
    m1 = boxes(pcell, "m1")     # the two contact pads, before rotation
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(pcell, rotation=-math.pi / 2))
    pins = {}
    for key, (x0, y0, x1, y1) in zip(("b", "a"), sorted(m1, key=lambda b: b[1], reverse=True)):
        # (x, y) -> (y, -x) under -90 degrees
        cx, cy = snap((y0 + y1) / 2), snap(-(x0 + x1) / 2)
        square(cell, "via1", cx, cy, 0.095)
        pins[key] = (cx, cy)
    # a sits at the smaller x after rotation
    if pins["a"][0] > pins["b"][0]:
        pins["a"], pins["b"] = pins["b"], pins["a"]
    return Wrapper(cell, pins, outline(cell), [], "res")


def stack(cell, x, y, top):
    """Vias from Metal2 up to `top` ('m5'), with 0.4 um landing pads (M3.d, M4.d area)."""
    for via, metal in (("via2", "m3"), ("via3", "m4"), ("via4", "m5")):
        square(cell, via, x, y, 0.095)
        square(cell, metal, x, y, 0.20)
        if metal == top:
            break
    square(cell, "m2", x, y, 0.20)


def cap(pcell, name, w, l):
    """A cap_cmim with its terminals brought above its top edge: bot (Metal5 plate, a tab) and
    top (TopMetal1 plate, a strap out of the MIM through TopVia1 to a Metal5 pad). Each ends in a
    via stack down to a Metal2 landing. The stub side (up) may be mirrored by the row."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(pcell))
    if w > 4.5:
        xb, xt = snap(min(w * 0.25, w / 2 - 1.5)), snap(max(w * 0.75, w / 2 + 1.5))
    else:   # a narrow plate: the strap in its middle, the tab at its outer edge
        xb, xt = -0.29, snap(w / 2)
    # bottom plate tab (Metal5, the plate reaches l + 0.6)
    rect(cell, "m5", xb - 0.31, l + 0.50, xb + 0.31, l + 1.70)
    stack(cell, xb, l + 1.30, "m5")
    # top plate strap (TopMetal1, 1.64 wide) to TopVia1 on a Metal5 pad 1.09 above the plate
    rect(cell, "tm1", xt - 0.82, l - 1.20, xt + 0.82, l + 2.65)
    square(cell, "tv1", xt, l + 2.00, 0.21)
    square(cell, "m5", xt, l + 2.00, 0.31)
    stack(cell, xt, l + 2.00, "m5")
    return Wrapper(cell, {"bot": (xb, l + 1.30), "top": (xt, l + 2.00)}, outline(cell), [], "cap")


# ------------------------------------------------------------------------------------------
# Rows, channels and trunks
# ------------------------------------------------------------------------------------------

@dataclass
class Item:
    name: str             # instance name (for the record)
    wrap: Wrapper
    nets: dict            # terminal -> net
    well: str = ""        # the NWell's net for pmos and ntap
    mirrored: bool = False
    x: float = 0.0        # placement: left edge of the box
    sens: bool = False


@dataclass
class Row:
    left: list            # items from the outer edge towards the centre (mirrored on the right)
    middle: list          # items across the axis, centred at x = 0
    up: bool = True       # stubs up into the channel above (else down into the channel below)
    inner: float = 0.0    # the left list ends at least this far from x = 0
    right: list = None    # items from the centre outwards, in place of the left list's twins
    placed: list = field(default_factory=list)
    y0: float = 0.0
    ch0: float = 0.0      # channel extent
    ch1: float = 0.0


class Floor:
    def __init__(self, name, partner, sensitive=(), wide=(), ports=()):
        self.top = gdstk.Cell(name)
        self.rows = []
        self.partner = partner        # net -> mirrored net (itself if shared)
        self.sensitive = set(sensitive)
        self.wide = dict(wide)        # net -> number of slots (tracks and trunks)
        self.ports = list(ports)
        self.extra = []               # (net, row index, x): a track piece with no stub

    # -- placement ---------------------------------------------------------------------------
    def _mirror_item(self, item, twin):
        return Item(twin.name, twin.wrap, twin.nets, twin.well, not item.mirrored, 0.0, twin.sens)

    def place(self, row, twin_of):
        """Place a row's middle list centred at 0 and its left list to the left; the right list
        holds the twin of each left item, mirrored."""
        def gap(a, b):
            g = GAP
            wa, wb = a.wrap.kind, b.wrap.kind
            if (wa in ("pmos", "ntap")) != (wb in ("pmos", "ntap")):
                g = max(g, WELL + 0.4)   # NWell to N+ active (NW.d 0.31) or to a ptap
            elif wa in ("pmos", "ntap") and a.well != b.well:
                g = max(g, 2 * WELL + WELL_GAP)
            if "cap" in (wa, wb):
                g = max(g, 1.2)          # Metal5 plates: wide-line spacing 0.6 and more
            if a.sens or b.sens:
                g = max(g, SENS_GAP)     # a summing-node stub keeps away from its neighbours' stubs
            return g

        def width(item):
            return item.wrap.box[2] - item.wrap.box[0]

        placed = []
        mid = row.middle
        if mid:
            total = sum(width(i) for i in mid) + sum(gap(a, b) for a, b in zip(mid, mid[1:]))
            x = snap(-total / 2)
            for k, item in enumerate(mid):
                item.x = x
                x = snap(x + width(item) + (gap(item, mid[k + 1]) if k + 1 < len(mid) else 0))
                centre = item.x + width(item) / 2
                item.mirrored = item.mirrored or centre > 1e-6
                placed.append(item)
            edge = -total / 2 - (gap(row.left[-1], mid[0]) if row.left else 0)
        else:
            edge = -GAP / 2
        edge = min(edge, -row.inner)
        x_right = snap(edge)
        for k in range(len(row.left) - 1, -1, -1):
            item = row.left[k]
            item.x = snap(x_right - width(item))
            placed.append(item)
            if row.right is None:
                twin = self._mirror_item(item, twin_of(item))
                twin.x = snap(-x_right)
                placed.append(twin)
            if k:
                x_right = snap(item.x - gap(row.left[k - 1], item))
        if row.right is not None:
            right = row.right
            x_left = -edge if not mid else total / 2 + (gap(mid[-1], right[0]) if right else 0)
            x_left = snap(max(x_left, row.inner))
            for k, item in enumerate(right):
                item.mirrored = True
                item.x = x_left
                placed.append(item)
                if k + 1 < len(right):
                    x_left = snap(x_left + width(item) + gap(item, right[k + 1]))
        row.placed = placed
        self.rows.append(row)

    # -- pins --------------------------------------------------------------------------------
    def _pin_xy(self, row, item, term):
        px, py = item.wrap.pins[term]
        b = item.wrap.box
        x = item.x + (b[2] - px if item.mirrored else px - b[0])
        y = py if row.up else -py
        return snap(x), snap(row.y0 + y)

    def pins(self):
        """(net, row index, x, item, term) of every terminal; x is known before y."""
        out = []
        for r, row in enumerate(self.rows):
            for item in row.placed:
                for term in item.wrap.pins:
                    x, _ = self._pin_xy(row, item, term)
                    out.append((item.nets[term], r, x, item, term))
        return out

    # -- trunks -------------------------------------------------------------------------------
    def plan_trunks(self):
        """A trunk for each net with terminals in more than one channel: its own, its twin's
        at the mirrored slot, or two mirrored ones for a shared net on both sides."""
        pins = self.pins()
        by_net = {}
        for net, r, x, *_ in pins:
            by_net.setdefault(net, []).append((r, x))
        for net, r, x in self.extra:
            by_net.setdefault(net, []).append((r, x))
        self.by_net = by_net
        occupied = {}   # slot -> [(c0, c1)]
        self.trunks = {}  # net -> [(slot, c0, c1)]
        # no trunk under a capacitor: a trunk over channels c0..c1 crosses rows c0+1..c1 (stubs
        # up), so a capacitor of row r bars its slots over the half-open span (r - 1, r)
        for r, row in enumerate(self.rows):
            for item in row.placed if row.up else []:   # (a stubs-down row is the outermost)
                if item.wrap.kind == "cap":
                    b = item.wrap.box
                    for s in range(math.floor((item.x - 1.0) / PITCH), math.ceil((item.x + b[2] - b[0] + 1.0) / PITCH) + 1):
                        occupied.setdefault(s, []).append((r - 0.5, r - 0.5))

        def free(slots, c0, c1):
            return all(not (a <= c1 and c0 <= b) for s in slots for a, b in occupied.get(s, []))

        def span(net, k):
            n = self.wide.get(net, 1)
            keep = 1 if (n > 1 or net in self.sensitive) else 0
            lo = k - (n - 1) // 2
            return range(lo - keep, lo + n + keep)

        def take(net, k, c0, c1):
            for s in span(net, k):
                occupied.setdefault(s, []).append((c0, c1))
            self.trunks.setdefault(net, []).append((k, c0, c1))

        def median(xs):
            xs = sorted(xs)
            return xs[len(xs) // 2]

        done = set()
        # long, wide and sensitive trunks first
        order = sorted(by_net, key=lambda n: (-self.wide.get(n, 1), n not in self.sensitive,
                                              -(max(r for r, _ in by_net[n]) - min(r for r, _ in by_net[n])), n))
        for net in order:
            if net in done:
                continue
            rows = [r for r, _ in by_net[net]]
            c0, c1 = min(rows), max(rows)
            if c0 == c1:
                done.add(net)
                continue
            xs = [x for _, x in by_net[net]]
            twin = self.partner.get(net, net)
            if twin != net:
                targets = [(net, median(xs)), (twin, -median(xs))]
            elif min(xs) < -20 and max(xs) > 20:   # shared and on both sides: two mirrored trunks
                m = median([abs(x) for x in xs])
                targets = [(net, -m), (net, m)]
            else:
                targets = [(net, median(xs))]
            base = round(targets[0][1] / PITCH)
            for step in range(0, 4000):
                k = base + (step + 1) // 2 * (1 if step % 2 else -1)
                ks = [k] if len(targets) == 1 else [k, -k]
                if len(ks) == 2 and set(span(targets[0][0], ks[0])) & set(span(targets[1][0], ks[1])):
                    continue
                if all(free(span(n, kk), c0, c1) for (n, _), kk in zip(targets, ks)):
                    for (n, _), kk in zip(targets, ks):
                        take(n, kk, c0, c1)
                    break
            else:
                raise RuntimeError(f"no Metal4 slot for {net}")
            done.update(n for n, _ in targets)

    # -- tracks ------------------------------------------------------------------------------
    def plan_tracks(self):
        """Each channel: a piece of track per net over its stubs and trunks, packed from the row
        out; a net and its twin on one track; sensitive nets beyond one empty track."""
        self.tracks = []   # per row: {net: (first track, slots, x0, x1)}
        for r, row in enumerate(self.rows):
            segs = {}
            for net, pts in self.by_net.items():
                xs = [x for rr, x in pts if rr == r]
                if not xs:
                    continue
                for k, c0, c1 in self.trunks.get(net, []):
                    if c0 <= r <= c1:
                        xs.append(k * PITCH)
                n = self.wide.get(net, 1)
                x0, x1 = min(xs) - ENDCAP - (n - 1) * PITCH / 2, max(xs) + ENDCAP + (n - 1) * PITCH / 2
                if x1 - x0 < 0.8:
                    c = (x0 + x1) / 2
                    x0, x1 = c - 0.4, c + 0.4
                segs[net] = (snap(x0), snap(x1))
            used = {}   # track -> [(x0, x1)]

            def fits(t, n, a, b):   # 0.3 um between pieces on one track
                return all(b + 0.3 <= u0 or u1 + 0.3 <= a for tt in range(t, t + n) for u0, u1 in used.get(tt, []))

            def put(t, n, a, b):
                for tt in range(t, t + n):
                    used.setdefault(tt, []).append((a, b))

            assign = {}
            normal = [n for n in segs if n not in self.sensitive]
            sens = [n for n in segs if n in self.sensitive]
            for group, start in ((normal, 0), (sens, None)):
                if start is None:
                    start = (max(used) + 2) if used else 0
                order = sorted(group, key=lambda n: (-self.wide.get(n, 1), -(segs[n][1] - segs[n][0]), n))
                for net in order:
                    if net in assign:
                        continue
                    a, b = segs[net]
                    n = self.wide.get(net, 1)
                    twin = self.partner.get(net, net)
                    pair = twin != net and twin in segs and twin not in assign and twin in group
                    ta, tb = segs[twin] if pair else (None, None)
                    pair = pair and (tb + 0.3 <= a or b + 0.3 <= ta)
                    t = start
                    while not (fits(t, n, a, b) and (not pair or fits(t, n, ta, tb))):
                        t += 1
                    put(t, n, a, b)
                    assign[net] = (t, n, a, b)
                    if pair:
                        put(t, n, ta, tb)
                        assign[twin] = (t, n, ta, tb)
            self.tracks.append(assign)

    # -- vertical placement ---------------------------------------------------------------------
    def stack_rows(self):
        y = 0.0
        for r, row in enumerate(self.rows):
            ntr = max((t + n for t, n, *_ in self.tracks[r].values()), default=0)
            height = (ntr - 1) * PITCH + 2 * MARGIN if ntr else 2 * MARGIN
            lo = min(i.wrap.box[1] for i in row.placed)
            hi = max(i.wrap.box[3] for i in row.placed)
            if row.up:
                row.y0 = snap(y - lo)
                row.ch0 = snap(row.y0 + hi + MARGIN)
                row.ch1 = snap(row.ch0 + height)
                y = row.ch1 + MARGIN
            else:
                row.ch0 = snap(y)
                row.ch1 = snap(y + height)
                row.y0 = snap(row.ch1 + MARGIN + hi)
                y = row.y0 - lo + MARGIN

    def track_y(self, r, t):
        row = self.rows[r]
        if row.up:
            return snap(row.ch0 + MARGIN + t * PITCH)
        return snap(row.ch1 - MARGIN - t * PITCH)

    # -- drawing -------------------------------------------------------------------------------
    def draw(self):
        top = self.top
        for r, row in enumerate(self.rows):
            for item in row.placed:
                b = item.wrap.box
                if item.mirrored:
                    ox = item.x + b[2]
                else:
                    ox = item.x - b[0]
                if row.up:
                    ref = gdstk.Reference(item.wrap.cell, (snap(ox), row.y0),
                                          rotation=math.pi if item.mirrored else 0, x_reflection=item.mirrored)
                else:   # flipped about y as well: stubs down
                    ref = gdstk.Reference(item.wrap.cell, (snap(ox), row.y0),
                                          rotation=math.pi if item.mirrored else 0, x_reflection=not item.mirrored)
                top.add(ref)
            self._wells(row)
            # stubs
            for item in row.placed:
                for term in item.wrap.pins:
                    net = item.nets[term]
                    x, y = self._pin_xy(row, item, term)
                    t, n, *_ = self.tracks[r][net]
                    yt = self.track_y(r, t)
                    y_lo, y_hi = sorted((y, yt))
                    rect(top, "m2", x - LINE / 2, y_lo - ENDCAP, x + LINE / 2, y_hi + ENDCAP)
                    square(top, "via2", x, yt, 0.095)
            # tracks
            for net, (t, n, a, b) in self.tracks[r].items():
                ys = [self.track_y(r, tt) for tt in range(t, t + n)]
                rect(top, "m3", a, min(ys) - LINE / 2, b, max(ys) + LINE / 2)
        # trunks
        for net, trunks in self.trunks.items():
            n = self.wide.get(net, 1)
            for k, c0, c1 in trunks:
                slots = [k - (n - 1) // 2 + i for i in range(n)]
                ys = []
                for r in range(c0, c1 + 1):
                    if net in self.tracks[r]:
                        t, nn, *_ = self.tracks[r][net]
                        for tt in range(t, t + nn):
                            yt = self.track_y(r, tt)
                            ys.append(yt)
                            for s in slots:
                                square(top, "via3", s * PITCH, yt, 0.095)
                x0, x1 = slots[0] * PITCH - LINE / 2, slots[-1] * PITCH + LINE / 2
                rect(top, "m4", x0, min(ys) - ENDCAP, x1, max(ys) + ENDCAP)
        # port labels on Metal3, at the middle of the net's first track piece
        for net in self.ports:
            for r in range(len(self.rows)):
                if net in self.tracks[r]:
                    t, n, a, b = self.tracks[r][net]
                    top.add(gdstk.Label(net, (snap((a + b) / 2), self.track_y(r, t)),
                                        layer=TEXT["m3"][0], texttype=TEXT["m3"][1]))
                    break
            else:
                raise RuntimeError(f"port {net} has no metal to carry its label")

    def _wells(self, row):
        """One NWell over each run of pmos and ntap items of the same well net."""
        items = sorted(row.placed, key=lambda i: i.x)
        run = []

        def flush():
            if not run:
                return
            xs0, ys0, xs1, ys1 = [], [], [], []
            for item in run:
                b = item.wrap.box
                for a in item.wrap.actives:
                    if item.mirrored:
                        ax0, ax1 = item.x + b[2] - a[2], item.x + b[2] - a[0]
                    else:
                        ax0, ax1 = item.x - b[0] + a[0], item.x - b[0] + a[2]
                    ay0, ay1 = (a[1], a[3]) if row.up else (-a[3], -a[1])
                    xs0.append(ax0), xs1.append(ax1), ys0.append(row.y0 + ay0), ys1.append(row.y0 + ay1)
            rect(self.top, "nwell", min(xs0) - WELL, min(ys0) - WELL, max(xs1) + WELL, max(ys1) + WELL)
            run.clear()

        for item in items:
            if item.wrap.kind in ("pmos", "ntap"):
                if run and run[-1].well != item.well:
                    flush()
                run.append(item)
            else:
                flush()
        flush()

    def build(self):
        self.plan_trunks()
        self.plan_tracks()
        self.stack_rows()
        self.draw()
        return self.top
