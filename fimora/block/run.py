"""`fimora block <design>`: the steps in order for each run, one progress line per step.

Steps: sim (Icarus testbench, once), then per run: synth (yosys + the fimora-cell gate),
sta (OpenSTA on the synthesised netlist), flow (ORFS to a routed GDS, then RCX, Verilog/CDL
and STA on the routed block), drc (kit deck), lvs (kit deck), xsim (tdc32: the routed delay
line extracted with Magic and simulated in ngspice), and once after the runs: report (the
markdown report of both runs, fimora/block/report.py).  A summary of every run is written to
build/block/<design>/<run>/summary.json.
"""
from __future__ import annotations

import json
import os
import time
from collections import Counter

from ..errors import FimoraError
from . import design as _d, flow as _flow, linesim as _ls, signoff as _so, sim as _sim, sta as _sta, synth as _synth

STEPS = ("sim", "synth", "sta", "flow", "drc", "lvs", "xsim", "report")


def parse_steps(text: str) -> list:
    steps = [s.strip() for s in text.split(",") if s.strip()]
    bad = [s for s in steps if s not in STEPS]
    if bad:
        raise FimoraError(f"unknown step(s) {', '.join(bad)}: valid steps are {', '.join(STEPS)}")
    return steps


def run_block(name: str, runs: list, steps: list, cores: int | None = None, libs: list | None = None,
              kit_dly: str = "buf1", echo=print) -> dict:
    d = _d.design(name)
    from .. import pdk as _pdk
    cores = cores or _pdk.cpus()
    out = {}
    if "sim" in steps:
        r = _sim.run(name, _d.run_dir(name, "sim"))
        echo(f"fimora block {name} sim: {r.summary} ({r.seconds:.1f} s)")
        if not r.passed:
            raise FimoraError(f"testbench of {name} failed: {r.summary} (log: {_d.rel(_d.run_dir(name, 'sim') / 'sim.log')})")
    per_run = [s for s in steps if s not in ("sim", "report")]
    for run in runs if per_run else []:
        _d.run_name(run)
        # the kit run with the dlygate line is a variant of its own: build/block/<name>/kit_dlygate
        label = "kit_dlygate" if (run == "kit" and kit_dly == "dlygate") else run
        tag = f"fimora block {name} [{label}]"
        summ = {"design": name, "run": run, "label": label, "cores": cores}
        libs_run = [_d.kit_liberty()]
        syn = None
        if any(s in steps for s in ("synth", "sta", "flow", "drc", "lvs")):
            syn = _synth.run(name, run, extra_libs=list(libs) if (libs and run == "fimora") else None, kit_dly=kit_dly,
                             outdir=_d.run_dir(name, label, "synth"))
            libs_run += syn.extra_libs
            echo(f"{tag} synth: {sum(syn.counts.values())} cells, area {syn.area:.0f} um2 ({syn.seconds:.1f} s)")
            if run == "fimora":
                echo(f"{tag} fimora cells after synthesis ({syn.fimora_total}):")
                for line in syn.fimora_lines():
                    echo(f"    {line}")
            summ["synth"] = {"cells": sum(syn.counts.values()), "area_um2": syn.area, "seconds": syn.seconds,
                             "fimora": {t: {"instantiated": syn.placed[t], "mapped": syn.mapped[t]}
                                        for t in sorted(set(syn.placed) | set(syn.mapped))}}
        if "sta" in steps:
            st = _sta.run(name, libs_run, syn.netlist, _d.run_dir(name, label, "sta"))
            echo(f"{tag} sta (synthesis): {st.summary()}")
            summ["sta"] = _sta_json(st)
        fl = post = None
        if any(s in steps for s in ("flow", "drc", "lvs")):
            cells = set(syn.placed) | set(syn.mapped)
            cell_cdls = [_d.kit_cdl()] + ([_d.fimora_cdl(c) for c in sorted(cells)] if run == "fimora" else [])
            if run == "fimora":
                _flow.fimora_views(cells)
                if "lvs" in steps:
                    _d.require(cell_cdls[1:], "run (b) LVS")
            if "flow" in steps:
                echo(f"{tag} flow: ORFS on {cores} cores ...")
                fl = _flow.run(name, run, syn.netlist, cells, syn.extra_libs, cores, progress=echo, label=label)
                echo(f"{tag} flow: routed in {fl.wall:.0f} s ({_d.rel(fl.gds)})")
                post = _so.post_route(name, fl.odb, fl.sdc, libs_run, cell_cdls, _d.run_dir(name, label, "post"))
                st = _sta.run(name, libs_run, post["v"], _d.run_dir(name, label, "sta_route"), spef=post["spef"])
                echo(f"{tag} sta (routed, RCX): {st.summary()}")
                summ["flow"] = {"wall_s": fl.wall, "cores": cores, "steps_s": fl.seconds, "cpu_s": fl.cpu,
                                "load_avg_1min_at_end": os.getloadavg()[0]}
                summ["sta_route"] = _sta_json(st)
                summ["routed"] = _routed(name, label, fl.work, post["v"])
            else:
                fl = _flow.FlowResult(*_existing(name, label), cores=cores)
        pv = _d.run_dir(name, label, "post") / f"{name}.v"
        if "routed" not in summ and "routed" not in _load(name, label) and pv.is_file():
            summ["routed"] = _routed(name, label, _existing(name, label)[0], pv)   # runs routed before it was kept
        if "drc" in steps:
            if not fl.gds.is_file():
                raise FimoraError(f"no routed GDS for {name} ({run}): run the flow step first")
            c = _so.drc(fl.gds, name, _d.run_dir(name, label, "drc"))
            echo(f"{tag} drc (kit deck, --no_density): {'PASS' if c.passed else 'FAIL'} {c.detail} ({c.seconds:.0f} s)")
            summ["drc"] = {"passed": c.passed, "detail": c.detail, "seconds": c.seconds}
        if "lvs" in steps:
            pdir = _d.run_dir(name, label, "post")
            if post is None:
                if not fl.odb.is_file():
                    raise FimoraError(f"no routed block for {name} ({run}): run the flow step first")
                post = _so.post_route(name, fl.odb, fl.sdc, libs_run, cell_cdls, pdir)
            cdl = _so.lvs_netlist(post["cdl"], cell_cdls, pdir / f"{name}_lvs.cdl")
            c = _so.lvs(fl.gds, cdl, name, _d.run_dir(name, label, "lvs"))
            echo(f"{tag} lvs (kit deck, deep): {'PASS' if c.passed else 'FAIL'} {c.detail} ({c.seconds:.0f} s)")
            summ["lvs"] = {"passed": c.passed, "detail": c.detail, "seconds": c.seconds}
        base = {"design", "run", "label", "cores"}
        if set(summ) - base:          # saved before xsim: a failing simulation keeps the sign-off results
            out[label] = _save(name, label, summ)
        if "xsim" in steps:
            if name != "tdc32":
                echo(f"{tag} xsim: not applicable (no delay line in {name})")
            else:
                _w, _r, gds, odb, _s = _existing(name, label)
                prev = _load(name, label)
                total = (summ.get("sta_route") or prev.get("sta_route") or {}).get("line", {}).get("rise", {}).get("total")
                summ["xsim"] = _ls.run(name, gds, odb, _d.run_dir(name, label, "xsim"),
                                       edge_s=_ls.edge_window(total), echo=echo, tag=tag)
        if set(summ) - base:
            out[label] = _save(name, label, summ)
        failed = [k for k in ("drc", "lvs") if k in summ and not summ[k]["passed"]]
        if failed:
            raise FimoraError(f"{name} ({label}): kit {' and '.join(s.upper() for s in failed)} failed "
                              f"(see build/block/{name}/{label}/)")
    if "report" in steps:
        from . import report as _rep
        echo(f"fimora block {name} report: wrote {_d.rel(_rep.write(name))}")
    return out


