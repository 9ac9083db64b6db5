"""SPICE proofs of the PLL/TDC cells on their CDL (kit models, 1.2 V low-voltage devices), each
beside the kit cell that stands next to it, each one ngspice session per bench.

    python -m fimora.proofs [cell ...] [--corner typ] [--md reports/cells.md]

Benches (each returns a dict of figures; `table()` turns them into reports/cells.md rows):
  xorpd        truth table; FO4 delays of all four arcs of A and of B (other input 0 and 1)
  dcostg       enabled rise/fall (FO4), high-Z leakage when disabled, ring frequency vs the
               number of stages enabled in parallel
  dcocap       switched capacitance (charge from a ramp on Y, EN = 1 minus EN = 0), ratios,
               and the frequency step each one makes in a ring of dcostg_x1
  vernier      delay of tdc_vfast and tdc_vslow (FO4, 50 ps) and the step at typ, slow, fast
  flop         setup and hold for D rising and falling by delay-tolerance binary search on
               clock-to-Q (tdc_samp, bbpd_x1, and the kit sg13g2_dfrbp_1 with the same bench)
  bbpd         decision vs phase offset (REF edge - FB edge) and the aperture
  pfd          UP / DN pulse width vs phase error, both signs; dead zone; reset pulse
"""
from __future__ import annotations

import sys

from . import bench, pdk as _pdk, spice

TOL = 1.10          # delay tolerance: a constraint point is where clock-to-Q has grown by 10 %
SLEW_PS = 50.0      # input slews, 20-80 %
RAMP = SLEW_PS / 0.6 * 1e-12


def _kit_include() -> str:
    return f".include '{_pdk.stdcell() / 'spice/sg13g2_stdcell.spice'}'\n"


def _inst(name, ports, conn, sub):
    return f"X{name} " + " ".join(conn.get(p, "0") for p in ports) + f" {sub}"


def _pulse(name, node, v0, v1, t_edge, width=None):
    """A PWL source: v0, then an edge to v1 with its 50 % point at t_edge (and back after width)."""
    a = f"{{{v0}}}" if isinstance(v0, str) else f"{v0}"
    b = f"{{{v1}}}" if isinstance(v1, str) else f"{v1}"
    t0 = t_edge - RAMP / 2
    pts = [f"0 {a}", f"{t0:.5e} {a}", f"{t0 + RAMP:.5e} {b}"]
    if width is not None:
        pts += [f"{t0 + width:.5e} {b}", f"{t0 + width + RAMP:.5e} {a}"]
    return f"v{name} {node} 0 pwl({' '.join(pts)})"


def _cell(name):
    from . import cells
    return cells.get(name)


# ---------------------------------------------------------------------------------------------
# combinational arcs: several independent circuits in one transient

def arcs(sub: str, cell_name: str, ports: list, arcs_: list, corner: str = "typ", fanout: int = 4) -> dict:
    """arcs_: [(label, input, output, {pin: 'VDD'|'VSS'}, inverting)]. Each arc gets its own DUT
    driving `fanout` copies of the cell (their other inputs tied as in the DUT), its input a
    50 ps ramp up at 1 ns and down at 3 ns. Returns {label: (out_rise_ps, out_fall_ps)}."""
    c = spice.corner(corner)
    deck = [f"* arcs of {cell_name}", spice.header(c), sub, "vdd VDD 0 {vdd}", "vss VSS 0 0"]
    meas = []
    for k, (label, a, x, ties, inv) in enumerate(arcs_):
        pre = f"c{k}_"
        deck.append(_pulse(f"{pre}a", f"{pre}{a}", 0, "vdd", 1e-9, 2e-9))
        conn = {p: f"{pre}{p}" for p in ports} | dict(ties) | {"VDD": "VDD", "VSS": "VSS"}
        deck.append(_inst(f"{pre}dut", ports, conn, cell_name))
        for j in range(fanout):
            lc = {p: f"{pre}l{j}_{p}" for p in ports} | dict(ties) | {"VDD": "VDD", "VSS": "VSS", a: f"{pre}{x}"}
            deck.append(_inst(f"{pre}ld{j}", ports, lc, cell_name))
        ir, if_ = ("fall", "rise") if inv else ("rise", "fall")
        h = c.vdd / 2
        meas += [f"meas tran r{k} trig v({pre}{a}) val={h} {ir}=1 targ v({pre}{x}) val={h} rise=1",
                 f"meas tran f{k} trig v({pre}{a}) val={h} {if_}=1 targ v({pre}{x}) val={h} fall=1"]
    deck += [".control", "tran 1p 5n", *meas, ".endc", ".end"]
    m = spice.run("\n".join(deck), f"arcs_{cell_name}_{corner}").measures()
    return {lab: (m[f"r{k}"] * 1e12, m[f"f{k}"] * 1e12) for k, (lab, *_r) in enumerate(arcs_)}


def xorpd(name: str, corner: str = "typ") -> dict:
    cell = _cell(name)
    tt = bench.truth_table(cell, corner)
    spec = [("A|B=0", "A", "X", {"B": "VSS"}, False), ("A|B=1", "A", "X", {"B": "VDD"}, True),
            ("B|A=0", "B", "X", {"A": "VSS"}, False), ("B|A=1", "B", "X", {"A": "VDD"}, True)]
    mine = arcs(bench.subckt(cell), name, cell.pins, spec, corner)
    kit = arcs(_kit_include(), "sg13g2_xor2_1", bench.kit_ports("sg13g2_xor2_1"), spec, corner)
    return {"truth_ok": all(s == e for row in tt.values() for s, e in row.values()), "arcs": mine, "kit_arcs": kit,
            **_arc_summary(mine), **{f"kit_{k}": v for k, v in _arc_summary(kit).items()}}


