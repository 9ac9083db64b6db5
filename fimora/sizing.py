"""Library sizing: the beta ratio (Wp/Wn) and the stage ratio, from FO3 chains in ngspice.

Method (after the seed paper, "Beta Ratio Calculation" and "Stage ratio calculation"):

* FO3 chain: seven cells in a row; the output of every cell drives the next cell of the row and
  two dummy copies of it (three loads in all; the last cell drives three dummies). Dummy outputs
  are left open. An ideal 20 ps ramp drives cell 1; by cell 5 the input slew is the chain's own.
  Delays are measured at cell 5, input 50 % to output 50 %: the rise delay (output rising) and
  the fall delay (output falling), and their average.
* Cells for the beta: inv, nand2 and nor2 as inverters. nand2: input B tied to VDD, A switching
  (A is the NMOS next to the output, as in the kit's sg13g2_nand2_1); nor2: input B tied to VSS,
  A switching (A is the PMOS next to VDD, as in sg13g2_nor2_1). Both stack devices are present,
  unsized as the kit draws them: series devices have the inverter's W. sg13_lv_nmos/pmos,
  L = 0.13 um (rule Gat.a1), Wn = 0.74 um fixed (kit inv_1), Wp = beta * Wn.
* Cells for the stage ratio: buf (inv -> inv), and2 (nand2 -> inv), or2 (nor2 -> inv). The output
  stage has Wn = 0.74 um and Wp = beta * Wn with the library beta; the input stage has both
  widths divided by the stage ratio s = Wp_out / Wp_in (so it keeps the beta).
* Power: average current of the supply that feeds only the measured cell 5 (both its stages)
  over the whole transient (both edges), times VDD. Power gain of ratio s = (P(s_first) - P(s))
  / P(s_first), with s_first the first (smallest) ratio of the sweep, 1 by default.
* Performance loss of a cell at a ratio = its average delay over its own minimum in the sweep,
  minus 1, in %.

Choice rules:

* beta: the ratio with the least worst-cell loss (minimax); ties by the least mean loss across
  cells, then by the smaller ratio (less PMOS area).
* stage ratio: among the ratios whose worst-cell loss is within `tolerance` % (default 5 %),
  the one with the largest worst-cell power gain; ties by the smaller worst-cell loss. If no ratio
  is within the tolerance, the least worst-cell loss.

Values are rounded before anything is derived from them (delays 0.01 ps, power 0.001 uW, losses
and gains 0.01 %) so a recompute compares exactly with the committed tables (`--check`).
One ngspice session per (cell, corner) sweep: models load once, the points run as
`alterparam` + `reset` + `tran` in one `.control` block. Sweeps of different cells run in
parallel threads, each driving its own ngspice process.
"""
from __future__ import annotations

import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from typing import NamedTuple

from . import pdk as _pdk, spice
from .errors import FimoraError

RATIOS_JSON = _pdk.ROOT / "sizing" / "ratios.json"
REPORT_MD = _pdk.ROOT / "reports" / "ratios.md"

WN_UM = 0.74          # kit sg13g2_inv_1 NMOS width (a design choice, not a rule)
KIT_INV1 = (0.74, 1.12)     # sg13g2_inv_1 Wn, Wp
KIT_BUF1 = (0.84, 1.12)     # sg13g2_buf_1 input-stage Wp, output-stage Wp
STAGES = 7            # cells in the chain
MEASURED = 5          # the measured cell
TSTEP_PS = 1.0        # transient step: 5 ps moves delays by ~0.1 ps, 0.5 ps by < 0.03 ps
EDGE_PS = 20.0        # input ramp
T0_PS = 100.0         # first input edge (rising); the second (falling) follows HALF_PERIOD later

BETA_CELLS = ("inv", "nand2", "nor2")
STAGE_CELLS = ("buf", "and2", "or2")
DEFAULT_BETA_RANGE = "1.0:2.5:0.05"
DEFAULT_STAGE_RANGE = "1.0:4.0:0.25"   # 4.9 would take the input-stage Wn below Act.a
DEFAULT_TOLERANCE = 5.0

# rounding resolutions (decimals) of the committed tables
R_PS, R_UW, R_PCT = 2, 3, 2


@lru_cache(None)
def device_limits() -> tuple[float, float]:
    """(L, minimum W) in um from the kit rules: Gat.a1 (1.2 V NFET length) and Act.a (Activ width)."""
    from . import rules as _rules
    r = _rules.load()
    return r.v("Gat.a1"), r.v("Act.a")


