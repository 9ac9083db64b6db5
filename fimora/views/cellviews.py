"""`fimora cell NAME`: generate one cell and write its views.

GDS and a CDL copy go to build/cells/<name>/ (never committed); the small views are committed:
cdl/<name>.cdl (from the sizing), lef/<name>.lef, verilog/<name>.v. Every file is written to a
temp name and renamed."""
from __future__ import annotations

from .. import pdk as _pdk
from ..cells import base, get
from . import lef, verilog


def specify_delays(cell) -> tuple:
    """Path delays for the Verilog model, and where they came from: lib/fimora_typ.lib when the
    cell is in it, else the quick CDL bench."""
    lib = _pdk.ROOT / "lib/fimora_typ.lib"
    if lib.exists():
        d = liberty_delays(lib, cell)
        if d:
            return d, f"{lib.name} (50 ps input slew, FO4)"
    from .. import bench
    return bench.arc_delays(cell), "CDL bench at typ, 50 ps input slew, FO4 (fimora/bench.py)"


def liberty_delays(lib_path, cell, slew_ns: float = 0.05) -> dict:
    """{(related, output): (rise_ns, fall_ns)} from the cell's Liberty tables at `slew_ns` and a
    load of four times the related pin's capacitance (FO4); arcs with only one edge give it for both."""
    from ..char import libparse
    g = libparse.cell(libparse.load(lib_path), cell.name)
    if g is None:
        return {}
    caps = {p.name: float(p.attr("capacitance")) for p in g.sub("pin") if p.attr("capacitance")}
    out = {}
    for pin, related, kind, _when, tabs in libparse.timing_tables(g):
        if kind not in ("combinational", "rising_edge", "falling_edge") or related not in caps:
            continue
        load = 4 * caps[related]
        v = {k: libparse.interp(tabs[k], slew_ns, load) for k in ("cell_rise", "cell_fall") if k in tabs}
        if not v:
            continue
        rise, fall = v.get("cell_rise", v.get("cell_fall")), v.get("cell_fall", v.get("cell_rise"))
        out[(related, pin)] = (round(rise, 4), round(fall, 4))
    return out


def build_cell(name: str, drive: int | None = None, views: bool = True) -> dict:
    """Generate the cell into build/cells/<name>/ (GDS, CDL, LEF, Verilog); with views=True also
    write the committed copies (cdl/, lef/, verilog/)."""
    cell = get(name, drive)
    out = _pdk.build_dir("cells", cell.name)
    lcell = cell.create_layout()
    gds = out / f"{cell.name}.gds"
    base.write_gds(lcell, gds)
    delays, source = specify_delays(cell)
    texts = {"cdl": cell.create_netlist(), "lef": lef.write(cell, lcell),
             "v": verilog.write(cell, delays).replace("`timescale", f"// path delays: {source}\n`timescale", 1)}
    res = {"cell": cell, "gds": gds, "sites": cell.sites, "width": cell.width_um}
    for ext, text in texts.items():
        res[ext] = _pdk.atomic_write(out / f"{cell.name}.{ext}", text)
        if views:
            folder = {"cdl": "cdl", "lef": "lef", "v": "verilog"}[ext]
            res[folder + "_committed"] = _pdk.atomic_write(_pdk.ROOT / folder / f"{cell.name}.{ext}", text)
    return res


def build_cell_summary(name: str, views: bool = True) -> tuple:
    """build_cell in a worker process: (name, sites, seconds) -- a layout does not cross processes."""
    import time
    t0 = time.time()
    r = build_cell(name, None, views)
    return name, r["sites"], time.time() - t0