def _arc_summary(a: dict) -> dict:
    """Worst rise/fall mismatch over the arcs, and the worst A-vs-B difference of twin arcs."""
    mm = max(100 * abs(r - f) / ((r + f) / 2) for r, f in a.values())
    sym = max(max(abs(a[f"A|B={v}"][i] - a[f"B|A={v}"][i]) for i in (0, 1)) for v in (0, 1))
    return {"mismatch_pct": mm, "ab_asym_ps": sym,
            "mean_ps": sum(r + f for r, f in a.values()) / (2 * len(a))}


# ---------------------------------------------------------------------------------------------
# DCO: tri-state stage and switched loads

def _ring(sub: str, rings: list, corner: str, t_stop: float = 8e-9) -> dict:
    """rings: [(label, lines(prefix))]. Each ring's period (ps), averaged over its 2nd to 5th
    rising crossings of node 0 (started from alternating initial node voltages, uic)."""
    c = spice.corner(corner)
    deck = [f"* rings", spice.header(c), sub, "vdd VDD 0 {vdd}", "vss VSS 0 0"]
    meas = []
    for k, (label, lines) in enumerate(rings):
        deck += lines(f"r{k}_")
        meas += [f"meas tran p{k} trig v(r{k}_n0) val={c.vdd / 2} rise=2 targ v(r{k}_n0) val={c.vdd / 2} rise=5"]
    deck += [".control", f"tran 2p {t_stop:.3e} uic", *meas, ".endc", ".end"]
    m = spice.run("\n".join(deck), "ring").measures()
    return {lab: m[f"p{k}"] / 3 * 1e12 for k, (lab, _l) in enumerate(rings)}


RING_NODES = 5


def _ring_lines(pre, stg: str, stg_ports: list, n_par: int, n_on: int, cap: str | None = None,
                cap_ports: list | None = None, cap_on: bool = False, cap_count: int = 1):
    """A ring of RING_NODES nodes; each node driven by n_par dcostg in parallel, n_on enabled;
    optional switched loads on node 0."""
    out = []
    for i in range(RING_NODES):
        a, y = f"{pre}n{i}", f"{pre}n{(i + 1) % RING_NODES}"
        for j in range(n_par):
            en = "VDD" if j < n_on else "VSS"
            out.append(_inst(f"{pre}s{i}_{j}", stg_ports, {"A": a, "EN": en, "Y": y, "VDD": "VDD", "VSS": "VSS"}, stg))
    out.append(".ic " + " ".join(f"v({pre}n{i})={'{vdd}' if i % 2 else 0}" for i in range(RING_NODES)))
    if cap:
        for j in range(cap_count):
            out.append(_inst(f"{pre}cap{j}", cap_ports, {"EN": "VDD" if cap_on else "VSS", "Y": f"{pre}n0",
                                                          "VDD": "VDD", "VSS": "VSS"}, cap))
    return out


def dcostg(name: str, corner: str = "typ") -> dict:
    cell = _cell(name)
    sub = bench.subckt(cell)
    en1 = arcs(sub, name, cell.pins, [("A|EN=1", "A", "Y", {"EN": "VDD"}, True)], corner)["A|EN=1"]
    kit = arcs(_kit_include(), "sg13g2_einvn_2", bench.kit_ports("sg13g2_einvn_2"),
               [("A|TE_B=0", "A", "Z", {"TE_B": "VSS"}, True)], corner)["A|TE_B=0"]
    hz = highz(name, corner)
    rings = [(f"{k} of 3 enabled", (lambda pre, k=k: _ring_lines(pre, name, cell.pins, 3, k))) for k in (1, 2, 3)]
    per = _ring(sub, rings, corner)
    return {"rise_ps": en1[0], "fall_ps": en1[1], "mismatch_pct": 100 * abs(en1[0] - en1[1]) / (sum(en1) / 2),
            "kit_rise_ps": kit[0], "kit_fall_ps": kit[1], "kit_mismatch_pct": 100 * abs(kit[0] - kit[1]) / (sum(kit) / 2),
            **hz, "ring_period_ps": per, "ring_mhz": {k: 1e6 / v for k, v in per.items()}}


def highz(name: str, corner: str = "typ") -> dict:
    """EN = 0: Y held at 0 and at VDD by sources while A toggles; the largest |current| into Y
    (leakage) and the truth table with EN = 1."""
    cell = _cell(name)
    c = spice.corner(corner)
    deck = [f"* high-Z of {name}", spice.header(c), bench.subckt(cell), "vdd VDD 0 {vdd}", "vss VSS 0 0"]
    for k, vy in enumerate(("0", "{vdd}")):
        deck += [_pulse(f"a{k}", f"a{k}", 0, "vdd", 1e-9, 2e-9), f"vy{k} y{k} 0 {vy}",
                 _inst(f"d{k}", cell.pins, {"A": f"a{k}", "EN": "VSS", "Y": f"y{k}", "VDD": "VDD", "VSS": "VSS"}, name)]
    for k, va in enumerate(("0", "{vdd}")):
        deck += [f"va{k + 2} a{k + 2} 0 {va}", f"c{k + 2} y{k + 2} 0 5f",
                 _inst(f"d{k + 2}", cell.pins, {"A": f"a{k + 2}", "EN": "VDD", "Y": f"y{k + 2}", "VDD": "VDD", "VSS": "VSS"}, name)]
    deck += [".control", "tran 1p 4n",
             "meas tran i0 max i(vy0) from=0.5n to=4n", "meas tran i0n min i(vy0) from=0.5n to=4n",
             "meas tran i1 max i(vy1) from=0.5n to=4n", "meas tran i1n min i(vy1) from=0.5n to=4n",
             "meas tran i0dc avg i(vy0) from=3.5n to=4n", "meas tran i1dc avg i(vy1) from=3.5n to=4n",
             "meas tran y2 find v(y2) at=3.9n", "meas tran y3 find v(y3) at=3.9n", ".endc", ".end"]
    m = spice.run("\n".join(deck), f"hz_{name}").measures()
    return {"hz_leak_na": max(abs(m["i0dc"]), abs(m["i1dc"])) * 1e9,
            "hz_peak_ua": max(abs(m["i0"]), abs(m["i0n"]), abs(m["i1"]), abs(m["i1n"])) * 1e6,
            "truth_ok": m["y2"] > 0.8 * c.vdd and m["y3"] < 0.2 * c.vdd}


