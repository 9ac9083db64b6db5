"""After routing: parasitics and netlists from OpenROAD, then the kit's own DRC and LVS.

* openroad on 6_final.odb: extract_parasitics (the platform's RCX rules) -> SPEF for STA,
  write_verilog, and write_cdl -include_fillers (decap fillers hold transistors).
* LVS netlist = that CDL + the kit cells' CDL + the fimora cells' CDLs, concatenated.
* Kit DRC: run_drc.py --no_density (a small unfilled block fails only the density rules),
  every other rule on; verdict from its .lyrdb, nothing filtered.
* Kit LVS: run_lvs.py --run_mode=deep; it exits 0 on a mismatch, so the verdict is read from
  its log ("Congratulations! Netlists match").
"""
from __future__ import annotations

import re
import subprocess
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import pdk as _pdk
from ..errors import FimoraError
from . import design as _d


@dataclass
class Check:
    passed: bool
    seconds: float
    log: Path
    detail: str = ""
    counts: Counter = field(default_factory=Counter)


def post_route(name: str, odb: Path, sdc: Path, libs: list, cdl_masters: list, outdir: Path) -> dict:
    """SPEF, Verilog and CDL of the routed block; returns their paths."""
    outdir = Path(outdir).resolve()
    odb, sdc = Path(odb).resolve(), Path(sdc).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    plat = _d.platform_dir()
    out = {"spef": outdir / f"{name}.spef", "v": outdir / f"{name}.v", "cdl": outdir / f"{name}_block.cdl"}
    tcl = [f"read_db {odb}"] + [f"read_liberty {l}" for l in libs] + [
        f"read_sdc {sdc}", f"source {plat / 'setRC.tcl'}",
        f"extract_parasitics -ext_model_file {plat / 'rcx_patterns.rules'}",
        f"write_spef {out['spef']}", f"write_verilog {out['v']}",
        f"write_cdl -include_fillers -masters {{{' '.join(map(str, cdl_masters))}}} {out['cdl']}",
    ]
    (outdir / "post.tcl").write_text("\n".join(tcl) + "\n")
    p = subprocess.run([_pdk.tool("openroad"), "-no_init", "-no_splash", "-exit", str(outdir / "post.tcl")],
                       capture_output=True, text=True, cwd=outdir)
    (outdir / "post.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not all(f.is_file() for f in out.values()):
        err = [l for l in (p.stdout + p.stderr).splitlines() if "ERROR" in l or "Error" in l]
        raise FimoraError(f"openroad post-route failed on {name}: {' | '.join(err[:2])} (log: {_d.rel(outdir / 'post.log')})")
    return out


def lvs_netlist(block_cdl: Path, cell_cdls: list, out: Path) -> Path:
    parts = [Path(block_cdl).read_text()] + [f"\n* ---- {c}\n" + Path(c).read_text() for c in cell_cdls]
    return _pdk.atomic_write(out, "\n".join(parts))


def drc(gds: Path, top: str, run_dir: Path) -> Check:
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    script = _pdk.klayout_tech() / "drc" / "run_drc.py"
    t0 = time.time()
    p = subprocess.run([_pdk.kit_python(), str(script), f"--path={Path(gds).resolve()}", f"--run_dir={run_dir}",
                        f"--topcell={top}", "--no_density"], capture_output=True, text=True, cwd=run_dir)
    log = run_dir / "drc.log"
    log.write_text(p.stdout + p.stderr)
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise FimoraError(f"kit DRC wrote no .lyrdb for {top} (exit {p.returncode}; log: {_d.rel(log)})")
    import klayout.rdb as rdb
    counts = Counter()
    for f in dbs:
        db = rdb.ReportDatabase("")
        db.load(str(f))
        for item in db.each_item():
            counts[db.category_by_id(item.category_id()).name()] += 1
    detail = ", ".join(f"{k} x{v}" for k, v in counts.most_common(8)) or "clean"
    return Check(not counts and p.returncode == 0, time.time() - t0, log, detail, counts)


def lvs(gds: Path, cdl: Path, top: str, run_dir: Path) -> Check:
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    script = _pdk.klayout_tech() / "lvs" / "run_lvs.py"
    t0 = time.time()
    p = subprocess.run([_pdk.kit_python(), str(script), f"--layout={Path(gds).resolve()}",
                        f"--netlist={Path(cdl).resolve()}", f"--run_dir={run_dir}", f"--topcell={top}",
                        "--run_mode=deep"], capture_output=True, text=True, cwd=run_dir)
    log = run_dir / "lvs.log"
    text = p.stdout + p.stderr
    log.write_text(text)
    ok = "Congratulations! Netlists match" in text
    detail = "netlists match" if ok else next(
        (l.strip() for l in text.splitlines() if re.search(r"don't match|mismatch|ERROR", l)), f"no match (exit {p.returncode})")
    return Check(ok, time.time() - t0, log, detail)
