"""Issue 3, levels 2 and 3: every registered cell in the kit's DRC and LVS, then every cell in
abutment arrays -- one test collects fimora.cells.names(), so a new cell is checked without
anyone adding a test. Plus: the gate fails on a broken cell, GDS is reproducible, committed
views are current."""
import hashlib
import subprocess
import sys

import klayout.db as db
import pytest

from fimora import cells, pdk, signoff


@pytest.fixture(scope="module")
def gate():
    return signoff.gate(cells.names(), arrays=True)


@pytest.mark.slow
def test_every_cell_drc_lvs_and_arrays(gate):
    bad = [f"{r.name}: DRC {r.drc.violations if r.drc else None}, LVS {r.lvs.match if r.lvs else None} {r.error}"
           for r in gate["cells"] if not r.ok]
    assert not bad, "\n".join(bad)
    assert {r.name for r in gate["cells"]} == set(cells.names())
    bad = [f"abut_{c}: {d.violations}" for c, _, d, _ in gate["arrays"] if not d.clean]
    assert not bad, "\n".join(bad)
    assert len(gate["arrays"]) == len(cells.names())


@pytest.mark.slow
def test_committed_views_are_current(gate):
    """The gate regenerated every cell's CDL, LEF and Verilog in build/: the committed ones match."""
    stale = []
    for n in cells.names():
        for ext, folder in (("cdl", "cdl"), ("lef", "lef"), ("v", "verilog")):
            built = (pdk.BUILD / "cells" / n / f"{n}.{ext}").read_text()
            committed = pdk.ROOT / folder / f"{n}.{ext}"
            if not committed.exists() or committed.read_text() != built:
                stale.append(f"{folder}/{n}.{ext}")
    assert not stale, f"stale views (run `fimora cell all`): {stale}"


def _gds_hash(name):
    code = ("import sys, hashlib; from fimora.views.cellviews import build_cell;"
            f"r = build_cell('{name}', views=False); print(hashlib.sha256(open(r['gds'],'rb').read()).hexdigest())")
    return subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True).stdout.strip()


@pytest.mark.parametrize("name", ["tdc_dly_x1", "maj3"])
def test_same_cell_twice_gives_identical_gds(name):
    assert _gds_hash(name) == _gds_hash(name)


def _broken(name, what):
    """A copy of a signed-off cell with one deliberate fault, in build/tests/."""
    from fimora.views.cellviews import build_cell
    r = build_cell(name, views=False)
    ly = db.Layout()
    ly.read(str(r["gds"]))
    c = ly.cell(name)
    m1 = ly.find_layer(8, 0)
    if what == "space":
        # a Metal1 box one grid step closer than M1.b to the cell's output strap
        from fimora import rules
        s = round(rules.load().v("M1.b") * 1000) - 5
        reg = db.Region(c.shapes(m1)).merged()
        strap = max((p.bbox() for p in reg.each() if p.bbox().height() > 1000 and p.bbox().width() < 400
                     and p.bbox().top < 3500), key=lambda b: b.left)
        c.shapes(m1).insert(db.Box(strap.right + s, strap.bottom, strap.right + s + 160, strap.bottom + 600))
    elif what == "label":
        txt = ly.find_layer(8, 25)
        for s in list(c.shapes(txt).each()):
            if s.text.string == "A":
                c.shapes(txt).erase(s)
    out = pdk.build_dir("tests", f"broken_{what}")
    gds = out / f"{name}.gds"
    ly.write(str(gds))
    return gds, r["cdl"], out


@pytest.mark.slow
def test_gate_reports_a_spacing_one_grid_step_short():
    gds, _, out = _broken("tdc_dly_x1", "space")
    res = signoff.drc(gds, out / "drc")
    assert not res.clean and "M1.b" in res.violations


@pytest.mark.slow
def test_gate_reports_a_missing_label():
    gds, cdl, out = _broken("tdc_dly_x1", "label")
    assert not signoff.lvs(gds, cdl, out / "lvs").match
    # and the unbroken cell matches, so it is the label that failed it
    from fimora.views.cellviews import build_cell
    r = build_cell("tdc_dly_x1", views=False)
    assert signoff.lvs(r["gds"], r["cdl"], out / "lvs_ok").match


@pytest.mark.parametrize("args,text", [(("cell", "nosuch"), "unknown cell 'nosuch': valid cells are"),
                                       (("cell", "ckbuf", "--drive", "3"), "valid drives are 4, 8, 16"),
                                       (("check", "tdc_dly_x1,nosuch"), "unknown cell 'nosuch'"),
                                       (("proof", "nosuch"), "unknown bench(es) nosuch")])
def test_bad_cell_or_drive_is_one_line(run_fimora, args, text):
    p = run_fimora(*args, check=False)
    assert p.returncode == 2 and "Traceback" not in p.stderr
    err = [l for l in p.stderr.strip().splitlines() if l.startswith("fimora: error")]
    assert len(err) == 1 and text in err[0], p.stderr