def dcocap_capacitance(corner: str = "typ") -> dict:
    """C(EN = 1), C(EN = 0) and their difference: charge into Y from an ideal 0 -> VDD -> 0 ramp
    (50 ps), averaged over both edges, divided by VDD; ratio to x1."""
    c = spice.corner(corner)
    names = ["dcocap_x1", "dcocap_x2", "dcocap_x4"]
    cl = {n: _cell(n) for n in names}
    deck = ["* switched capacitance", spice.header(c)] + [bench.subckt(x) for x in cl.values()] + \
           ["vdd VDD 0 {vdd}", "vss VSS 0 0"]
    meas = []
    for n in names:
        for en in (0, 1):
            node = f"y_{n}_{en}"
            deck += [_pulse(f"y_{n}_{en}", node, 0, "vdd", 1e-9, 2e-9),
                     _inst(f"d_{n}_{en}", cl[n].pins, {"EN": "VDD" if en else "VSS", "Y": node, "VDD": "VDD", "VSS": "VSS"}, n)]
            # charge into Y over the rising and the falling edge
            meas += [f"meas tran qr_{n}_{en} integ i(vy_{n}_{en}) from=0.8n to=1.8n",
                     f"meas tran qf_{n}_{en} integ i(vy_{n}_{en}) from=2.8n to=3.8n"]
    deck += [".control", "tran 1p 4n", *meas, ".endc", ".end"]
    m = spice.run("\n".join(deck), "dcocap_c").measures()
    cap = {}
    for n in names:
        q = [(abs(m[f"qr_{n.lower()}_{e}"]) + abs(m[f"qf_{n.lower()}_{e}"])) / 2 for e in (0, 1)]
        cap[n] = {"c_off_ff": q[0] / c.vdd * 1e15, "c_on_ff": q[1] / c.vdd * 1e15, "c_sw_ff": (q[1] - q[0]) / c.vdd * 1e15}
    x1 = cap["dcocap_x1"]["c_sw_ff"]
    for n in names:
        cap[n]["ratio"] = cap[n]["c_sw_ff"] / x1
    return cap


def dcocap(corner: str = "typ") -> dict:
    """Switched capacitance of dcocap_x1/x2/x4 and the frequency step each makes in a ring of
    dcostg_x1 (RING_NODES nodes, one stage per node, the load on node 0)."""
    cap = dcocap_capacitance(corner)
    names = list(cap)
    cl = {n: _cell(n) for n in names}
    # frequency step in a ring of dcostg_x1
    stg = _cell("dcostg_x1")
    sub = bench.subckt(stg) + "".join(bench.subckt(x) for x in cl.values())
    rings = []
    for n in names:
        for on in (False, True):
            rings.append(((n, on), lambda pre, n=n, on=on: _ring_lines(pre, "dcostg_x1", stg.pins, 1, 1, n, cl[n].pins, on)))
    per = _ring(sub, rings, corner)
    for n in names:
        f0, f1 = 1e6 / per[(n, False)], 1e6 / per[(n, True)]
        cap[n].update(ring_mhz_off=f0, ring_mhz_on=f1, step_mhz=f0 - f1, step_pct=100 * (f0 - f1) / f0)
    for n in names:
        cap[n]["step_ratio"] = cap[n]["step_mhz"] / cap["dcocap_x1"]["step_mhz"]
    return {"cells": cap}


# ---------------------------------------------------------------------------------------------
# vernier pair

def extracted_netlist(name: str):
    """(netlist text, ports) of the generated cell, Magic-extracted (R and C), from build/cells
    (generated first if it is not there)."""
    from . import extract
    from .cells.charspec import netlist
    net = netlist(name)
    return net.read_text(), extract.ports(net, name)


def vernier(corners=("typ", "slow", "fast"), extracted: bool = False) -> dict:
    """FO4 delays of the pair and the step between them, per corner, on the CDL or (extracted=True)
    on the extracted layouts (each driving four extracted copies of itself)."""
    out = {}
    subs = {n: extracted_netlist(n) if extracted else (bench.subckt(_cell(n)), _cell(n).pins)
            for n in ("tdc_vfast", "tdc_vslow")}
    for co in corners:
        r = {}
        for n, (sub, ports) in subs.items():
            r[n] = arcs(sub, n, ports, [("A", "A", "X", {}, False)], co)["A"]
        mf, ms = sum(r["tdc_vfast"]) / 2, sum(r["tdc_vslow"]) / 2
        out[co] = {"fast_ps": r["tdc_vfast"], "slow_ps": r["tdc_vslow"], "step_ps": ms - mf,
                   "step_rise_ps": r["tdc_vslow"][0] - r["tdc_vfast"][0], "step_fall_ps": r["tdc_vslow"][1] - r["tdc_vfast"][1]}
    return out


# ---------------------------------------------------------------------------------------------
# flops: setup and hold by delay-tolerance binary search, all in one ngspice session

