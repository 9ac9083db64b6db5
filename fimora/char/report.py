"""reports/char_kit.md: the characteriser proven on kit cells against the kit's typ Liberty.

    .venv/bin/python -m fimora.char.report            (or: make char-report)

Characterises (or reuses the cache of) sg13g2_inv_1, sg13g2_buf_4 and sg13g2_dfrbp_1 at typ with
the kit netlists read in place, compares every table point with the kit Liberty, and times one
ngspice process per table point against the single session for inv_1.
"""
from __future__ import annotations

import sys
import time
from pathlib import Path

import numpy as np

from .. import pdk as _pdk
from .. import spice as _spice
from . import engine, kitcompare, run
from .session import Session
from .spec import CellSpec, kit_netlist

CELLS = ("sg13g2_inv_1", "sg13g2_buf_4", "sg13g2_dfrbp_1")
CMD = ".venv/bin/fimora char --kit sg13g2_inv_1,sg13g2_buf_4,sg13g2_dfrbp_1 --corners typ"


def per_point_processes(cell="sg13g2_inv_1", corner="typ", limit=None, pdk=None) -> dict:
    """Run the A->Y table of `cell` with one `ngspice -b` process per table point (models loaded
    every time) and return wall seconds and the delays, to set against the session."""
    c = _spice.corner(corner)
    st = run.settings_for(c, pdk)
    spec = CellSpec.from_kit_liberty(cell, c, pdk)
    arc = next(a for a in spec.arcs if a.timing_type == "combinational")
    work = _pdk.build_dir("char", "perpoint", c.name)
    with Session(work / "shapes", pdk) as s:
        shapes = engine.predriver_shapes(s, _spice.header(c, pdk), str(kit_netlist(pdk)), c.vdd, st)
    loads = engine.load_index(spec, arc.pin, st)
    pin, out = arc.related_pin, arc.pin
    node = {p: f"n_{p.lower()}" for p in spec.pins}
    conns = ["vdd" if spec.pins[p].direction == "power" else "vss" if spec.pins[p].direction == "ground"
             else node[p] for p in spec.ports]
    points = [(i, j) for i in range(len(st.slews)) for j in range(len(loads))][:limit]
    t0 = time.perf_counter()
    res = {}
    for i, j in points:
        sl, cl = st.slews[i], loads[j]
        slew = sl * engine.NS
        before, after = shapes.before * slew, shapes.after * slew
        w = after + max(0.3e-9, 30e-9 * cl)          # generous fixed window: no retries here
        t1 = before + 20e-12
        t2 = t1 + w + before
        wave = engine.Wave(0).edge(t1, True, slew).edge(t2, False, slew)
        pwl = " ".join(engine._fmt(x) for x in wave.pwl(c.vdd, shapes.as_dict()))
        tstop = t2 + w
        y_rise = arc.timing_sense == "positive_unate"
        deck = (_spice.header(c, pdk) + f".option {engine.OPTIONS}\n.include '{spec.netlist}'\n"
                f"vvdd vdd 0 {c.vdd}\nvvss vss 0 0\nv_{pin.lower()} {node[pin]} 0 pwl({pwl})\n"
                f"xdut {' '.join(conns)} {spec.subckt}\nc_{out.lower()} {node[out]} 0 {cl}p\n"
                f".control\ntran {engine._fmt(w / 100)} {engine._fmt(tstop)} 0 {engine._fmt(w / 100)}\n"
                f"meas tran d1 trig v({node[pin]}) val={c.vdd / 2} rise=1 targ v({node[out]}) val={c.vdd / 2} "
                f"{'rise' if y_rise else 'fall'}=1\n"
                f"meas tran d2 trig v({node[pin]}) val={c.vdd / 2} fall=1 targ v({node[out]}) val={c.vdd / 2} "
                f"{'fall' if y_rise else 'rise'}=1\nquit\n.endc\n.end\n")
        r = _spice.run(deck, f"pp_{i}_{j}", workdir=work / f"p{i}{j}", pdk=pdk)
        res[(i, j)] = r.measures()
    return {"seconds": time.perf_counter() - t0, "points": len(points), "results": res}


def _fmt_pct(x):
    return f"{100 * x:.2f} %"


