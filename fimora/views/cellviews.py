"""`fimora cell NAME`: generate one cell and write its views.

GDS and a CDL copy go to build/cells/<name>/ (never committed); the small views are committed:
cdl/<name>.cdl (from the sizing), lef/<name>.lef, verilog/<name>.v. Every file is written to a
temp name and renamed."""
from __future__ import annotations

from pathlib import Path

from .. import pdk as _pdk
from ..cells import base, get
from . import lef, verilog


def specify_delays(cell) -> tuple:
    """Path delays for the Verilog model, and where they came from."""
    lib = _pdk.ROOT / "lib/fimora_typ.lib"
    if lib.exists():
        try:
            from ..char import liberty_read
            d = liberty_read.arc_delays(lib, cell.name)
            if d:
                return d, f"{lib.name} (50 ps input slew, FO4)"
        except (ImportError, AttributeError, KeyError):
            pass
    from .. import bench
    return bench.arc_delays(cell), "CDL bench at typ, 50 ps input slew, FO4 (fimora/bench.py)"


def build_cell(name: str, drive: int | None = None, views: bool = True) -> dict:
    cell = get(name, drive)
    out = _pdk.build_dir("cells", cell.name)
    lcell = cell.create_layout()
    gds = out / f"{cell.name}.gds"
    base.write_gds(lcell, gds)
    cdl_text = cell.create_netlist()
    _pdk.atomic_write(out / f"{cell.name}.cdl", cdl_text)
    res = {"cell": cell, "gds": gds, "cdl": out / f"{cell.name}.cdl", "sites": cell.sites, "width": cell.width_um}
    if views:
        _pdk.atomic_write(_pdk.ROOT / "cdl" / f"{cell.name}.cdl", cdl_text)
        _pdk.atomic_write(_pdk.ROOT / "lef" / f"{cell.name}.lef", lef.write(cell, lcell))
        delays, source = specify_delays(cell)
        text = verilog.write(cell, delays).replace("`timescale", f"// path delays: {source}\n`timescale", 1)
        _pdk.atomic_write(_pdk.ROOT / "verilog" / f"{cell.name}.v", text)
        res["lef"] = _pdk.ROOT / "lef" / f"{cell.name}.lef"
        res["verilog"] = _pdk.ROOT / "verilog" / f"{cell.name}.v"
    return res