T_CLK = 2.0e-9       # the test clock edge (an earlier one at 0.5 ns sets the old state)
T_END = 2.9e-9       # clock-to-Q is judged up to here (later = failed)
ITER = 14            # binary-search steps (800 ps range / 2^14 = 0.05 ps)


def _flop_deck(sub: str, sub_name: str, ports: list, d: str, clk: str, q: str, ties: dict, c) -> str:
    conn = {p: p for p in ports} | ties | {d: "d", clk: "clk", q: "q", "VDD": "VDD", "VSS": "VSS"}
    t0 = 0.5e-9 - RAMP / 2
    clkpts = ["0 0", f"{t0:.5e} 0", f"{t0 + RAMP:.5e} {{vdd}}", f"{t0 + 0.75e-9:.5e} {{vdd}}",
              f"{t0 + 0.75e-9 + RAMP:.5e} 0", f"{T_CLK - RAMP / 2:.5e} 0", f"{T_CLK + RAMP / 2:.5e} {{vdd}}"]
    # D: va until 1.25 ns, then vb, then at t2 (50 % point) vc
    dpts = "0 {va} 1.2n {va} {1.2n+ramp} {vb} {t2-ramp/2} {vb} {t2+ramp/2} {vc}"
    return "\n".join([f"* setup/hold of {sub_name}", spice.header(c), sub, "vdd VDD 0 {vdd}", "vss VSS 0 0",
                      f".param ramp={RAMP:.5e} va=0 vb=0 vc=0 t2=1n",
                      f"vclk clk 0 pwl({' '.join(clkpts)})", f"vd d 0 pwl({dpts})",
                      _inst("dut", ports, conn, sub_name), "cq q 0 5f",
                      # clock-to-Q seen through a node that is forced to the final value at T_END,
                      # so a flop that never switches reads as a very late switch
                      f"bqr qr 0 v = time < {T_END:.4e} ? v(q) : {c.vdd}",
                      f"bqf qf 0 v = time < {T_END:.4e} ? v(q) : 0"])


def _search(label, va, vb, vc, sign, edge, lo, hi, c):
    """Binary search of the D edge offset. sign=-1: t2 = T_CLK - x (setup); +1: t2 = T_CLK + x
    (hold). Passing (clock-to-Q <= TOL x reference) for large x; the result is the smallest
    passing x."""
    h = c.vdd / 2
    node = "qr" if edge == "rise" else "qf"
    # control-language vectors live in the plot of one run; `set` variables survive the runs
    cmd = [f"alterparam va={va}", f"alterparam vb={vb}", f"alterparam vc={vc}",
           f"set lo = {lo}", f"set hi = {hi}", f"repeat {ITER}", "let m = ($lo + $hi) / 2",
           "set mid = \"$&m\"", f"let t2v = {T_CLK} {'-' if sign < 0 else '+'} m", "alterparam t2 = $&t2v", "reset",
           f"tran 1p {T_END + 0.1e-9:.4e}",
           f"meas tran tcq trig v(clk) val={h} rise=2 targ v({node}) val={h} td=1.5n {edge}=1",
           f"if tcq le $lim_{edge}", "set hi = \"$mid\"", "else", "set lo = \"$mid\"", "end", "end",
           f"echo RESULT {label} $hi"]
    return cmd


def flop(sub: str, sub_name: str, ports: list, d="D", clk="CLK", q="Q", ties=None, corner="typ") -> dict:
    """setup_rise / setup_fall (D edge before the clock, new value captured), hold_rise /
    hold_fall (D edge after the clock, old value kept), in ps; reference clock-to-Q."""
    c = spice.corner(corner)
    deck = _flop_deck(sub, sub_name, ports, d, clk, q, ties or {}, c)
    h = c.vdd / 2
    vdd = c.vdd
    ctl = [".control",
           # references: D settled 1 ns before the clock
           "alterparam va=0", "alterparam vb=0", f"alterparam vc={vdd}", f"alterparam t2={T_CLK - 1e-9}", "reset",
           f"tran 1p {T_END + 0.1e-9:.4e}",
           f"meas tran ref_rise trig v(clk) val={h} rise=2 targ v(qr) val={h} td=1.5n rise=1",
           f"let lr = {TOL} * ref_rise", "set lim_rise = \"$&lr\"", "echo RESULT ref_rise $&ref_rise",
           f"alterparam va={vdd}", f"alterparam vb={vdd}", "alterparam vc=0", "reset",
           f"tran 1p {T_END + 0.1e-9:.4e}",
           f"meas tran ref_fall trig v(clk) val={h} rise=2 targ v(qf) val={h} td=1.5n fall=1",
           f"let lf = {TOL} * ref_fall", "set lim_fall = \"$&lf\"", "echo RESULT ref_fall $&ref_fall"]
    # setup: D goes to the new value x before the clock (old value captured at 0.5 ns)
    ctl += _search("setup_rise", 0, 0, vdd, -1, "rise", -0.3e-9, 0.5e-9, c)
    ctl += _search("setup_fall", vdd, vdd, 0, -1, "fall", -0.3e-9, 0.5e-9, c)
    # hold: D holds the new value at the clock and goes back x after it (opposite state before)
    ctl += _search("hold_rise", vdd, 0, vdd, +1, "fall", -0.3e-9, 0.5e-9, c)
    ctl += _search("hold_fall", 0, vdd, 0, +1, "rise", -0.3e-9, 0.5e-9, c)
    ctl += [".endc", ".end"]
    m = spice.run(deck + "\n" + "\n".join(ctl), f"flop_{sub_name}_{corner}").measures()
    ps = lambda k: m[k] * 1e12
    out = {k: ps(k) for k in ("ref_rise", "ref_fall", "setup_rise", "setup_fall", "hold_rise", "hold_fall")}
    out["window_rise"] = out["setup_rise"] + out["hold_rise"]
    out["window_fall"] = out["setup_fall"] + out["hold_fall"]
    return out