def check_widths(param: str, values: list[float], beta: float = 1.5):
    """Every drawn width must be at least Act.a: the models are not meant below it."""
    _, wmin = device_limits()
    for v in values:
        ws = [WN_UM, WN_UM * v] if param == "beta" else [WN_UM / v, WN_UM * beta / v]
        if min(ws) < wmin - 1e-9:
            raise FimoraError(f"{param}={v:g} makes a {min(ws):.3f} um wide device, below the kit's minimum "
                              f"Activ width {wmin} um (Act.a): narrow the --range")


def half_period_ps(c: spice.Corner) -> float:
    """Time between the two input edges: long enough for the 7-cell chain to settle."""
    return 2000.0 if c.name == "slow" else 1000.0


class LibraryRatios(NamedTuple):
    beta: float        # Wp/Wn of every stage
    stage: float       # Wp_out / Wp_in of two-stage cells


def library_ratios(path: os.PathLike | None = None) -> LibraryRatios:
    """The committed library beta and stage ratio (sizing/ratios.json), for the cell generator."""
    d = load(path)
    if "beta" not in d or "stage" not in d:
        raise FimoraError(f"{path or RATIOS_JSON} lacks the beta or stage section: run `make ratios`")
    return LibraryRatios(d["beta"]["chosen"], d["stage"]["chosen"])


def load(path: os.PathLike | None = None) -> dict:
    p = Path(path or RATIOS_JSON)
    if not p.exists():
        raise FimoraError(f"{p} not found: run `make ratios` to make it")
    return json.loads(p.read_text())


# ---------------------------------------------------------------- sweep parameters

def parse_range(text: str) -> list[float]:
    """'1.0:2.5:0.05' -> [1.0, 1.05, ..., 2.5] (integer steps, rounded to 1e-6: no float drift)."""
    try:
        lo, hi, step = (float(x) for x in text.split(":"))
    except ValueError:
        raise FimoraError(f"bad range '{text}': give START:STOP:STEP, e.g. {DEFAULT_BETA_RANGE}") from None
    if not (step > 0 and lo > 0 and hi >= lo):
        raise FimoraError(f"bad range '{text}': need 0 < START <= STOP and STEP > 0")
    n = round((hi - lo) / step)
    if abs(lo + n * step - hi) > 1e-9 * max(1.0, hi):
        raise FimoraError(f"bad range '{text}': STOP - START must be a whole number of steps")
    if n > 400:
        raise FimoraError(f"bad range '{text}': {n + 1} points; at most 401")
    return [round(lo + i * step, 6) for i in range(n + 1)]


def parse_cells(text: str, valid: tuple) -> list[str]:
    cells = [c.strip() for c in text.split(",") if c.strip()]
    bad = [c for c in cells if c not in valid]
    if bad or not cells:
        raise FimoraError(f"unknown cell '{','.join(bad) or text}': valid cells are {', '.join(valid)}")
    if len(set(cells)) != len(cells):
        raise FimoraError(f"cell listed twice in '{text}'")
    return cells


# ---------------------------------------------------------------- netlists

def _gate(kind: str, a: str, y: str, wn: str, wp: str, tag: str) -> list[str]:
    """One inverting stage as an inverter: inv, or nand2/nor2 with input B tied off."""
    n = f"XMN{tag}"
    p = f"XMP{tag}"
    lu = device_limits()[0]
    dev = lambda name, d, g, s, b, model, w: f"{name} {d} {g} {s} {b} {model} w={{{w}}} l={lu}u"
    N, P = "sg13_lv_nmos", "sg13_lv_pmos"
    if kind == "inv":
        return [dev(n, y, a, "vss", "vss", N, wn), dev(p, y, a, "vdd", "vdd", P, wp)]
    if kind == "nand2":   # kit: MN0 Y A net1, MN1 net1 B VSS; PMOS in parallel. B = VDD.
        m = f"s{tag}"
        return [dev(n + "a", y, a, m, "vss", N, wn), dev(n + "b", m, "vdd", "vss", "vss", N, wn),
                dev(p + "a", y, a, "vdd", "vdd", P, wp), dev(p + "b", y, "vdd", "vdd", "vdd", P, wp)]
    if kind == "nor2":    # kit: MP0 net1 A VDD, MP1 Y B net1; NMOS in parallel. B = VSS.
        m = f"s{tag}"
        return [dev(n + "a", y, a, "vss", "vss", N, wn), dev(n + "b", y, "vss", "vss", "vss", N, wn),
                dev(p + "a", m, a, "vdd", "vdd", P, wp), dev(p + "b", y, "vss", m, "vdd", P, wp)]
    raise ValueError(kind)


