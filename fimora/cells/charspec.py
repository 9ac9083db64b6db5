"""What `fimora char` needs of a fimora cell: its extracted netlist and a CellSpec built from the
cell description (pins, functions, arcs, flop/tri-state behaviour, area). The netlist simulated
is always the extracted one (Magic by default, kpex as the alternative), never the CDL."""
from __future__ import annotations

from .. import extract, pdk as _pdk
from ..char.spec import Arc, CellSpec, Pin, Sequential


def netlist(name: str, pex: str = "magic"):
    """The cell's extracted netlist, generating the cell first if build/cells has no GDS of it."""
    from ..views.cellviews import build_cell
    gds = _pdk.BUILD / "cells" / name / f"{name}.gds"
    cdl = gds.with_suffix(".cdl")
    if not gds.exists():
        r = build_cell(name, views=False)
        gds, cdl = r["gds"], r["cdl"]
    return extract.extract(name, gds, pex, cdl)


def spec(cell, pex: str = "magic") -> CellSpec:
    from ..layout.tech import row
    net = netlist(cell.name, pex)
    ports = extract.ports(net, cell.name)
    ev_clocks = {k.split(">")[0] for k in cell.events}
    pins = {p: Pin(p, "input", clock=(p == cell.clock or p in ev_clocks)) for p in cell.inputs}
    ff = getattr(cell, "ff", None) or None
    for o in cell.outputs:
        fn = cell.function.get(o)
        if ff and o == ff.get("q"):
            fn = "IQ"
        pins[o] = Pin(o, "output", function=fn, three_state=cell.three_state.get(o))
    for io in cell.inouts:
        pins[io] = Pin(io, "inout")
    pins["VDD"], pins["VSS"] = Pin("VDD", "power"), Pin("VSS", "ground")
    arcs = []
    for a in cell.arcs:
        arcs.append(Arc(a.output, a.related, a.kind, a.sense if a.sense else None))
    seq = None
    kind = {"tristate": "tristate", "sequential": "sequential"}.get(cell.kind, "combinational")
    if ff:
        seq = Sequential("ff", ("IQ", "IQN"), ff["clocked_on"], ff["next_state"])
        pins[ff["next_state"]].nextstate_type = "data"
        for c in ("setup_rising", "hold_rising"):
            arcs.append(Arc(ff["next_state"], ff["clocked_on"], c))
    area = round(cell.width_um * row().height, 4) if hasattr(cell, "width_um") else \
        round(_width(cell.name) * row().height, 4)
    return CellSpec(cell.name, str(net), cell.name, ports, pins, kind, arcs, area, None, seq, {}, "fimora",
                    {k: [list(map(list, prep)), rise] for k, (prep, rise) in cell.events.items()}).check()


def _width(name: str) -> float:
    """Cell width from the generated GDS's outline."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(_pdk.BUILD / "cells" / name / f"{name}.gds"))
    c = ly.cell(name)
    return c.bbox_per_layer(ly.find_layer(189, 4)).width() * ly.dbu


def char_specs(corner: str = "typ", pdk=None, pex: str = "magic") -> list:
    """A CellSpec for every fimora cell that has timing to characterise."""
    from . import get, names
    return [spec(get(n), pex) for n in names()]
