"""Quick ngspice benches on a cell's CDL (kit models, 1.2 V): its truth table, and rise/fall
delay at an FO4 load. One ngspice session per bench. Kit cells are read in place from the kit's
SPICE netlist, for the cell that stands beside each fimora cell."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

from . import boolexpr, pdk as _pdk, spice
from .errors import FimoraError

PERIOD_NS = 2.0          # each input state is held this long in a truth-table run
EDGE_PS = 20


def subckt(cell) -> str:
    """The cell's CDL as an ngspice subcircuit: the kit's MOS models are subcircuits (X prefix)."""
    out = []
    for line in cell.create_netlist().splitlines():
        if line.startswith("M"):
            line = "X" + line
        if line.startswith("*.PININFO"):
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def kit_ports(name: str) -> list:
    text = (_pdk.stdcell() / "spice/sg13g2_stdcell.spice").read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise FimoraError(f"kit cell {name} not in the kit's SPICE netlist")
    return m.group(1).split()


def _inst(name: str, ports: list, conn: dict, subckt_name: str) -> str:
    return f"X{name} " + " ".join(conn.get(p, conn.get("*", "0")) for p in ports) + f" {subckt_name}\n"


def truth_table(cell, corner: str = "typ") -> dict:
    """Every input state in one transient; returns {state: {output: (simulated, expected)}}."""
    c = spice.corner(corner)
    ins = list(cell.inputs)
    states = list(itertools.product((0, 1), repeat=len(ins)))
    T = PERIOD_NS * 1e-9
    deck = [f"* truth table of {cell.name}", spice.header(c), subckt(cell),
            "vdd VDD 0 {vdd}", "vss VSS 0 0"]
    for k, pin in enumerate(ins):
        pts = ["0 0"]
        for s, st in enumerate(states):
            v = "{vdd}" if st[k] else "0"
            pts.append(f"{s * T + EDGE_PS * 1e-12:.4e} {v}")
            pts.append(f"{(s + 1) * T:.4e} {v}")
        deck.append(f"v{pin} {pin} 0 pwl({' '.join(pts)})")
    ports = cell.pins
    deck.append(_inst("dut", ports, {p: p for p in ports}, cell.name))
    for o in cell.outputs:
        deck.append(f"cl_{o} {o} 0 5f")
    meas = []
    for s in range(len(states)):
        for o in cell.outputs:
            meas.append(f"meas tran s{s}_{o} find v({o}) at={(s + 0.9) * T:.4e}")
    deck += [".control", f"tran 5p {len(states) * T:.4e}", *meas, ".endc", ".end"]
    res = spice.run("\n".join(deck), f"tt_{cell.name}").measures()
    vdd = c.vdd
    out = {}
    for s, st in enumerate(states):
        vals = dict(zip(ins, st))
        row = {}
        for o in cell.outputs:
            v = res[f"s{s}_{o}".lower()]
            sim = 1 if v > 0.8 * vdd else 0 if v < 0.2 * vdd else None
            row[o] = (sim, boolexpr.evaluate(cell.function[o], vals))
        out["".join(map(str, st))] = row
    return out


@dataclass
class RiseFall:
    rise_ps: float
    fall_ps: float

    @property
    def mean(self):
        return (self.rise_ps + self.fall_ps) / 2

    @property
    def mismatch_pct(self):
        return 100 * abs(self.rise_ps - self.fall_ps) / self.mean


def _rise_fall_deck(sub: str, name: str, ports: list, a: str, x: str, c, fanout: int, slew_ps: float,
                    extra: dict | None = None, outputs: tuple = ("X", "Y", "Q", "UP", "DN")) -> str:
    """Input ramp (0-100 % in slew_ps / 0.6, i.e. slew_ps at 20-80 %) into the DUT, which drives
    `fanout` copies of itself; delays 50 % to 50 %."""
    ramp = slew_ps / 0.6 * 1e-12
    other = dict(extra or {})
    deck = [f"* rise/fall of {name}", spice.header(c), sub, "vdd VDD 0 {vdd}", "vss VSS 0 0",
            f"va {a}in 0 pwl(0 0 1n 0 {1e-9 + ramp:.4e} {{vdd}} 3n {{vdd}} {3e-9 + ramp:.4e} 0)",
            f"rin {a}in {a} 1"]
    conn = {p: p for p in ports} | {p: v for p, v in other.items()}
    deck.append(_inst("dut", ports, conn, name))
    for k in range(fanout):
        # a load copy: its input `a` on the output, its other inputs tied low, its outputs open
        lc = {p: (f"nc{k}_{p}" if p in outputs else "VSS") for p in ports} | {"VDD": "VDD", a: x}
        deck.append(_inst(f"ld{k}", ports, lc, name))
    deck += [".control", "tran 1p 5n",
             f"meas tran tr trig v({a}) val={c.vdd / 2} rise=1 targ v({x}) val={c.vdd / 2} rise=1",
             f"meas tran tf trig v({a}) val={c.vdd / 2} fall=1 targ v({x}) val={c.vdd / 2} fall=1",
             ".endc", ".end"]
    return "\n".join(deck)


def rise_fall(cell, corner: str = "typ", fanout: int = 4, slew_ps: float = 50.0, a: str = "A", x: str = "X",
              extra: dict | None = None) -> RiseFall:
    """Non-inverting A->X delay of a fimora cell driving `fanout` copies of itself."""
    c = spice.corner(corner)
    deck = _rise_fall_deck(subckt(cell), cell.name, cell.pins, a, x, c, fanout, slew_ps, extra,
                           tuple(cell.outputs + cell.inouts))
    m = spice.run(deck, f"rf_{cell.name}_{corner}").measures()
    return RiseFall(m["tr"] * 1e12, m["tf"] * 1e12)


def rise_fall_kit(name: str, corner: str = "typ", fanout: int = 4, slew_ps: float = 50.0, a: str = "A",
                  x: str = "X") -> RiseFall:
    """The same bench on a kit cell, its netlist included in place from the kit."""
    c = spice.corner(corner)
    inc = f".include '{_pdk.stdcell() / 'spice/sg13g2_stdcell.spice'}'\n"
    deck = _rise_fall_deck(inc, name, kit_ports(name), a, x, c, fanout, slew_ps)
    m = spice.run(deck, f"rf_{name}_{corner}").measures()
    return RiseFall(m["tr"] * 1e12, m["tf"] * 1e12)


def sensitizing(cell, related: str, output: str) -> dict | None:
    """Values of the other inputs for which `output` follows `related` (first in binary order)."""
    others = [p for p in cell.inputs if p != related]
    for st in itertools.product((0, 1), repeat=len(others)):
        vals = dict(zip(others, st))
        hz = cell.three_state.get(output)
        if hz and boolexpr.evaluate(hz, vals | {related: 0}):
            continue            # output in high-Z: nothing to see
        lo = boolexpr.evaluate(cell.function[output], vals | {related: 0})
        hi = boolexpr.evaluate(cell.function[output], vals | {related: 1})
        if lo != hi:
            return vals
    return None


def arc_delays(cell, corner: str = "typ", fanout: int = 4, slew_ps: float = 50.0) -> dict:
    """{(related, output): (rise_ns, fall_ns)} of the output for each combinational arc, FO4 of
    the cell itself, other inputs at sensitizing values. Inverting arcs: output rise follows the
    input's fall."""
    c = spice.corner(corner)
    out = {}
    for arc in cell.arcs:
        if arc.kind != "combinational" or arc.output not in cell.function:
            continue
        vals = sensitizing(cell, arc.related, arc.output)
        if vals is None:
            continue
        extra = {p: ("VDD" if v else "VSS") for p, v in vals.items()}
        deck = _rise_fall_deck(subckt(cell), cell.name, cell.pins, arc.related, arc.output, c, fanout, slew_ps,
                               extra, tuple(cell.outputs + cell.inouts))
        inverting = boolexpr.evaluate(cell.function[arc.output], vals | {arc.related: 1}) == 0
        if inverting:
            deck = deck.replace(f"val={c.vdd / 2} rise=1 targ v({arc.output}) val={c.vdd / 2} rise=1",
                                f"val={c.vdd / 2} rise=1 targ v({arc.output}) val={c.vdd / 2} fall=1")
            deck = deck.replace(f"val={c.vdd / 2} fall=1 targ v({arc.output}) val={c.vdd / 2} fall=1",
                                f"val={c.vdd / 2} fall=1 targ v({arc.output}) val={c.vdd / 2} rise=1")
        m = spice.run(deck, f"arc_{cell.name}_{arc.related}_{arc.output}").measures()
        # tr: input rise -> output edge; tf: input fall -> output edge
        out_rise, out_fall = (m["tf"], m["tr"]) if inverting else (m["tr"], m["tf"])
        out[(arc.related, arc.output)] = (round(out_rise * 1e9, 4), round(out_fall * 1e9, 4))
    return out