FIRST_STAGE = {"inv": "inv", "nand2": "nand2", "nor2": "nor2", "buf": "inv", "and2": "nand2", "or2": "nor2"}


def cell_subckt(cell: str) -> tuple[str, bool]:
    """The cell as `.subckt <cell> a y vdd vss`; returns (text, inverting)."""
    lines = [f".subckt {cell} a y vdd vss"]
    if cell in BETA_CELLS:
        lines += _gate(cell, "a", "y", "wn", "wn*beta", "0")
        inverting = True
    else:
        lines += _gate(FIRST_STAGE[cell], "a", "mid", "wn/sr", "wn*beta/sr", "0")
        lines += _gate("inv", "mid", "y", "wn", "wn*beta", "1")
        inverting = False
    lines.append(".ends")
    return "\n".join(lines) + "\n", inverting


def deck(cell: str, c: spice.Corner, param: str, values: list[float], beta: float = 1.5) -> str:
    """One ngspice deck: the FO3 chain of `cell`, sweeping .param `param` over `values`."""
    sub, _ = cell_subckt(cell)
    hp = half_period_ps(c)
    t1, t2 = T0_PS, T0_PS + hp
    tstop = T0_PS + 2 * hp
    vh = c.vdd / 2
    out = [f"* fimora sizing: FO3 chain of {cell}, sweep {param}", spice.header(c),
           f".param wn={WN_UM}u beta={beta} sr=1", sub,
           "vdd vdd 0 {vdd}", "vdd5 vdd5 0 {vdd}",
           f"vin n0 0 pwl(0 0 {t1}p 0 {t1 + EDGE_PS}p {{vdd}} {t2}p {{vdd}} {t2 + EDGE_PS}p 0)"]
    for k in range(1, STAGES + 1):
        out.append(f"x{k} n{k - 1} n{k} {'vdd5' if k == MEASURED else 'vdd'} 0 {cell}")
        for j in range(3 if k == STAGES else 2):
            out.append(f"xd{k}_{j} n{k} o{k}_{j} vdd 0 {cell}")
    out += [".control", "set noaskquit"]
    a, b = f"n{MEASURED - 1}", f"n{MEASURED}"
    for i, v in enumerate(values):
        out += [f"alterparam {param}={v}", "reset", f"tran {TSTEP_PS}p {tstop}p",
                f"meas tran da_{i} TRIG v({a}) VAL={vh} CROSS=1 TARG v({b}) VAL={vh} CROSS=1",
                f"meas tran db_{i} TRIG v({a}) VAL={vh} CROSS=2 TARG v({b}) VAL={vh} CROSS=2",
                # the chain has settled before the second edge: the last cell switched once by then
                f"meas tran ts_{i} WHEN v(n{STAGES})={vh} CROSS=1",
                f"meas tran ia_{i} AVG i(vdd5) FROM=0 TO={tstop}p"]
    out += ["quit", ".endc", ".end", ""]
    return "\n".join(out)


# ---------------------------------------------------------------- running

@dataclass
class Sweep:
    cell: str
    corner: str
    values: list
    rise_ps: list
    fall_ps: list
    power_uw: list
    seconds: float


def _progress(msg: str):
    print(f"fimora: {msg}", file=sys.stderr, flush=True)


def run_sweep(cell: str, c: spice.Corner, param: str, values: list[float], beta: float = 1.5) -> Sweep:
    _, inverting = cell_subckt(cell)
    r = spice.run(deck(cell, c, param, values, beta), name=f"{param}_{cell}_{c.name}")
    m = r.measures()
    second = (T0_PS + half_period_ps(c)) * 1e-12
    rise, fall, pw = [], [], []
    for i, v in enumerate(values):
        try:
            da, db, ts, ia = (m[f"{k}_{i}"] for k in ("da", "db", "ts", "ia"))
        except KeyError:
            raise FimoraError(f"{cell} at {param}={v} ({c.name}): a measure failed (log beside {r.deck})") from None
        if ts >= second:
            raise FimoraError(f"{cell} at {param}={v} ({c.name}): chain not settled before the second edge")
        # input rises first; cell 5's first output edge falls if the cell inverts
        f, ri = (da, db) if inverting else (db, da)
        rise.append(round(ri * 1e12, R_PS))
        fall.append(round(f * 1e12, R_PS))
        pw.append(round(-ia * c.vdd * 1e6, R_UW))
    return Sweep(cell, c.name, values, rise, fall, pw, r.seconds)


