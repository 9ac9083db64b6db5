"""The sign-off gate: the kit's own DRC and LVS, run as the kit ships them.

DRC: run_drc.py --no_density (a lone cell may only drop the chip-level density rules; the extra
rules stay ON). Violations are read from the .lyrdb it writes. LVS: run_lvs.py; it exits 0 on a
mismatch, so the verdict is read from its log ('Congratulations! Netlists match').
"""
from __future__ import annotations

import glob
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import pdk as _pdk

LVS_PASS = re.compile(r"Congratulations! Netlists match")


@dataclass
class DrcResult:
    violations: dict = field(default_factory=dict)     # rule -> count
    seconds: float = 0.0
    run_dir: str = ""
    ok_run: bool = True                                # the deck ran to completion

    @property
    def clean(self) -> bool:
        return self.ok_run and not self.violations


@dataclass
class LvsResult:
    match: bool
    seconds: float
    run_dir: str
    detail: str = ""


def drc(gds: Path, run_dir: Path, topcell: str | None = None, timeout: float = 1800) -> DrcResult:
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    cmd = [_pdk.kit_python(), str(_pdk.klayout_tech() / "drc/run_drc.py"), f"--path={gds}",
           f"--run_dir={run_dir}", "--no_density"]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    t0 = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout, cwd=run_dir)
    (run_dir / "run_drc.out").write_text(p.stdout + p.stderr)
    res = DrcResult(seconds=time.time() - t0, run_dir=str(run_dir))
    dbs = sorted(glob.glob(str(run_dir / "*.lyrdb")))
    if not dbs:
        res.ok_run = False
        res.violations = {"<deck did not run: see run_drc.out>": 1}
        return res
    res.violations = read_lyrdb(dbs)
    return res


def read_lyrdb(paths) -> dict:
    import klayout.rdb as rdb
    out = {}
    for path in paths:
        db = rdb.ReportDatabase("")
        db.load(path)
        for item in db.each_item():
            name = db.category_by_id(item.category_id()).name()
            out[name] = out.get(name, 0) + 1
    return dict(sorted(out.items()))


def lvs(gds: Path, cdl: Path, run_dir: Path, topcell: str | None = None, deep: bool = False,
        timeout: float = 1800) -> LvsResult:
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [_pdk.kit_python(), str(_pdk.klayout_tech() / "lvs/run_lvs.py"), f"--layout={gds}",
           f"--netlist={cdl}", f"--run_dir={run_dir}"]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    if deep:
        cmd.append("--run_mode=deep")
    t0 = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout, cwd=run_dir)
    log = p.stdout + p.stderr
    (run_dir / "run_lvs.out").write_text(log)
    ok = bool(LVS_PASS.search(log))
    detail = "" if ok else next((ln.strip() for ln in log.splitlines() if re.search(r"(?i)error|mismatch|fail", ln)), "no match line")
    return LvsResult(ok, time.time() - t0, str(run_dir), detail[-200:])


# ---------------------------------------------------------------------------------------------
# The gate: every cell alone (DRC + LVS), then abutment arrays (DRC), in parallel, with progress.

KIT_NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_dfrbp_1")   # kit cells placed beside ours in the arrays


@dataclass
class CellResult:
    name: str
    sites: int = 0
    width: float = 0.0
    drc: DrcResult | None = None
    lvs: LvsResult | None = None
    seconds: float = 0.0
    error: str = ""

    @property
    def ok(self) -> bool:
        return not self.error and self.drc is not None and self.drc.clean and self.lvs is not None and self.lvs.match


def check_cell(name: str) -> CellResult:
    """Generate one cell into build/cells/<name>/ and sign it off."""
    from .views.cellviews import build_cell
    t0 = time.time()
    res = CellResult(name)
    try:
        b = build_cell(name, views=False)
        res.sites, res.width = b["sites"], b["width"]
        run = _pdk.build_dir("signoff", name)
        res.drc = drc(b["gds"], run / "drc")
        res.lvs = lvs(b["gds"], b["cdl"], run / "lvs")
    except Exception as e:          # reported per cell, the gate goes on with the others
        res.error = f"{type(e).__name__}: {e}"
    res.seconds = time.time() - t0
    return res


def kit_layout():
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(_pdk.stdcell() / "gds/sg13g2_stdcell.gds"))
    return ly


