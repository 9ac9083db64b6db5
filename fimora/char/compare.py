"""reports/compare_kit.md: each fimora cell beside the kit cell that stands beside it, from the
two Liberty files (fimora's lib/fimora_<corner>.lib, the kit's own, read in place): area; rise,
fall and their mismatch at 50 ps input slew / 11.5 fF; leakage; internal power; setup and hold
for the flops; at typ and slow. `python -m fimora.char.compare` writes it."""
from __future__ import annotations

import sys

from .. import pdk as _pdk, spice as _spice
from . import libparse
from .spec import kit_liberty

SLEW, LOAD = 0.05, 0.0115          # ns, pF
CORNERS = ("typ", "slow")


def _main_arc(cell):
    """The first delay arc (combinational or clock edge) with both cell_rise and cell_fall."""
    for out, rel, tt, when, tabs in libparse.timing_tables(cell):
        if tt in ("combinational", "rising_edge", "falling_edge") and "cell_rise" in tabs and "cell_fall" in tabs:
            return out, rel, tt, tabs
    return None


def _constraint(cell, kind):
    """(rise, fall) constraint at 50 ps / 50 ps for setup_rising or hold_rising, in ps."""
    for out, rel, tt, when, tabs in libparse.timing_tables(cell):
        if tt == kind:
            r = tabs.get("rise_constraint")
            f = tabs.get("fall_constraint")
            return (libparse.interp(r, SLEW, SLEW) * 1000 if r else None,
                    libparse.interp(f, SLEW, SLEW) * 1000 if f else None)
    return None


def _power(cell, out, rel):
    for pin in cell.sub("pin"):
        if pin.name != out:
            continue
        for ip in pin.sub("internal_power"):
            if ip.attr("related_pin") == rel:
                vals = [libparse.interp(libparse.table(g), SLEW, LOAD) for g in ip.groups]
                if vals:
                    return sum(vals) / len(vals)
    return None


def row(name: str, kit_name: str | None, fim, kit) -> dict:
    c = libparse.cell(fim, name)
    k = libparse.cell(kit, kit_name) if kit_name else None
    out = {}
    for tag, g in (("fimora", c), ("kit", k)):
        if g is None:
            continue
        d = {"area": float(g.attr("area", 0)), "leak": float(g.attr("cell_leakage_power", 0) or 0)}
        arc = _main_arc(g)
        if arc:
            o, rel, tt, tabs = arc
            d["arc"] = f"{rel}->{o}"
            d["rise"] = libparse.interp(tabs["cell_rise"], SLEW, LOAD) * 1000
            d["fall"] = libparse.interp(tabs["cell_fall"], SLEW, LOAD) * 1000
            d["mism"] = 200 * abs(d["rise"] - d["fall"]) / (d["rise"] + d["fall"])
            d["power"] = _power(g, o, rel)
        for kind in ("setup_rising", "hold_rising"):
            v = _constraint(g, kind)
            if v:
                d[kind] = v
        out[tag] = d
    return out


def _f(x, fmt="{:.1f}"):
    return "-" if x is None else fmt.format(x)


