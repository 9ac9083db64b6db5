"""Verilog model of a cell: behaviour from its `function` (or its own body for sequential and
analog cells) and a specify block whose path delays are measured -- from lib/fimora_typ.lib
when the library has been characterised, else from the quick CDL bench (fimora/bench.py)."""
from __future__ import annotations

from .. import boolexpr


def write(cell, delays: dict) -> str:
    """delays: {(related, output): (rise_ns, fall_ns)} -- arcs without a measured delay are
    listed in a comment, never given a made-up number."""
    ports = cell.inputs + cell.outputs + cell.inouts
    L = ["// fimora cell model, written by `fimora cell` from the cell description.",
         f"// {cell.description}" if cell.description else "//",
         "`timescale 1ns/1ps", "`celldefine", f"module {cell.name} ({', '.join(ports)});"]
    L += [f"  input {p};" for p in cell.inputs]
    L += [f"  output {p};" for p in cell.outputs]
    L += [f"  inout {p};" for p in cell.inouts]
    if cell.verilog_body:
        L.append(cell.verilog_body.rstrip())
    elif cell.kind == "tristate":
        for o, expr in cell.function.items():
            en = cell.three_state.get(o)
            L.append(f"  assign {o} = ({boolexpr.to_verilog('!(' + en + ')')}) ? {boolexpr.to_verilog(expr)} : 1'bz;")
    else:
        for o, expr in cell.function.items():
            L.append(f"  assign {o} = {boolexpr.to_verilog(expr)};")
    arcs = [(a.related, a.output) for a in cell.arcs]
    have = [(r, o) for r, o in arcs if (r, o) in delays]
    if have:
        L.append("  specify")
        for a in cell.arcs:
            if (a.related, a.output) not in delays:
                continue
            rise, fall = delays[(a.related, a.output)]
            pol = {"positive_unate": "+", "negative_unate": "-"}.get(a.sense, "")
            if a.kind == "rising_edge":
                L.append(f"    (posedge {a.related} => ({a.output} +: {cell.ff['next_state'] if getattr(cell, 'ff', None) else a.related})) = ({rise:.4f}, {fall:.4f});")
            else:
                L.append(f"    ({a.related} {pol}=> {a.output}) = ({rise:.4f}, {fall:.4f});")
        L.append("  endspecify")
    missing = [f"{r}->{o}" for r, o in arcs if (r, o) not in delays]
    if missing:
        L.append(f"  // not yet characterised: {', '.join(missing)}")
    L += ["endmodule", "`endcelldefine", ""]
    return "\n".join(L)
