"""Assemble a cell: row furniture (rails, ties, wells, implants, outline), placed devices, routed
nets, same-net notch closing and minimum areas, pins and labels -- into a klayout.db cell."""
from __future__ import annotations

import klayout.db as db

from .geom import Rect, nm
from .place import Placement
from .route import M1, POLY, Router, Terminal
from .tech import Tech, layer

POWER = ("VDD", "VSS")
# negotiated routing (PathFinder): iterations, the price of a shared node and its growth per
# iteration, the history cost a fought-over node gains, iterations without progress before giving up
NEGOTIATE_ITERATIONS = 40
NEGOTIATE_PRES = 1.0
NEGOTIATE_GROWTH = 1.4
HIST_STEP = 3
NEGOTIATE_STALL = 8


class RouteError(Exception):
    pass


def furniture(t: Tech, row, width: int) -> list:
    """Rails, substrate and well ties with one contact per site, pSD and NWell bands (docs/row.md)."""
    H, W = nm(row.height), width
    out = [("Metal1", Rect(0, nm(row.vss[0]), W, nm(row.vss[1])), "VSS"),
           ("Metal1", Rect(0, nm(row.vdd[0]), W, nm(row.vdd[1])), "VDD"),
           ("Activ", Rect(0, nm(row.sub_tie[0]), W, nm(row.sub_tie[1])), None),
           ("Activ", Rect(0, nm(row.well_tie[0]), W, nm(row.well_tie[1])), None)]
    site, c = nm(row.site), nm(t.cont)
    for k in range(W // site):
        x = k * site + site // 2
        out.append(("Cont", Rect.centred(x, 0, c), "VSS"))
        out.append(("Cont", Rect.centred(x, H, c), "VDD"))
    e_psd, e_nw = nm(row.edge_ext["pSD"]), nm(row.edge_ext["NWell"])
    out += [("pSD", Rect(-e_psd, nm(row.psd_tap[0]), W + e_psd, nm(row.psd_tap[1])), None),
            ("pSD", Rect(-e_psd, nm(row.psd_p[0]), W + e_psd, nm(row.psd_p[1])), None),
            ("NWell", Rect(-e_nw, nm(row.nwell[0]), W + e_nw, nm(row.nwell[1])), None)]
    return out


def _order(nets, terminals):
    """Power first (straight drops to the rails), then nets that join diffusion (their Metal1
    terminals are fixed), then nets that only join gates (they can run in poly); each group by
    the span of its terminals."""
    def span(net):
        rs = [r for _, r in terminals[net] if r is not None]
        if not rs:
            return 0
        return (max(r.x1 for r in rs) - min(r.x0 for r in rs)) + (max(r.y1 for r in rs) - min(r.y0 for r in rs))
    power = [n for n in nets if n in POWER]
    gate_only = lambda n: all(layer == POLY or r is None for layer, r in terminals[n])
    sig = sorted((n for n in nets if n not in POWER), key=lambda n: (gate_only(n), span(n), n))
    return power + sig


def route_cell(t, row, pl: Placement, pins: list, attempts: int = 16, phases: tuple = (False, True)):
    """Route every net and finish the geometry; when a net cannot be routed, or the finished
    geometry of a net keeps a width/space fault, move that net to the front and start again.
    phases: (False,) Metal1 and poly only; (True,) Metal2 allowed; (False, True) the one, then the other."""
    H = nm(row.height)
    base = furniture(t, row, pl.width) + pl.shapes
    terms = {}
    for net, pieces in pl.terminals.items():
        terms[net] = [Terminal(POLY if l == "GatPoly" else M1, r) for l, r in pieces]
    for net in POWER:
        rail = Rect(0, nm(row.vss[0]), pl.width, nm(row.vss[1])) if net == "VSS" else \
            Rect(0, nm(row.vdd[0]), pl.width, nm(row.vdd[1]))
        if net in terms:
            terms[net].insert(0, Terminal(M1, rail))
    # a pin net needs Metal1 where the block router can reach it: a window over the inner tracks
    window = Rect(0, nm(2 * row.ypitch), pl.width, H - nm(2 * row.ypitch))
    for p in pins:
        if p not in terms:
            raise RouteError(f"pin {p} is on no device")
        if all(tm.layer != M1 for tm in terms[p]):
            terms[p].append(Terminal(M1, None, window))
    first = _order(list(terms), {n: [(tm.layer, tm.rect) for tm in ts] for n, ts in terms.items()})
    last = None
    # Metal1 and poly only first (Metal2 in a cell blocks the block router): sequential attempts
    # (a failed net goes first next time), then negotiation. Metal2 as a last resort: negotiation
    # first (it shares Metal2 out among the nets that need it), then sequential attempts.
    for allow_m2 in phases:
        if allow_m2:
            layers = negotiate(t, pl, H, base, terms, list(first), allow_m2)
            if layers is not None:
                return layers
        order = list(first)
        for attempt in range(attempts):
            r = Router(t, pl.width, H, base, allow_m2=allow_m2)
            failed = None
            for net in order:
                if len(terms[net]) >= 2 and not r.route_net(net, terms[net]):
                    failed, why = net, "unroutable"
                    break
            if failed is None:
                layers, bad = finish(t, r, base)
                if not bad:
                    return layers
                failed, why = bad[0], "width/space fault after finishing"
            last = (failed, why)
            order.remove(failed)
            power = [n for n in order if n in POWER]
            order = power + [failed] + [n for n in order if n not in POWER] if failed not in POWER \
                else [failed] + [n for n in order]
        if not allow_m2:
            layers = negotiate(t, pl, H, base, terms, list(first), allow_m2)
            if layers is not None:
                return layers
    raise RouteError(f"could not route net {last[0]} ({last[1]}) after {len(phases) * attempts} attempts and negotiation")


def negotiate(t, pl, H, base, terms, order, allow_m2, iterations: int = NEGOTIATE_ITERATIONS):
    """Negotiated routing (PathFinder): every iteration routes all nets; a net may cross another
    net's wire at a price that grows each iteration (pres), and nodes fought over get dearer for
    good (hist), until an iteration routes every net with no node shared. Returns the finished
    layers, or None."""
    hist, pres = {}, NEGOTIATE_PRES
    best, since = None, 0
    for _ in range(iterations):
        r = Router(t, pl.width, H, base, allow_m2=allow_m2, soft=True, pres=pres, hist=hist)
        for net in order:
            if len(terms[net]) >= 2 and not r.route_net(net, terms[net]):
                return None                     # blocked by fixed shapes: negotiation cannot help
        if not r.over:
            layers, bad = finish(t, r, base)
            if not bad:
                return layers
            # nets with faults first next time
            order = [n for n in order if n in POWER] + [n for n in bad if n not in POWER] + \
                [n for n in order if n not in POWER and n not in bad]
        for n in r.over:
            hist[n] = hist.get(n, 0) + HIST_STEP
        pres *= NEGOTIATE_GROWTH
        # give up when the number of shared nodes has not improved for a while
        if best is None or len(r.over) < best:
            best, since = len(r.over), 0
        else:
            since += 1
            if since >= NEGOTIATE_STALL:
                return None
    return None


def _region(rects) -> db.Region:
    reg = db.Region()
    for r in rects:
        reg.insert(db.Box(r.x0, r.y0, r.x1, r.y1))
    return reg.merged()


ROUTED = ("GatPoly", "Metal1", "Metal2")


def finish(t: Tech, router: Router, base: list):
    """Per layer: merge each net; where two pieces of one net leave a neck narrower than the
    width or a gap narrower than the space (the kit checks both, whatever the net), bridge them
    with a full-width box that stays clear of other nets; then stretch pieces below the minimum
    area. Returns ({layer: [(net, Region)]}, nets still at fault)."""
    per = {}
    for layer, r, net in base:
        per.setdefault(layer, {}).setdefault(net, []).append(r)
    for net, items in router.routes.items():
        for layer, r in items:
            per.setdefault(layer, {}).setdefault(net, []).append(r)
    space = {"GatPoly": nm(t.poly_s), "Metal1": nm(t.m1_s), "Metal2": nm(t.m2_s)}
    area = {"GatPoly": t.poly_area, "Metal1": t.m1_area, "Metal2": t.m2_area}
    width = {"GatPoly": nm(t.poly_w), "Metal1": nm(t.m1_w), "Metal2": nm(t.m2_w)}
    g = nm(t.grid)
    out, faulty = {}, []
    for layer, nets in per.items():
        regs = {net: _region(rects) for net, rects in nets.items()}
        if layer in ROUTED:
            for _ in range(6):
                if not _bridge(router, layer, regs, width[layer], space[layer], g):
                    break
            for net in regs:
                if net is not None:
                    regs[net] = _min_area(router, layer, net, regs[net], area[layer], g)
            faulty += [n for n in _faults(regs, width[layer], space[layer]) if n not in faulty]
            faulty += [n for n, r in regs.items() if n is not None and n not in faulty
                       and any(p.area() < area[layer] * 1e6 for p in r.each())]
        out[layer] = sorted(regs.items(), key=lambda x: str(x[0]))
    return out, faulty


def _owner(regs, edge):
    b = edge.bbox().enlarged(1, 1)
    return [n for n, r in regs.items() if not r.interacting(db.Region(b)).is_empty()]


def _violations(regs, w, s):
    full = db.Region()
    for r in regs.values():
        full += r
    full.merge()
    return list(full.width_check(w).each()) + list(full.space_check(s).each())


def _faults(regs, w, s):
    nets = []
    for ep in _violations(regs, w, s):
        for n in _owner(regs, ep.first) + _owner(regs, ep.second):
            if n not in nets:
                nets.append(n)
    return nets


def _bridge(router, layer, regs, w, s, g) -> bool:
    """One round of same-net bridging; True if something was added."""
    added = False
    for ep in _violations(regs, w, s):
        owners = set(_owner(regs, ep.first)) | set(_owner(regs, ep.second))
        if len(owners) != 1:
            continue                 # two nets too close: the router's fault, reported by _faults
        net = owners.pop()
        b = _neck(ep)
        l = LNUM[layer]
        bw, bh = max(w, b.width()), max(w, b.height())
        xs = range(b.right - bw, b.left + 1, g)
        ys = range(b.top - bh, b.bottom + 1, g)
        cands = sorted(((x, y) for x in xs for y in ys),
                       key=lambda p: abs(p[0] + bw / 2 - (b.left + b.right) / 2) + abs(p[1] + bh / 2 - (b.bottom + b.top) / 2))
        for x, y in cands:
            cand = Rect(x, y, x + bw, y + bh)
            if router.inside(l, cand) and not router.st[layer].clash(cand, net, router.space[l]) and \
                    not (layer == "GatPoly" and router.st["Activ"].clash(cand, net, nm(router.t.poly_act), any_net=True)):
                regs[net] = (regs[net] + db.Region(db.Box(cand.x0, cand.y0, cand.x1, cand.y1))).merged()
                router.add(layer, cand, net)
                added = True
                break
    return added


LNUM = {"GatPoly": POLY, "Metal1": M1, "Metal2": 2}


def _neck(ep) -> db.Box:
    """The narrow part an edge pair marks: across the two edges, along where they face each other."""
    e1, e2 = ep.first, ep.second
    b1, b2 = e1.bbox(), e2.bbox()
    if b1.width() == 0 and b2.width() == 0:          # vertical edges facing in x
        y0, y1 = max(b1.bottom, b2.bottom), min(b1.top, b2.top)
        if y0 < y1:
            return db.Box(min(b1.left, b2.left), y0, max(b1.left, b2.left), y1)
    if b1.height() == 0 and b2.height() == 0:        # horizontal edges facing in y
        x0, x1 = max(b1.left, b2.left), min(b1.right, b2.right)
        if x0 < x1:
            return db.Box(x0, min(b1.bottom, b2.bottom), x1, max(b1.bottom, b2.bottom))
    return ep.bbox()


def _box(r: Rect) -> db.Box:
    return db.Box(r.x0, r.y0, r.x1, r.y1)


def _stretch(router, layer, l, net, b: db.Box, need: float, g: int):
    """The box around `b` with the least added area that reaches `need`, growing each side by
    whole grid steps, clear of other nets; None if there is none within 0.2 um a side."""
    best = None
    for dy in range(0, 201, 10):
        h = b.height() + dy
        dx = max(0, -(-int(need) // h) - b.width())
        dx = -(-dx // (2 * g)) * 2 * g
        if dx > 200:
            continue
        for fy in (0, 0.5, 1):
            for fx in (0, 0.5, 1):
                up, right = int(dy * fy) // g * g, int(dx * fx) // g * g
                cand = db.Box(b.left - (dx - right), b.bottom - (dy - up), b.right + right, b.top + up)
                if cand.area() < need:
                    continue
                r = Rect(cand.left, cand.bottom, cand.right, cand.top)
                if router.inside(l, r) and not router.st[layer].clash(r, net, router.space[l]) and \
                        not (layer == "GatPoly" and router.st["Activ"].clash(r, net, nm(router.t.poly_act), any_net=True)):
                    if best is None or cand.area() < best.area():
                        best = cand
    return best


def _min_area(router, layer, net, reg, min_um2, g):
    """Stretch a too-small piece with a straight run of legal wire squares of its own net (a run
    keeps the wire's full width; a staircase of squares would leave necks), the shortest run
    that reaches the layer's minimum area; vertical runs first, which also give pins more tracks."""
    need = min_um2 * 1e6
    l = LNUM[layer]
    u = router.u
    res = db.Region()
    for poly in reg.each():
        piece = db.Region(poly)
        if poly.area() >= need:
            res += piece
            continue
        b = poly.bbox()
        # runs start from nodes whose wire square lies inside the piece, so they leave it at full width
        starts = [(ix, iy) for ix in range(b.left // u, b.right // u + 2) for iy in range(b.bottom // u, b.top // u + 2)
                  if (db.Region(_box(router.square(l, ix, iy))) - piece).is_empty()]
        best = None
        for dx, dy in ((0, 1), (0, -1), (1, 0), (-1, 0)):
            for sx, sy in starts:
                run, grown = [], piece.dup()
                for k in range(1, 12):
                    j = (sx + k * dx, sy + k * dy)
                    if not router.node_ok(l, j[0], j[1], net):
                        break
                    sq = router.square(l, *j)
                    run.append(sq)
                    grown = (grown + db.Region(db.Box(sq.x0, sq.y0, sq.x1, sq.y1))).merged()
                    if grown.area() >= need:
                        if best is None or len(run) < len(best[0]):
                            best = (list(run), grown)
                        break
        if best:
            for sq in best[0]:
                router.add(layer, sq, net)
            piece = best[1]
        elif poly.is_box():
            box = _stretch(router, layer, l, net, poly.bbox(), need, g)
            if box is not None:
                router.add(layer, Rect(box.left, box.bottom, box.right, box.top), net)
                piece = (piece + db.Region(box)).merged()
        res += piece               # if still small, DRC reports it: never hidden
    return res.merged()


def draw(ly: db.Layout, cell: db.Cell, layers: dict, width: int, height: int, pins: dict):
    """Write the finished geometry into a klayout cell, with pins (8/2) and labels (8/25)."""
    li = lambda name: ly.layer(*layer(name))
    for name, items in sorted(layers.items()):
        target = cell.shapes(li(name))
        for net, reg in sorted(items, key=lambda x: str(x[0])):
            target.insert(reg)
    m1 = dict((net, reg) for net, reg in layers.get("Metal1", []))
    for net, direction in sorted(pins.items()):
        reg = m1.get(net)
        if reg is None:
            raise RouteError(f"pin {net} has no Metal1")
        cell.shapes(li("Metal1.pin")).insert(reg)
        # label at the centre of the largest box of the net's Metal1 (always on the metal)
        boxes = sorted(reg.decompose_trapezoids_to_region().each(), key=lambda p: (-p.area(), p.bbox().left, p.bbox().bottom))
        c = boxes[0].bbox().center()
        cell.shapes(li("Metal1.text")).insert(db.Text(net, db.Trans(c.x, c.y)))
    cell.shapes(li("prBoundary")).insert(db.Box(0, 0, width, height))
