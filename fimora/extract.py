"""Parasitic extraction of a cell's GDS: Magic (the kit's ihp-sg13g2.magicrc, R and C) by
default, klayout-pex (`--pex kpex`, its own Python 3.12 venv, `make kpex`) as the alternative.
Output stays in build/extract/<tool>/<cell>-<hash of the GDS>/; the subckt keeps the cell's name."""
from __future__ import annotations

import os
import re
import subprocess
import time
from pathlib import Path

from . import pdk as _pdk
from .errors import FimoraError

TOOLS = ("magic", "kpex")
KPEX_VENV = _pdk.ROOT / ".venv-kpex"

def magic_tcl(gds, top: str, out, netlist, resistance: bool = True, ports: bool = True) -> str:
    """The Magic script: read the GDS, extract `top` (C, and R with `resistance`), write SPICE.
    ports: make every labelled net a port (a cell); a routed block keeps its own ports."""
    s = [f"gds read {gds}", f"load {top}", "select top cell"] + (["port makeall"] if ports else [])
    s += [f"extract path {out}"] + (["extract do resistance"] if resistance else []) + ["extract all"]
    if resistance:
        s += ["ext2sim labels on", "ext2sim", "extresist tolerance 10", "extresist all"]
    s += ["ext2spice lvs", "ext2spice cthresh 0"] + (["ext2spice extresist on"] if resistance else [])
    return "\n".join(s + [f"ext2spice -o {netlist}", "quit -noprompt"]) + "\n"


def _digest(gds: Path) -> str:
    import hashlib
    return hashlib.sha256(Path(gds).read_bytes()).hexdigest()[:12]


def extract(cell: str, gds: Path, tool: str = "magic", cdl: Path | None = None) -> Path:
    """Extract `cell` from `gds`; returns the netlist. Keyed by the GDS's content: the same layout
    is extracted once (build/extract/<tool>/<cell>-<hash>/), and every run works in a folder of its
    own, so parallel extractions of one cell never share files (the netlist is renamed into place)."""
    if tool not in TOOLS:
        raise FimoraError(f"unknown extractor '{tool}': valid are {', '.join(TOOLS)}")
    import shutil
    import tempfile
    home = _pdk.build_dir("extract", tool, f"{cell}-{_digest(gds)}")
    final = home / f"{cell}_pex.spice"
    if final.exists():
        return final
    out = Path(tempfile.mkdtemp(prefix="run-", dir=home))
    t0 = time.time()
    if tool == "magic":
        rc = _pdk.kit() / "libs.tech/magic/ihp-sg13g2.magicrc"
        tmp = out / f".{cell}_pex.spice.tmp"
        script = out / "extract.tcl"
        script.write_text(magic_tcl(Path(gds).resolve(), cell, out, tmp))
        p = subprocess.run([_pdk.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                           cwd=out, capture_output=True, text=True, timeout=600)
        (out / "magic.log").write_text(p.stdout + p.stderr)
        if not tmp.exists() or not re.search(rf"^\.subckt {re.escape(cell)}\b", tmp.read_text(), re.M | re.I):
            raise FimoraError(f"magic extraction of {cell} failed: see {out / 'magic.log'}")
        os.replace(tmp, final)
        shutil.copy(out / "magic.log", home / "magic.log")
    else:
        kpex = KPEX_VENV / "bin/kpex"
        if not kpex.exists():
            raise FimoraError("klayout-pex is not installed: run `make kpex` (its own Python 3.12 venv)")
        if cdl is None:
            raise FimoraError("kpex needs the cell's CDL (--schematic)")
        env = dict(os.environ, PDK_ROOT=str(_pdk.kit().parent), PDK=_pdk.PDK_NAME)
        p = subprocess.run([str(kpex), "--pdk", "ihp_sg13g2", "--gds", str(Path(gds).resolve()), "--schematic",
                            str(Path(cdl).resolve()), "--cell", cell, "--2.5D", "--out-dir", str(out / "run")],
                           cwd=out, capture_output=True, text=True, timeout=1800, env=env)
        (out / "kpex.log").write_text(p.stdout + p.stderr)
        found = sorted((out / "run").rglob("*.spice")) + sorted((out / "run").rglob("*.cir"))
        found = [f for f in found if re.search(rf"^\.subckt {re.escape(cell)}\b", f.read_text(), re.M | re.I)]
        if p.returncode != 0 or not found:
            raise FimoraError(f"kpex extraction of {cell} failed: see {out / 'kpex.log'}")
        _pdk.atomic_write(final, found[-1].read_text())
    (home / "seconds").write_text(f"{time.time() - t0:.2f}\n")
    shutil.rmtree(out, ignore_errors=True)
    return final


def ports(netlist: Path, cell: str) -> list:
    """The subckt's port order, read from its .subckt line (it differs between tools)."""
    text = Path(netlist).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise FimoraError(f"no .subckt {cell} in {netlist}")
    return [p for p in m.group(1).split() if "=" not in p]