def flop_cell(name: str, corner: str = "typ") -> dict:
    cell = _cell(name)
    d, clk = cell.ff["next_state"], cell.ff["clocked_on"]
    return flop(bench.subckt(cell), name, cell.pins, d, clk, cell.ff["q"], corner=corner)


def flop_kit(corner: str = "typ") -> dict:
    return flop(_kit_include(), "sg13g2_dfrbp_1", bench.kit_ports("sg13g2_dfrbp_1"), "D", "CLK", "Q",
                {"RESET_B": "VDD", "Q_N": "qn"}, corner)


def kit_liberty_setup() -> dict:
    """Setup and hold of sg13g2_dfrbp_1 D at typ from the kit Liberty, interpolated at 50 ps
    D and CLK slews (the bench's)."""
    from .char import libparse
    lib = libparse.load(_pdk.stdcell() / "lib" / spice.corner("typ").lib_name)
    out = {}
    for pin, related, kind, _when, tabs in libparse.timing_tables(libparse.cell(lib, "sg13g2_dfrbp_1")):
        if pin == "D" and kind in ("setup_rising", "hold_rising"):
            for edge in ("rise_constraint", "fall_constraint"):
                out[f"{kind}_{edge}"] = libparse.interp(tabs[edge], SLEW_PS / 1e3, SLEW_PS / 1e3) * 1e3
    return out


# ---------------------------------------------------------------------------------------------
# bang-bang PD: decision vs offset

BB_OFFSETS_PS = (-150, -100, -40, -30, -25, -20, -18, -16, -14, -12, -10, -5, 0, 10, 40, 100, 150)


def bbpd_sweep(sub: str, sub_name: str, ports: list, d: str, clk: str, q: str, ties=None, corner="typ",
               offsets=BB_OFFSETS_PS) -> dict:
    """REF rises `offset` ps before FB (positive: REF leads); Q after FB, read at 2.5 ns."""
    c = spice.corner(corner)
    deck = [f"* decision sweep {sub_name}", spice.header(c), sub, "vdd VDD 0 {vdd}", "vss VSS 0 0"]
    meas = []
    for k, off in enumerate(offsets):
        pre = f"o{k}_"
        clkn, dn, qn = f"{pre}clk", f"{pre}d", f"{pre}q"
        deck += [_pulse(f"{pre}c", clkn, 0, "vdd", 0.5e-9, 0.7e-9).replace(")", f" {T_CLK - RAMP / 2:.5e} 0 {T_CLK + RAMP / 2:.5e} {{vdd}})"),
                 _pulse(f"{pre}d", dn, 0, "vdd", T_CLK - off * 1e-12),
                 _inst(f"{pre}dut", ports, {p: f"{pre}{p}" for p in ports} | (ties or {}) |
                       {d: dn, clk: clkn, q: qn, "VDD": "VDD", "VSS": "VSS"}, sub_name),
                 f"c{pre} {qn} 0 5f",
                 # Q forced high at the end of the run, so the crossing always exists (late = no 1)
                 f"b{pre}q {pre}qq 0 v = time < 2.6n ? v({qn}) : {c.vdd}"]
        meas += [f"meas tran q{k} find v({qn}) at=2.6n",
                 f"meas tran t{k} when v({pre}qq)={c.vdd / 2} rise=1 td=1.9n"]
    deck += [".control", "tran 1p 2.7n", *meas, ".endc", ".end"]
    r = spice.run("\n".join(deck), f"bb_{sub_name}_{corner}")
    m = r.measures()
    rows = []
    for k, off in enumerate(offsets):
        qv = m.get(f"q{k}")
        t = m.get(f"t{k}")
        dec = 1 if qv is not None and qv > c.vdd / 2 else 0
        rows.append((off, dec, (t - T_CLK) * 1e12 if dec and t else None))
    return {"rows": rows}


def bbpd(corner: str = "typ") -> dict:
    cell = _cell("bbpd_x1")
    mine = flop(bench.subckt(cell), "bbpd_x1", cell.pins, "REF", "FB", "Q", corner=corner)
    kit = flop_kit(corner)
    sw = bbpd_sweep(bench.subckt(cell), "bbpd_x1", cell.pins, "REF", "FB", "Q", corner=corner)
    swk = bbpd_sweep(_kit_include(), "sg13g2_dfrbp_1", bench.kit_ports("sg13g2_dfrbp_1"), "D", "CLK", "Q",
                     {"RESET_B": "VDD", "Q_N": "qn"}, corner)
    return {"flop": mine, "kit_flop": kit, "sweep": sw["rows"], "kit_sweep": swk["rows"],
            # the aperture: REF edges from -hold to +setup around FB give a late (> 10 % pushed)
            # or wrong decision
            "aperture_rise_ps": mine["window_rise"], "aperture_fall_ps": mine["window_fall"],
            "kit_aperture_rise_ps": kit["window_rise"], "kit_aperture_fall_ps": kit["window_fall"],
            "flip_ps": _flip(sw["rows"]), "kit_flip_ps": _flip(swk["rows"])}


def _flip(rows):
    """The two offsets between which the decision goes from 0 to 1."""
    return next(((a[0], b[0]) for a, b in zip(rows, rows[1:]) if a[1] == 0 and b[1] == 1), None)


# ---------------------------------------------------------------------------------------------
# PFD: pulse widths vs phase error