def _save(name: str, label: str, summ: dict) -> dict:
    from .. import pdk as _pdk
    summ["time"] = time.strftime("%Y-%m-%d %H:%M:%S")
    old = _load(name, label)
    old.update(summ)
    _pdk.atomic_write(_d.run_dir(name, label) / "summary.json", json.dumps(old, indent=1, default=str))
    return old


def _load(name: str, label: str) -> dict:
    p = _d.run_dir(name, label) / "summary.json"
    return json.loads(p.read_text()) if p.is_file() else {}


def _routed(name: str, label: str, work, verilog) -> dict:
    """Area and cell counts of the routed block: ORFS's 6_report.json, cell types from the routed Verilog."""
    rep = work / "logs" / "ihp-sg13g2" / f"{name}_{label}" / "base" / "6_report.json"
    m = json.loads(rep.read_text()) if rep.is_file() else {}
    types = Counter(t for t, _ in _synth.netlist_instances(verilog.read_text()))
    key = "finish__design__"
    return {"instance_area_um2": m.get(key + "instance__area"), "cells": m.get(key + "instance__count"),
            "die_area_um2": m.get(key + "die__area"), "core_area_um2": m.get(key + "core__area"),
            "utilization": m.get(key + "instance__utilization"),
            "fimora": {t: n for t, n in sorted(types.items()) if t in _d.FIMORA_CELLS}}


def _existing(name: str, label: str):
    work = _d.run_dir(name, label, "orfs")
    res = work / "results" / "ihp-sg13g2" / f"{name}_{label}" / "base"
    return work, res, res / "6_final.gds", res / "6_final.odb", res / "6_final.sdc"


def _sta_json(st) -> dict:
    line = st.line_stats()
    for e in ("rise", "fall"):      # per-tap arrivals (ps), for the report's per-tap profile
        if e in line:
            line[e]["arrivals_ps"] = [a * 1000 for a in st.line[e]]
    return {"setup_ws_ns": st.setup_ws, "hold_ws_ns": st.hold_ws, "tns_ns": st.tns,
            "line": line, "sampler_clock_spread_ps": st.sampler_skew_ps}
