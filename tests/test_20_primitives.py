"""Issue 3, level 1: the PCells alone, in the kit's DRC, for a sweep of W, L and fingers.

All variants go into one GDS (one DRC run): each in a row of its own (rails, ties, wells),
an NMOS and a PMOS of the variant in the row's bands; poly contacts and vias in rows too."""
import itertools

import klayout.db as db
import pytest

from fimora import pdk, signoff
from fimora.layout import pcells
from fimora.layout.geom import nm
from fimora.layout.tech import row as _row

SWEEP = list(itertools.product((0.3, 0.5, 0.74, 0.96), (1, 2, 3, 4), (0.13, 0.5)))


def _layout():
    pcells.library()
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("prim_sweep")
    H = nm(_row().height)
    y = 0
    for w, nf, l in SWEEP:
        n = ly.create_cell("MOS", pcells.LIB_NAME, {"kind": "n", "w": w * nf, "l": l, "nf": nf})
        p = ly.create_cell("MOS", pcells.LIB_NAME, {"kind": "p", "w": w * nf, "l": l, "nf": nf})
        sites = -(-max(n.bbox().right, p.bbox().right) // nm(_row().site)) + 1
        r = ly.create_cell("Row", pcells.LIB_NAME, {"sites": sites})
        for c in (r, n, p):
            top.insert(db.CellInstArray(c.cell_index(), db.Trans(0, y)))
        y += 2 * H                     # rows apart: each variant is checked alone
    # a poly contact and a Via1 on their own, in the middle band of a row
    for name in ("PolyContact", "Via1"):
        r = ly.create_cell("Row", pcells.LIB_NAME, {"sites": 3})
        c = ly.create_cell(name, pcells.LIB_NAME, {})
        top.insert(db.CellInstArray(r.cell_index(), db.Trans(0, y)))
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(720, y + nm(_row().input_pin_y))))
        y += 2 * H
    return ly, top


@pytest.mark.slow
def test_pcell_sweep_is_drc_clean():
    ly, top = _layout()
    out = pdk.build_dir("tests", "primitives")
    gds = out / "prim_sweep.gds"
    ly.write(str(gds))
    res = signoff.drc(gds, out / "drc")
    assert res.ok_run
    assert res.violations == {}, res.violations


def test_pcells_are_registered():
    lib = pcells.library()
    names = set(lib.layout().pcell_names())
    assert {"MOS", "Row", "PolyContact", "Via1", "Pin"} <= names
    ly = db.Layout()
    c = ly.create_cell("MOS", pcells.LIB_NAME, {"kind": "n", "w": 1.0, "nf": 2, "l": 0.13})
    act = ly.find_layer(1, 0)
    # two fingers of 0.5 um: the Activ is 0.5 um tall
    assert c.bbox_per_layer(act).height() == 500