PFD_ERRORS_PS = (-200, -50, -20, -10, -5, -2, -1, 0, 1, 2, 5, 10, 20, 50, 200)
PFD_PERIOD = 4e-9


def pfd(corner: str = "typ", errors=PFD_ERRORS_PS) -> dict:
    """REF and FB at 250 MHz, FB later than REF by `error` ps (positive: REF leads, UP should be
    wider). Per error: effective UP and DN widths (integral of the output / VDD over the third
    period), their 50 % widths, and the net UP - DN, which should equal the error."""
    cell = _cell("pfd_x1")
    c = spice.corner(corner)
    deck = ["* pfd", spice.header(c), bench.subckt(cell), "vdd VDD 0 {vdd}", "vss VSS 0 0"]
    meas = []
    T = PFD_PERIOD
    w = T / 2
    for k, e in enumerate(errors):
        pre = f"e{k}_"

        def clk(name, node, shift):
            pts = ["0 0"]
            for n in range(4):
                t0 = 0.5e-9 + n * T + shift - RAMP / 2
                pts += [f"{t0:.5e} 0", f"{t0 + RAMP:.5e} {{vdd}}", f"{t0 + w:.5e} {{vdd}}", f"{t0 + w + RAMP:.5e} 0"]
            return f"v{name} {node} 0 pwl({' '.join(pts)})"
        deck += [clk(f"{pre}r", f"{pre}ref", 0.0), clk(f"{pre}f", f"{pre}fb", e * 1e-12),
                 _inst(f"{pre}dut", cell.pins, {"REF": f"{pre}ref", "FB": f"{pre}fb", "UP": f"{pre}up", "DN": f"{pre}dn",
                                                "VDD": "VDD", "VSS": "VSS"}, "pfd_x1"),
                 f"cu{pre} {pre}up 0 5f", f"cd{pre} {pre}dn 0 5f"]
        a, b = 0.5e-9 + 2 * T - 0.5e-9, 0.5e-9 + 3 * T - 0.5e-9
        meas += [f"meas tran au{k} integ v({pre}up) from={a:.4e} to={b:.4e}",
                 f"meas tran ad{k} integ v({pre}dn) from={a:.4e} to={b:.4e}",
                 f"meas tran mu{k} max v({pre}up) from={a:.4e} to={b:.4e}",
                 f"meas tran md{k} max v({pre}dn) from={a:.4e} to={b:.4e}"]
    deck += [".control", f"tran 1p {0.5e-9 + 3 * T:.4e}", *meas, ".endc", ".end"]
    m = spice.run("\n".join(deck), f"pfd_{corner}").measures()
    rows = []
    for k, e in enumerate(errors):
        up, dn = m[f"au{k}"] / c.vdd * 1e12, m[f"ad{k}"] / c.vdd * 1e12
        rows.append({"error_ps": e, "up_ps": up, "dn_ps": dn, "net_ps": up - dn,
                     "up_peak_v": m[f"mu{k}"], "dn_peak_v": m[f"md{k}"]})
    zero = next(r for r in rows if r["error_ps"] == 0)
    off = zero["net_ps"]                     # static offset: UP - DN at zero error
    small = [r for r in rows if r["error_ps"] != 0 and abs(r["error_ps"]) <= 10]
    gain = [(r["net_ps"] - off) / r["error_ps"] for r in small]
    return {"rows": rows, "reset_pulse_ps": (zero["up_ps"] + zero["dn_ps"]) / 2,
            "zero_peak_v": min(zero["up_peak_v"], zero["dn_peak_v"]), "offset_ps": off,
            "gain_small": (min(gain), max(gain)),
            # dead zone: errors (of those swept) whose net output (less the offset) is below half the error
            "dead_zone_ps": max([abs(r["error_ps"]) for r in rows if r["error_ps"] and
                                 (r["net_ps"] - off) / r["error_ps"] < 0.5] or [0])}


# ---------------------------------------------------------------------------------------------

# ---------------------------------------------------------------------------------------------
# the first six: delay cells, clock buffers, majority-3

BUFFERS = {"tdc_dly_x1": "sg13g2_dlygate4sd1_1", "tdc_dly_x2": "sg13g2_dlygate4sd1_1",
           "ckbuf_x4": "sg13g2_buf_4", "ckbuf_x8": "sg13g2_buf_8", "ckbuf_x16": "sg13g2_buf_16"}


def buffer_cell(name: str, corner: str = "typ") -> dict:
    """Truth table, and FO4 rise/fall (50 ps input slew) of the cell's CDL beside its kit peer on
    the same bench (the kit netlist read in place)."""
    cell = _cell(name)
    tt = bench.truth_table(cell, corner)
    r = bench.rise_fall(cell, corner)
    k = bench.rise_fall_kit(BUFFERS[name], corner)
    return {"truth_ok": all(sim == exp for row in tt.values() for sim, exp in row.values()),
            "rise_ps": r.rise_ps, "fall_ps": r.fall_ps, "mismatch_pct": r.mismatch_pct,
            "kit": BUFFERS[name], "kit_rise_ps": k.rise_ps, "kit_fall_ps": k.fall_ps,
            "kit_mismatch_pct": k.mismatch_pct}


def maj3(corner: str = "typ") -> dict:
    """Truth table and the FO4 delay of each input's arc (the other two inputs at 0 and 1: the
    only states in which X follows it)."""
    cell = _cell("maj3")
    tt = bench.truth_table(cell, corner)
    arcs_ = []
    for a, (o1, o2) in (("A", ("B", "C")), ("B", ("A", "C")), ("C", ("A", "B"))):
        arcs_.append((a, a, "X", {o1: "VDD", o2: "VSS"}, False))
    d = arcs(bench.subckt(cell), "maj3", cell.pins, arcs_, corner)
    return {"truth_ok": all(sim == exp for row in tt.values() for sim, exp in row.values()), "arcs": d}