def run_sweeps(cells: list[str], c: spice.Corner, param: str, values: list[float], beta: float = 1.5,
               jobs: int | None = None) -> tuple[dict, float, float]:
    """All cells' sweeps, in parallel; returns ({cell: Sweep}, ngspice seconds, wall seconds)."""
    jobs = jobs or min(len(cells), _pdk.cpus())
    done: dict[str, Sweep] = {}
    t0 = time.time()
    _progress(f"{param} sweep at {c.name} ({c.section}, {c.vdd} V, {c.temp:g} C): {len(cells)} cell(s) x "
              f"{len(values)} points, {jobs} ngspice session(s) at a time")
    with ThreadPoolExecutor(jobs) as ex:
        futs = {}
        for cell in cells:
            futs[ex.submit(run_sweep, cell, c, param, values, beta)] = cell
        for f in as_completed(futs):
            s = f.result()
            done[s.cell] = s
            _progress(f"  {s.cell} @ {c.name}: {len(values)} points in {s.seconds:.1f} s ngspice; "
                      f"{len(cells) - len(done)} of {len(cells)} sweep(s) left")
    ng = sum(s.seconds for s in done.values())
    return {cell: done[cell] for cell in cells}, ng, time.time() - t0


# ---------------------------------------------------------------- tables and choices

def _avg(r, f):
    return round((r + f) / 2, R_PS)


def _loss(d, best):
    return round((d / best - 1) * 100, R_PCT)


def beta_table(sweeps: dict) -> dict:
    """Rows per ratio: per cell rise/fall/avg delay and loss over that cell's own optimum; and the choice."""
    cells = list(sweeps)
    values = sweeps[cells[0]].values
    avg = {c: [_avg(r, f) for r, f in zip(sweeps[c].rise_ps, sweeps[c].fall_ps)] for c in cells}
    best = {c: min(avg[c]) for c in cells}
    rows = []
    for i, v in enumerate(values):
        per = {c: {"rise_ps": sweeps[c].rise_ps[i], "fall_ps": sweeps[c].fall_ps[i], "avg_ps": avg[c][i],
                   "loss_pct": _loss(avg[c][i], best[c])} for c in cells}
        losses = [per[c]["loss_pct"] for c in cells]
        rows.append({"ratio": v, "cells": per, "worst_loss_pct": max(losses),
                     "mean_loss_pct": round(sum(losses) / len(losses), R_PCT)})
    return {"rows": rows, "optimum": {c: values[avg[c].index(best[c])] for c in cells},
            **choose_beta(rows)}


def choose_beta(rows: list) -> dict:
    """Least worst-cell loss; ties by least mean loss, then smaller ratio."""
    pick = min(rows, key=lambda r: (r["worst_loss_pct"], r["mean_loss_pct"], r["ratio"]))
    tied = [r["ratio"] for r in rows if r["worst_loss_pct"] == pick["worst_loss_pct"]]
    how = (f"beta {pick['ratio']:g}: least worst-cell loss {pick['worst_loss_pct']:.2f} %"
           + (f" (tied with {', '.join(f'{t:g}' for t in tied if t != pick['ratio'])}; "
              f"least mean loss {pick['mean_loss_pct']:.2f} % wins)" if len(tied) > 1
              else f", mean loss {pick['mean_loss_pct']:.2f} %"))
    return {"chosen": pick["ratio"], "worst_loss_pct": pick["worst_loss_pct"],
            "mean_loss_pct": pick["mean_loss_pct"], "how": how}