def main(argv=None) -> int:
    argv = list(argv or [])
    out = Path(argv[0]) if argv else _pdk.ROOT / "reports" / "char_kit.md"
    c = _spice.corner("typ")
    st = run.settings_for(c)
    specs = [CellSpec.from_kit_liberty(n, c) for n in CELLS]
    stats = run.characterise({"typ": specs})
    results = {s.name: run.load_result(s, c, st) for s in specs}
    # reproducibility: inv_1 again, uncached, in a scratch session
    t0 = time.perf_counter()
    with Session(_pdk.build_dir("char", "repro"), None) as sess:
        header = _spice.header(c)
        shapes = engine.predriver_shapes(sess, header, str(kit_netlist()), c.vdd, st)
        b = engine.Bench(sess, specs[0], st, header, c.vdd, shapes)
        again = engine.Characteriser(b, "typ").run()
        session_inv = time.perf_counter() - t0
    first = results["sg13g2_inv_1"]["timing"][0]["tables"]
    same = all(np.array_equal(np.array(first[k]["values"]), np.array(again.timing[0]["tables"][k]["values"]))
               for k in first)
    pp = per_point_processes("sg13g2_inv_1")
    inv_arc = again.stats["arcs"][0]           # the session run just now, beside the per-point run
    # per-point agreement with the session
    tab = results["sg13g2_inv_1"]["timing"][0]["tables"]
    dd = []
    for (i, j), m in pp["results"].items():
        if "d1" in m:
            dd.append(abs(m["d1"] / engine.NS - tab["cell_fall"]["values"][i][j]))
    lines = ["# Characteriser proof on kit cells (typ)", "",
             "Produced by `.venv/bin/python -m fimora.char.report` (`make char-report`), which runs",
             f"`{CMD}` (results cached in build/char/cache) and compares every table point with",
             f"the kit's `{c.lib_name}`. Kit netlists are read in place from",
             "`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice` (ngspice includes it",
             "directly: its devices are already `X...` calls of `sg13_lv_nmos`/`sg13_lv_pmos` with w, l, ng,",
             "ad/as/pd/ps, and the kit models take them as they are).", "",
             "Relative error = (ours - kit) / kit at each table point; constraints are also given in ps",
             "because hold/removal values cross zero (relative figures only where |kit| > 20 ps).", ""]
    cats_all = {}
    lines += ["## Agreement with the kit Liberty", "",
              "| cell | quantity | points | median rel. error | worst rel. error | mean signed | median abs | worst abs | worst point |",
              "|---|---|---|---|---|---|---|---|---|"]
    units = {"delay": ("ps", 1e3), "transition": ("ps", 1e3), "capacitance": ("fF", 1e3),
             "constraint": ("ps", 1e3), "mpw": ("ps", 1e3), "power": ("fJ", 1e3), "leakage": ("pW", 1)}
    for name in CELLS:
        cats = kitcompare.compare_cell(results[name], kitcompare.kit_cell(name))
        for k, rows in cats.items():
            cats_all.setdefault(k, []).extend(rows)
            if not rows:
                continue
            s = kitcompare.stats(rows, floor=0.02 if k in ("constraint", "mpw") else 0.0)
            u, f = units[k]
            wp = s["worst_point"]
            lines.append(f"| {name} | {k} | {s['n']} | {_fmt_pct(s['median_rel'])} | {_fmt_pct(s['worst_rel'])} | "
                         f"{_fmt_pct(s['mean_signed_rel'])} | {s['median_abs'] * f:.3g} {u} | {s['worst_abs'] * f:.3g} {u} | "
                         f"{wp[0] if wp else ''} |")
    lines += ["", "All three cells together:", "",
              "| quantity | points | median rel. error | worst rel. error |", "|---|---|---|---|"]
    for k in ("delay", "transition", "capacitance", "constraint", "mpw", "power", "leakage"):
        if cats_all.get(k):
            s = kitcompare.stats(cats_all[k], floor=0.02 if k in ("constraint", "mpw") else 0.0)
            lines.append(f"| {k} | {s['n']} | {_fmt_pct(s['median_rel'])} | {_fmt_pct(s['worst_rel'])} |")
    # kit convention for flop internal power
    dff = results["sg13g2_dfrbp_1"]
    kitp = kitcompare._kit_tables(kitcompare.kit_cell("sg13g2_dfrbp_1"))
    adj = []
    for p in dff["power"]:
        for key, t in p["tables"].items():
            k = kitp.get((p["pin"], p["related_pin"], "power", key))
            if k is None or p["related_pin"] != "CLK":
                continue
            ours = np.array(t["values"]) + 0.5 * np.array(t["index_2"])[None, :] * c.vdd ** 2
            adj += list(np.abs(ours - k).ravel() / np.abs(k).ravel())
    lines += ["", "## Time", "",
              "Measured on the 8-core `chip` machine while other jobs were running (load average 9-14), so",
              "absolute seconds vary by about +-30 % between runs (the same run took 454 s and 574 s).", ""]
    s = stats["typ"]
    lines += ["Seconds in the one typ session, per cell (ngspice = time waiting on the simulator; wall",
              "includes the characteriser's Python):", "",
              "| cell | transients | ngspice s | wall s |", "|---|---|---|---|"]
    for name in CELLS:
        st_c = results[name]["stats"]
        lines.append(f"| {name} | {st_c['trans']} | {st_c['ngspice']:.1f} | {st_c['wall']:.1f} |")
    tot = sum(results[n]["stats"]["ngspice"] for n in CELLS)
    lines += ["", f"Corner typ: {tot:.1f} s of ngspice in one session for the three cells "
              f"({'this run reused the cache' if s['cached'] else 'session wall %.1f s' % s['wall']}).", "",
              "Per arc of sg13g2_dfrbp_1:", "", "| arc | transients | s |", "|---|---|---|"]
    for a in dff["stats"]["arcs"]:
        lines.append(f"| {a['arc']} | {a['trans']} | {a['seconds']:.1f} |")
    lines += ["", "### One ngspice process per table point (inv_1, A->Y 7x7)", "",
              "Both measured in this report run, one after the other:", "",
              f"- one session: the 7x7 table took {inv_arc['seconds']:.2f} s ({inv_arc['trans']} transients, "
              "including window retries);",
              f"- one `ngspice -b` process per point: {pp['seconds']:.2f} s for {pp['points']} points "
              f"({pp['seconds'] / pp['points']:.3f} s a point, models and netlist loaded each time): "
              f"{pp['seconds'] / max(inv_arc['seconds'], 1e-9):.1f}x the session;",
              f"- the two give the same delays (largest difference {max(dd) * 1e3:.3f} ps over {len(dd)} points).",
              f"- a second, uncached run of inv_1 gives bit-identical tables: {'yes' if same else 'NO'} "
              f"({session_inv:.1f} s).", ""]
    lines += ["", "## Not covered or not proven here", "",
              "- Tri-state arcs run (checked on sg13g2_ebufn_2: three_state_enable/disable tables load in",
              "  sta and yosys; disable within ~10 % of the kit except at slow slews) but are not part of",
              "  this comparison; the enable delay starts from a floating output whose level depends on",
              "  coupling while disabled, so Z->1 at slow enable slews and small loads is not reliable.",
              "- Latch D->Q (transparent) arcs and statetable cells (clock gates) are described by the",
              "  spec but not characterised yet (the engine says so and stops).",
              "- Input pins get no internal (hidden) power tables; outputs get rise/fall internal power.",
              ""]
    lines += ["", "## What is left of the error", ""]
    lines += EXPLANATION.format(adj_med=_fmt_pct(float(np.median(adj))) if adj else "n/a",
                                adj_worst=_fmt_pct(float(np.max(adj))) if adj else "n/a").splitlines()
    text = "\n".join(lines) + "\n"
    _pdk.atomic_write(out, text)
    print(out)
    return 0


