"""Run the characterisation: one ngspice session per corner, corners in parallel processes,
results cached per cell + corner in build/char/cache (keyed by a hash of the netlist, the spec
and the bench parameters), Liberty written at the end by temp file + rename."""
from __future__ import annotations

import hashlib
import json
import multiprocessing as mp
import signal
import sys
import time
from dataclasses import asdict
from pathlib import Path

from .. import pdk as _pdk
from .. import spice as _spice
from ..errors import FimoraError
from . import engine, libparse
from .spec import Arc, CellSpec, Pin, Sequential, kit_liberty, kit_netlist


def settings_for(corner, pdk=None) -> engine.Settings:
    return engine.Settings.from_liberty(libparse.load(kit_liberty(corner, pdk)))


def _file_id(path: Path) -> str:
    st = path.stat()
    return f"{path}:{st.st_size}:{int(st.st_mtime)}"


def cache_key(spec: CellSpec, corner, st: engine.Settings, pdk=None) -> str:
    h = hashlib.sha256()
    models = _pdk.ngspice_models(pdk) / "cornerMOSlv.lib"
    h.update(json.dumps({"engine": engine.ENGINE_VERSION, "spec": spec.digest(),
                         "corner": [corner.section, corner.vdd, corner.temp],
                         "settings": st.key(), "models": _file_id(models),
                         "predriver": _file_id(kit_netlist(pdk))}, sort_keys=True).encode())
    return h.hexdigest()[:16]


def cache_path(spec, corner, st, pdk=None) -> Path:
    return _pdk.build_dir("char", "cache", corner.name) / f"{spec.name}-{cache_key(spec, corner, st, pdk)}.json"


def _spec_from_dict(d: dict) -> CellSpec:
    d = dict(d)
    d["pins"] = {k: Pin(**v) for k, v in d["pins"].items()}
    d["arcs"] = [Arc(**a) for a in d["arcs"]]
    d["seq"] = Sequential(**d["seq"]) if d["seq"] else None
    if d["seq"] and d["seq"].statetable:
        d["seq"].statetable = tuple(d["seq"].statetable)
    if d["seq"]:
        d["seq"].state = tuple(d["seq"].state)
    return CellSpec(**d)


def _log(corner, msg):
    sys.stderr.write(f"fimora char [{corner}] {msg}\n")
    sys.stderr.flush()


def _corner_worker(corner_name: str, spec_dicts: list, pdk, queue):
    """Characterise all cells of one corner in ONE ngspice session (child process)."""
    signal.signal(signal.SIGTERM, lambda *a: sys.exit(143))
    signal.signal(signal.SIGINT, lambda *a: sys.exit(130))
    try:
        stats = run_corner(corner_name, [_spec_from_dict(d) for d in spec_dicts], pdk)
        queue.put(("ok", corner_name, stats))
    except FimoraError as e:
        queue.put(("error", corner_name, str(e)))
    except SystemExit:
        raise
    except BaseException as e:                         # report, then die
        queue.put(("error", corner_name, f"{type(e).__name__}: {e}"))


def run_corner(corner_name: str, specs: list, pdk=None) -> dict:
    from .session import Session
    c = _spice.corner(corner_name)
    st = settings_for(c, pdk)
    todo = [s for s in specs if not cache_path(s, c, st, pdk).exists()]
    stats = {"corner": c.name, "cells": {}, "session_seconds": 0.0, "wall": 0.0, "cached": []}
    for s in specs:
        if s not in todo:
            stats["cached"].append(s.name)
            _log(c.name, f"{s.name}: cached ({cache_path(s, c, st, pdk).name})")
    if not todo:
        return stats
    t_all = time.perf_counter()
    work = _pdk.build_dir("char", "run", c.name)
    with Session(work, pdk) as sess:
        header = _spice.header(c, pdk)
        shapes = engine.predriver_shapes(sess, header, str(kit_netlist(pdk)), c.vdd, st)
        for k, s in enumerate(todo):
            left = len(todo) - k - 1
            t0, s0, n0 = time.perf_counter(), sess.seconds, sess.trans

            def progress(msg, _s=s, _k=k, _left=left):
                _log(c.name, f"{_s.name} ({_k + 1}/{len(todo)}, {_left} left after it): {msg}")
            progress("start")
            bench = engine.Bench(sess, s, st, header, c.vdd, shapes, progress)
            res = engine.Characteriser(bench, c.name).run()
            bench.close()
            cell_stats = {"wall": time.perf_counter() - t0, "ngspice": sess.seconds - s0,
                          "trans": sess.trans - n0}
            res.stats.update(cell_stats)
            _pdk.atomic_write(cache_path(s, c, st, pdk), json.dumps(asdict(res)))
            stats["cells"][s.name] = cell_stats
            progress(f"done in {cell_stats['wall']:.1f} s ({cell_stats['trans']} transients)")
    stats["session_seconds"] = sess.seconds
    stats["wall"] = time.perf_counter() - t_all
    return stats


def load_result(spec, corner, st, pdk=None) -> dict:
    return json.loads(cache_path(spec, corner, st, pdk).read_text())


def characterise(specs_by_corner: dict, jobs: int = None, pdk=None) -> dict:
    """{corner name: [CellSpec]} -> {corner: stats}; corners run in parallel processes."""
    jobs = jobs or _pdk.cpus()
    names = list(specs_by_corner)
    for n in names:
        _spice.corner(n)
    if len(names) == 1 or jobs == 1:
        return {n: run_corner(n, specs_by_corner[n], pdk) for n in names}
    ctx = mp.get_context("fork")
    queue = ctx.Queue()
    pending = list(names)
    running, results, errors = {}, {}, []
    try:
        while pending or running:
            while pending and len(running) < jobs:
                n = pending.pop(0)
                p = ctx.Process(target=_corner_worker, args=(n, [asdict(s) for s in specs_by_corner[n]], pdk, queue))
                p.start()
                running[n] = p
            kind, n, payload = queue.get()
            running.pop(n).join()
            if kind == "ok":
                results[n] = payload
            else:
                errors.append(f"{n}: {payload}")
    finally:
        for p in running.values():           # interrupted: stop the other corners (they kill ngspice)
            if p.is_alive():
                p.terminate()
        for p in running.values():
            p.join(timeout=15)
    if errors:
        raise FimoraError("; ".join(errors))
    return results