def stage_table(sweeps: dict, tolerance: float) -> dict:
    cells = list(sweeps)
    values = sweeps[cells[0]].values
    avg = {c: [_avg(r, f) for r, f in zip(sweeps[c].rise_ps, sweeps[c].fall_ps)] for c in cells}
    best = {c: min(avg[c]) for c in cells}
    rows = []
    for i, v in enumerate(values):
        per = {}
        for c in cells:
            p0, p = sweeps[c].power_uw[0], sweeps[c].power_uw[i]
            per[c] = {"rise_ps": sweeps[c].rise_ps[i], "fall_ps": sweeps[c].fall_ps[i], "avg_ps": avg[c][i],
                      "loss_pct": _loss(avg[c][i], best[c]), "power_uw": p,
                      "gain_pct": round((p0 - p) / p0 * 100, R_PCT)}
        rows.append({"ratio": v, "cells": per,
                     "worst_loss_pct": max(per[c]["loss_pct"] for c in cells),
                     "worst_gain_pct": min(per[c]["gain_pct"] for c in cells)})
    return {"rows": rows, "optimum": {c: values[avg[c].index(best[c])] for c in cells},
            **choose_stage(rows, tolerance)}


def choose_stage(rows: list, tolerance: float) -> dict:
    """Largest worst-cell power gain among ratios with worst-cell loss <= tolerance; ties by less loss."""
    ok = [r for r in rows if r["worst_loss_pct"] <= tolerance]
    if ok:
        pick = max(ok, key=lambda r: (r["worst_gain_pct"], -r["worst_loss_pct"], -r["ratio"]))
        how = (f"stage ratio {pick['ratio']:g}: {len(ok)} of {len(rows)} ratios keep every cell within "
               f"{tolerance:g} % of its fastest; of those it has the largest worst-cell power gain "
               f"{pick['worst_gain_pct']:.2f} % (worst loss {pick['worst_loss_pct']:.2f} %)")
    else:
        pick = min(rows, key=lambda r: (r["worst_loss_pct"], -r["worst_gain_pct"]))
        how = (f"stage ratio {pick['ratio']:g}: no ratio keeps every cell within {tolerance:g} %; "
               f"least worst-cell loss {pick['worst_loss_pct']:.2f} %")
    return {"chosen": pick["ratio"], "worst_loss_pct": pick["worst_loss_pct"],
            "worst_gain_pct": pick["worst_gain_pct"], "tolerance_pct": tolerance, "how": how}


# ---------------------------------------------------------------- text output

def format_table(t: dict, kind: str) -> str:
    cells = list(t["optimum"])
    if kind == "beta":
        head = "| Wp/Wn | " + " | ".join(f"{c} avg ps | {c} loss %" for c in cells) + " | worst loss % | mean loss % |"
    else:
        head = ("| Wp_out/Wp_in | " + " | ".join(f"{c} avg ps | {c} loss % | {c} uW | {c} gain %" for c in cells)
                + " | worst loss % | worst gain % |")
    lines = [head, "|" + "---|" * (head.count("|") - 1)]
    for r in t["rows"]:
        mark = " **<**" if r["ratio"] == t["chosen"] else ""
        if kind == "beta":
            cols = [f"{r['cells'][c]['avg_ps']:.2f} | {r['cells'][c]['loss_pct']:.2f}" for c in cells]
            tail = f"{r['worst_loss_pct']:.2f} | {r['mean_loss_pct']:.2f}"
        else:
            cols = [f"{r['cells'][c]['avg_ps']:.2f} | {r['cells'][c]['loss_pct']:.2f} | "
                    f"{r['cells'][c]['power_uw']:.3f} | {r['cells'][c]['gain_pct']:.2f}" for c in cells]
            tail = f"{r['worst_loss_pct']:.2f} | {r['worst_gain_pct']:.2f}"
        lines.append(f"| {r['ratio']:g}{mark} | " + " | ".join(cols) + f" | {tail} |")
    opt = ", ".join(f"{c} {v:g}" for c, v in t["optimum"].items())
    lines += ["", f"Each cell's own optimum: {opt}.", f"Choice: {t['how']}."]
    return "\n".join(lines) + "\n"


def _section(kind, cells, c, values, rng, t, ng, wall, command, **extra) -> dict:
    return {"corner": c.name, "model_section": c.section, "vdd": c.vdd, "temp_c": c.temp,
            "cells": cells, "range": rng, "values": values, "wn_um": WN_UM, "l_um": device_limits()[0],
            "tran_step_ps": TSTEP_PS, "chain": f"FO3, {STAGES} cells, measured at cell {MEASURED}",
            **extra, "command": command, "ngspice_seconds": round(ng, 1), "wall_seconds": round(wall, 1),
            **t}


