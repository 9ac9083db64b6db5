"""The characterisation benches: NLDM delay/transition/power, pin capacitance, leakage,
constraints (setup/hold/recovery/removal by delay-tolerance search), min pulse width and
tri-state arcs, all run in one live ngspice session (see session.py).

Conventions (read from the kit's Liberty, see `Settings.from_liberty`):
- delay from input 50 % to output 50 % (input/output_threshold_pct_*),
- transition = (t_upper - t_lower) / slew_derate_from_library, thresholds 20/80 %,
- the input waveform is a real gate's edge: the kit's own inv_1 output (step input, 100 fF),
  normalised and stretched so that its lower-upper time equals slew * slew_derate. A linear ramp
  gives 3-6 % median delay error against the kit; this shape gives < 1 % (reports/char_kit.md).
- internal energy = VDD supply energy over the event window minus the energy that went into the
  external load capacitors from VDD (C * VDD * rise of each loaded output).
Units in results are the Liberty's: ns, pF, pJ (internal energy), pW (leakage).
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field

import numpy as np

from ..errors import FimoraError
from .. import boolexpr
from . import libparse, search
from .spec import CellSpec

NS, PF = 1e-9, 1e-12
ENGINE_VERSION = "char-2"
_DEBUG = False
OPTIONS = "reltol=1e-4 trtol=1"
MAX_PWL = 480           # points in one `alter @v[pwl]` vector (ngspice-45 refuses ~500 and more)


# --------------------------------------------------------------------------------------------
# settings from the kit Liberty
@dataclass
class Settings:
    slews: list                       # ns, delay/power index_1 (input transition)
    loads: list                       # pF, template index_2
    constraint_slews: list            # ns, 4x4 constraint index
    templates: dict                   # role -> kit template name
    delay_in: float = 0.5             # input threshold (fraction of VDD)
    delay_out: float = 0.5
    slew_lower: float = 0.2
    slew_upper: float = 0.8
    derate: float = 1.0
    pushout: float = search.PUSHOUT
    glitch: float = search.GLITCH
    resolution: float = search.RESOLUTION
    template_max_load: float = 0.3
    fast: float = 0.0186              # ns: slew of the set-up edges (state, side inputs): index_1[0]

    @classmethod
    def from_liberty(cls, lib) -> "Settings":
        def pct(name, default):
            v = lib.attr(name)
            return float(v) / 100 if v is not None else default
        tmpl = {}
        for g in lib.groups:
            if g.type not in ("lu_table_template", "power_lut_template"):
                continue
            v1, v2 = g.attr("variable_1"), g.attr("variable_2")
            if g.type == "power_lut_template":
                tmpl["power" if v2 else "passive"] = g
            elif v1 == "input_net_transition" and v2 == "total_output_net_capacitance":
                tmpl["delay"] = g
            elif v1 == "constrained_pin_transition" and v2 == "related_pin_transition":
                tmpl["constraint"] = g
            elif v1 == "constrained_pin_transition" and not v2:
                tmpl["mpw"] = g
        for need in ("delay", "power", "constraint", "mpw"):
            if need not in tmpl:
                raise FimoraError(f"kit Liberty has no {need} template")
        d = tmpl["delay"]
        lo_r, lo_f = pct("slew_lower_threshold_pct_rise", .2), pct("slew_lower_threshold_pct_fall", .2)
        up_r, up_f = pct("slew_upper_threshold_pct_rise", .8), pct("slew_upper_threshold_pct_fall", .8)
        if (lo_r, up_r) != (lo_f, up_f):
            raise FimoraError("kit Liberty has different rise/fall slew thresholds: not supported")
        loads = libparse.floats(d.attr("index_2"))
        return cls(libparse.floats(d.attr("index_1")), loads,
                   libparse.floats(tmpl["constraint"].attr("index_1")),
                   {k: g.name for k, g in tmpl.items()},
                   pct("input_threshold_pct_rise", .5), pct("output_threshold_pct_rise", .5),
                   lo_r, up_r, float(lib.attr("slew_derate_from_library", 1)),
                   template_max_load=loads[-1], fast=libparse.floats(d.attr("index_1"))[0])

    def key(self) -> dict:
        return {k: getattr(self, k) for k in ("slews", "loads", "constraint_slews", "templates", "delay_in",
                                             "delay_out", "slew_lower", "slew_upper", "derate", "pushout",
                                             "glitch", "resolution")}


def load_index(spec: CellSpec, out: str, st: Settings) -> list:
    """The kit's per-cell load index if the spec has it, else the template scaled (kit style:
    first point kept, the rest scaled by max_capacitance / template maximum)."""
    if out in spec.load_index:
        return list(spec.load_index[out])
    mc = spec.pins[out].max_capacitance
    if not mc:
        return list(st.loads)
    k = mc / st.template_max_load
    return [st.loads[0]] + [round(x * k, 7) for x in st.loads[1:]]


# --------------------------------------------------------------------------------------------
# stimulus
class Wave:
    """A pin's stimulus: initial level and edges placed by their 50 % time; edges use the
    normalised pre-driver shapes; overlapping edges (narrow pulses) clip each other."""

    def __init__(self, level: int):
        self.level = int(level)
        self.edges = []           # (t50 s, rise bool, slew s)

    def edge(self, t50: float, rise: bool, slew: float, coarse: bool = False) -> "Wave":
        """Add an edge; `coarse` (set-up edges that are not measured) uses a 7-point shape so
        that long stimuli stay within ngspice's limit on an `alter` vector (~500 points)."""
        self.edges.append((t50, bool(rise), slew, coarse))
        return self

    def last(self) -> int:
        return int(self.edges[-1][1]) if self.edges else self.level

    def pwl(self, vdd: float, shapes: dict) -> list:
        if not self.edges:
            return [0.0, self.level * vdd, 1.0, self.level * vdd]
        grid = [0.0]
        per = []
        for t50, rise, slew, coarse in self.edges:
            tn, pn = shapes[("rise" if rise else "fall") + ("_coarse" if coarse else "")]
            ts = t50 + tn * slew
            per.append((ts, pn, rise))
            grid.extend(ts)
        grid = np.unique(np.round(np.array(grid + [max(grid) + 1e-9]), 16))
        if grid[0] < 0:
            raise FimoraError(f"stimulus edge starts before t=0 ({grid[0]:.3g} s)")
        v = np.full(grid.shape, float(self.level))
        for ts, pn, rise in per:
            p = np.interp(grid, ts, pn, left=0.0, right=1.0)
            v = np.maximum(v, p) if rise else np.minimum(v, 1.0 - p)
        # drop interior points of flat runs
        keep = np.ones(len(v), bool)
        keep[1:-1] = ~((v[1:-1] == v[:-2]) & (v[1:-1] == v[2:]))
        out = []
        for t, x in zip(grid[keep], v[keep]):
            out += [float(t), float(x * vdd)]
        if len(out) > 2 * MAX_PWL:
            raise FimoraError(f"stimulus with {len(out) // 2} points exceeds ngspice's alter limit ({MAX_PWL})")
        return out



def _fmt(x: float) -> str:
    return f"{x:.10g}"


# --------------------------------------------------------------------------------------------
@dataclass
class Shapes:
    """Normalised pre-driver edges: t (in units of slew*derate, 0 = 50 % point) vs completion."""
    rise: tuple
    fall: tuple
    before: float          # how far the edge starts before its 50 % point, in slews
    after: float           # how far it ends after it

    def as_dict(self):
        if getattr(self, "_dict", None) is not None:
            return self._dict
        d = {"rise": self.rise, "fall": self.fall}
        for k in ("rise", "fall"):
            tn, pn = getattr(self, k)
            idx = [int(np.argmin(np.abs(pn - x))) for x in (0.0, 0.05, 0.2, 0.5, 0.8, 0.95, 1.0)]
            d[k + "_coarse"] = (tn[idx], pn[idx])
        self._dict = d
        return d


