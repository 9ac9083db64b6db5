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
