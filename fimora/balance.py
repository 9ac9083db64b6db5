"""Rise/fall balancing of the matched cells (delay cells, clock buffers, DCO stages).

A matched cell scales all its PMOS by one factor kp (beta x kp). We sweep kp on the CDL in one
ngspice session per cell (alterparam + reset), FO4 load, 50 ps input slew, typ corner, find
where rise - fall crosses zero and refine around it in a second session. Then, because the
layout's parasitics load rise and fall differently, we correct kp on the *extracted* cell
(generated, Magic-extracted, driving four extracted copies of itself), stepping with the slope
the CDL sweep measured, until the extracted mismatch stops improving. kp is kept on a fixed step.
sizing/balance.json is committed; the cell generator reads it (cells/stages.balance);
`fimora balance --check` recomputes it and fails on any difference.
"""
from __future__ import annotations

import json
import re
import time
from concurrent.futures import ProcessPoolExecutor, as_completed

from . import bench, pdk as _pdk, spice
from .errors import FimoraError

PATH = _pdk.ROOT / "sizing/balance.json"
COARSE = (0.50, 1.60, 0.05)
FINE_STEP = 0.0025
FANOUT, SLEW_PS, CORNER = 4, 50.0, "typ"


def matched_cells() -> list:
    from . import cells
    return [n for n in cells.names() if getattr(cells.get(n), "matched", False)]


def _param_subckt(cell) -> str:
    """The cell's subcircuit with every PMOS width written as W x kp / kp0 (kp0: the kp it was built with)."""
    from .cells.stages import balance as current
    kp0 = current(cell.name)

    def scale(m):
        return f"w={{{m.group(1)}e-6*kp/{kp0}}}"
    out = []
    for line in bench.subckt(cell).splitlines():
        if "sg13_lv_pmos" in line:
            line = re.sub(r"w=([\d.]+)u", scale, line)
        out.append(line)
    return "\n".join(out) + "\n"


def _sweep(cell, kps: list) -> list:
    """rise - fall (ps) for each kp, in one ngspice session."""
    c = spice.corner(CORNER)
    a, x, extra, ir, if_ = _arc(cell)
    deck = bench._rise_fall_deck(_param_subckt(cell), cell.name, cell.pins, a, x, c, FANOUT, SLEW_PS, extra)
    deck = deck.replace(".control\ntran 1p 5n", ".param kp=1\n.control\n" + "\n".join(
        f"alterparam kp={kp:.5f}\nreset\ntran 1p 5n\n"
        f"meas tran tr{i} trig v({a}) val={c.vdd / 2} {ir}=1 targ v({x}) val={c.vdd / 2} rise=1\n"
        f"meas tran tf{i} trig v({a}) val={c.vdd / 2} {if_}=1 targ v({x}) val={c.vdd / 2} fall=1"
        for i, kp in enumerate(kps)) + "\n* unused first run follows\ntran 1p 5n")
    m = spice.run(deck, f"balance_{cell.name}").measures()
    return [(kp, m[f"tr{i}"] * 1e12, m[f"tf{i}"] * 1e12) for i, kp in enumerate(kps)]


def _arc(cell):
    """The balanced arc (Cell.balance_bench): input, output, tied pins, and the input edge that
    makes the output rise / fall (an inverting arc's output rises on the input's fall)."""
    bb = getattr(cell, "balance_bench", None) or {}
    inv = bb.get("invert", False)
    return bb.get("a", "A"), bb.get("x", "X"), bb.get("extra") or None, *(("fall", "rise") if inv else ("rise", "fall"))


def _edges(deck: str, a, x, c, ir, if_) -> str:
    """Point the deck's tr / tf measures at the input edges that make the output rise / fall."""
    deck = deck.replace(f"trig v({a}) val={c.vdd / 2} rise=1 targ v({x}) val={c.vdd / 2} rise=1",
                        f"trig v({a}) val={c.vdd / 2} {ir}=1 targ v({x}) val={c.vdd / 2} rise=1")
    return deck.replace(f"trig v({a}) val={c.vdd / 2} fall=1 targ v({x}) val={c.vdd / 2} fall=1",
                        f"trig v({a}) val={c.vdd / 2} {if_}=1 targ v({x}) val={c.vdd / 2} fall=1")


def _rise_fall(cell) -> "bench.RiseFall":
    """One FO4 rise/fall run on the balanced arc (output edges)."""
    c = spice.corner(CORNER)
    a, x, extra, ir, if_ = _arc(cell)
    deck = bench._rise_fall_deck(bench.subckt(cell), cell.name, cell.pins, a, x, c, FANOUT, SLEW_PS, extra)
    deck = _edges(deck, a, x, c, ir, if_)
    m = spice.run(deck, f"rf_{cell.name}_{CORNER}").measures()
    return bench.RiseFall(m["tr"] * 1e12, m["tf"] * 1e12)


def _cross(rows):
    for (k0, r0, f0), (k1, r1, f1) in zip(rows, rows[1:]):
        d0, d1 = r0 - f0, r1 - f1
        if d0 == 0:
            return k0
        if (d0 < 0) != (d1 < 0):
            return k0 + (k1 - k0) * d0 / (d0 - d1)
    return None