def predriver_shapes(sess, header: str, netlist: str, vdd: float, st: Settings) -> Shapes:
    """Simulate the kit's inv_1 driving 100 fF from a step; normalise its output edges."""
    deck = (header + f".include '{netlist}'\nvvdd vdd 0 {vdd}\nvvss vss 0 0\n"
            f"v_a n_a 0 pwl(0 0 0.1n 0 0.101n {vdd} 3n {vdd} 3.001n 0)\n"
            "xdrv n_y n_a vdd vss sg13g2_inv_1\nc_y n_y 0 100f\n.end\n")
    sess.source(deck, "predriver")
    wr = sess.workdir / "predriver.txt"
    sess.cmd(f"tran 0.5p 6n 0 0.5p\nwrdata {wr.name} v(n_y)\ndestroy all")
    d = np.loadtxt(wr)
    t, v = d[:, 0], d[:, 1] / vdd
    sess.cmd("remcirc")
    out = {}
    lo, hi, mid = st.slew_lower, st.slew_upper, st.delay_in
    for name, m, inc in (("fall", (t > 0.1e-9) & (t < 3e-9), False), ("rise", t >= 3e-9, True)):
        tt, p = t[m], (v[m] if inc else 1 - v[m])
        p = np.maximum.accumulate(np.clip(p, 0, 1))
        i0 = int(np.argmax(p > 0.002))
        i1 = int(np.argmax(p > 0.998))
        tt, p = tt[i0:i1 + 1] - tt[i0], p[i0:i1 + 1]
        levels = np.concatenate([[0.0], np.linspace(0.01, 0.99, 50), [1.0]])
        pts = np.interp(levels, p, tt)
        pts[0], pts[-1] = 0.0, tt[-1]
        t_lo, t_hi, t_mid = (np.interp(x, p, tt) for x in (lo, hi, mid))
        # the input edge for kit slew S has (t_hi - t_lo) = S * derate
        scale = st.derate / (t_hi - t_lo)
        out[name] = ((pts - t_mid) * scale, levels)
    before = max(-out["rise"][0][0], -out["fall"][0][0])
    after = max(out["rise"][0][-1], out["fall"][0][-1])
    return Shapes(out["rise"], out["fall"], float(before), float(after))


# --------------------------------------------------------------------------------------------
class Bench:
    """One cell in the session: the deck, tran runner and measurement helpers."""

    def __init__(self, sess, spec: CellSpec, st: Settings, header: str, vdd: float, shapes: Shapes,
                 progress=None):
        self.s, self.spec, self.st, self.vdd, self.sh = sess, spec, st, vdd, shapes
        self.progress = progress or (lambda msg: None)
        self.ins = [p.name for p in spec.inputs()]
        self.outs = [p.name for p in spec.outputs()]
        self.node = {p: f"n_{p.lower()}" for p in spec.pins}
        pw = spec.power()
        conns = []
        for p in spec.ports:
            d = spec.pins[p].direction
            conns.append("vdd" if d == "power" else "vss" if d == "ground" else self.node[p])
        # accuracy: reltol 1e-4 and trtol 1 (ngspice defaults 1e-3 and 7 mis-time fast internal
        # edges under slow input ramps by up to 30 % on a flop's small-load transition)
        lines = [header, f".option {OPTIONS}", f".include '{spec.netlist}'", f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]
        for p in self.ins:
            lines.append(f"v_{p.lower()} {self.node[p]} 0 pwl(0 0 1 0)")
        lines.append(f"xdut {' '.join(conns)} {spec.subckt}")
        self.tristate = any(spec.pins[o].three_state for o in self.outs)
        for o in self.outs:
            lines.append(f"c_{o.lower()} {self.node[o]} 0 1f")
            if self.tristate:      # disable-time bench: output held at VDD/2 through 1 ohm
                lines.append(f"r_{o.lower()} {self.node[o]} n_mid_{o.lower()} 1e15")
                lines.append(f"v_mid_{o.lower()} n_mid_{o.lower()} 0 {vdd / 2}")
        lines.append(".end")
        self.s.source("\n".join(lines) + "\n", spec.name)
        self._alters = {}
        self.min_load = {o: load_index(spec, o, st)[0] for o in self.outs}

    def close(self):
        self.s.cmd("remcirc")

    # -- one transient ----------------------------------------------------------------------
    def tran(self, waves: dict, loads: dict, tstop: float, meas: list, tmax: float = None,
             resist: dict = None, keep: bool = False) -> dict:
        cmds = []
        for p in self.ins:
            w = waves.get(p)
            if w is None:
                raise FimoraError(f"{self.spec.name}: no stimulus for {p}")
            pts = " ".join(_fmt(x) for x in w.pwl(self.vdd, self.sh.as_dict()))
            key = f"v_{p.lower()}"
            if self._alters.get(key) != pts:
                cmds.append(f"alter @{key}[pwl] = [ {pts} ]")
                self._alters[key] = pts
        for o in self.outs:
            c = loads.get(o, self.min_load[o]) * PF
            key = f"c_{o.lower()}"
            if self._alters.get(key) != c:
                cmds.append(f"alter {key} c={_fmt(c)}")
                self._alters[key] = c
            if self.tristate:
                r = (resist or {}).get(o, 1e15)
                key = f"r_{o.lower()}"
                if self._alters.get(key) != r:
                    cmds.append(f"alter {key} r={_fmt(r)}")
                    self._alters[key] = r
        if tmax is None:
            tmax = tstop / 400
        tmax = max(tmax, 0.2e-12)
        tstop = tstop + max(2e-12, 1e-3 * tstop)      # measurements at "tstop" stay inside the run
        cmds.append(f"tran {_fmt(tmax)} {_fmt(tstop)} 0 {_fmt(tmax)}")
        names = []
        for i, m in enumerate(meas):
            names.append(f"m{i}")
            cmds.append(f"meas tran m{i} {m}")
        if not keep:
            cmds.append("destroy all")
        self.s.trans += 1
        out = self.s.cmd("\n".join(cmds))
        got = self.s.measures(out)
        return [got.get(n) for n in names]

    STEPS = 100
    MAXSTEP = 100e-12

    def tmax(self, window: float) -> float:
        """Largest time step: a fraction of the event window; edges are resolved by the PWL
        breakpoints and ngspice's truncation-error control, not by a slew-bound step."""
        return min(max(window / self.STEPS, 1e-12), self.MAXSTEP)

    # -- measurement strings ------------------------------------------------------------------
    def m_delay(self, a, a_rise, y, y_rise, td):
        v = self.vdd
        return (f"trig v({self.node[a]}) val={_fmt(v * self.st.delay_in)} td={_fmt(td)} "
                f"{'rise' if a_rise else 'fall'}=1 targ v({self.node[y]}) val={_fmt(v * self.st.delay_out)} "
                f"td={_fmt(td)} {'rise' if y_rise else 'fall'}=1")

    def m_trans(self, y, rise, td):
        lo, hi = self.vdd * self.st.slew_lower, self.vdd * self.st.slew_upper
        n = self.node[y]
        if rise:
            return f"trig v({n}) val={_fmt(lo)} td={_fmt(td)} rise=1 targ v({n}) val={_fmt(hi)} td={_fmt(td)} rise=1"
        return f"trig v({n}) val={_fmt(hi)} td={_fmt(td)} fall=1 targ v({n}) val={_fmt(lo)} td={_fmt(td)} fall=1"

    def m_at(self, y, t):
        return f"find v({self.node[y]}) at={_fmt(t)}"

    def m_supply(self, t0, t1):
        return f"integ i(vvdd) from={_fmt(t0)} to={_fmt(t1)}"

    def m_ground(self, t0, t1):
        return f"integ i(vvss) from={_fmt(t0)} to={_fmt(t1)}"

    def m_charge(self, p, t0, t1):
        return f"integ i(v_{p.lower()}) from={_fmt(t0)} to={_fmt(t1)}"

    def m_avg_supply(self, t0, t1):
        return f"avg i(vvdd) from={_fmt(t0)} to={_fmt(t1)}"

    def m_ext(self, y, kind, t0, t1):
        return f"{kind} v({self.node[y]}) from={_fmt(t0)} to={_fmt(t1)}"

    # -- helpers ------------------------------------------------------------------------------
    def before(self, slew_ns):
        return self.sh.before * slew_ns * NS

    def after(self, slew_ns):
        return self.sh.after * slew_ns * NS

    def energy(self, q_vdd, q_vss, loads: dict, v_start: dict, v_end: dict) -> float:
        """Internal energy (pJ) of one event: VDD x the mean of the charge drawn from VDD and the
        charge returned to VSS, less the load capacitors' share, C*VDD*|dV|/2 each. This splits the
        cell's own node charging evenly between rise and fall (as the kit's tables do) and leaves
        the load's switching energy, C*VDD^2/2 per transition, to the power tool."""
        q = 0.5 * (-q_vdd + q_vss)
        for o, c in loads.items():
            q -= 0.5 * c * PF * abs(v_end[o] - v_start[o])
        return q * self.vdd / PF    # J -> pJ

    def cap(self, q) -> float:
        """Input capacitance (pF) from the charge delivered between the start of the input edge
        and its delay threshold (50 %): the charge the driver must supply before the cell
        switches, over that voltage."""
        return abs(q) / (self.vdd * self.st.delay_in) / PF


