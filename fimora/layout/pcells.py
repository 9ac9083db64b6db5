"""fimora's own PCells, registered as the KLayout library "fimora" (so they open in the GUI too:
`import fimora.layout.pcells` in a macro). Each PCell draws with the same primitives the cell
generator uses, so a primitive checked alone is the primitive inside every cell."""
from __future__ import annotations

import klayout.db as db

from . import primitives as prim
from .geom import Rect, nm
from .tech import layer, row as _row, tech as _tech

LIB_NAME = "fimora"


def _grow_to_area(shapes: list, areas: dict) -> list:
    """Lengthen (in y, about the centre) every shape of a layer in `areas` to that minimum area."""
    g = nm(_tech().grid)
    out = []
    for lname, r, net in shapes:
        if lname in areas:
            need = -(-int(areas[lname] * 1e6) // r.w)
            if r.h < need:
                grow = -(-(need - r.h) // (2 * g)) * g
                r = Rect(r.x0, r.y0 - grow, r.x1, r.y1 + grow)
        out.append((lname, r, net))
    return out


def _put(cell: db.Cell, shapes: list):
    ly = cell.layout()
    for lname, r, _net in shapes:
        cell.shapes(ly.layer(*layer(lname))).insert(db.Box(r.x0, r.y0, r.x1, r.y1))


def mos_shapes(kind: str, w: float, l: float, nf: int, y0: int | None = None) -> list:
    """A stand-alone transistor: nf fingers, every source/drain contacted, Metal1 strips and gate
    poly grown to their minimum areas (M1.d, Gat.e) -- inside a cell the router does that."""
    t, row = _tech(), _row()
    L = nm(l)
    u = nm(t.u)
    step = -(-(L // 2 + nm(t.cont_gate) + nm(t.cont) // 2) // u) * u
    xs = [nm(t.edge) + k * step for k in range(2 * nf + 1)]
    nets = ["S" if k % 2 == 0 else "D" for k in range(nf + 1)]
    top = kind == "n"
    if y0 is None:
        y0 = nm(row.nmos_band[1]) if top else nm(row.pmos_band[0])
    shapes = prim.chain(t, xs, nets, ["G"] * nf, y0, [nm(w / nf)] * nf, top, [L] * nf)
    return _grow_to_area(shapes, {"Metal1": t.m1_area, "GatPoly": t.poly_area})


class MOS(db.PCellDeclarationHelper):
    """sg13_lv_nmos / sg13_lv_pmos with fingers and shared diffusion, in the row's device band."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "n or p", default="n")
        self.param("w", self.TypeDouble, "total W (um)", default=0.74)
        self.param("l", self.TypeDouble, "L (um)", default=0.13)
        self.param("nf", self.TypeInt, "fingers", default=1)

    def display_text_impl(self):
        return f"sg13_lv_{self.kind}mos W={self.w} L={self.l} nf={self.nf}"

    def produce_impl(self):
        _put(self.cell, mos_shapes(self.kind, self.w, self.l, self.nf))


class Row(db.PCellDeclarationHelper):
    """Row furniture for `sites` sites: rails with substrate and well ties, pSD, NWell, outline."""

    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "width in sites", default=4)

    def display_text_impl(self):
        return f"row {self.sites} sites"

    def produce_impl(self):
        from .build import furniture
        t, row = _tech(), _row()
        W = self.sites * nm(row.site)
        _put(self.cell, furniture(t, row, W))
        self.cell.shapes(self.layout.layer(*layer("prBoundary"))).insert(db.Box(0, 0, W, nm(row.height)))


class PolyContact(db.PCellDeclarationHelper):
    """Cont on GatPoly with its poly and Metal1 pads."""

    def __init__(self):
        super().__init__()

    def produce_impl(self):
        t = _tech()
        _put(self.cell, _grow_to_area(prim.poly_contact(t, 0, 0, "n"), {"Metal1": t.m1_area, "GatPoly": t.poly_area}))


class Via1(db.PCellDeclarationHelper):
    """Via1 with its Metal1 and Metal2 pads."""

    def __init__(self):
        super().__init__()

    def produce_impl(self):
        t = _tech()
        _put(self.cell, _grow_to_area(prim.via1(t, 0, 0, "n"), {"Metal1": t.m1_area, "Metal2": t.m2_area}))


class Pin(db.PCellDeclarationHelper):
    """A Metal1 pin: drawing, pin shape (8/2) and the LVS label (8/25) on it."""

    def __init__(self):
        super().__init__()
        self.param("name", self.TypeString, "pin name", default="A")
        self.param("w", self.TypeDouble, "width (um)", default=0.26)
        self.param("h", self.TypeDouble, "height (um)", default=0.6)

    def produce_impl(self):
        b = db.Box(0, 0, nm(self.w), nm(self.h))
        for lname in ("Metal1", "Metal1.pin"):
            self.cell.shapes(self.layout.layer(*layer(lname))).insert(b)
        self.cell.shapes(self.layout.layer(*layer("Metal1.text"))).insert(db.Text(self.name, db.Trans(b.center().x, b.center().y)))


class FimoraLib(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "fimora PCells for IHP SG13G2"
        for name, cls in (("MOS", MOS), ("Row", Row), ("PolyContact", PolyContact), ("Via1", Via1), ("Pin", Pin)):
            self.layout().register_pcell(name, cls())
        self.register(LIB_NAME)


_lib = None


def library() -> db.Library:
    global _lib
    if _lib is None:
        _lib = FimoraLib()
    return _lib