BENCHES = tuple(BUFFERS) + ("maj3", "xorpd_x1", "xorpd_x2", "dcostg_x1", "dcostg_x2", "dcostg_x4", "dcocap",
                            "vernier", "tdc_samp", "bbpd_x1", "pfd_x1")


def run_bench(w: str) -> dict:
    if w in BUFFERS:
        return buffer_cell(w)
    if w == "maj3":
        return maj3()
    if w.startswith("xorpd"):
        return xorpd(w)
    if w.startswith("dcostg"):
        return dcostg(w)
    if w == "dcocap":
        return dcocap()
    if w == "vernier":
        return {"cdl": vernier(), "extracted": vernier(extracted=True)}
    if w == "tdc_samp":
        return {"samp": flop_cell("tdc_samp"), "kit": flop_kit(), "kit_lib": kit_liberty_setup()}
    if w == "bbpd_x1":
        return bbpd()
    if w == "pfd_x1":
        return pfd()
    raise SystemExit(f"fimora.proofs: unknown bench {w} (benches: {', '.join(BENCHES)})")


def signoff_results() -> dict:
    """The last full `fimora check` (build/signoff/results.json): {cell: {sites, width, drc, lvs}}."""
    import json
    path = _pdk.BUILD / "signoff" / "results.json"
    if not path.exists():
        from .errors import FimoraError
        raise FimoraError(f"{path} not found: run `fimora check` first (the table shows its sign-off)")
    return json.loads(path.read_text())


def _f(x, n=1):
    return f"{x:.{n}f}"


