"""Drawing values derived from rules.json, and the kit's layer numbers read from its .lyp.

Everything the generator draws is a field of Tech; each field says which rules it comes from.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from functools import lru_cache

from .. import pdk as _pdk, row as _row, rules as _rules

LAYER_NAMES = ("Activ", "GatPoly", "Cont", "Metal1", "Metal2", "Via1", "pSD", "NWell", "prBoundary")


@lru_cache(None)
def layers() -> dict:
    """{'Metal1': (8, 0), 'Metal1.pin': (8, 2), 'Metal1.text': (8, 25), ...} from the kit's sg13g2.lyp."""
    text = (_pdk.klayout_tech() / "sg13g2.lyp").read_text()
    out = {}
    for name, src in re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+/\d+)", text):
        l, d = src.split("/")
        out[name] = (int(l), int(d))
        if name.endswith(".drawing"):
            out[name[:-len(".drawing")]] = (int(l), int(d))
    return out


def layer(name: str) -> tuple:
    if name == "prBoundary":
        name = "prBoundary.boundary"
    return layers()[name]


def _g(x: float, grid: float) -> float:
    return round(round(x / grid) * grid, 4)


def _up(x: float, step: float) -> float:
    return round(math.ceil(round(x / step, 6)) * step, 4)


@dataclass
class Tech:
    grid: float
    u: float            # router / placement unit
    L: float            # drawn gate length (Gat.a1 / Gat.a2 for the 1.2 V devices)
    # widths
    poly_w: float; m1_w: float; m2_w: float; cont: float; via1: float
    # spaces
    poly_s: float; m1_s: float; m1_s_wide: float; m1_wide: float
    m2_s: float; m2_s_wide: float; m2_wide: float
    cont_s: float; via1_s: float; act_s: float
    # enclosures and clearances
    act_enc_cont: float; poly_enc_cont: float; m1_end_cont: float; m1_side_cont: float
    m1_end_via1: float; m2_end_via1: float
    cont_gate: float     # Cont on Activ to GatPoly (Cnt.f)
    pcont_act: float     # Cont on GatPoly to Activ (Cnt.e)
    poly_act: float      # GatPoly to Activ (Gat.d)
    endcap: float        # GatPoly over Activ end cap (Gat.c)
    sd_ext: float        # Activ past a gate without contact (Act.c)
    # areas
    m1_area: float; m2_area: float; poly_area: float; act_area: float
    # placement pitches (multiples of u)
    cg: float            # contact column to gate column
    gg: float            # gate to gate with shared uncontacted diffusion
    cc: float            # contact column to contact column across a diffusion break
    edge: float          # contact column to the cell edge

    @property
    def pad_m1_cont(self):   # Metal1 over a Cont: endcap enclosure on all sides (square pad)
        return self.cont + 2 * self.m1_end_cont

    @property
    def pad_poly(self):      # GatPoly under a poly Cont
        return self.cont + 2 * self.poly_enc_cont

    @property
    def pad_m1_via1(self):
        return self.via1 + 2 * self.m1_end_via1

    @property
    def pad_m2_via1(self):
        return self.via1 + 2 * self.m2_end_via1


@lru_cache(None)
def tech(source: str | None = None) -> Tech:
    r = _rules.load()
    g = r.grid
    L = max(r.v("Gat.a1"), r.v("Gat.a2"))
    cg = _g(L / 2 + r.v("Cnt.f") + r.v("Cnt.a") / 2, g)
    # the unit divides cg, lies on the grid and is no wider than the narrowest wire (so node squares join)
    n = next(n for n in range(1, 20) if abs(cg / n / g - round(cg / n / g)) < 1e-9 and cg / n <= r.v("Gat.a"))
    u = _g(cg / n, g)
    return Tech(
        grid=g, u=u, L=L,
        poly_w=r.v("Gat.a"), m1_w=r.v("M1.a"), m2_w=r.v("M2.a"), cont=r.v("Cnt.a"), via1=r.v("V1.a"),
        poly_s=r.v("Gat.b"), m1_s=r.v("M1.b"), m1_s_wide=r.v("M1.e"), m1_wide=r.k("M1_e_w"),
        m2_s=r.v("M2.b"), m2_s_wide=r.v("M2.e"), m2_wide=r.k("Mn_e_w"),
        cont_s=r.v("Cnt.b"), via1_s=r.v("V1.b"), act_s=r.v("Act.b"),
        act_enc_cont=r.v("Cnt.c"), poly_enc_cont=r.v("Cnt.d"), m1_end_cont=r.v("M1.c1"), m1_side_cont=r.v("M1.c"),
        m1_end_via1=r.v("V1.c1"), m2_end_via1=r.v("M2.c1"),
        cont_gate=r.v("Cnt.f"), pcont_act=r.v("Cnt.e"), poly_act=r.v("Gat.d"), endcap=r.v("Gat.c"),
        sd_ext=r.v("Act.c"),
        m1_area=r.v("M1.d"), m2_area=r.v("M2.d"), poly_area=r.v("Gat.e"), act_area=r.v("Act.d"),
        cg=cg, gg=_up(L + r.v("Gat.b"), u),
        cc=_up(r.v("Cnt.a") + 2 * r.v("Cnt.c") + r.v("Act.b"), u),
        edge=_up(r.v("Cnt.a") / 2 + r.v("Cnt.c") + r.v("Act.b") / 2, u),
    )


def row():
    return _row.build(_rules.load())