def compute_beta(cells, corner_name, rng, command="") -> dict:
    c = spice.corner(corner_name)
    cells = parse_cells(cells, BETA_CELLS) if isinstance(cells, str) else list(cells)
    values = parse_range(rng)
    check_widths("beta", values)
    sw, ng, wall = run_sweeps(cells, c, "beta", values)
    return _section("beta", cells, c, values, rng, beta_table(sw), ng, wall, command,
                    rule="least worst-cell loss; ties: least mean loss, then smaller ratio")


def compute_stage(cells, corner_name, rng, beta, tolerance, command="") -> dict:
    c = spice.corner(corner_name)
    cells = parse_cells(cells, STAGE_CELLS) if isinstance(cells, str) else list(cells)
    values = parse_range(rng)
    check_widths("sr", values, beta)
    sw, ng, wall = run_sweeps(cells, c, "sr", values, beta=beta)
    return _section("stage", cells, c, values, rng, stage_table(sw, tolerance), ng, wall, command,
                    beta=beta, power="average supply power of the measured cell (both stages, its load "
                    "included) over the transient; gain relative to the first ratio of the sweep",
                    rule=f"largest worst-cell power gain among ratios with worst-cell loss <= {tolerance:g} %; "
                    "ties: smaller worst loss")


COMPARED = ("corner", "cells", "values", "wn_um", "l_um", "tran_step_ps", "rows", "optimum", "chosen", "beta",
            "tolerance_pct")


def differences(committed: dict, fresh: dict) -> list[str]:
    """What differs between a committed section and a recompute (not timings or the command)."""
    out = []
    for k in COMPARED:
        if committed.get(k) != fresh.get(k):
            if k == "rows":
                for a, b in zip(committed["rows"], fresh["rows"]):
                    if a != b:
                        out.append(f"row {a['ratio']:g}: committed {json.dumps(a['cells'])} != now {json.dumps(b['cells'])}")
            else:
                out.append(f"{k}: committed {committed.get(k)!r} != now {fresh.get(k)!r}")
    return out


def save(kind: str, section: dict, path: os.PathLike | None = None) -> Path:
    p = Path(path or RATIOS_JSON)
    d = json.loads(p.read_text()) if p.exists() else {}
    d[kind] = section
    d["about"] = ("fimora library sizing (fimora/sizing.py): beta = Wp/Wn of every stage, stage = Wp_out/Wp_in "
                  "of two-stage cells. Remake with `make ratios`, check with `make ratios-check`.")
    _pdk.atomic_write(p, json.dumps(d, indent=1, sort_keys=False) + "\n")
    if kind == "beta" and "stage" in d and d["stage"].get("beta") != section["chosen"]:
        _progress(f"warning: the stage section was made with beta {d['stage'].get('beta')}, "
                  f"now {section['chosen']}: rerun `fimora stage --write`")
    if p.resolve() == RATIOS_JSON.resolve():
        _pdk.atomic_write(REPORT_MD, report(d))
    return p


# ---------------------------------------------------------------- report

def _kit_beta_note(b: dict) -> str:
    kit = round(KIT_INV1[1] / KIT_INV1[0], 2)
    rows = {r["ratio"]: r for r in b["rows"]}
    near = min(rows, key=lambda v: abs(v - kit))
    r = rows[near]
    losses = ", ".join(f"{c} {r['cells'][c]['loss_pct']:.2f} %" for c in b["cells"])
    inv_opt = b["optimum"].get("inv")
    diff = round(b["chosen"] - kit, 2)
    lines = [f"Kit sg13g2_inv_1: Wn {KIT_INV1[0]} / Wp {KIT_INV1[1]} um, Wp/Wn = {kit:.2f}. "
             f"fimora's library beta: **{b['chosen']:g}** ({diff:+.2f} from the kit).",
             "",
             f"At the sweep point nearest the kit's ratio ({near:g}) the losses are: {losses} "
             f"(worst {r['worst_loss_pct']:.2f} %, against {b['worst_loss_pct']:.2f} % at {b['chosen']:g})."]
    if inv_opt is not None:
        lines.append(f"The inverter alone is fastest at {inv_opt:g}, "
                     + ("which is the kit's own ratio within the sweep step." if abs(inv_opt - kit) <= b["values"][1] - b["values"][0] + 1e-9
                        else "not at the kit's ratio."))
    lines += ["",
              "Why they differ: the kit's 1.51 is the inverter's own FO3 optimum (ours lands there too, "
              "above), while the library beta is one ratio for all three cells, chosen by the minimax rule: "
              "nand2 (series NMOS, here fastest at "
              f"{b['optimum'].get('nand2', float('nan')):g}) pulls it down, nor2 (series PMOS, fastest at "
              f"{b['optimum'].get('nor2', float('nan')):g}) pulls it up, and the worst of the three is least at "
              f"{b['chosen']:g}. The inverter's minimum is shallow, so moving it off its optimum costs little "
              "(its loss at the chosen ratio is "
              f"{rows[b['chosen']]['cells'].get('inv', {}).get('loss_pct', float('nan')):.2f} %). "
              "Not modelled here: wiring and layout parasitics (schematic devices only), drive strengths "
              "above 1, other corners; the kit's Wp of 1.12 is also a drawn value on its 0.005 um grid."]
    return "\n".join(lines)


