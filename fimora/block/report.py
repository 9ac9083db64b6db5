"""The block reports: reports/block_<design>.md (and for tdc32 reports/block_tdc32_taps.png) from
build/block/<design>/{kit,fimora}/summary.json, the two runs side by side.

A run without a summary is marked "not run"; a quantity the summary lacks is "—". Nothing is
computed here that the summaries do not hold, except statistics of the stored per-tap values.

    python -m fimora.block.report [tdc32 dcoctl]      (make block-report)
"""
from __future__ import annotations

import io
import json
import statistics
import sys
from pathlib import Path

from .. import pdk as _pdk
from . import design as _d

RUNS = ("kit", "fimora")
COMMAND = "`make block-report` (`python -m fimora.block.report`, or `fimora block <design> --steps report`)"
NA = "—"


def load(name: str, build: Path | None = None) -> dict:
    """{run: summary or None} for both runs."""
    root = Path(build or _pdk.BUILD) / "block" / name
    out = {}
    for r in RUNS:
        p = root / r / "summary.json"
        out[r] = json.loads(p.read_text()) if p.is_file() else None
    return out


def _get(s: dict | None, *keys):
    for k in keys:
        if not isinstance(s, dict) or s.get(k) is None:
            return None
        s = s[k]
    return s


def _fmt(v, f="{:.1f}") -> str:
    return NA if v is None else f.format(v)


def _table(header: list, rows: list) -> list:
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)] + ["| " + " | ".join(r) + " |" for r in rows]


def _row(summ: dict, label: str, fn) -> list:
    """One table row: label, then fn(summary) per run, or "not run"."""
    return [label] + ["not run" if summ[r] is None else fn(summ[r]) for r in RUNS]


def _stages(arr: list | None) -> list | None:
    return None if not arr else [arr[i] - arr[i - 1] for i in range(1, len(arr))]


def _line(s: dict | None, src: str, e: str) -> dict | None:
    """Stage statistics of one edge: src 'sta' (sta_route, routed + RCX) or 'xsim' (extracted ngspice)."""
    d = _get(s, "sta_route", "line", e) if src == "sta" else _get(s, "xsim", e)
    if not d:
        return None
    st = _stages(d.get("arrivals_ps"))
    d = dict(d)
    if d.get("max") is not None and d.get("min") is not None:
        d.setdefault("spread", d["max"] - d["min"])
    if st and len(st) > 1:      # older summaries lack these: recomputed from the stored arrivals
        d.setdefault("spread", max(st) - min(st))
        d.setdefault("sigma", statistics.stdev(st))
        d["stages_ps"] = st
    return d


def _mismatch(s, src):
    r, f = _line(s, src, "rise"), _line(s, src, "fall")
    return abs(r["mean"] - f["mean"]) if r and f else None