EXPLANATION = """\
- **Input waveform.** A linear ramp whose 20-80 % time is the index slew gave 3-6 % median
  (9-20 % worst) delay/transition error on inv_1, too fast where the input slew and output
  transition are comparable; an RC (exponential) edge erred the other way. The characteriser now
  drives inputs with a real gate's edge: the kit's inv_1 output (step input, 100 fF), normalised
  so its 20-80 % time equals the index slew x `slew_derate_from_library` (1). inv_1 then agrees
  to 0.3 % (delay) / 0.7 % (transition) median. The worst inv_1 points are the 1 fF column at
  slow input (2-5 %): there the output transition follows the tail of the input edge, so it
  depends on the exact pre-driver shape the kit's characteriser used, which is not published.
- **buf_4 is 5-6 % fast** at every point, most at small loads (-8 ps at 1 fF) and growing with
  input slew (-35 ps at 2.5 ns): an internal node (net1, the first stage's output driving the
  4-finger output stage) that is slower in the kit's numbers. The kit netlist is a schematic
  with junction areas but no wiring capacitance, while the kit's Liberty was evidently made from
  layout-extracted cells (the same holds for the flop's internal nodes). inv_1 has no internal
  node, so it shows no such offset. The remaining output-stage difference is about 1 % (the
  transition at 300 fF). Characterising an extracted netlist (as fimora will do for its own
  cells) removes this term; the kit's own extracted netlists are not shipped.
- **Pin capacitance** is the charge the input source delivers from the start of its edge to the
  50 % point, over VDD/2 (the charge a driver must supply before the cell switches), averaged
  over the table (range = min..max). This reproduces the kit's rise/fall asymmetry and spread;
  a full-edge charge reads 20-30 % high (full Miller charge). What remains (inv_1 -3 %, buf_4
  -8 %) is again the missing input wiring of a schematic netlist. For the flop's D and RESET_B the
  kit value depends on the internal state during the measurement (the kit gives wide ranges,
  e.g. D fall 1.68-2.65 fF); ours are measured with the clock low (D) and in the clear arc
  (RESET_B), so they differ more.
- **Setup/hold/recovery/removal** use the seed's delay-tolerance search: the constraint is the
  smallest data-to-clock offset for which the flop still captures the intended value and the
  clock-to-Q delay stays within 10 % of the delay with the data far from the clock (`PUSHOUT =
  0.10`, bisection to 1 ps). Removal has no output change to time, so it passes while Q moves
  less than 10 % of VDD. Setup and recovery come out 5-40 ps larger than the kit's (8.5 ps at
  18.6/18.6 ps, up to 41 ps at 2.5 ns data slew); removal within ~15 ps; hold agrees within
  ~15 ps at fast data slews and is less negative by up to ~100 ps at 2.5 ns data slew, where the
  result depends on how far into the slow data edge the master latch is still sensitive, i.e. on
  the edge shape and on the (here unextracted) internal nodes. The 10 % push-out is the usual
  choice; the kit does not state its own criterion.
- **Min pulse width:** ours is the functional minimum (the pulse still makes the flop capture
  within the 10 % push-out). The kit's values for slews above 18.6 ps are exactly 1.65 x the
  slew, i.e. the kit requires a full-swing pulse, a waveform rule rather than a circuit limit;
  at 18.6 ps the clock pulses agree within 2.5 ps and the RESET_B pulse within 13 ps.
- **Internal power** is VDD x the mean of the charge drawn from VDD and returned to VSS, less
  each load's C x VDD x |dV| / 2. This splits the cell's own node charging evenly between rise
  and fall, as the kit's combinational tables do (inv_1: median 4 %; the kit's large-load
  entries are non-monotonic, up to 50 % off). For the flop the kit's CLK->Q tables also contain
  the load's C x VDD^2 / 2 (their slope against load is 0.72 pJ/pF = VDD^2/2); ours do not,
  because STA power tools add the switching energy themselves. Adding it back to ours gives
  {adj_med} median ({adj_worst} worst) against the kit.
- **Leakage** is the power delivered by VDD and by the inputs held high (gate leakage), after a
  10 us hold: a flop's stacked internal nodes take ~1 us to settle and a 3 ns hold reads 10-50x
  too high. All 16 states of the three cells are 4-8 % below the kit (table above).
- **Flop delays** (CLK->Q, CLK->Q_N) are 1-3 % fast in the median, the same internal-node
  effect as buf_4. The asynchronous arcs (RESET_B->Q clear, RESET_B->Q_N preset) agree at fast
  RESET_B slews and are up to 23 % (165 ps) fast at 2.5 ns RESET_B slew: the gates RESET_B drives
  trip far from 50 % of VDD, so at slow slews the delay measures the input edge's shape between
  50 % and the trip point, where our pre-driver edge and the kit's differ. The single 41 % outlier
  in transition (RESET_B->Q_N rise_transition at 174 ps slew, 1 fF: 37 ps against 26 ps) was not
  investigated further.
- **Accuracy settings:** `.option reltol=1e-4 trtol=1`. With ngspice's defaults the flop's
  clock-to-Q transition at 2.5 ns clock slew and 1 fF came out 27-35 ps instead of 21 ps (kit
  21.5 ps); with these options it is 21.9 ps at a 100 ps maximum step, and the tables are
  insensitive to the step limit (checked 2 ps to 1 ns).
"""

if __name__ == "__main__":      # pragma: no cover
    sys.exit(main(sys.argv[1:]))
