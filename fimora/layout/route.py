"""A maze router for the inside of a cell: GatPoly, Metal1 and Metal2 on a square grid of pitch
Tech.u, with Cont (poly-Metal1) and Via1 (Metal1-Metal2) as layer changes.

Correct by construction: a node is usable by a net only if its wire square keeps the layer's
space (euclidean, wide-metal spacing where a shape is wide) from every shape of other nets; a
via only if its pads do, and its cut keeps the cut space from every cut (any net); GatPoly keeps
Gat.d from every Activ and a poly Cont keeps Cnt.e. Same-net notches are closed afterwards
(build.py). Multi-terminal nets grow a tree: A* from the whole tree to the nearest unjoined
terminal, until all are joined.

Soft mode (Router(soft=True), used by build.negotiate): another net's routed wire no longer
blocks a node but costs `pres` per net (fixed shapes still block), plus the node's history cost;
the nodes a net shares are collected in `over`, and negotiation repeats until none is shared.
"""
from __future__ import annotations

import heapq
from dataclasses import dataclass

from . import primitives as prim
from .geom import Rect, Store, nm
from .tech import Tech

POLY, M1, M2 = 0, 1, 2
LAYER = {POLY: "GatPoly", M1: "Metal1", M2: "Metal2"}
STEP_COST = {POLY: 4, M1: 1, M2: 20}    # poly is resistive; Metal2 is a last resort, it blocks the block router
CONT_COST, VIA1_COST = 6, 40


@dataclass
class Terminal:
    layer: int
    rect: Rect | None            # a fixed shape to land on; None = any legal node in `window`
    window: Rect | None = None