# --------------------------------------------------------------------------------------------
@dataclass
class Result:
    cell: str
    corner: str
    timing: list = field(default_factory=list)     # dicts: pin, related_pin, timing_type, ..., tables
    power: list = field(default_factory=list)      # dicts: pin, related_pin, when, tables
    pins: dict = field(default_factory=dict)       # input pin -> capacitance figures
    leakage: list = field(default_factory=list)    # {'when', 'value'}
    cell_leakage: float = 0.0
    stats: dict = field(default_factory=dict)


def _guess(m, i, j):
    """Starting point (s) for a constraint search at table point (i, j) from the points already
    found: plane through the neighbours, else the neighbour, else None (wide bracket)."""
    if i > 0 and j > 0:
        return (m[i - 1, j] + m[i, j - 1] - m[i - 1, j - 1]) * NS
    if i > 0:
        return m[i - 1, j] * NS
    if j > 0:
        return m[i, j - 1] * NS
    return None


def _tab(i1, i2, values):
    return {"index_1": list(i1), "index_2": list(i2) if i2 is not None else None,
            "values": [list(map(float, r)) for r in np.atleast_2d(values)]}


class Characteriser:
    """Characterise one CellSpec in a session."""

    def __init__(self, bench: Bench, corner: str):
        self.b, self.spec, self.st = bench, bench.spec, bench.st
        self.corner = corner
        self.vdd = bench.vdd
        self.caps = {p: {"rise": [], "fall": []} for p in bench.ins}
        self.res = Result(self.spec.name, corner)

    # ---- logic helpers ------------------------------------------------------------------------
    def out_value(self, o, env: dict, state: int | None = None) -> int | None:
        p = self.spec.pins[o]
        fn = p.function or p.state_function
        e = dict(env)
        if self.spec.seq is not None and state is not None:
            s0, s1 = self.spec.seq.state
            e[s0], e[s1] = state, 1 - state
        try:
            return int(boolexpr.expr(fn).eval(e))
        except FimoraError:
            return None

    def side_env(self, out, pin, when=None, extra=None) -> tuple:
        """Side inputs that make `out` follow `pin`, honouring `when` and the three-state enable."""
        p = self.spec.pins[out]
        names = [n for n in self.b.ins]
        cands = boolexpr.sensitising(p.function, pin, names)
        for env, sense in cands:
            full = {**env, **(extra or {})}
            if when and not boolexpr.expr(when).eval({**full, pin: 0}):
                continue
            if p.three_state and boolexpr.expr(p.three_state).eval({**full, pin: 0}):
                continue
            return full, sense
        raise FimoraError(f"{self.spec.name}: no side inputs make {out} depend on {pin}")

    def window_guess(self, slew, load, hist):
        """Seconds after the input edge's 50 % point to wait for the output to settle: from the
        points already measured on this row of the table (settle ~ a + b * load), else from the
        previous row's first point; a window that proves too short is retried 3x longer."""
        pts = hist.get("row", [])
        if len(pts) >= 2:
            (c1, s1), (c2, s2) = pts[-2], pts[-1]
            slope = max((s2 - s1) / (c2 - c1), 0.0) if c2 > c1 else 0.0
            est = max(s2, s2 + slope * (load - c2))
        elif len(pts) == 1:
            c1, s1 = pts[0]
            est = s1 * (load + 0.01) / (c1 + 0.01)
        else:
            est = hist.get("row0", 0.2e-9) * 1.5
        return self.b.after(slew) + max(0.2e-9, est)

    @staticmethod
    def learn(hist, load, d, tr, first=False):
        """Record settle time 4 x (delay + transition) (seconds) at this load."""
        if d is None or tr is None:
            return
        settle = 4.0 * (abs(d) + tr)
        if first:
            hist["row"] = []
            hist["row0"] = settle
        hist.setdefault("row", []).append((load, settle))

    # ---- combinational arcs ---------------------------------------------------------------------
    def comb_arc(self, arc):
        out, pin = arc.pin, arc.related_pin
        env, sense = self.side_env(out, pin, arc.when)
        loads = load_index(self.spec, out, self.st)
        slews = self.st.slews
        n = len(slews), len(loads)
        tab = {k: np.zeros(n) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                        "rise_power", "fall_power")}
        hist = {}
        for i, sl in enumerate(slews):
            for j, c in enumerate(loads):
                r = self._comb_point(out, pin, env, sense, sl, c, hist, j == 0)
                for k in tab:
                    tab[k][i, j] = r[k]
        timing = {"pin": out, "related_pin": pin, "timing_type": "combinational",
                  "timing_sense": arc.timing_sense or ("positive_unate" if sense > 0 else "negative_unate"),
                  "when": arc.when, "tables": {}}
        for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            timing["tables"][k] = _tab(slews, loads, tab[k])
        self.res.timing.append(timing)
        self.res.power.append({"pin": out, "related_pin": pin, "when": arc.when, "tables": {
            "rise_power": _tab(slews, loads, tab["rise_power"]),
            "fall_power": _tab(slews, loads, tab["fall_power"])}})

    def _comb_point(self, out, pin, env, sense, sl, c, hist, first, attempt=0):
        b = self.b
        slew = sl * NS
        w = self.window_guess(sl, c, hist) * (3 ** attempt)
        t1 = b.before(sl) + 20e-12
        t2 = t1 + w + b.before(sl)
        waves = {p: Wave(env.get(p, 0)) for p in b.ins}
        waves[pin] = Wave(0).edge(t1, True, slew).edge(t2, False, slew)
        y1 = sense > 0                    # output rises on the first (rising) input edge
        s1, s2 = t1 - b.before(sl), t2 - b.before(sl)
        tstop = t2 + w
        meas = [b.m_delay(pin, True, out, y1, s1), b.m_trans(out, y1, s1),
                b.m_delay(pin, False, out, not y1, s2), b.m_trans(out, not y1, s2),
                b.m_supply(s1, s2), b.m_supply(s2, tstop),
                b.m_charge(pin, s1, t1), b.m_charge(pin, s2, t2),
                b.m_at(out, s1), b.m_at(out, s2), b.m_at(out, tstop),
                b.m_ground(s1, s2), b.m_ground(s2, tstop)]
        tmax = b.tmax(w)
        r = b.tran(waves, {out: c}, tstop, meas, tmax)
        d1, tr1, d2, tr2, e1, e2, q1, q2, va, vb, vc, g1, g2 = r
        ok = None not in r
        if ok:
            tgt1, tgt2 = (self.vdd, 0.0) if y1 else (0.0, self.vdd)
            ok = abs(vb - tgt1) < 0.01 * self.vdd and abs(vc - tgt2) < 0.01 * self.vdd
        if not ok:
            if attempt >= 3:
                raise FimoraError(f"{self.spec.name}: {pin}->{out} at slew {sl} ns load {c} pF did not settle")
            return self._comb_point(out, pin, env, sense, sl, c, hist, first, attempt + 1)
        der = self.st.derate
        d1, d2, tr1, tr2 = d1 / NS, d2 / NS, tr1 / NS / der, tr2 / NS / der
        self.learn(hist, c, max(d1, d2) * NS, max(tr1, tr2) * NS, first=first)
        en1 = b.energy(e1, g1, {out: c}, {out: va}, {out: vb})
        en2 = b.energy(e2, g2, {out: c}, {out: vb}, {out: vc})
        self.caps[pin]["rise"].append(b.cap(q1))
        self.caps[pin]["fall"].append(b.cap(q2))
        r = {}
        if y1:
            r.update(cell_rise=d1, rise_transition=tr1, cell_fall=d2, fall_transition=tr2,
                     rise_power=en1, fall_power=en2)
        else:
            r.update(cell_fall=d1, fall_transition=tr1, cell_rise=d2, rise_transition=tr2,
                     fall_power=en1, rise_power=en2)
        return r

    # ---- tri-state arcs --------------------------------------------------------------------------
    def _enable_levels(self, out, en):
        ts = boolexpr.expr(self.spec.pins[out].three_state)
        others = {p: 0 for p in self.b.ins if p != en}
        on = next(v for v in (0, 1) if not ts.eval({**others, en: v}))
        return on, 1 - on

    def tristate_enable_arc(self, arc):
        out, en = arc.pin, arc.related_pin
        b = self.b
        on, off = self._enable_levels(out, en)
        data = [p for p in boolexpr.expr(self.spec.pins[out].function).variables() if p != en]
        d = data[0]
        env, sense = self.side_env(out, d, extra={en: on})
        loads = load_index(self.spec, out, self.st)
        slews = self.st.slews
        tab = {k: np.zeros((len(slews), len(loads))) for k in
               ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        hist = {}
        fast = self.st.fast * NS
        for i, sl in enumerate(slews):
            for j, c in enumerate(loads):
                for attempt in range(4):
                    w = self.window_guess(sl, c, hist) * (3 ** attempt)
                    slew = sl * NS
                    # driven low, float, data to the "high" value, enable (rise); then the reverse
                    d_lo = 0 if sense > 0 else 1
                    t_off1 = w
                    t_d1 = t_off1 + 0.2e-9
                    t1 = t_d1 + 0.2e-9 + b.before(sl)
                    t_off2 = t1 + w
                    t_d2 = t_off2 + 0.2e-9
                    t2 = t_d2 + 0.2e-9 + b.before(sl)
                    tstop = t2 + w
                    waves = {p: Wave(env.get(p, 0)) for p in b.ins}
                    waves[d] = Wave(d_lo).edge(t_d1, d_lo == 0, fast, True).edge(t_d2, d_lo == 1, fast, True)
                    waves[en] = (Wave(on).edge(t_off1, off == 1, fast, True).edge(t1, on == 1, slew)
                                 .edge(t_off2, off == 1, fast, True).edge(t2, on == 1, slew))
                    s1, s2 = t1 - b.before(sl), t2 - b.before(sl)
                    meas = [b.m_delay(en, on == 1, out, True, s1), b.m_trans(out, True, s1),
                            b.m_delay(en, on == 1, out, False, s2), b.m_trans(out, False, s2),
                            b.m_supply(s1, t_off2 - b.before(self.st.fast)), b.m_supply(s2, tstop),
                            b.m_at(out, s1), b.m_at(out, t_off2 - b.before(self.st.fast) - 1e-12),
                            b.m_at(out, s2), b.m_at(out, tstop),
                            b.m_ground(s1, t_off2 - b.before(self.st.fast)), b.m_ground(s2, tstop)]
                    tmax = b.tmax(w)
                    r = b.tran(waves, {out: c}, tstop, meas, tmax)
                    d1, tr1, d2, tr2, e1, e2, va, vb, vc, vd, g1, g2 = r
                    if None not in r and abs(vb - self.vdd) < 0.01 * self.vdd and abs(vd) < 0.01 * self.vdd:
                        break
                else:
                    raise FimoraError(f"{self.spec.name}: enable {en}->{out} did not settle")
                der = self.st.derate
                tab["cell_rise"][i, j], tab["cell_fall"][i, j] = d1 / NS, d2 / NS
                tab["rise_transition"][i, j], tab["fall_transition"][i, j] = tr1 / NS / der, tr2 / NS / der
                tab["rise_power"][i, j] = b.energy(e1, g1, {out: c}, {out: va}, {out: vb})
                tab["fall_power"][i, j] = b.energy(e2, g2, {out: c}, {out: vc}, {out: vd})
                self.learn(hist, c, max(d1, d2), max(tr1, tr2), first=j == 0)
        t = {"pin": out, "related_pin": en, "timing_type": "three_state_enable",
             "timing_sense": arc.timing_sense or ("negative_unate" if on == 0 else "positive_unate"),
             "when": arc.when, "tables": {k: _tab(slews, loads, tab[k]) for k in
                                          ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}}
        self.res.timing.append(t)
        self.res.power.append({"pin": out, "related_pin": en, "when": arc.when, "tables": {
            "rise_power": _tab(slews, loads, tab["rise_power"]), "fall_power": _tab(slews, loads, tab["fall_power"])}})

    def tristate_disable_arc(self, arc):
        """Disable time: the output is held at VDD/2 through 1 ohm; the delay runs from the enable
        pin's 50 % point to the driver current falling to 10 % of its on value. It does not depend
        on the load (as in the kit's tables); the transition is reported equal to it (kit style)."""
        out, en = arc.pin, arc.related_pin
        b = self.b
        on, off = self._enable_levels(out, en)
        data = [p for p in boolexpr.expr(self.spec.pins[out].function).variables() if p != en]
        d = data[0]
        env, sense = self.side_env(out, d, extra={en: on})
        loads = load_index(self.spec, out, self.st)
        slews = self.st.slews
        vals = {"cell_rise": [], "cell_fall": []}
        for sl in slews:
            slew = sl * NS
            for key, dval in (("cell_rise", 0 if sense > 0 else 1), ("cell_fall", 1 if sense > 0 else 0)):
                t1 = 0.5e-9 + b.before(sl)
                tstop = t1 + b.after(sl) + 1.0e-9
                waves = {p: Wave(env.get(p, 0)) for p in b.ins}
                waves[d] = Wave(dval)
                waves[en] = Wave(on).edge(t1, off == 1, slew)
                i_name = f"i(v_mid_{out.lower()})"
                meas = [f"find {i_name} at={_fmt(t1 - b.before(sl) - 1e-12)}"]
                b.tran(waves, {out: loads[0]}, tstop, meas, b.tmax(tstop - t1),
                       resist={out: 1.0}, keep=True)
                out_txt = self.b.s.cmd(f"meas tran i0 find {i_name} at={_fmt(t1 - b.before(sl) - 1e-12)}")
                i0 = self.b.s.measures(out_txt).get("i0")
                if not i0:
                    raise FimoraError(f"{self.spec.name}: no driver current for {en}->{out} disable")
                thr = 0.1 * i0
                txt = self.b.s.cmd(
                    f"meas tran tcross when {i_name}={_fmt(thr)} td={_fmt(t1 - b.before(sl))} cross=1\n"
                    f"meas tran ten when v({b.node[en]})={_fmt(self.vdd * self.st.delay_in)} "
                    f"td={_fmt(t1 - b.before(sl))} cross=1\ndestroy all")
                m = self.b.s.measures(txt)
                if "tcross" not in m or "ten" not in m:
                    raise FimoraError(f"{self.spec.name}: disable {en}->{out} not measured at slew {sl}")
                vals[key].append((m["tcross"] - m["ten"]) / NS)
        t = {"pin": out, "related_pin": en, "timing_type": "three_state_disable",
             "timing_sense": arc.timing_sense or ("positive_unate" if on == 0 else "negative_unate"),
             "when": arc.when, "tables": {}}
        for key, tr in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
            m = np.repeat(np.array(vals[key])[:, None], len(loads), axis=1)
            t["tables"][key] = _tab(slews, loads, m)
            t["tables"][tr] = _tab(slews, loads, m)
        self.res.timing.append(t)

    # ---- sequential helpers ------------------------------------------------------------------
    def seq_envs(self):
        """Input levels: clock inactive, async inactive, and for each state q a data env whose
        next state is q (differing only in one data pin)."""
        seq = self.spec.seq
        clk = seq.clock_pin
        act = 1 if seq.active_high else 0
        base = {p: 0 for p in self.b.ins}
        base[clk] = 1 - act
        for e in (seq.clear, seq.preset):
            if e:
                ex = boolexpr.expr(e)
                for v in ex.variables():
                    base[v] = next(x for x in (1, 0) if not ex.eval({**base, v: x}))
        names = [p for p in seq.data_pins()]
        for dpin in names:
            for env, sense in boolexpr.sensitising(seq.next_state, dpin, names):
                e0 = {**base, **env, dpin: 0 if sense > 0 else 1}
                e1 = {**base, **env, dpin: 1 if sense > 0 else 0}
                return clk, act, dpin, {0: e0, 1: e1}
        raise FimoraError(f"{self.spec.name}: next_state {seq.next_state} does not depend on any input")

    def preamble(self, waves, q, t_end, data_env=None):
        """Set the state to q before t_end: data for q, a clock pulse (fast edges)."""
        clk, act, dpin, envs = self.seq_envs()
        env = data_env or envs[q]
        fast = self.st.fast * NS
        for p in self.b.ins:
            waves[p] = Wave(env[p])
        t_a = 0.15e-9
        waves[clk].edge(t_a, act == 1, fast, True).edge(t_a + 0.35e-9, act == 0, fast, True)
        assert t_end >= t_a + 0.6e-9
        return waves

    def seq_outputs(self):
        """Outputs that follow the state, with their value for state 1."""
        out = []
        for o in self.outs_seq():
            v1 = self.out_value(o, {}, 1)
            out.append((o, v1))
        return out

    def outs_seq(self):
        return [o for o in self.b.outs if self.spec.pins[o].function]

    # ---- clock -> output ---------------------------------------------------------------------
    def edge_arc(self, arc):
        out, clk_pin = arc.pin, arc.related_pin
        b = self.b
        clk, act, dpin, envs = self.seq_envs()
        if clk_pin != clk:
            raise FimoraError(f"{self.spec.name}: edge arc from {clk_pin}, clock is {clk}")
        v1 = self.out_value(out, {}, 1)         # output value in state 1
        loads = load_index(self.spec, out, self.st)
        slews = self.st.slews
        tab = {k: np.zeros((len(slews), len(loads))) for k in
               ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
        hist = {}
        fast = self.st.fast * NS
        q_rise = 1 if v1 == 1 else 0            # state that makes the output high
        for i, sl in enumerate(slews):
            for j, c in enumerate(loads):
                for attempt in range(4):
                    w = self.window_guess(sl, c, hist) * (3 ** attempt) + 0.3e-9
                    slew = sl * NS
                    t0 = max(1.0e-9, 0.6e-9 + w)          # the preamble state must settle into the load
                    waves = self.preamble({}, 1 - q_rise, t0)
                    waves[dpin].edge(t0, envs[q_rise][dpin] == 1, fast, True)
                    t1 = t0 + 0.3e-9 + b.before(sl)
                    t1off = t1 + w + b.before(sl)
                    td2 = t1off + b.after(sl) + 0.1e-9
                    t2 = td2 + 0.3e-9 + b.before(sl)
                    tstop = t2 + w
                    waves[clk].edge(t1, act == 1, slew).edge(t1off, act == 0, slew).edge(t2, act == 1, slew)
                    waves[dpin].edge(td2, envs[1 - q_rise][dpin] == 1, fast, True)
                    s1, s2 = t1 - b.before(sl), t2 - b.before(sl)
                    e1_end = t1off - b.before(sl)
                    ld = {o: (c if o == out else self.b.min_load[o]) for o in self.b.outs}
                    meas = [b.m_delay(clk, act == 1, out, True, s1), b.m_trans(out, True, s1),
                            b.m_delay(clk, act == 1, out, False, s2), b.m_trans(out, False, s2),
                            b.m_supply(s1, e1_end), b.m_supply(s2, tstop),
                            b.m_charge(clk, s1, t1), b.m_ground(s1, e1_end), b.m_ground(s2, tstop)]
                    for o in self.b.outs:
                        meas += [b.m_at(o, s1), b.m_at(o, e1_end), b.m_at(o, s2), b.m_at(o, tstop)]
                    tmax = b.tmax(w)
                    r = b.tran(waves, ld, tstop, meas, tmax)
                    d1, tr1, d2, tr2, e1, e2, q1, g1, g2 = r[:9]
                    vs = {o: r[9 + 4 * k: 13 + 4 * k] for k, o in enumerate(self.b.outs)}
                    vo = vs[out]
                    if _DEBUG: print("edge", sl, c, attempt, w, r)
                    if None not in r and abs(vo[1] - self.vdd) < 0.01 * self.vdd and abs(vo[3]) < 0.01 * self.vdd:
                        break
                else:
                    raise FimoraError(f"{self.spec.name}: {clk}->{out} did not settle (slew {sl}, load {c})")
                der = self.st.derate
                tab["cell_rise"][i, j], tab["cell_fall"][i, j] = d1 / NS, d2 / NS
                tab["rise_transition"][i, j], tab["fall_transition"][i, j] = tr1 / NS / der, tr2 / NS / der
                tab["rise_power"][i, j] = b.energy(e1, g1, ld, {o: vs[o][0] for o in vs}, {o: vs[o][1] for o in vs})
                tab["fall_power"][i, j] = b.energy(e2, g2, ld, {o: vs[o][2] for o in vs}, {o: vs[o][3] for o in vs})
                self.caps[clk][("rise" if act == 1 else "fall")].append(b.cap(q1))
                self.learn(hist, c, max(d1, d2), max(tr1, tr2), first=j == 0)
        ttype = arc.timing_type
        t = {"pin": out, "related_pin": clk, "timing_type": ttype, "timing_sense": arc.timing_sense or "non_unate",
             "when": arc.when, "sdf_edges": arc.sdf_edges,
             "tables": {k: _tab(slews, loads, tab[k]) for k in
                        ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}}
        self.res.timing.append(t)
        self.res.power.append({"pin": out, "related_pin": clk, "when": arc.when, "tables": {
            "rise_power": _tab(slews, loads, tab["rise_power"]), "fall_power": _tab(slews, loads, tab["fall_power"])}})

    # ---- event arcs (cells without an ff model: the PFD) ----------------------------------------
    def event_arc(self, arc):
        """One output edge per table point: every input low, the prep edges (fast, a window apart)
        set the state, then the related pin rises with the table's slew and the output makes the
        edge the spec names (only that edge's tables are written)."""
        out, pin = arc.pin, arc.related_pin
        prep, out_rise = self.spec.events[f"{pin}>{out}"]
        b = self.b
        loads = load_index(self.spec, out, self.st)
        slews = self.st.slews
        d_key, t_key, p_key = (("cell_rise", "rise_transition", "rise_power") if out_rise else
                               ("cell_fall", "fall_transition", "fall_power"))
        tab = {k: np.zeros((len(slews), len(loads))) for k in (d_key, t_key, p_key)}
        hist = {}
        fast = self.st.fast * NS
        for i, sl in enumerate(slews):
            for j, c in enumerate(loads):
                for attempt in range(4):
                    w = self.window_guess(sl, c, hist) * (3 ** attempt) + 0.3e-9
                    waves = {p: Wave(0) for p in b.ins}
                    level = {p: 0 for p in b.ins}
                    t = 0.3e-9
                    for p_, lv in prep:
                        if level[p_] != lv:
                            waves[p_].edge(t, lv == 1, fast, True)
                            level[p_] = lv
                            t += max(0.4e-9, w)       # each prep edge settles into the load
                    if level[pin] != 0:
                        raise FimoraError(f"{self.spec.name}: event {pin}>{out} must leave {pin} low before its edge")
                    t1 = max(t, 0.6e-9 + w) + b.before(sl)
                    waves[pin].edge(t1, True, sl * NS)
                    tstop = t1 + w
                    s1 = t1 - b.before(sl)
                    ld = {o: (c if o == out else self.b.min_load[o]) for o in self.b.outs}
                    meas = [b.m_delay(pin, True, out, out_rise, s1), b.m_trans(out, out_rise, s1),
                            b.m_supply(s1, tstop), b.m_ground(s1, tstop), b.m_charge(pin, s1, t1)]
                    for o in self.b.outs:
                        meas += [b.m_at(o, s1), b.m_at(o, tstop)]
                    r = b.tran(waves, ld, tstop, meas, b.tmax(w))
                    d, tr, e, g, q = r[:5]
                    vs = {o: r[5 + 2 * k: 7 + 2 * k] for k, o in enumerate(self.b.outs)}
                    end = vs[out][1]
                    settled = end is not None and abs(end - (self.vdd if out_rise else 0.0)) < 0.01 * self.vdd
                    if None not in r and settled:
                        break
                else:
                    raise FimoraError(f"{self.spec.name}: {pin}->{out} did not settle (slew {sl}, load {c})")
                tab[d_key][i, j], tab[t_key][i, j] = d / NS, tr / NS / self.st.derate
                tab[p_key][i, j] = b.energy(e, g, ld, {o: vs[o][0] for o in vs}, {o: vs[o][1] for o in vs})
                self.caps[pin]["rise"].append(b.cap(q))
                self.learn(hist, c, d, tr, first=j == 0)
        self.res.timing.append({"pin": out, "related_pin": pin, "timing_type": arc.timing_type,
                                "timing_sense": arc.timing_sense or "non_unate", "when": arc.when,
                                "sdf_edges": arc.sdf_edges,
                                "tables": {k: _tab(slews, loads, tab[k]) for k in (d_key, t_key)}})
        self.res.power.append({"pin": out, "related_pin": pin, "when": arc.when,
                               "tables": {p_key: _tab(slews, loads, tab[p_key])}})

    # ---- asynchronous clear / preset ------------------------------------------------------------
    def _async_info(self, pin):
        seq = self.spec.seq
        for kind, e in (("clear", seq.clear), ("preset", seq.preset)):
            if e and pin in boolexpr.expr(e).variables():
                ex = boolexpr.expr(e)
                assert_level = next(x for x in (0, 1) if ex.eval({pin: x}))
                return kind, assert_level, (0 if kind == "clear" else 1)
        raise FimoraError(f"{self.spec.name}: {pin} is not a clear/preset pin")

    def async_arc(self, arc):
        out, pin = arc.pin, arc.related_pin
        b = self.b
        kind, a_lvl, forced = self._async_info(pin)
        v_forced = self.out_value(out, {}, forced)
        y_rise = v_forced == 1
        loads = load_index(self.spec, out, self.st)
        slews = self.st.slews
        tab = {k: np.zeros((len(slews), len(loads))) for k in ("delay", "trans", "power")}
        hist = {}
        fast = self.st.fast * NS
        for i, sl in enumerate(slews):
            for j, c in enumerate(loads):
                for attempt in range(4):
                    w = self.window_guess(sl, c, hist) * (3 ** attempt) + 0.3e-9
                    slew = sl * NS
                    t0 = max(1.0e-9, 0.6e-9 + w)          # the preamble state must settle into the load
                    waves = self.preamble({}, 1 - forced, t0)
                    t1 = t0 + b.before(sl)
                    toff = t1 + w + b.before(sl)
                    tstop = toff + b.after(sl) + 0.3e-9
                    waves[pin].edge(t1, a_lvl == 1, slew).edge(toff, a_lvl == 0, fast, True)
                    s1 = t1 - b.before(sl)
                    e_end = toff - b.before(sl)
                    ld = {o: (c if o == out else self.b.min_load[o]) for o in self.b.outs}
                    meas = [b.m_delay(pin, a_lvl == 1, out, y_rise, s1), b.m_trans(out, y_rise, s1),
                            b.m_supply(s1, e_end), b.m_charge(pin, s1, t1), b.m_ground(s1, e_end)]
                    for o in self.b.outs:
                        meas += [b.m_at(o, s1), b.m_at(o, e_end)]
                    tmax = b.tmax(w)
                    r = b.tran(waves, ld, tstop, meas, tmax)
                    d, tr, e, q, g = r[:5]
                    vs = {o: r[5 + 2 * k: 7 + 2 * k] for k, o in enumerate(self.b.outs)}
                    if None not in r and abs(vs[out][1] - v_forced * self.vdd) < 0.01 * self.vdd:
                        break
                else:
                    raise FimoraError(f"{self.spec.name}: {pin}->{out} ({kind}) did not settle")
                tab["delay"][i, j] = d / NS
                tab["trans"][i, j] = tr / NS / self.st.derate
                tab["power"][i, j] = b.energy(e, g, ld, {o: vs[o][0] for o in vs}, {o: vs[o][1] for o in vs})
                self.caps[pin]["rise" if a_lvl == 1 else "fall"].append(b.cap(q))
                self.learn(hist, c, d, tr, first=j == 0)
        kd, kt, kp = (("cell_rise", "rise_transition", "rise_power") if y_rise
                      else ("cell_fall", "fall_transition", "fall_power"))
        t = {"pin": out, "related_pin": pin, "timing_type": arc.timing_type,
             "timing_sense": arc.timing_sense or ("positive_unate" if (a_lvl == 1) == y_rise else "negative_unate"),
             "when": arc.when, "sdf_edges": arc.sdf_edges,
             "tables": {kd: _tab(slews, loads, tab["delay"]), kt: _tab(slews, loads, tab["trans"])}}
        self.res.timing.append(t)
        self.res.power.append({"pin": out, "related_pin": pin, "when": arc.when,
                               "tables": {kp: _tab(slews, loads, tab["power"])}})

    # ---- constraints -------------------------------------------------------------------------------
    def _probe_out(self):
        """The output the constraint checks watch: the first one that follows the state."""
        return self.outs_seq()[0]

    def constraint_arc(self, arc):
        """setup/hold/recovery/removal tables (constrained pin slew x clock slew)."""
        pin, clk_pin = arc.pin, arc.related_pin
        clk, act, dpin, envs = self.seq_envs()
        kind = arc.timing_type.split("_")[0]
        cs = self.st.constraint_slews
        tables = {}
        if kind in ("setup", "hold"):
            dirs = (("rise_constraint", True), ("fall_constraint", False))
        else:
            _, a_lvl, _ = self._async_info(pin)
            dirs = ((("rise_constraint", True),) if a_lvl == 0 else (("fall_constraint", False),))
        for key, p_rise in dirs:
            m = np.zeros((len(cs), len(cs)))
            for i, ps in enumerate(cs):
                for j, ck in enumerate(cs):
                    v = self._constraint_point(kind, pin, p_rise, ps, ck, _guess(m, i, j))
                    m[i, j] = v / NS
                self.b.progress(f"{arc.timing_type} {pin} {key}: row {i + 1}/{len(cs)}")
            tables[key] = _tab(cs, cs, m)
        self.res.timing.append({"pin": pin, "related_pin": clk_pin, "timing_type": arc.timing_type,
                                "timing_sense": None, "when": arc.when, "sdf_edges": arc.sdf_edges,
                                "tables": tables})

    def _constraint_point(self, kind, pin, p_rise, ps, ck, guess):
        b = self.b
        clk, act, dpin, envs = self.seq_envs()
        o = self._probe_out()
        pslew, cslew = ps * NS, ck * NS
        fast = self.st.fast * NS
        # expectations
        if kind in ("setup", "hold"):
            if pin == dpin:
                lvl_new = 1 if p_rise else 0
                env_new = {**envs[0], pin: lvl_new}
                env_old = {**envs[0], pin: 1 - lvl_new}
                ns = boolexpr.expr(self.spec.seq.next_state)
                q_new, q_old = int(ns.eval(env_new)), int(ns.eval(env_old))
                if q_new == q_old:
                    raise FimoraError(f"{self.spec.name}: {pin} does not change the next state")
            else:
                raise FimoraError(f"{self.spec.name}: constraint on {pin}: only the data pin {dpin} is supported")
            if kind == "setup":           # the new value must be captured
                q_init, q_exp = q_old, q_new
            else:                         # the old value must be captured (pin changes after the clock)
                q_init, q_exp = q_new, q_old
        else:
            akind, a_lvl, forced = self._async_info(pin)
            q_init = forced
            if kind == "recovery":        # released before the clock: the edge loads the data
                q_exp = 1 - forced
            else:                         # removal: released after the clock: stays forced
                q_exp = forced
        span = b.before(ps) + b.after(ps) + b.before(ck) + b.after(ck)
        y_exp = self.out_value(o, {}, q_exp)
        y_init = self.out_value(o, {}, q_init)
        changes = y_exp != y_init

        def run(offset, tail=None):
            """offset: setup/recovery = pin edge before the clock; hold/removal = after.
            tail: how long to simulate after the later of the two edges (default: long)."""
            early = offset if kind in ("setup", "recovery") else -offset     # pin edge before clock
            t_clk = 1.2e-9 + max(0.0, early) + b.before(ps) + b.before(ck)
            t_p = t_clk - early
            if kind in ("recovery", "removal"):
                _, a_lvl, forced = self._async_info(pin)
                waves = self.preamble({}, 1 - forced, 0.9e-9)
                # assert (fast) early, then set data for the opposite state
                waves[pin].edge(0.95e-9, a_lvl == 1, fast, True)
                waves[pin].edge(t_p, a_lvl == 0, pslew)
            else:
                waves = self.preamble({}, q_init, 0.9e-9)
                # the pin goes to its pre-edge value early (fast), then makes the measured edge
                lvl_before = (1 if not p_rise else 0)
                if waves[pin].last() != lvl_before:
                    waves[pin].edge(0.95e-9, lvl_before == 1, fast, True)
                waves[pin].edge(t_p, p_rise, pslew)
            waves[clk].edge(t_clk, act == 1, cslew)
            tend = max(t_clk, t_p) + (tail if tail is not None else b.after(ck) + 2.0e-9)
            s = t_clk - b.before(ck)
            meas = [b.m_delay(clk, act == 1, o, y_exp == 1, s), b.m_at(o, tend),
                    b.m_ext(o, "max", s, tend), b.m_ext(o, "min", s, tend)]
            d, vend, vmax, vmin = b.tran(waves, {}, tend, meas, b.tmax(tend - s))
            ok_final = vend is not None and abs(vend - y_exp * self.vdd) < 0.1 * self.vdd
            return d, ok_final, vmax, vmin

        ref_off = span + 1.0e-9
        d_ref, ok, _, _ = run(ref_off)
        if changes and (not ok or d_ref is None):
            raise FimoraError(f"{self.spec.name}: {kind} {pin}: reference run does not switch {o}")

        # probes stop once the output has had (1 + pushout) x 1.3 the reference delay to switch
        tail = (1.3 * (1 + self.st.pushout) * d_ref + 0.3e-9) if changes else 1.0e-9

        def probe(off):
            d, ok_final, vmax, vmin = run(off, tail)
            if changes:
                return search.passes(d, ok_final, d_ref, self.st.pushout)
            if not ok_final or vmax is None:
                return False
            dev = (vmax - y_exp * self.vdd) if y_exp == 0 else (y_exp * self.vdd - vmin)
            return dev < self.st.glitch * self.vdd

        if guess is not None:
            lo, hi = guess - 0.04e-9, guess + 0.04e-9
        else:
            lo, hi = -span - 0.5e-9, ref_off
        r = search.bisect(probe, lo, hi, self.st.resolution, expand=0.1e-9)
        self.b.s.probes = getattr(self.b.s, "probes", 0) + r.probes
        return r.value

    # ---- min pulse width -------------------------------------------------------------------------------
    def mpw_arc(self, arc):
        pin = arc.pin
        seq = self.spec.seq
        clk, act, dpin, envs = self.seq_envs()
        cs = self.st.constraint_slews
        tables = {}
        if pin == clk:
            pulses = [("rise_constraint", 1), ("fall_constraint", 0)] if seq.kind == "ff" else \
                [("rise_constraint" if act == 1 else "fall_constraint", act)]
        else:
            _, a_lvl, _ = self._async_info(pin)
            pulses = [("rise_constraint" if a_lvl == 1 else "fall_constraint", a_lvl)]
        for key, lvl in pulses:
            vals = []
            for k, sl in enumerate(cs):
                guess = None
                if k >= 2:      # linear extrapolation in slew from the last two points
                    guess = (vals[-1] + (vals[-1] - vals[-2]) * (sl - cs[k - 1]) / (cs[k - 1] - cs[k - 2])) * NS
                elif k == 1:
                    guess = vals[-1] * NS
                v = self._mpw_point(pin, lvl, sl, guess)
                vals.append(v / NS)
            tables[key] = {"index_1": list(cs), "index_2": None, "values": [vals]}
        self.res.timing.append({"pin": pin, "related_pin": pin, "timing_type": "min_pulse_width",
                                "timing_sense": None, "when": arc.when, "tables": tables})

    def _mpw_point(self, pin, lvl, sl, guess):
        """Smallest pulse (at level lvl, 50 % to 50 %) on pin that still does its job."""
        b = self.b
        clk, act, dpin, envs = self.seq_envs()
        o = self._probe_out()
        slew = sl * NS
        fast = self.st.fast * NS
        t_p = 1.6e-9 + b.before(sl)

        if pin == clk:
            q0 = 0
            q_exp = 1

            def stim(width):
                waves = self.preamble({}, q0, 0.9e-9)
                if lvl == act:           # active pulse: the leading edge captures, the slave must settle
                    waves[dpin].edge(1.0e-9, envs[1][dpin] == 1, fast, True)
                    waves[clk].edge(t_p, act == 1, slew).edge(t_p + width, act == 0, slew)
                    cap = t_p
                else:                    # inactive pulse: clock parked active, goes inactive, returns
                    waves[clk].edge(1.0e-9, act == 1, fast, True)
                    waves[dpin].edge(1.3e-9, envs[1][dpin] == 1, fast, True)
                    waves[clk].edge(t_p, act == 0, slew).edge(t_p + width, act == 1, slew)
                    cap = t_p + width
                return waves, cap, (clk, act == 1)
        else:
            _, a_lvl, forced = self._async_info(pin)
            q0 = 1 - forced
            q_exp = forced

            def stim(width):
                waves = self.preamble({}, q0, 0.9e-9)
                waves[pin].edge(t_p, a_lvl == 1, slew).edge(t_p + width, a_lvl == 0, slew)
                return waves, t_p, (pin, a_lvl == 1)

        y_exp = self.out_value(o, {}, q_exp)

        def run(width, tail=None):
            waves, t_cap, (tp, trise) = stim(width)
            tend = t_p + max(width, 0.0) + (tail if tail is not None else b.after(sl) + 2.0e-9)
            s = t_cap - b.before(sl)
            meas = [b.m_delay(tp, trise, o, y_exp == 1, s), b.m_at(o, tend)]
            d, vend = b.tran(waves, {}, tend, meas, b.tmax(tend - s))
            return d, vend is not None and abs(vend - y_exp * self.vdd) < 0.1 * self.vdd

        wide = 1.5e-9 + b.before(sl) + b.after(sl)
        d_ref, ok = run(wide)
        if not ok or d_ref is None:
            raise FimoraError(f"{self.spec.name}: pulse on {pin} does not switch {o} even when wide")

        tail = 1.3 * (1 + self.st.pushout) * d_ref + 0.3e-9

        def probe(w):
            if w <= 0:
                return False
            d, ok_final = run(w, tail)
            return search.passes(d, ok_final, d_ref, self.st.pushout)

        lo, hi = (guess - 0.04e-9, guess + 0.04e-9) if guess is not None else (0.0, wide)
        r = search.bisect(probe, max(lo, 0.0), hi, self.st.resolution, expand=0.1e-9)
        return r.value

    # ---- leakage ----------------------------------------------------------------------------------------
    def leakage(self):
        """Static power (VDD and the inputs held high) per input state and, for sequential cells,
        per stored state: one short transient per state (state set by a clock pulse, then the
        inputs walk to the state), the average over the last 1 us of a 10 us hold (internal stack
        nodes of a flop take ~1 us to settle; a 3 ns hold reads 10-50x too high). The `when`
        names the inputs and the outputs' settled values (kit style); repeats are dropped."""
        b = self.b
        ins = b.ins
        fast = self.st.fast * NS
        hold = 10e-6      # floating stack nodes settle through leakage over ~1 us
        combos = list(itertools.product((0, 1), repeat=len(ins)))
        states = [(dict(zip(ins, bits)), q) for bits in combos
                  for q in ((0, 1) if self.spec.seq is not None else (None,))]
        seen = {}
        b.s.cmd("option abstol=1e-15")
        try:
            for env, q in states:
                if q is None:
                    waves = {p: Wave(env[p]) for p in ins}
                    t = 0.0
                else:
                    clk, act, dpin, envs = self.seq_envs()
                    waves = self.preamble({}, q, 0.9e-9)
                    t = 0.9e-9
                    if env[clk] == act:               # clock to its level first (captures q again)
                        waves[clk].edge(t, act == 1, fast, True)
                        t += 0.3e-9
                    for p in ins:
                        if p != clk and waves[p].last() != env[p]:
                            waves[p].edge(t, env[p] == 1, fast, True)
                    t += 0.1e-9
                t_end = t + hold
                t_avg = t_end - 1.0e-6
                meas = [b.m_avg_supply(t_avg, t_end)]
                meas += [f"avg i(v_{p.lower()}) from={_fmt(t_avg)} to={_fmt(t_end)}" for p in ins]
                meas += [b.m_at(o, t_end) for o in b.outs]
                r = b.tran(waves, {}, t_end, meas, hold / 100)
                cur, icur, outs = r[0], r[1:1 + len(ins)], r[1 + len(ins):]
                if cur is None or None in icur or None in outs:
                    raise FimoraError(f"{self.spec.name}: leakage not measured for {env}")
                ov = {}
                for o, v in zip(b.outs, outs):
                    if abs(v - self.vdd) < 0.1 * self.vdd:
                        ov[o] = 1
                    elif abs(v) < 0.1 * self.vdd:
                        ov[o] = 0
                when = boolexpr.when_string({**env, **ov})
                if when in seen:
                    continue
                # power delivered by all sources: VDD and the inputs held high (gate leakage)
                p_w = -cur * self.vdd - sum(ic * env[p] * self.vdd for p, ic in zip(ins, icur))
                seen[when] = p_w / 1e-12        # W -> pW
        finally:
            b.s.cmd("option abstol=1e-12")
        self.res.leakage = [{"when": w, "value": v} for w, v in seen.items()]
        self.res.cell_leakage = float(np.mean(list(seen.values()))) if seen else 0.0

    # ---- input pins without a swept arc --------------------------------------------------------------------
    def pin_caps(self):
        b = self.b
        for p in b.ins:
            if self.caps[p]["rise"] and self.caps[p]["fall"]:
                continue
            env = {q: 0 for q in b.ins}
            if self.spec.seq is not None:
                clk, act, dpin, envs = self.seq_envs()
                env = dict(envs[0])
            for sl in self.st.slews:
                slew = sl * NS
                t1 = 0.3e-9 + b.before(sl)
                t2 = t1 + b.after(sl) + 1.5e-9 + b.before(sl)
                tstop = t2 + b.after(sl) + 1.5e-9
                waves = {q: Wave(env[q]) for q in b.ins}
                lvl = env[p]
                waves[p] = Wave(lvl).edge(t1, lvl == 0, slew).edge(t2, lvl == 1, slew)
                s1, s2 = t1 - b.before(sl), t2 - b.before(sl)
                q1, q2 = b.tran(waves, {}, tstop, [b.m_charge(p, s1, t1), b.m_charge(p, s2, t2)],
                                b.tmax(tstop - t1))
                first, second = ("rise", "fall") if lvl == 0 else ("fall", "rise")
                self.caps[p][first].append(b.cap(q1))
                self.caps[p][second].append(b.cap(q2))
        for p in b.ins:
            r, f = self.caps[p]["rise"], self.caps[p]["fall"]
            self.res.pins[p] = {"rise_capacitance": float(np.mean(r)), "fall_capacitance": float(np.mean(f)),
                                "rise_capacitance_range": [float(min(r)), float(max(r))],
                                "fall_capacitance_range": [float(min(f)), float(max(f))],
                                "capacitance": float((np.mean(r) + np.mean(f)) / 2)}

    # ---- all --------------------------------------------------------------------------------------------
    def run(self):
        spec = self.spec
        if spec.seq is not None and spec.seq.kind == "statetable":
            raise FimoraError(f"{spec.name}: statetable cells are not characterised yet")
        order = {"combinational": 0, "rising_edge": 1, "falling_edge": 1, "clear": 2, "preset": 2,
                 "three_state_enable": 3, "three_state_disable": 4}
        arcs = sorted(spec.arcs, key=lambda a: (order.get(a.timing_type, 5), a.pin, a.related_pin))
        import time
        self.res.stats["arcs"] = []
        for k, arc in enumerate(arcs):
            tt = arc.timing_type
            self.b.progress(f"arc {k + 1}/{len(arcs)}: {arc.related_pin}->{arc.pin} {tt}")
            t0, n0 = time.perf_counter(), self.b.s.trans
            self._arc(arc)
            self.res.stats["arcs"].append({"arc": f"{arc.related_pin}->{arc.pin} {tt}",
                                           "seconds": time.perf_counter() - t0, "trans": self.b.s.trans - n0})
            self.b.progress(f"arc {k + 1}/{len(arcs)} done: {time.perf_counter() - t0:.1f} s, "
                            f"{self.b.s.trans - n0} transients")
        self.b.progress("pin capacitance and leakage")
        self.pin_caps()
        self.leakage()
        return self.res

    def _arc(self, arc):
        spec = self.spec
        tt = arc.timing_type
        if True:
            if tt == "combinational":
                if spec.seq is not None:
                    raise FimoraError(f"{spec.name}: transparent-latch D->Q arcs are not characterised yet")
                self.comb_arc(arc)
            elif tt in ("rising_edge", "falling_edge") and f"{arc.related_pin}>{arc.pin}" in spec.events:
                self.event_arc(arc)
            elif tt in ("rising_edge", "falling_edge"):
                self.edge_arc(arc)
            elif tt in ("clear", "preset"):
                self.async_arc(arc)
            elif tt == "three_state_enable":
                self.tristate_enable_arc(arc)
            elif tt == "three_state_disable":
                self.tristate_disable_arc(arc)
            elif tt.split("_")[0] in ("setup", "hold", "recovery", "removal"):
                self.constraint_arc(arc)
            elif tt == "min_pulse_width":
                self.mpw_arc(arc)
            else:
                raise FimoraError(f"{spec.name}: timing_type {tt} is not supported")
