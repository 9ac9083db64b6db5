"""LEF MACRO from the generated layout: SIZE, SITE CoreSite, pins on Metal1 (every Metal1 shape
of the pin's net), OBS for the rest of Metal1 and any Metal2; antenna areas from the devices."""
from __future__ import annotations

import klayout.db as db

from ..layout.tech import layer, row as _row, tech as _techf


def _rects(reg: db.Region) -> list:
    out = []
    for poly in reg.merged().each():
        for part in poly.decompose_convex(db.Polygon.PO_horizontal):
            b = part.bbox()
            out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out)


def _um(v: int) -> str:
    return f"{v / 1000:.3f}".rstrip("0").rstrip(".")


def _net_regions(cell_desc, pins: list) -> tuple:
    """Metal1 per pin net, the remaining Metal1 (OBS) and all Metal2 (OBS), from the shapes the
    engine drew per net."""
    m1 = cell_desc.net_shapes.get("Metal1", {})
    per = {p: m1[p].merged() for p in pins}
    obs1 = db.Region()
    for net, reg in m1.items():
        if net not in pins:
            obs1 += reg
    m2 = db.Region()
    for reg in cell_desc.net_shapes.get("Metal2", {}).values():
        m2 += reg
    return per, obs1.merged(), m2.merged()


def write(cell_desc, layout_cell: db.Cell) -> str:
    t, row = _techf(), _row()
    W = layout_cell.bbox_per_layer(layout_cell.layout().find_layer(*layer("prBoundary"))).width()
    pins = cell_desc.inputs + cell_desc.outputs + cell_desc.inouts + ["VDD", "VSS"]
    per, obs1, m2 = _net_regions(cell_desc, pins)
    L = []
    L += ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
          f"MACRO {cell_desc.name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell_desc.name} 0 0 ;",
          f"  SIZE {_um(W)} BY {row.height:g} ;", "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    for name in pins:
        direction = ("INPUT" if name in cell_desc.inputs else "OUTPUT" if name in cell_desc.outputs else "INOUT")
        use = "POWER" if name == "VDD" else "GROUND" if name == "VSS" else "SIGNAL"
        L += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            L.append("    SHAPE ABUTMENT ;")
        gate = sum(d.w * (d.l or t.L) for d in cell_desc.devices if d.g == name)
        # drain/source Activ on the net: each finger side reaches from its gate edge to the contact
        # column's middle (cg - L/2); counted once per finger -- never more than is drawn
        diff = sum(d.w * (t.cg - t.L / 2) for d in cell_desc.devices if name in (d.d, d.s))
        if name in cell_desc.inputs and gate:
            L += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate:.4f} LAYER Metal1 ;"]
        if name in cell_desc.outputs + cell_desc.inouts and diff:
            L.append(f"    ANTENNADIFFAREA {diff:.4f} LAYER Metal1 ;")
        L += ["    PORT", "      LAYER Metal1 ;"]
        L += [f"        RECT {_um(a)} {_um(b)} {_um(c)} {_um(d)} ;" for a, b, c, d in _rects(per[name])]
        L += ["    END", f"  END {name}"]
    if not obs1.is_empty() or not m2.is_empty():
        L.append("  OBS")
        for lname, reg in (("Metal1", obs1), ("Metal2", m2)):
            if not reg.is_empty():
                L.append(f"    LAYER {lname} ;")
                L += [f"      RECT {_um(a)} {_um(b)} {_um(c)} {_um(d)} ;" for a, b, c, d in _rects(reg)]
        L.append("  END")
    L += [f"END {cell_desc.name}", "", "END LIBRARY", ""]
    return "\n".join(L)
