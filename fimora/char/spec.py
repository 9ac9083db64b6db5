"""What to characterise for one cell: pins, functions, kind, arcs, netlist and its port order.

Kit cells come from the kit's Liberty (functions, pins, area, arcs) and the kit's SPICE netlist,
both read in place (`CellSpec.from_kit_liberty`). fimora cells will build the same dataclass from
their own description.
"""
from __future__ import annotations

import hashlib
import re
from dataclasses import asdict, dataclass, field
from functools import lru_cache
from pathlib import Path

from .. import pdk as _pdk
from .. import spice as _spice
from ..errors import FimoraError
from .. import boolexpr
from . import libparse

POWER_NAMES = {"VDD": "power", "VPWR": "power", "VSS": "ground", "VGND": "ground"}
ARC_TYPES_DELAY = {"combinational", "rising_edge", "falling_edge", "clear", "preset",
                   "three_state_enable", "three_state_disable"}
ARC_TYPES_CONSTRAINT = {"setup_rising", "setup_falling", "hold_rising", "hold_falling",
                        "recovery_rising", "recovery_falling", "removal_rising", "removal_falling"}


@dataclass
class Pin:
    name: str
    direction: str                    # input | output | inout | power | ground | internal
    function: str | None = None       # Liberty boolean (outputs)
    three_state: str | None = None    # output is Z when this is true
    clock: bool = False
    max_capacitance: float | None = None   # pF; sets the load index (kit style)
    nextstate_type: str | None = None
    state_function: str | None = None


@dataclass
class Arc:
    pin: str                          # the output (delay arcs) or the constrained pin
    related_pin: str
    timing_type: str                  # combinational, rising_edge, clear, setup_rising, ...
    timing_sense: str | None = None   # positive_unate / negative_unate / non_unate
    when: str | None = None           # side-input condition (Liberty syntax), None = any
    sdf_edges: str | None = None


@dataclass
class Sequential:
    """ff / latch / statetable: as in Liberty, plus the pins the benches drive."""
    kind: str                         # ff | latch | statetable
    state: tuple = ("IQ", "IQN")      # ff/latch state variable names
    clocked_on: str | None = None     # ff: clock expression; latch: `enable`
    next_state: str | None = None     # ff: next_state; latch: data_in
    clear: str | None = None
    preset: str | None = None
    clear_preset_var1: str | None = None
    clear_preset_var2: str | None = None
    statetable: tuple | None = None   # (inputs, internal, table text) when kind == statetable

    @property
    def clock_pin(self) -> str:
        return boolexpr.expr(self.clocked_on).variables()[0]

    @property
    def active_high(self) -> bool:
        """Clock (ff: edge rising, latch: transparent) when the clock pin is 1."""
        pin = self.clock_pin
        return boolexpr.expr(self.clocked_on).eval({pin: 1})

    def data_pins(self) -> list:
        return boolexpr.expr(self.next_state).variables() if self.next_state else []

    def async_pins(self) -> list:
        out = []
        for e in (self.clear, self.preset):
            if e:
                out += [v for v in boolexpr.expr(e).variables() if v not in out]
        return out