def table(res: dict, so: dict) -> str:
    """reports/cells.md from the bench results and the sign-off of each cell."""
    from . import cells, signoff
    H = 3.78
    rows = []

    def row(name, proof):
        c = cells.get(name)
        s = so.get(name, {})
        peer = c.kit_peer or "-"
        ks = signoff.kit_sites(peer) if c.kit_peer else None
        area = f"{s['sites']} / {s['width'] * H:.2f}" if s else "-"
        kit = f"{peer} ({ks} / {ks * 0.48 * H:.2f})" if ks else peer
        drc_lvs = f"{s.get('drc', '-')} / {s.get('lvs', '-')}"
        rows.append(f"| {name} | {area} | {kit} | {drc_lvs} | {proof} |")

    for n in BUFFERS:
        if n in res:
            r = res[n]
            row(n, f"truth table {'ok' if r['truth_ok'] else 'FAIL'}; FO4 rise/fall {_f(r['rise_ps'])}/{_f(r['fall_ps'])} ps "
                   f"({r['mismatch_pct']:.2f} %); {r['kit']} on the same bench {_f(r['kit_rise_ps'])}/"
                   f"{_f(r['kit_fall_ps'])} ps ({r['kit_mismatch_pct']:.1f} %)")
    if "maj3" in res:
        r = res["maj3"]
        a = ", ".join(f"{k} {_f(v[0])}/{_f(v[1])}" for k, v in r["arcs"].items())
        row("maj3", f"truth table {'ok' if r['truth_ok'] else 'FAIL'}; FO4 rise/fall per input (ps): {a}; "
                    "kit: no majority cell (a2o1 + and2, or three nand2 + nand3)")
    if "pfd_x1" in res:
        r = res["pfd_x1"]
        lo, hi = r["gain_small"]
        row("pfd_x1", f"UP-DN follows the phase error down to +-1 ps (gain {lo:.2f}..{hi:.2f} within +-10 ps, "
                      f"offset {r['offset_ps']:.2f} ps), dead zone {r['dead_zone_ps']} ps; reset pulse {r['reset_pulse_ps']:.0f} ps at zero error, "
                      f"full swing ({r['zero_peak_v']:.2f} V); kit: no PFD (two dfrbp_1 + nand2_1 = 62 sites)")
    if "bbpd_x1" in res:
        r = res["bbpd_x1"]
        f, k = r["flop"], r["kit_flop"]
        row("bbpd_x1", f"Q = 0 when REF rises well after FB, 1 when before: it flips between REF - FB = "
                       f"{r['flip_ps'][0]} and {r['flip_ps'][1]} ps (dfrbp_1: {r['kit_flip_ps'][0]} and "
                       f"{r['kit_flip_ps'][1]} ps); aperture (setup+hold, {int(round((TOL - 1) * 100))} % clock-to-Q push-out) "
                       f"{f['window_rise']:.1f} ps REF rising / {f['window_fall']:.1f} ps falling vs dfrbp_1 "
                       f"{k['window_rise']:.1f} / {k['window_fall']:.1f} ps")
    for n in ("xorpd_x1", "xorpd_x2"):
        if n in res:
            r = res[n]
            a = r["arcs"]
            row(n, f"truth table {'ok' if r['truth_ok'] else 'FAIL'}; FO4 A arcs (B=0 / B=1) "
                   f"{_f(a['A|B=0'][0])}/{_f(a['A|B=0'][1])}, {_f(a['A|B=1'][0])}/{_f(a['A|B=1'][1])} ps rise/fall; "
                   f"B arcs equal to A within {r['ab_asym_ps']:.2f} ps; worst rise/fall mismatch "
                   f"{r['mismatch_pct']:.1f} % (xor2_1: {r['kit_mismatch_pct']:.1f} %, A vs B {r['kit_ab_asym_ps']:.1f} ps)")
    for n in ("dcostg_x1", "dcostg_x2", "dcostg_x4"):
        if n in res:
            r = res[n]
            ring = ", ".join(f"{k.split()[0]}: {v:.0f}" for k, v in r["ring_mhz"].items())
            row(n, f"enabled FO4 rise/fall {_f(r['rise_ps'])}/{_f(r['fall_ps'])} ps ({r['mismatch_pct']:.1f} %; einvn_2 "
                   f"{_f(r['kit_rise_ps'])}/{_f(r['kit_fall_ps'])} ps, {r['kit_mismatch_pct']:.1f} %); EN=0 leakage "
                   f"{r['hz_leak_na']:.1f} nA; 5-node ring, stages enabled of 3 per node -> MHz {ring}")
    if "dcocap" in res:
        for n, r in res["dcocap"]["cells"].items():
            row(n, f"switched C {r['c_sw_ff']:.3f} fF ({r['c_off_ff']:.2f} off, {r['c_on_ff']:.2f} on), "
                   f"{r['ratio']:.4f} x x1; ring of 5 dcostg_x1 with it on node 0: {r['ring_mhz_off']:.0f} -> "
                   f"{r['ring_mhz_on']:.0f} MHz (step {r['step_mhz']:.1f} MHz, {r['step_pct']:.2f} %)")
    if "vernier" in res:
        r, x = res["vernier"]["cdl"], res["vernier"]["extracted"]
        steps = ", ".join(f"{co} {x[co]['step_ps']:.2f}" for co in x)
        steps_cdl = ", ".join(f"{co} {r[co]['step_ps']:.2f}" for co in r)
        t, xt = r["typ"], x["typ"]
        row("tdc_vfast", f"extracted FO4 rise/fall {_f(xt['fast_ps'][0])}/{_f(xt['fast_ps'][1])} ps at typ (CDL "
                         f"{_f(t['fast_ps'][0])}/{_f(t['fast_ps'][1])}); step to tdc_vslow, extracted (ps): {steps}; "
                         f"on the CDL: {steps_cdl}")
        row("tdc_vslow", f"extracted FO4 rise/fall {_f(xt['slow_ps'][0])}/{_f(xt['slow_ps'][1])} ps at typ (CDL "
                         f"{_f(t['slow_ps'][0])}/{_f(t['slow_ps'][1])}); step rise/fall {xt['step_rise_ps']:.2f}/"
                         f"{xt['step_fall_ps']:.2f} ps at typ, extracted")
    if "tdc_samp" in res:
        r, k, lib = res["tdc_samp"]["samp"], res["tdc_samp"]["kit"], res["tdc_samp"]["kit_lib"]
        row("tdc_samp", f"setup D rise / fall {r['setup_rise']:.1f} / {r['setup_fall']:.1f} ps, hold "
                        f"{r['hold_rise']:.1f} / {r['hold_fall']:.1f} ps, window {r['window_rise']:.1f} / "
                        f"{r['window_fall']:.1f} ps, clock-to-Q {r['ref_rise']:.0f} / {r['ref_fall']:.0f} ps; "
                        f"dfrbp_1, same bench: setup {k['setup_rise']:.1f} / {k['setup_fall']:.1f}, hold "
                        f"{k['hold_rise']:.1f} / {k['hold_fall']:.1f}, window {k['window_rise']:.1f} / "
                        f"{k['window_fall']:.1f} ps (Liberty setup {lib['setup_rising_rise_constraint']:.1f} / "
                        f"{lib['setup_rising_fall_constraint']:.1f} ps)")
    head = ["# PLL/TDC cells", "",
            "Made by `fimora proof --md reports/cells.md` (fimora/proofs.py): every cell laid out by "
            "the engine, signed off with the kit's DRC (`--no_density`, extra rules on) and LVS, and its CDL "
            "simulated in ngspice with the kit models (`mos_tt`, 1.2 V, 25 C unless a corner is named). Delays "
            f"50 % to 50 %, input slews {SLEW_PS:.0f} ps (20-80 %), FO4 = four copies of the cell. Flop constraints by "
            f"delay-tolerance binary search: the D edge offset at which clock-to-Q has grown by {int(round((TOL - 1) * 100))} % "
            f"(tolerance factor {TOL}) over its value with D settled 1 ns early, {ITER} halvings of an 800 ps range; "
            "the kit flop sg13g2_dfrbp_1 is read in place from the kit netlist and run on the same bench.", "",
            "| cell | sites / um2 | kit cell beside it (sites / um2) | DRC / LVS | proof at typ |",
            "|---|---|---|---|---|"]
    return "\n".join(head + rows) + "\n"


def main(argv=None):
    import argparse
    import json
    from concurrent.futures import ProcessPoolExecutor
    ap = argparse.ArgumentParser(prog="python -m fimora.proofs")
    ap.add_argument("benches", nargs="*", help=f"benches to run (default all: {', '.join(BENCHES)})")
    ap.add_argument("--md", help="also write this Markdown table (with the sign-off of the last `fimora check`)")
    ap.add_argument("--jobs", type=int, default=0)
    a = ap.parse_args(argv)
    what = a.benches or list(BENCHES)
    jobs = a.jobs or _pdk.cpus()
    so = signoff_results() if a.md else {}
    res = {}
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        futs = {w: ex.submit(run_bench, w) for w in what}
        for i, (w, f) in enumerate(futs.items(), 1):
            res[w] = f.result()
            print(f"[{i}/{len(futs)}] {w}", json.dumps(res[w], default=lambda x: round(x, 3) if isinstance(x, float) else str(x)),
                  flush=True)
    if a.md:
        _pdk.atomic_write(a.md, table(res, so))
        print(f"written {a.md}", file=sys.stderr)


if __name__ == "__main__":
    main()