class Router:
    def __init__(self, t: Tech, width: int, height: int, shapes: list, allow_m2: bool = True,
                 soft: bool = False, pres: float = 0.0, hist: dict | None = None):
        """soft: negotiated routing (build.negotiate): a net may use a node that another net's
        routed wire claims, at `pres` per such net plus the node's history cost `hist`; such
        uses are collected in `over`. Fixed shapes always block."""
        self.t = t
        self.soft, self.pres = soft, pres
        self.hist = hist if hist is not None else {}
        self.over = set()
        self.top = M2 if allow_m2 else M1
        self.u = nm(t.u)
        self.W, self.H = width, height
        self.nx, self.ny = width // self.u, height // self.u
        self.st = {name: Store() for name in ("Activ", "GatPoly", "Metal1", "Metal2", "Cont", "Via1")}
        self.fst = {name: Store() for name in self.st}      # fixed shapes only
        self.rst = {name: Store() for name in self.st}      # routed shapes only
        self.wire = {POLY: nm(t.poly_w), M1: nm(t.m1_w), M2: nm(t.m2_w)}
        self.space = {POLY: nm(t.poly_s), M1: nm(t.m1_s), M2: nm(t.m2_s)}
        self.routes = {}          # net -> list of (layer name, Rect)
        # claims[l][(ix, iy)]: nets whose shapes are too close for another net's wire square there
        # (None: blocks every net, e.g. Activ for poly). Kept up to date as shapes are added, so a
        # node check is a lookup instead of a geometric search.
        self.claims = {POLY: {}, M1: {}, M2: {}}
        self.fclaims = {POLY: {}, M1: {}, M2: {}}     # the same, of fixed shapes only
        self.rclaims = {POLY: {}, M1: {}, M2: {}}     # and of routed wires only
        for layer, r, net in shapes:
            if layer in self.st:          # implants and wells do not constrain routing
                self.add(layer, r, net)

    # --- geometry bookkeeping -------------------------------------------------
    def add(self, layer: str, r: Rect, net, routed: bool = False):
        t = self.t
        extra = 0
        if layer == "Metal1" and min(r.w, r.h) > nm(t.m1_wide):
            extra = nm(t.m1_s_wide)
        if layer == "Metal2" and min(r.w, r.h) > nm(t.m2_wide):
            extra = nm(t.m2_s_wide)
        self.st[layer].add(r, net, extra)
        (self.rst if routed else self.fst)[layer].add(r, net, extra)
        l = {"GatPoly": POLY, "Metal1": M1, "Metal2": M2}.get(layer)
        if l is not None:
            self._claim(l, r, net, max(self.space[l], extra))
            self._claim(l, r, net, max(self.space[l], extra), (self.rclaims if routed else self.fclaims)[l])
        elif layer == "Activ":
            self._claim(POLY, r, None, nm(t.poly_act))
            self._claim(POLY, r, None, nm(t.poly_act), self.fclaims[POLY])

    def _claim(self, l, r: Rect, net, space: int, into: dict | None = None):
        u, half = self.u, self.wire[l] // 2
        reach = space + half
        ix0, ix1 = max(0, -(-(r.x0 - reach) // u)), min(self.nx, (r.x1 + reach) // u)
        iy0, iy1 = max(0, -(-(r.y0 - reach) // u)), min(self.ny, (r.y1 + reach) // u)
        claims, s2 = self.claims[l] if into is None else into, space * space
        for ix in range(ix0, ix1 + 1):
            x = ix * u
            dx = max(0, r.x0 - (x + half), (x - half) - r.x1)
            if dx * dx >= s2:
                continue
            for iy in range(iy0, iy1 + 1):
                y = iy * u
                dy = max(0, r.y0 - (y + half), (y - half) - r.y1)
                if dx * dx + dy * dy < s2:
                    claims.setdefault((ix, iy), set()).add(net)

    def xy(self, ix, iy):
        return ix * self.u, iy * self.u

    def square(self, l, ix, iy, size=None):
        x, y = self.xy(ix, iy)
        return Rect.centred(x, y, size or self.wire[l])

    def inside(self, l, r: Rect) -> bool:
        m = self.space[l] // 2 + (self.space[l] % 2)
        return r.x0 >= m and r.x1 <= self.W - m and r.y0 >= -m and r.y1 <= self.H + m

    def node_pen(self, l, ix, iy, net):
        """None if `net` may not use the node; else how many other nets' routed wires claim it
        (always 0 unless soft: then every claim blocks)."""
        if not self.soft:
            return 0 if self.node_ok(l, ix, iy, net) else None
        fc = self.fclaims[l].get((ix, iy))
        if fc and (None in fc or len(fc) > 1 or net not in fc):
            return None
        if not self._node_geom_ok(l, ix, iy):
            return None
        rc = self.rclaims[l].get((ix, iy))
        return len(rc - {net}) if rc else 0

    def _node_geom_ok(self, l, ix, iy) -> bool:
        if not (0 <= ix <= self.nx and 0 <= iy <= self.ny):
            return False
        r = self.square(l, ix, iy)
        if not self.inside(l, r):
            return False
        if l == M2 and not (self.space[M2] <= r.y0 and r.y1 <= self.H - self.space[M2]):
            return False
        return True

    def node_ok(self, l, ix, iy, net) -> bool:
        c = self.claims[l].get((ix, iy))
        if c and (None in c or len(c) > 1 or net not in c):
            return False
        return self._node_geom_ok(l, ix, iy)

    def via_shapes(self, lower, ix, iy, net):
        x, y = self.xy(ix, iy)
        return prim.poly_contact(self.t, x, y, net) if lower == POLY else prim.via1(self.t, x, y, net)

    def via_pen(self, lower, ix, iy, net):
        """None if the via may not go here; else how many routed shapes of other nets it crowds
        (soft mode; strict: via_ok)."""
        if not self.soft:
            return 0 if self.via_ok(lower, ix, iy, net) else None
        t, pen = self.t, 0
        for layer, r, _ in self.via_shapes(lower, ix, iy, net):
            if layer in ("Cont", "Via1"):
                s = nm(t.cont_s if layer == "Cont" else t.via1_s)
                if self.fst[layer].clash(r, net, s, any_net=True):
                    return None
                if layer == "Cont" and self.fst["Activ"].clash(r, net, nm(t.pcont_act), any_net=True):
                    return None
                for sh in self.rst[layer].near(r, s):
                    if sh.rect != r and sh.rect.dist2(r) < s * s:
                        if sh.net == net:
                            return None          # its own cut: no other net can make room
                        pen += 1
            else:
                l = {"GatPoly": POLY, "Metal1": M1, "Metal2": M2}[layer]
                if not self.inside(l, r) or self.fst[layer].clash(r, net, self.space[l]):
                    return None
                if layer == "GatPoly" and self.fst["Activ"].clash(r, net, nm(t.poly_act), any_net=True):
                    return None
                pen += self.rst[layer].clash(r, net, self.space[l])
        return pen

    def via_ok(self, lower, ix, iy, net) -> bool:
        t = self.t
        for layer, r, _ in self.via_shapes(lower, ix, iy, net):
            if layer == "Cont":
                if self.st["Cont"].clash(r, net, nm(t.cont_s), any_net=True):
                    return False
                if self.st["Activ"].clash(r, net, nm(t.pcont_act), any_net=True):
                    return False
            elif layer == "Via1":
                if self.st["Via1"].clash(r, net, nm(t.via1_s), any_net=True):
                    return False
            else:
                l = {"GatPoly": POLY, "Metal1": M1, "Metal2": M2}[layer]
                if not self.inside(l, r) or self.st[layer].clash(r, net, self.space[l]):
                    return False
                if layer == "GatPoly" and self.st["Activ"].clash(r, net, nm(t.poly_act), any_net=True):
                    return False
        return True

    # --- terminals ------------------------------------------------------------
    def nodes_on(self, term: Terminal, net) -> set:
        out = set()
        if term.rect is not None:
            r = term.rect
            pad = self.wire[term.layer] // 2
            for ix in range(max(0, (r.x0 - pad) // self.u), min(self.nx, (r.x1 + pad) // self.u + 1) + 1):
                for iy in range(max(0, (r.y0 - pad) // self.u), min(self.ny, (r.y1 + pad) // self.u + 1) + 1):
                    sq = self.square(term.layer, ix, iy)
                    # on the shape, and flush with it across (no half-overlapping neck)
                    flush = (r.x0 <= sq.x0 and sq.x1 <= r.x1) or (r.y0 <= sq.y0 and sq.y1 <= r.y1)
                    if sq.overlaps(r) and flush and self.node_pen(term.layer, ix, iy, net) is not None:
                        out.add((term.layer, ix, iy))
        else:
            w = term.window
            for ix in range(max(0, w.x0 // self.u), min(self.nx, w.x1 // self.u) + 1):
                for iy in range(max(0, w.y0 // self.u), min(self.ny, w.y1 // self.u) + 1):
                    if self.node_pen(term.layer, ix, iy, net) is not None:
                        out.add((term.layer, ix, iy))
        return out

    # --- search -----------------------------------------------------------------
    def astar(self, net, sources: set, targets: set):
        if not targets:
            return None
        xs = [n[1] for n in targets]
        ys = [n[2] for n in targets]
        bx0, bx1, by0, by1 = min(xs), max(xs), min(ys), max(ys)

        def h(n):
            _, ix, iy = n
            return max(0, bx0 - ix, ix - bx1) + max(0, by0 - iy, iy - by1)

        g = {s: 0 for s in sources}
        prev = {s: None for s in sources}
        heap = [(h(s), 0, s) for s in sources]
        heapq.heapify(heap)
        closed = set()
        ok_cache, via_cache = {}, {}

        def pen(n):
            if n not in ok_cache:
                ok_cache[n] = self.node_pen(n[0], n[1], n[2], net)
            return ok_cache[n]

        while heap:
            f, gc, n = heapq.heappop(heap)
            if n in closed:
                continue
            closed.add(n)
            if n in targets:
                path = []
                while n is not None:
                    path.append(n)
                    n = prev[n]
                return path[::-1]
            l, ix, iy = n
            steps = [((l, ix + 1, iy), STEP_COST[l]), ((l, ix - 1, iy), STEP_COST[l]),
                     ((l, ix, iy + 1), STEP_COST[l]), ((l, ix, iy - 1), STEP_COST[l])]
            if l < self.top:
                steps.append(((l + 1, ix, iy), CONT_COST if l == POLY else VIA1_COST))
            if l > POLY:
                steps.append(((l - 1, ix, iy), CONT_COST if l == M1 else VIA1_COST))
            for m, c in steps:
                if m in closed:
                    continue
                pm = pen(m)
                if pm is None:
                    continue
                if m[0] != l:
                    vk = (min(l, m[0]), ix, iy)
                    if vk not in via_cache:
                        via_cache[vk] = self.via_pen(vk[0], ix, iy, net)
                    pv = via_cache[vk]
                    if pv is None:
                        continue
                    pm += pv
                ng = gc + c + self.hist.get(m, 0) + self.pres * pm
                if ng < g.get(m, 1 << 60):
                    g[m] = ng
                    prev[m] = n
                    heapq.heappush(heap, (ng + h(m), ng, m))
        return None

    def commit(self, net, path):
        if self.soft:          # nodes this net shares with other nets' wires: negotiated later
            self.over |= {n for n in path if self.node_pen(*n, net)}
            self.over |= {b for a, b in zip(path, path[1:]) if a[0] != b[0] and self.via_pen(min(a[0], b[0]), a[1], a[2], net)}
        out = self.routes.setdefault(net, [])
        for a, b in zip(path, path[1:] + [None]):
            l, ix, iy = a
            r = self.square(l, ix, iy)
            self.add(LAYER[l], r, net, routed=True)
            out.append((LAYER[l], r))
            if b is not None and b[0] != l:
                for layer, vr, _ in self.via_shapes(min(l, b[0]), ix, iy, net):
                    self.add(layer, vr, net, routed=True)
                    out.append((layer, vr))

    def route_net(self, net, terms: list) -> bool:
        """Join all terminals of a net; False if some terminal cannot be reached."""
        node_sets = [self.nodes_on(t, net) for t in terms]
        if any(not s for s in node_sets):
            return False
        tree = set(node_sets[0])
        left = list(range(1, len(terms)))
        while left:
            targets = set()
            owner = {}
            for k in left:
                for n in node_sets[k]:
                    owner[n] = k
                targets |= node_sets[k]
            targets -= tree
            done = [k for k in left if node_sets[k] & tree]
            for k in done:
                left.remove(k)
            if not left:
                break
            targets = set(n for n in targets if owner[n] in left)
            path = self.astar(net, tree, targets)
            if path is None:
                return False
            self.commit(net, path)
            tree |= set(path)
            reached = owner[path[-1]]
            if terms[reached].rect is not None:      # a fixed shape joins all its nodes;
                tree |= node_sets[reached]           # a window only the node reached
            left.remove(reached)
        return True