@dataclass
class CellSpec:
    name: str
    netlist: str                      # SPICE file holding the subckt (read in place)
    subckt: str
    ports: list                       # subckt port order, as in the .subckt line
    pins: dict                        # name -> Pin (signal pins and power pins)
    kind: str                         # combinational | tristate | sequential | latch
    arcs: list = field(default_factory=list)
    area: float = 0.0
    footprint: str | None = None
    seq: Sequential | None = None
    load_index: dict = field(default_factory=dict)   # output -> [pF]; default from template
    source: str = "fimora"            # "kit" or "fimora"
    # event-driven cells with no ff/latch model (the PFD): "related>output" -> (prep, output rises):
    # input edges that set the state before the measured rising edge of `related`, as [(pin, level)]
    events: dict = field(default_factory=dict)

    # -- helpers ---------------------------------------------------------------------------
    def inputs(self) -> list:
        return [p for p in self.pins.values() if p.direction == "input"]

    def outputs(self) -> list:
        return [p for p in self.pins.values() if p.direction in ("output", "inout")]

    def power(self) -> dict:
        return {p.name: p.direction for p in self.pins.values() if p.direction in ("power", "ground")}

    def netlist_text(self) -> str:
        return subckt_text(self.netlist, self.subckt)

    def digest(self) -> str:
        """Hash of the subckt text and the spec: a cache key part."""
        h = hashlib.sha256(self.netlist_text().encode())
        d = asdict(self)
        d.pop("netlist")
        h.update(repr(sorted(d.items())).encode())
        return h.hexdigest()[:16]

    def check(self):
        missing = [p for p in self.pins if p not in self.ports and self.pins[p].direction != "internal"]
        if missing:
            raise FimoraError(f"{self.name}: pins {missing} are not ports of subckt {self.subckt} {self.ports}")
        extra = [p for p in self.ports if p not in self.pins]
        if extra:
            raise FimoraError(f"{self.name}: subckt ports {extra} have no pin in the spec")
        if not any(d == "power" for d in self.power().values()) or not any(d == "ground" for d in self.power().values()):
            raise FimoraError(f"{self.name}: no VDD/VSS among ports {self.ports}")
        return self

    # -- kit cells ---------------------------------------------------------------------------
    @classmethod
    def from_kit_liberty(cls, cell_name: str, corner="typ", pdk=None) -> "CellSpec":
        c = _spice.corner(corner) if isinstance(corner, str) else corner
        lib = libparse.load(kit_liberty(c, pdk))
        g = lib.one("cell", cell_name)
        if g is None:
            raise FimoraError(f"unknown kit cell '{cell_name}' (not in {c.lib_name})")
        netlist = str(kit_netlist(pdk))
        ports = subckt_ports(netlist, cell_name)
        pins, arcs, loads = {}, [], {}
        for pg in g.sub("pin"):
            d = pg.attr("direction")
            if d == "internal":
                continue
            pin = Pin(pg.name, d, function=pg.attr("function"), three_state=pg.attr("three_state"),
                      clock=pg.attr("clock") == "true", nextstate_type=pg.attr("nextstate_type"),
                      state_function=pg.attr("state_function"),
                      max_capacitance=float(pg.attr("max_capacitance")) if pg.attr("max_capacitance") else None)
            pins[pin.name] = pin
            for t in pg.sub("timing"):
                arcs.append(Arc(pg.name, t.attr("related_pin"), t.attr("timing_type", "combinational"),
                                t.attr("timing_sense"), t.attr("when"), t.attr("sdf_edges")))
                for tab in t.groups:
                    i1, i2, _ = libparse.table(tab)
                    if i2 and tab.type in ("cell_rise", "cell_fall") and pg.name not in loads:
                        loads[pg.name] = i2
        for p in ports:
            if p not in pins:
                if p.upper() in POWER_NAMES:
                    pins[p] = Pin(p, POWER_NAMES[p.upper()])
                else:
                    raise FimoraError(f"{cell_name}: port {p} is neither a Liberty pin nor a power pin")
        seq, kind = None, "combinational"
        ff, latch, st = g.one("ff"), g.one("latch"), g.one("statetable")
        if ff is not None or latch is not None:
            s = ff if ff is not None else latch
            seq = Sequential("ff" if ff is not None else "latch", tuple(s.args),
                             s.attr("clocked_on") or s.attr("enable"),
                             s.attr("next_state") or s.attr("data_in"),
                             s.attr("clear"), s.attr("preset"),
                             s.attr("clear_preset_var1"), s.attr("clear_preset_var2"))
            kind = "sequential" if ff is not None else "latch"
        elif st is not None:
            seq = Sequential("statetable", statetable=(st.args[0], st.args[1], st.attr("table")))
            kind = "sequential"
        elif any(p.three_state for p in pins.values()):
            kind = "tristate"
        return cls(cell_name, netlist, cell_name, ports, pins, kind, arcs,
                   float(g.attr("area", 0)), g.attr("cell_footprint"), seq, loads, "kit").check()


# -- kit files, read in place -------------------------------------------------------------------
def kit_liberty(c, pdk=None) -> Path:
    return _pdk.stdcell(pdk) / "lib" / c.lib_name


def kit_netlist(pdk=None) -> Path:
    p = _pdk.stdcell(pdk) / "spice" / "sg13g2_stdcell.spice"
    if not p.is_file():
        raise FimoraError(f"kit netlist {p} not found")
    return p


@lru_cache(None)
def _subckts(path: str, mtime: float) -> dict:
    text = Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)               # join continuation lines
    out = {}
    for m in re.finditer(r"(?ims)^\s*\.subckt\s+(\S+)([^\n]*)\n(.*?)^\s*\.ends\b[^\n]*", text):
        ports = [t for t in m.group(2).split() if "=" not in t]
        out[m.group(1).lower()] = (m.group(1), ports, m.group(0))
    return out


def _subckt(path, name):
    p = Path(path)
    if not p.is_file():
        raise FimoraError(f"netlist {p} not found")
    s = _subckts(str(p), p.stat().st_mtime).get(name.lower())
    if s is None:
        raise FimoraError(f"no .subckt {name} in {p}")
    return s


def subckt_ports(path, name) -> list:
    """Port order read from the `.subckt` line."""
    return list(_subckt(path, name)[1])


def subckt_text(path, name) -> str:
    return _subckt(path, name)[2]
