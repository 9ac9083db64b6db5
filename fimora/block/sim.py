"""Icarus testbenches of the blocks (rtl/tb/), with the fimora wrappers and simulation models."""
from __future__ import annotations

import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from .. import pdk as _pdk
from ..errors import FimoraError
from . import design as _d


@dataclass
class SimResult:
    passed: bool
    summary: str      # the testbench's PASS/FAIL line
    log: str
    seconds: float


def run(name: str, workdir: Path, rtl: Path | None = None, defines: dict | None = None) -> SimResult:
    """Compile and run the block's testbench; `rtl` replaces rtl/<name>.v (e.g. a mutant)."""
    d = _d.design(name)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    srcs = [d.tb, Path(rtl) if rtl else d.rtl, _d.cells_rtl("fimora"), _d.models()]
    if d.sim_needs_kit:
        srcs.append(_d.kit_verilog())
    args = [_pdk.tool("iverilog"), "-g2012", "-s", f"tb_{name}", "-o", str(workdir / "tb.vvp")]
    args += [f"-D{k}={v}" for k, v in (defines or {}).items()]
    t0 = time.time()
    p = subprocess.run(args + [str(s) for s in srcs], capture_output=True, text=True)
    if p.returncode != 0:
        # the kit's Verilog makes Icarus print "sorry: ifnone ..." lines; keep only errors
        err = [l for l in p.stderr.splitlines() if "sorry:" not in l and "warning" not in l.lower()]
        raise FimoraError(f"iverilog failed on {name}: {' | '.join(err[:3])}")
    p = subprocess.run([_pdk.tool("vvp"), "-n", str(workdir / "tb.vvp")], capture_output=True, text=True,
                       cwd=workdir, timeout=600)
    log = p.stdout + p.stderr
    (workdir / "sim.log").write_text(log)
    lines = [l for l in log.splitlines() if l.startswith(("PASS", "FAIL"))]
    summary = lines[-1] if lines else "FAIL: no verdict from the testbench"
    passed = p.returncode == 0 and summary.startswith("PASS") and not any(l.startswith("FAIL") for l in lines)
    return SimResult(passed, summary, log, time.time() - t0)