def report(corners=CORNERS) -> str:
    from .. import cells
    L = ["# fimora cells beside their kit counterparts", "",
         "Made by `python -m fimora.char.compare` from `lib/fimora_<corner>.lib` (extracted-netlist ngspice, "
         "`fimora char`) and the kit's Liberty of the same corner, read in place. Delays and transitions at "
         "50 ps input slew and 11.5 fF; constraints at 50 ps data and clock slew; the arc is each cell's first "
         "delay arc. Leakage in pW, internal power in the library's energy unit (pJ), averaged over rise/fall.", ""]
    for corner in corners:
        c = _spice.corner(corner)
        path = _pdk.ROOT / "lib" / f"fimora_{corner}.lib"
        if not path.exists():
            L += [f"## {corner}", "", f"`{path.name}` not built yet.", ""]
            continue
        fim = libparse.load(path)
        kit = libparse.load(kit_liberty(c))
        L += [f"## {corner} ({c.section}, {c.vdd} V, {c.temp:g} C)", "",
              "| cell | kit cell | area um2 (fimora / kit) | arc | rise ps | fall ps | mismatch % | kit arc | kit rise | kit fall | kit mismatch % | leakage pW (fimora / kit) | int. power (fimora / kit) | setup r/f ps (fimora / kit) | hold r/f ps (fimora / kit) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for name in cells.names():
            if libparse.cell(fim, name) is None:
                continue
            peer = cells.get(name).kit_peer
            r = row(name, peer, fim, kit)
            f, k = r.get("fimora", {}), r.get("kit", {})

            def cons(d, key):
                v = d.get(key)
                return "-" if not v else f"{_f(v[0])}/{_f(v[1])}"
            L.append(f"| {name} | {peer or '-'} | {_f(f.get('area'), '{:.2f}')} / {_f(k.get('area'), '{:.2f}')} | "
                     f"{f.get('arc', '-')} | {_f(f.get('rise'))} | {_f(f.get('fall'))} | {_f(f.get('mism'), '{:.2f}')} | "
                     f"{k.get('arc', '-')} | {_f(k.get('rise'))} | {_f(k.get('fall'))} | {_f(k.get('mism'), '{:.2f}')} | "
                     f"{_f(f.get('leak'), '{:.1f}')} / {_f(k.get('leak'), '{:.1f}')} | "
                     f"{_f(f.get('power'), '{:.4f}')} / {_f(k.get('power'), '{:.4f}')} | "
                     f"{cons(f, 'setup_rising')} / {cons(k, 'setup_rising')} | {cons(f, 'hold_rising')} / {cons(k, 'hold_rising')} |")
        L.append("")
    return "\n".join(L)


def _table_mismatch(cell):
    """Rise/fall mismatch (%) of the first delay arc over every table point: (median, worst)."""
    arc = _main_arc(cell)
    if not arc:
        return None
    _o, _r, _tt, tabs = arc
    r, f = tabs["cell_rise"][2], tabs["cell_fall"][2]
    m = sorted(200 * abs(a - b) / (a + b) for ra, fa in zip(r, f) for a, b in zip(ra, fa))
    return m[len(m) // 2], m[-1]


def _setup_table(cell):
    """setup_rising rise/fall constraints (ps) at every 4x4 point: [(rise, fall)]."""
    for _o, _r, tt, _w, tabs in libparse.timing_tables(cell):
        if tt == "setup_rising" and "rise_constraint" in tabs and "fall_constraint" in tabs:
            r, f = tabs["rise_constraint"][2], tabs["fall_constraint"][2]
            return [(a * 1000, b * 1000) for ra, fa in zip(r, f) for a, b in zip(ra, fa)]
    return None


def matching(corners=CORNERS) -> str:
    """The two matching claims over the whole tables: rise = fall (delay cells, clock buffers,
    DCO stages, XOR) and setup for D rising = D falling (the flops), fimora beside the kit peer."""
    from .. import cells
    L = ["## Matching over the whole tables", "",
         "Rise/fall mismatch 200 |rise - fall| / (rise + fall) of the first delay arc at all 49 slew x load "
         "points (median / worst); for the flops, setup for D rising minus D falling at all 16 points.", ""]
    for corner in corners:
        path = _pdk.ROOT / "lib" / f"fimora_{corner}.lib"
        if not path.exists():
            continue
        fim, kit = libparse.load(path), libparse.load(kit_liberty(_spice.corner(corner)))
        L += [f"### {corner}", "", "| cell | mismatch % median / worst | kit cell | kit median / worst |",
              "|---|---|---|---|"]
        for name in cells.names():
            c, peer = libparse.cell(fim, name), cells.get(name).kit_peer
            m = _table_mismatch(c) if c is not None else None
            if m is None or cells.get(name).kind == "sequential":
                continue
            km = _table_mismatch(libparse.cell(kit, peer)) if peer else None
            L.append(f"| {name} | {m[0]:.2f} / {m[1]:.2f} | {peer or '-'} | "
                     + (f"{km[0]:.2f} / {km[1]:.2f} |" if km else "- |"))
        L += ["", "| flop | setup D rise - D fall, ps: at 50/50 ps, median, worst over 4x4 | kit peer, same |",
              "|---|---|---|"]
        for name in cells.names():
            c, peer = libparse.cell(fim, name), cells.get(name).kit_peer
            st = _setup_table(c) if c is not None else None
            if not st:
                continue
            kst = _setup_table(libparse.cell(kit, peer)) if peer else None

            def fig(g, t):
                d = sorted(abs(a - b) for a, b in t)
                at = _constraint(g, "setup_rising")
                return f"{at[0] - at[1]:+.1f}, {d[len(d) // 2]:.1f}, {d[-1]:.1f}"
            L.append(f"| {name} | {fig(c, st)} | {peer}: {fig(libparse.cell(kit, peer), kst) if kst else '-'} |")
        L.append("")
    return "\n".join(L)


def main(argv=None) -> int:
    text = report() + "\n" + matching()
    _pdk.atomic_write(_pdk.ROOT / "reports/compare_kit.md", text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
