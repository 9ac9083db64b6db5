"""Drawing primitives: each returns a list of (layer, Rect, net) in nanometres, so the same
geometry feeds the router's obstacle store, a cell's layout, and the KLayout PCells (pcells.py).

Every size is a Tech field (derived from rules.json); every position is placement or row data.
"""
from __future__ import annotations

from .geom import Rect, nm
from .tech import Tech


def contact_stack(t: Tech, x: int, y0: int, y1: int, net: str, metal: bool = True) -> list:
    """A column of Cont cuts between y0 and y1 (the Activ they sit in, enclosure included),
    spaced by Cnt.b, centred; with the Metal1 strip that covers them (M1.c1 endcaps)."""
    c, s, enc = nm(t.cont), nm(t.cont_s), nm(t.act_enc_cont)
    avail = (y1 - enc) - (y0 + enc)
    n = max(0, (avail + s) // (c + s))
    if n < 1:
        raise ValueError(f"no room for a contact between y={y0} and y={y1} nm")
    used = n * c + (n - 1) * s
    ys = [y0 + enc + (avail - used) // 2 + k * (c + s) for k in range(n)]
    g = nm(t.grid)
    ys = [(y // g) * g for y in ys]
    out = [("Cont", Rect(x - c // 2, y, x - c // 2 + c, y + c), net) for y in ys]
    if metal:
        e = nm(t.m1_end_cont)
        out.append(("Metal1", Rect(x - c // 2 - nm(t.m1_side_cont), ys[0] - e, x + c // 2 + nm(t.m1_side_cont), ys[-1] + c + e), net))
    return out


def poly_contact(t: Tech, x: int, y: int, net: str) -> list:
    """Cont on GatPoly with its poly pad (Cnt.d) and Metal1 pad (M1.c1 all round)."""
    return [("GatPoly", Rect.centred(x, y, nm(t.pad_poly)), net),
            ("Cont", Rect.centred(x, y, nm(t.cont)), net),
            ("Metal1", Rect.centred(x, y, nm(t.pad_m1_cont)), net)]


def via1(t: Tech, x: int, y: int, net: str) -> list:
    """Via1 with Metal1 and Metal2 pads (V1.c1, M2.c1 all round)."""
    return [("Metal1", Rect.centred(x, y, nm(t.pad_m1_via1)), net),
            ("Via1", Rect.centred(x, y, nm(t.via1)), net),
            ("Metal2", Rect.centred(x, y, nm(t.pad_m2_via1)), net)]


def chain(t: Tech, x_cols: list, nets: list, gates: list, y0: int, widths: list, top_aligned: bool,
          lengths: list | None = None) -> list:
    """A diffusion strip of devices sharing source/drain.

    x_cols: x of columns D0 G0 D1 G1 ... Dn (diffusion and gate columns alternate).
    nets:   net of each diffusion column; prefix '~' = shared diffusion without a contact.
    gates:  gate net of each gate column.
    widths: channel width of each gate column (nm); the strip is aligned on y0 from above
            (top_aligned: Activ spans y0-W..y0) or from below (y0..y0+W).
    Steps in width happen at contacted diffusion columns; contacts sit where all neighbours overlap.
    """
    L = [nm(t.L)] * len(gates) if lengths is None else lengths
    span = lambda w: (y0 - w, y0) if top_aligned else (y0, y0 + w)
    out = []
    half_c = nm(t.cont) // 2 + nm(t.act_enc_cont)
    for i, g in enumerate(gates):
        xl, xg, xr = x_cols[2 * i], x_cols[2 * i + 1], x_cols[2 * i + 2]
        a, b = span(widths[i])
        left = xl - half_c if i == 0 else xl
        right = xr + half_c if i == len(gates) - 1 else xr
        # where a narrower neighbour steps the strip, this device's part still reaches Act.c past its gate
        ext = L[i] // 2 + nm(t.sd_ext)
        if i > 0 and widths[i - 1] < widths[i]:
            left = min(left, xg - ext)
        if i < len(gates) - 1 and widths[i + 1] < widths[i]:
            right = max(right, xg + ext)
        if i == 0 and nets[0].startswith("~"):
            left = xg - L[i] // 2 - nm(t.sd_ext)
        if i == len(gates) - 1 and nets[-1].startswith("~"):
            right = xg + L[i] // 2 + nm(t.sd_ext)
        out.append(("Activ", Rect(left, a, right, b), None))
        out.append(("GatPoly", Rect(xg - L[i] // 2, a - nm(t.endcap), xg - L[i] // 2 + L[i], b + nm(t.endcap)), g))
    for j, net in enumerate(nets):
        if net.startswith("~"):
            continue
        near = [widths[k] for k in (j - 1, j) if 0 <= k < len(gates)]
        a, b = span(min(near))
        out += contact_stack(t, x_cols[2 * j], a, b, net)
    return out