def _common(name: str, summ: dict) -> list:
    cols = ["", "kit (kit cells only)", "fimora (fimora cells added)"]
    rows = [
        _row(summ, "synthesis area (um²)", lambda s: _fmt(_get(s, "synth", "area_um2"), "{:.0f}")),
        _row(summ, "synthesis cells", lambda s: _fmt(_get(s, "synth", "cells"), "{:d}")),
        _row(summ, "routed cell area (um², no fill/decap)", lambda s: _fmt(_get(s, "routed", "instance_area_um2"), "{:.0f}")),
        _row(summ, "routed cells (no fill/decap)", lambda s: _fmt(_get(s, "routed", "cells"), "{:d}")),
        _row(summ, "die / core area (um²)", lambda s: NA if _get(s, "routed", "die_area_um2") is None else
             f"{s['routed']['die_area_um2']:.0f} / {s['routed']['core_area_um2']:.0f}"),
        _row(summ, "utilisation", lambda s: _fmt(_get(s, "routed", "utilization"), "{:.0%}")),
    ]
    types = sorted({t for r in RUNS for t in (_get(summ[r], "synth", "fimora") or {})}
                   | {t for r in RUNS for t in (_get(summ[r], "routed", "fimora") or {})})

    def fim(t):
        def f(s):
            syn = _get(s, "synth", "fimora", t)
            rt = _get(s, "routed", "fimora", t)
            if syn is None and rt is None:
                return "0" if s["run"] == "kit" else NA
            a = NA if syn is None else f"{syn['instantiated'] + syn['mapped']} ({syn['instantiated']} inst., {syn['mapped']} mapped)"
            return f"{a}; routed {NA if rt is None else rt}"
        return f
    rows += [_row(summ, f"fimora cell `{t}`", fim(t)) for t in types]
    if not types:
        rows.append(_row(summ, "fimora cells", lambda s: "0" if s["run"] == "kit" else NA))
    rows += [
        _row(summ, "setup WS, synthesis (ns)", lambda s: _fmt(_get(s, "sta", "setup_ws_ns"), "{:+.3f}")),
        _row(summ, "hold WS, synthesis (ns)", lambda s: _fmt(_get(s, "sta", "hold_ws_ns"), "{:+.3f}")),
        _row(summ, "setup WS, routed + RCX (ns)", lambda s: _fmt(_get(s, "sta_route", "setup_ws_ns"), "{:+.3f}")),
        _row(summ, "hold WS, routed + RCX (ns)", lambda s: _fmt(_get(s, "sta_route", "hold_ws_ns"), "{:+.3f}")),
        _row(summ, "TNS, routed (ns)", lambda s: _fmt(_get(s, "sta_route", "tns_ns"), "{:.3f}")),
        _row(summ, "kit DRC / LVS", lambda s: " / ".join(NA if _get(s, k) is None else
                                                           ("PASS" if s[k]["passed"] else "FAIL") for k in ("drc", "lvs"))),
    ]
    return ["## Area, cells, timing", ""] + _table(cols, rows)


def _line_section(summ: dict) -> list:
    srcs = (("sta", "STA"), ("xsim", "ngspice"))
    cols = ["per-stage delay (ps)"] + [f"{r} {lbl}" for r in RUNS for _, lbl in srcs]

    def cell(r, src, fn):
        return "not run" if summ[r] is None else fn(summ[r], src)
    rows = []
    for e in ("rise", "fall"):
        for key, lbl in (("mean", "mean"), ("spread", "spread max−min"), ("sigma", "sigma"), ("total", "tap 31 arrival")):
            rows.append([f"START {e}: {lbl}"] + [cell(r, src, lambda s, sr: _fmt(_get(_line(s, sr, e), key)))
                                                  for r in RUNS for src, _ in srcs])
    rows.append(["rise/fall mismatch (|mean rise − mean fall|)"] + [cell(r, src, lambda s, sr: _fmt(_mismatch(s, sr)))
                                                                  for r in RUNS for src, _ in srcs])
    rows.append(["**LSB** (mean rising stage: the TDC times START's rising edge)"] + [
        cell(r, src, lambda s, sr: _fmt(_get(_line(s, sr, "rise"), "mean"))) for r in RUNS for src, _ in srcs])
    rows.append(["STOP skew across the 32 samplers"] + [
        cell(r, src, lambda s, sr: _fmt(_get(s, "sta_route", "sampler_clock_spread_ps") if sr == "sta" else None))
        for r in RUNS for src, _ in srcs])
    notes = []
    for r in RUNS:
        x = _get(summ[r], "xsim")
        if x:
            notes.append(f"- {r}: ngspice on the Magic {x['parasitics']} extraction of the routed GDS, {x['corner']}, "
                         f"START slew {x['start_slew_2080_ps']:.0f} ps (20-80 %), STOP low, supply {x['supply']}; "
                         f"{x['seconds']['total']:.0f} s (extraction {x['seconds']['extract']:.0f} s, "
                         f"ngspice {x['seconds']['ngspice']:.0f} s).")
            if x["parasitics"] != "R+C":
                notes.append("  **C only**: the R+C extraction exceeded its time limit.")
        elif summ[r] is not None:
            notes.append(f"- {r}: no extracted simulation in its summary (step `xsim` not run).")
    return (["## Delay line (tdc32)", "",
             "Per-stage delay = difference of successive tap arrivals (tap i = output of line cell i), "
             "31 stages; statistics over those 31 (sigma: sample standard deviation). STA: OpenSTA on the "
             "routed netlist with the OpenRCX SPEF (typ Liberty), START given a 50 ps input transition. "
             "ngspice: extracted layout, see the notes below. The STOP skew is from STA only "
             "(the simulation holds STOP low).", ""]
            + _table(cols, rows) + [""] + notes)