def array_layout(centre: str, partners: list, out: Path) -> int:
    """One array GDS around `centre`: three rows (the middle one upright, the two others mirrored
    in Y so they share its VDD and VSS rails); each row runs  c d c' d'  for every partner d
    (' = flipped in X), so every edge of c meets every edge of every d. Kit partners are placed
    by reference from the kit GDS (this file lives in build/ only). Returns the instance count."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(f"abut_{centre}")
    kit = None
    cells, widths = {}, {}
    for n in [centre] + [p for p in partners if p != centre]:
        if n.startswith("sg13g2_"):
            kit = kit or kit_layout()
            src = kit.cell(n)
            dst = ly.create_cell(n)
            dst.copy_tree(src)
            prb = src.bbox_per_layer(kit.find_layer(189, 4))
            widths[n] = prb.width()
        else:
            tmp = kdb.Layout()
            tmp.read(str(_pdk.BUILD / "cells" / n / f"{n}.gds"))
            src = tmp.cell(n)
            dst = ly.create_cell(n)
            dst.copy_tree(src)
            widths[n] = src.bbox_per_layer(tmp.find_layer(189, 4)).width()
        cells[n] = dst
    H = 3780
    seq = []
    for d in partners:
        seq += [(centre, False), (d, False), (centre, True), (d, True)]
    count = 0
    for row, (oy, mirror, order) in enumerate(((0, False, seq), (2 * H, True, seq[::-1]), (0, True, seq[1:] + seq[:1]))):
        x = 0
        for n, flip in order:
            w = widths[n]
            if mirror and flip:
                tr = kdb.Trans(kdb.Trans.R180, x + w, oy)
            elif mirror:
                tr = kdb.Trans(kdb.Trans.M0, x, oy)
            elif flip:
                tr = kdb.Trans(kdb.Trans.M90, x + w, oy)
            else:
                tr = kdb.Trans(kdb.Trans.R0, x, oy)
            top.insert(kdb.CellInstArray(cells[n].cell_index(), tr))
            x += w
            count += 1
    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out), opt)
    return count


def check_array(centre: str, partners: list) -> tuple:
    t0 = time.time()
    run = _pdk.build_dir("signoff", "arrays", centre)
    gds = run / f"abut_{centre}.gds"
    n = array_layout(centre, partners, gds)
    return centre, n, drc(gds, run / "drc"), time.time() - t0


def gate(names: list, arrays: bool = True, jobs: int = 0, progress=print) -> dict:
    """Sign off `names` (cells alone, then arrays). Returns {'cells': [...], 'arrays': [...]}."""
    from concurrent.futures import ProcessPoolExecutor, as_completed
    jobs = jobs or _pdk.cpus()
    results, arr = [], []
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        futs = {ex.submit(check_cell, n): n for n in names}
        for i, f in enumerate(as_completed(futs), 1):
            r = f.result()
            results.append(r)
            drc_s = "clean" if r.drc and r.drc.clean else (f"{sum(r.drc.violations.values())} violations" if r.drc else "not run")
            lvs_s = "match" if r.lvs and r.lvs.match else ("MISMATCH" if r.lvs else "not run")
            progress(f"[{i}/{len(names)}] {r.name}: DRC {drc_s}, LVS {lvs_s} ({r.seconds:.0f} s)"
                     + (f" ERROR {r.error}" if r.error else ""))
        if arrays:
            good = [r.name for r in results if r.ok]
            partners = sorted(good) + list(KIT_NEIGHBOURS)
            futs = {ex.submit(check_array, c, partners): c for c in sorted(good)}
            for i, f in enumerate(as_completed(futs), 1):
                c, n, d, sec = f.result()
                arr.append((c, n, d, sec))
                progress(f"[array {i}/{len(futs)}] abut_{c} ({n} instances): DRC "
                         f"{'clean' if d.clean else d.violations} ({sec:.0f} s)")
    results.sort(key=lambda r: r.name)
    arr.sort()
    _save_results(results)
    return {"cells": results, "arrays": arr}


def _save_results(results: list):
    """build/signoff/results.json: the verdict of each cell signed off so far (reports read it)."""
    import json
    path = _pdk.BUILD / "signoff" / "results.json"
    old = json.loads(path.read_text()) if path.exists() else {}
    for r in results:
        old[r.name] = {"sites": r.sites, "width": r.width,
                       "drc": "clean" if r.drc and r.drc.clean else (r.drc.violations if r.drc else r.error),
                       "lvs": "match" if r.lvs and r.lvs.match else ("MISMATCH" if r.lvs else "-")}
    _pdk.atomic_write(path, json.dumps(old, indent=1, sort_keys=True) + "\n")


def kit_sites(name: str) -> int | None:
    text = (_pdk.stdcell() / "lef/sg13g2_stdcell.lef").read_text()
    m = re.search(rf"MACRO {re.escape(name)}\b.*?SIZE ([\d.]+) BY", text, re.S)
    return int(round(float(m.group(1)) / 0.48)) if m else None


def report(res: dict, command: str) -> str:
    from . import cells as _cells
    L = ["# Sign-off", "", f"Made by `{command}`: kit DRC (`run_drc.py --no_density`, extra rules on) and kit LVS "
         "(`run_lvs.py`, verdict read from its log) on every cell; abutment arrays (each cell beside itself, every "
         "other fimora cell and kit cells " + ", ".join(KIT_NEIGHBOURS) + ", flipped in X, in three rows mirrored "
         "in Y sharing rails) in kit DRC. Nothing is waived.", "",
         "| cell | sites | area um2 | kit cell beside it | kit sites | DRC | LVS | s |", "|---|---|---|---|---|---|---|---|"]
    for r in res["cells"]:
        peer = _cells.get(r.name).kit_peer or "-"
        ks = kit_sites(peer) if peer != "-" else None
        drc_s = "clean" if r.drc and r.drc.clean else (", ".join(f"{k} {v}" for k, v in r.drc.violations.items()) if r.drc else r.error)
        lvs_s = "match" if r.lvs and r.lvs.match else ("MISMATCH" if r.lvs else "-")
        L.append(f"| {r.name} | {r.sites} | {r.width * 3.78:.2f} | {peer} | {ks or '-'} | {drc_s} | {lvs_s} | {r.seconds:.0f} |")
    if res["arrays"]:
        L += ["", "| array | instances | DRC | s |", "|---|---|---|---|"]
        for c, n, d, sec in res["arrays"]:
            L.append(f"| abut_{c} | {n} | {'clean' if d.clean else ', '.join(f'{k} {v}' for k, v in d.violations.items())} | {sec:.0f} |")
    ok = all(r.ok for r in res["cells"]) and all(d.clean for _, _, d, _ in res["arrays"])
    L += ["", f"Result: {'all signed off' if ok else 'FAILED'} "
              f"({sum(r.ok for r in res['cells'])}/{len(res['cells'])} cells, "
              f"{sum(d.clean for _, _, d, _ in res['arrays'])}/{len(res['arrays'])} arrays clean)."]
    return "\n".join(L) + "\n"