def _extracted(name: str, kp: float):
    """Rise/fall (ps) of the generated, extracted cell at kp, FO4 of extracted copies."""
    from . import cells, extract
    from .cells import base, stages
    stages.KP_OVERRIDE[name] = kp
    try:
        cell = cells.get(name)
        out = _pdk.build_dir("balance", name)
        gds = out / f"{name}_kp{kp:.4f}.gds"
        base.write_gds(cell.create_layout(), gds)
    finally:
        stages.KP_OVERRIDE.pop(name, None)
    net = extract.extract(name, gds)
    return extracted_rise_fall(name, net.read_text(), extract.ports(net, name))


def extracted_rise_fall(name: str, netlist: str, ports: list) -> tuple:
    """Rise/fall (ps) of the balanced arc on an extracted netlist, FO4 of extracted copies."""
    from . import cells
    cell = cells.get(name)
    c = spice.corner(CORNER)
    a, x, extra, ir, if_ = _arc(cell)
    deck = bench._rise_fall_deck(netlist, name, ports, a, x, c, FANOUT, SLEW_PS, extra, tuple(cell.outputs))
    deck = _edges(deck, a, x, c, ir, if_)
    m = spice.run(deck, f"balance_pex_{name}").measures()
    return m["tr"] * 1e12, m["tf"] * 1e12


def balance_cell(name: str) -> dict:
    from . import cells
    cell = cells.get(name)
    a, b, s = COARSE
    coarse = _sweep(cell, [round(a + k * s, 4) for k in range(int(round((b - a) / s)) + 1)])
    k = _cross(coarse)
    if k is None:
        raise FimoraError(f"{name}: rise - fall does not change sign for kp in {a}..{b}")
    fine = _sweep(cell, [round(k - 0.02 + i * FINE_STEP, 4) for i in range(17)])
    slope = ((fine[-1][1] - fine[-1][2]) - (fine[0][1] - fine[0][2])) / (fine[-1][0] - fine[0][0])
    best = min(fine, key=lambda r: (abs(r[1] - r[2]), r[0]))
    k_cdl = round(round(best[0] / FINE_STEP) * FINE_STEP, 4)
    # correct on the extracted layout: secant steps with the CDL slope, then the best neighbour
    seen = {}
    kp = k_cdl
    for _ in range(4):
        if kp in seen:
            break
        seen[kp] = _extracted(name, kp)
        rise, fall = seen[kp]
        nxt = round(round((kp - (rise - fall) / slope) / FINE_STEP) * FINE_STEP, 4)
        if nxt == kp:
            break
        kp = nxt
    kp = min(seen, key=lambda k: (abs(seen[k][0] - seen[k][1]), k))
    for nb in (round(kp - FINE_STEP, 4), round(kp + FINE_STEP, 4)):
        if nb not in seen:
            seen[nb] = _extracted(name, nb)
    kp = min(seen, key=lambda k: (abs(seen[k][0] - seen[k][1]), k))
    rise, fall = seen[kp]
    from .cells import stages
    stages.KP_OVERRIDE[name] = kp
    try:
        r = _rise_fall(cells.get(name))
    finally:
        stages.KP_OVERRIDE.pop(name, None)
    return {"kp": kp, "kp_cdl": k_cdl,
            "extracted": {"rise_ps": round(rise, 2), "fall_ps": round(fall, 2),
                          "mismatch_pct": round(100 * abs(rise - fall) / ((rise + fall) / 2), 2)},
            "cdl": {"rise_ps": round(r.rise_ps, 2), "fall_ps": round(r.fall_ps, 2),
                    "mismatch_pct": round(r.mismatch_pct, 2)}}


def compute(names: list, progress=print) -> dict:
    t0 = time.time()
    out = {}
    with ProcessPoolExecutor(max_workers=max(1, min(len(names), _pdk.cpus()))) as ex:
        futs = {ex.submit(balance_cell, n): n for n in names}
        failed = []
        for i, f in enumerate(as_completed(futs), 1):
            n = futs[f]
            try:
                out[n] = f.result()
            except Exception as e:           # the others still finish and are kept
                failed.append(f"{n}: {type(e).__name__}: {e}")
                progress(f"balance: {n} FAILED ({i}/{len(names)}): {failed[-1]}")
                continue
            progress(f"balance: {n} done ({i}/{len(names)}): kp {out[n]['kp']}, extracted mismatch "
                     f"{out[n]['extracted']['mismatch_pct']} %")
    return {"method": f"kp sweep {COARSE[0]}..{COARSE[1]} step {COARSE[2]} on the CDL, refined by {FINE_STEP}, "
                      f"then corrected on the Magic-extracted layout; FO{FANOUT} load (copies of the cell), "
                      f"{SLEW_PS:g} ps input slew (20-80 %), corner {CORNER}",
            "cells": dict(sorted(out.items())), "failed": failed, "seconds": round(time.time() - t0, 1)}


def load() -> dict:
    return json.loads(PATH.read_text()) if PATH.exists() else {"cells": {}}


def save(data: dict):
    _pdk.atomic_write(PATH, json.dumps(data, indent=1, sort_keys=True) + "\n")