def _taps_section(summ: dict) -> list:
    cols, series = ["stage"], []
    for r in RUNS:
        for src, lbl in (("sta", "STA"), ("xsim", "ngspice")):
            for e in ("rise", "fall"):
                st = _get(_line(summ[r], src, e), "stages_ps")
                if st:
                    cols.append(f"{r} {lbl} {e}")
                    series.append(st)
    if not series:
        return ["## Per-tap stage delay", "", "No per-tap values in the summaries."]
    n = max(len(s) for s in series)
    rows = [[str(i + 1)] + [_fmt(s[i]) if i < len(s) else NA for s in series] for i in range(n)]
    return (["## Per-tap stage delay (ps)", "",
             "Stage i = arrival at tap i − arrival at tap i−1. Plot: `block_tdc32_taps.png`.", "",
             "![per-tap stage delay](block_tdc32_taps.png)", ""] + _table(cols, rows))


def plot(summ: dict, out: Path) -> Path | None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(7.5, 2.8), sharey=True)
    drawn = False
    for ax, e in zip(axes, ("rise", "fall")):
        for r, color in zip(RUNS, ("tab:blue", "tab:orange")):
            for src, style, lbl in (("sta", "--", "STA"), ("xsim", "-", "ngspice")):
                st = _get(_line(summ[r], src, e), "stages_ps")
                if st:
                    ax.plot(range(1, len(st) + 1), st, style, color=color, lw=1.2, label=f"{r} {lbl}")
                    drawn = True
        ax.set_title(f"START {e}", fontsize=9)
        ax.set_xlabel("stage", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
    if not drawn:
        plt.close(fig)
        return None
    axes[0].set_ylabel("stage delay (ps)", fontsize=8)
    h, lbl = axes[0].get_legend_handles_labels()
    fig.legend(h, lbl, loc="upper center", ncol=4, fontsize=7, frameon=False)
    fig.tight_layout(rect=(0, 0, 1, 0.9))
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=90, metadata={"Software": None})
    plt.close(fig)
    return _pdk.atomic_write(out, buf.getvalue())


def render(name: str, summ: dict) -> str:
    lines = [f"# Block {name}: kit run and fimora run side by side", "",
             f"Written by {COMMAND} from `build/block/{name}/{{kit,fimora}}/summary.json`. "
             "A run without a summary is marked \"not run\"; \"—\" is a value the summary does not hold.", ""]
    for r in RUNS:
        s = summ[r]
        lines.append(f"- {r}: " + ("not run" if s is None else
                                   f"summary of {s.get('time', '?')}" + (f", kit line cell {s['label']}" if s.get("label", r) != r else "")))
    lines += [""] + _common(name, summ)
    if name == "tdc32":
        lines += [""] + _line_section(summ) + [""] + _taps_section(summ)
    return "\n".join(lines) + "\n"


def write(name: str, build: Path | None = None, reports: Path | None = None) -> Path:
    """reports/block_<name>.md (and the tdc32 plot); returns the markdown's path."""
    _d.design(name)
    reports = Path(reports or _pdk.ROOT / "reports")
    summ = load(name, build)
    if name == "tdc32":
        png = reports / "block_tdc32_taps.png"
        if plot(summ, png) is None:
            png.unlink(missing_ok=True)      # no per-tap values: no stale plot either
    return _pdk.atomic_write(reports / f"block_{name}.md", render(name, summ))


def main(argv=None) -> int:
    from ..errors import FimoraError
    try:
        for n in (argv if argv is not None else sys.argv[1:]) or ["tdc32", "dcoctl"]:
            print(f"fimora block report: wrote {_d.rel(write(n))}")
    except FimoraError as e:
        print(f"fimora: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