def _kit_stage_note(s: dict) -> str:
    kit = round(KIT_BUF1[1] / KIT_BUF1[0], 2)
    rows = {r["ratio"]: r for r in s["rows"]}
    near = min(rows, key=lambda v: abs(v - kit))
    r = rows[near]
    opt = ", ".join(f"{c} {v:g}" for c, v in s["optimum"].items())
    return (f"Kit sg13g2_buf_1 and sg13g2_and2_1: input-stage Wp {KIT_BUF1[0]}, output-stage Wp "
            f"{KIT_BUF1[1]} um: stage ratio {kit:.2f}. fimora's: **{s['chosen']:g}**. At the sweep point nearest "
            f"the kit's ({near:g}) the worst loss is {r['worst_loss_pct']:.2f} % and the worst power gain "
            f"{r['worst_gain_pct']:.2f} %, against {s['worst_loss_pct']:.2f} % and {s['worst_gain_pct']:.2f} % at "
            f"{s['chosen']:g}. In these FO3 chains each cell is fastest at: {opt}; the kit's ratio sits at or "
            "below those (a larger input stage: more power, and no speed gained in these chains), whereas the seed's rule spends up "
            f"to {s['tolerance_pct']:g} % of delay to cut power. The kit's and2_1 also sizes its NAND stage "
            "differently (Wn 0.64, Wp 0.84 um) from our uniform scaling of both widths by the stage ratio.")


def report(d: dict) -> str:
    out = ["# Library sizing: beta and stage ratio", "",
           "Made by `make ratios` (commands below), checked by `make ratios-check` (recomputes and compares "
           "exactly at the table resolution: delays 0.01 ps, power 0.001 uW, losses/gains 0.01 %). "
           "Method and rules: `fimora/sizing.py` docstring; values in `sizing/ratios.json`.", ""]
    if "beta" in d:
        b = d["beta"]
        out += ["## Beta ratio (Wp/Wn)", "",
                f"Command: `{b['command']}`", "",
                f"Corner {b['corner']} ({b['model_section']}, {b['vdd']} V, {b['temp_c']:g} C); {b['chain']}; "
                f"Wn = {b['wn_um']} um, L = {b['l_um']} um, Wp = beta x Wn; sweep {b['range']} "
                f"({len(b['values'])} points); tran step {b['tran_step_ps']:g} ps. nand2 has B tied to VDD, nor2 B to "
                "VSS, stacks unsized (series devices as wide as the inverter's). Avg = (rise + fall) / 2 at cell 5; "
                "loss = avg over the cell's own minimum - 1.", "",
                f"Rule: {b['rule']}. ngspice {b['ngspice_seconds']} s ({b['wall_seconds']} s wall).", "",
                format_table(b, "beta"), "### Against the kit", "", _kit_beta_note(b), ""]
    if "stage" in d:
        s = d["stage"]
        out += ["## Stage ratio (Wp_out / Wp_in)", "",
                f"Command: `{s['command']}`", "",
                f"Corner {s['corner']}; output stage Wn = {s['wn_um']} um, Wp = beta x Wn with beta = {s['beta']:g} "
                f"(from the section above); input stage both widths / stage ratio; sweep {s['range']}. "
                f"Power: {s['power']}.", "",
                f"Rule: {s['rule']}. ngspice {s['ngspice_seconds']} s ({s['wall_seconds']} s wall).", "",
                format_table(s, "stage"), "### Against the kit", "", _kit_stage_note(s), ""]
    return "\n".join(out)
