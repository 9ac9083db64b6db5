"""A cell description: one source for both views.

The sizing (devices with W/L/fingers and nets) writes the CDL (create_netlist); the stick rows
say where the devices go and the engine generates the layout from them (create_layout). LVS is
what proves the two agree. Subclasses set name, pins, devices, sticks, function and timing arcs.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from ..layout import build, tech as _tech
from ..layout.place import place


@dataclass
class Arc:
    related: str         # input pin
    output: str
    sense: str           # positive_unate / negative_unate / non_unate
    kind: str = "combinational"   # combinational / rising_edge / three_state_enable / three_state_disable


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    devices: list
    stick_p: str
    stick_n: str
    function: dict                     # output -> boolean expression (Liberty syntax: ! & | ^)
    arcs: list = field(default_factory=list)
    kind: str = "combinational"        # combinational / tristate / sequential / analog
    inouts: list = field(default_factory=list)
    three_state: dict = field(default_factory=dict)   # output -> Liberty three_state expression
    clock: str | None = None
    kit_peer: str | None = None        # the kit cell that stands beside it in reports
    description: str = ""
    min_sites: int = 0
    n_top: float | None = None
    p_bot: float | None = None
    verilog_body: str | None = None    # behavioural model when `function` cannot say it
    alt_sticks: list = field(default_factory=list)   # other placements to try, in order
    matched: bool = False              # rise = fall by construction (fimora balance sizes its PMOS)
    # the arc fimora balance equalises: input a, output x, other pins tied (extra), inverting or not
    balance_bench: dict = field(default_factory=lambda: {"a": "A", "x": "X", "extra": {}, "invert": False})
    ff: dict | None = None             # sequential cells, Liberty style: clocked_on, next_state, q (, qn)
    strap: bool = False                # placement joins same-net N/P gates of a column with straight poly
    # measured: no placement of this cell routes in Metal1 and poly alone, so skip trying (a speed
    # hint only: the cell routes the same without it, after the Metal1 attempts fail)
    needs_metal2: bool = False
    # characterisation of an event-driven cell with no ff model (fimora.char.spec.CellSpec.events)
    events: dict = field(default_factory=dict)

    # ---- netlist view -------------------------------------------------------------
    @property
    def pins(self) -> list:
        return self.inputs + self.outputs + self.inouts + ["VDD", "VSS"]

    @property
    def devmap(self) -> dict:
        return {d.name: d for d in self.devices}

    def create_netlist(self) -> str:
        """CDL from the sizing: one line per device, fingers as ng (the kit LVS sums them)."""
        t = _tech.tech()
        lines = [f"* {self.name}: written from the sizing by fimora (not extracted)",
                 f".SUBCKT {self.name} {' '.join(self.pins)}",
                 "*.PININFO " + " ".join([f"{p}:I" for p in self.inputs] + [f"{p}:O" for p in self.outputs]
                                         + [f"{p}:B" for p in self.inouts + ['VDD', 'VSS']])]
        for d in self.devices:
            model = "sg13_lv_nmos" if d.kind == "n" else "sg13_lv_pmos"
            l = d.l or t.L
            lines.append(f"M{d.name} {d.d} {d.g} {d.s} {d.body} {model} w={_u(d.w)} l={_u(l)} ng={d.nf} m=1")
        lines.append(".ENDS")
        return "\n".join(lines) + "\n"

    # ---- layout view ----------------------------------------------------------------
    def create_layout(self, ly: db.Layout | None = None) -> db.Cell:
        t, row = _tech.tech(), _tech.row()
        ly = ly or db.Layout()
        ly.dbu = 0.001
        # the first placement that routes without Metal2 wins; else the first that routes with it.
        # All placements are tried in Metal1 first (Metal2 in a cell blocks the block router), so
        # no time goes on Metal2 routing of a placement that a later one beats.
        placements = [place(t, row, self.devmap, p, n, n_top, p_bot, self.min_sites, self.strap)
                      for p, n, n_top, p_bot in self._placements(row)]
        pins = self.inputs + self.outputs + self.inouts
        err, found = None, None
        for allow_m2 in ((True,) if self.needs_metal2 else (False, True)):
            for pl in placements:
                try:
                    found = pl, build.route_cell(t, row, pl, pins, phases=(allow_m2,))
                    break
                except build.RouteError as e:
                    err = err or e
            if found:
                break
        if not found:
            raise err
        pl, layers = found
        H = round(row.height * 1000)
        cell = ly.create_cell(self.name)
        pins = {p: "in" for p in self.inputs} | {p: "out" for p in self.outputs} | \
               {p: "inout" for p in self.inouts} | {"VDD": "power", "VSS": "ground"}
        build.draw(ly, cell, layers, pl.width, H, pins)
        self.net_shapes = {name: dict(items) for name, items in layers.items()}   # for the LEF
        self.width_um = pl.width / 1000
        self.layout = ly          # the cell lives as long as its layout
        return cell

    def _placements(self, row):
        """Each stick variant twice: devices against the middle band (short drain straps), then
        pushed towards the rails (a wider middle band: room for more Metal1 across)."""
        wn = max((d.w / d.nf for d in self.devices if d.kind == "n"), default=0)
        wp = max((d.w / d.nf for d in self.devices if d.kind == "p"), default=0)
        spread = (round(row.nmos_band[0] + wn, 3), round(row.pmos_band[1] - wp, 3))
        uneven = {k: {round(d.w / d.nf, 3) for d in self.devices if d.kind == k} for k in "np"}
        for p, n in [(self.stick_p, self.stick_n)] + list(self.alt_sticks):
            yield p, n, self.n_top, self.p_bot
            if self.n_top is None and self.p_bot is None and spread != (row.nmos_band[1], row.pmos_band[0]):
                yield p, n, spread[0], spread[1]
            if self.n_top is None and self.p_bot is None and (len(uneven["n"]) > 1 or len(uneven["p"]) > 1):
                yield p, n, "outer", None      # uneven widths: each device against its rail

    @property
    def sites(self) -> int:
        return int(round(self.width_um / _tech.row().site))


def _u(x_um: float) -> str:
    """SPICE size in micrometres, on the 5 nm grid."""
    return f"{round(x_um, 3):g}u"


def write_gds(cell: db.Cell, path) -> None:
    """Deterministic GDS: no timestamps, so the same cell gives the same bytes."""
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    opt.clear_cells()
    opt.add_cell(cell.cell_index())
    import os
    from pathlib import Path
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.tmp{os.getpid()}")
    cell.layout().write(str(tmp), opt)
    os.replace(tmp, path)
