"""`fimora char`: select cells and corners, characterise, write one Liberty per corner."""
from __future__ import annotations

import sys
import time
from pathlib import Path

from .. import pdk as _pdk
from .. import spice as _spice
from ..errors import FimoraError
from . import liberty
from . import run as _run
from .spec import CellSpec


def fimora_specs(names=None, corner="typ", pdk=None) -> list:
    """CellSpecs of fimora's own cells, from their extracted netlists (fimora.cells.charspec)."""
    from .. import cells as _cells
    from ..cells import charspec
    known = _cells.names()
    missing = [n for n in (names or []) if n not in known]
    if missing:
        raise FimoraError(f"unknown fimora cell(s) {', '.join(missing)}: valid cells are {', '.join(known)}")
    return [charspec.spec(_cells.get(n)) for n in (names or known)]


def _split(s):
    return [x.strip() for x in s.split(",") if x.strip()] if s else []


def run_cli_selection(pdk, kit_cells, fimora_cells, corners):
    cs = _spice.corners(corners)
    if not cs:
        raise FimoraError(f"no corner given: valid corners are {', '.join(_spice.CORNERS)}")
    kit = _split(kit_cells)
    mine = _split(fimora_cells)
    by_corner = {}
    for c in cs:
        specs = [CellSpec.from_kit_liberty(n, c, pdk) for n in kit]
        if mine or not kit:
            specs += fimora_specs(mine or None, c.name, pdk)
        if not specs:
            raise FimoraError("no fimora cells to characterise: fimora.cells provides no char_specs() yet (use --kit CELLS)")
        by_corner[c.name] = specs
    return cs, by_corner, ("kit" if kit and not mine else "fimora")


def main(pdk=None, kit_cells=None, fimora_cells=None, corners="typ", out_dir=None, jobs=None):
    _pdk.tool("ngspice")
    cs, by_corner, prefix = run_cli_selection(pdk, kit_cells, fimora_cells, corners)
    # the whole fimora library goes to lib/fimora_<corner>.lib (committed); anything else to build/char
    whole = prefix == "fimora" and not _split(fimora_cells)
    out = Path(out_dir) if out_dir else (_pdk.ROOT / "lib" if whole else _pdk.build_dir("char"))
    t0 = time.perf_counter()
    stats = _run.characterise(by_corner, jobs=jobs, pdk=pdk)
    written = []
    for c in cs:
        st = _run.settings_for(c, pdk)
        cells = [(s, _run.load_result(s, c, st, pdk)) for s in by_corner[c.name]]
        name = f"fimora_{c.name}" if prefix == "fimora" else f"kitchar_{c.name}"
        text = liberty.write(name, liberty.kit_library(c, pdk), st, cells,
                             comment=f"fimora char, corner {c.name}: {c.section} {c.vdd} V {c.temp} C")
        written.append(_pdk.atomic_write(out / f"{name}.lib", text))
    wall = time.perf_counter() - t0
    for c in cs:
        s = stats[c.name]
        cells = ", ".join(f"{n} {v['ngspice']:.1f} s" for n, v in s["cells"].items())
        cached = f"; cached: {', '.join(s['cached'])}" if s["cached"] else ""
        sys.stderr.write(f"fimora char [{c.name}] ngspice session {s['session_seconds']:.1f} s"
                         f" (wall {s['wall']:.1f} s): {cells or 'nothing to simulate'}{cached}\n")
    sys.stderr.write(f"fimora char: {len(cs)} corner(s) in {wall:.1f} s\n")
    # the time report stands for a whole run from scratch: a run that took cells from the cache does not replace it
    if whole and not out_dir and not any(stats[c.name]["cached"] for c in cs):
        _pdk.atomic_write(_pdk.ROOT / "reports/char_time.md", time_report(cs, stats, wall))
    for p in written:
        print(p)
    return written


def time_report(cs, stats, wall) -> str:
    """reports/char_time.md: ngspice seconds per corner and per cell of the whole-library run."""
    names = list(next(iter(stats.values()))["cells"]) if stats else []
    for c in cs:
        for n in stats[c.name]["cells"]:
            if n not in names:
                names.append(n)
    L = ["# Characterisation time", "",
         f"Made by `fimora char --corners {','.join(c.name for c in cs)}` (the whole library): one ngspice session "
         "per corner, the corners in parallel processes, all cells' benches in each session. Seconds of ngspice "
         "per cell (a cell taken from the cache of an earlier run of the same netlist and bench shows `cached`). "
         "Same machine, same run: the saving against one ngspice process per table point is measured on "
         "sg13g2_inv_1 in reports/char_kit.md.", "",
         "| cell | " + " | ".join(f"{c.name} s" for c in cs) + " |", "|---|" + "---|" * len(cs)]
    for n in names:
        row = []
        for c in cs:
            st = stats[c.name]
            v = st["cells"].get(n)
            row.append(f"{v['ngspice']:.1f}" if v else ("cached" if n in st["cached"] else "-"))
        L.append(f"| {n} | " + " | ".join(row) + " |")
    L.append("| **session** | " + " | ".join(f"{stats[c.name]['session_seconds']:.1f}" for c in cs) + " |")
    L += ["", f"Wall time of the whole command: {wall:.0f} s."]
    return "\n".join(L) + "\n"
