"""Placement from a stick description: two rows of tokens, PMOS above NMOS, aligned column by column.

    p = "X  MP2 VDD MP1 n1"        tokens alternate: diffusion, gate, diffusion, ...
    n = "X  MN2 VSS MN1 n1"

Diffusion tokens: a net name (contacted), '~' (shared diffusion, no contact), '.' (no diffusion
in this row). Gate tokens: a device name (one token per finger), '.' (nothing), '|' (diffusion
break: both rows break here, each side gets its own contacted column).
Columns are spaced from Tech: contact to gate cg (for the longest gate in the column), gate to
gate over an uncontacted diffusion gg, across a break cc, and edge from the cell boundary.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from . import primitives as prim
from .geom import Rect, nm
from .tech import Tech


@dataclass
class Device:
    name: str
    kind: str           # 'n' or 'p'
    d: str
    g: str
    s: str
    w: float            # total channel width, um
    l: float | None = None
    nf: int = 1

    @property
    def body(self):
        return "VSS" if self.kind == "n" else "VDD"


@dataclass
class Placement:
    width: int                      # nm, whole sites
    xs: list                        # x of every column, nm
    shapes: list                    # fixed geometry (layer, Rect, net)
    terminals: dict                 # net -> list of (layer, Rect): pieces the router must join
    fingers: dict = field(default_factory=dict)   # device -> number of drawn fingers
    n_top: int = 0
    p_bot: int = 0


def _up(x: float, step: int) -> int:
    return int(math.ceil(x / step - 1e-9)) * step


def parse(p: str, n: str, devices: dict):
    rows = {"p": p.split(), "n": n.split()}
    if len(rows["p"]) != len(rows["n"]):
        raise ValueError(f"stick rows differ in length: p has {len(rows['p'])} tokens, n has {len(rows['n'])}")
    if len(rows["p"]) % 2 == 0:
        raise ValueError("a stick row must start and end with a diffusion token")
    for k, toks in rows.items():
        for i, tok in enumerate(toks):
            if i % 2 and tok not in (".", "|"):
                if tok not in devices:
                    raise ValueError(f"stick row {k}: '{tok}' is not a device")
                if devices[tok].kind != k:
                    raise ValueError(f"stick row {k}: device {tok} is {devices[tok].kind}MOS")
        breaks_here = [i for i, tok in enumerate(toks) if tok == "|"]
        other = rows["n" if k == "p" else "p"]
        for i in breaks_here:
            if other[i] != "|":
                raise ValueError(f"a break '|' at token {i} must be in both rows")
    return rows


def place(t: Tech, row, devices: dict, p: str, n: str, n_top: float | str | None = None,
          p_bot: float | None = None, min_sites: int = 0, strap: bool = False) -> Placement:
    """n_top / p_bot: where the NMOS strips' tops and the PMOS strips' bottoms line up (default:
    the middle band's edges); n_top="outer": each strip against the outer edge of its band.
    strap: join same-net NMOS and PMOS gates of a column with straight poly (_strap_gates)."""
    rows = parse(p, n, devices)
    N = len(rows["p"])
    u = nm(t.u)

    def L_of(tok):
        d = devices.get(tok)
        return nm(d.l if d and d.l else t.L)

    def contacted(i):
        return any(rows[k][i] not in ("~", ".") for k in rows)

    # column x positions
    xs = [nm(t.edge)]
    for i in range(1, N):
        if rows["p"][i] == "|" or rows["p"][i - 1] == "|":
            step = nm(t.cc) // 2 if rows["p"][i] == "|" else nm(t.cc) - nm(t.cc) // 2
        else:
            g = i if i % 2 else i - 1                 # the gate column of this pair
            d = i - 1 if i % 2 else i                 # the diffusion column
            Lg = max(L_of(rows[k][g]) for k in rows)
            if contacted(d):
                step = _up(Lg / 2 + nm(t.cont_gate) + nm(t.cont) / 2, u)
            else:
                step = _up((Lg + nm(t.poly_s)) / 2, u)
        xs.append(xs[-1] + step)
    site = nm(row.site)
    width = max(_up(xs[-1] + nm(t.edge), site), min_sites * site)

    if n_top == "outer":
        # every device against its rail's band edge: narrow devices leave the middle band wider
        n_top, p_bot = nm(row.nmos_band[1]), nm(row.pmos_band[0])
        sides = (("n", nm(row.nmos_band[0]), False), ("p", nm(row.pmos_band[1]), True))
    else:
        n_top = nm(row.nmos_band[1] if n_top is None else n_top)
        p_bot = nm(row.pmos_band[0] if p_bot is None else p_bot)
        sides = (("n", n_top, True), ("p", p_bot, False))
    shapes, fingers = [], {}
    for k, y0, top in sides:
        toks = rows[k]
        # split into chains at breaks and at '.' diffusion
        start = None
        i = 0
        segs = []
        while i < N:
            if i % 2 == 0 and toks[i] != ".":
                j = i
                while j + 2 < N and toks[j + 1] not in (".", "|") and toks[j + 2] != ".":
                    j += 2
                if j > i:
                    segs.append((i, j))
                i = j + 2 if j > i else i + 2
            else:
                i += 1
        for a, b in segs:
            nets, gates, widths, lengths = [], [], [], []
            for i in range(a, b + 1):
                if i % 2 == 0:
                    nets.append(toks[i])
                else:
                    dev = devices[toks[i]]
                    fingers[dev.name] = fingers.get(dev.name, 0) + 1
                    gates.append(dev.g)
                    widths.append(nm(dev.w / dev.nf))
                    lengths.append(L_of(toks[i]))
            _check_nets(toks, a, b, devices, nets)
            shapes += prim.chain(t, xs[a:b + 1], nets, gates, y0, widths, top, lengths)
    for name, dev in devices.items():
        if fingers.get(name, 0) != dev.nf:
            raise ValueError(f"device {name} has nf={dev.nf} but the stick draws {fingers.get(name, 0)} finger(s)")
    if strap:
        shapes = _strap_gates(shapes)
    terminals = {}
    for layer, r, net in shapes:
        if net and layer in ("Metal1", "GatPoly"):
            terminals.setdefault(net, []).append((layer, r))
    return Placement(width, xs, shapes, terminals, fingers, n_top, p_bot)


def _strap_gates(shapes: list) -> list:
    """A gate column whose NMOS and PMOS gates are the same net becomes one straight poly line
    from the NMOS endcap to the PMOS endcap (as a standard cell draws an input): the net is then
    joined at placement, and the router only has to reach the line, not find its way between the
    two stubs (where it would wander round other nets' terminals)."""
    polys = [(i, r, net) for i, (layer, r, net) in enumerate(shapes) if layer == "GatPoly" and net]
    drop, add = set(), []
    for i, r, net in polys:
        for j, q, qnet in polys:
            if j <= i or qnet != net or i in drop or j in drop:
                continue
            if (r.x0, r.x1) == (q.x0, q.x1) and not r.overlaps(q):
                lo, hi = (r, q) if r.y1 <= q.y0 else (q, r)
                drop |= {i, j}
                add.append(("GatPoly", Rect(r.x0, lo.y0, r.x1, hi.y1), net))
    return [s for k, s in enumerate(shapes) if k not in drop] + add


def _check_nets(toks, a, b, devices, nets):
    """Each gate's neighbours must be its source and drain (in either order)."""
    for i in range(a + 1, b, 2):
        dev = devices[toks[i]]
        left, right = toks[i - 1], toks[i + 1]
        for side in (left, right):
            if side != "~" and side not in (dev.d, dev.s):
                raise ValueError(f"device {dev.name}: diffusion '{side}' next to it is neither d={dev.d} nor s={dev.s}")
        if left != "~" and right != "~" and {left, right} != {dev.d, dev.s}:
            raise ValueError(f"device {dev.name}: sides {left},{right} are not its d/s {dev.d},{dev.s}")
