"""Compare characterised kit cells with the kit's own Liberty at every table point.

`python -m fimora.char.kitcompare` runs the characteriser on the proof cells at typ, compares,
times one-process-per-point against the session for inv_1, and writes reports/char_kit.md.
"""
from __future__ import annotations

import sys

import numpy as np

from .. import pdk as _pdk
from .. import spice as _spice
from . import libparse

CONSTRAINTS = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising",
               "setup_falling", "hold_falling", "min_pulse_width")
DELAY_KEYS = ("cell_rise", "cell_fall")
TRANS_KEYS = ("rise_transition", "fall_transition")
POWER_KEYS = ("rise_power", "fall_power")


def _kit_tables(cell_group) -> dict:
    """(pin, related_pin, timing_type, table) -> np.array for the kit cell; power under 'power'."""
    out = {}
    for pg in cell_group.sub("pin"):
        for t in pg.sub("timing"):
            tt = t.attr("timing_type", "combinational")
            for tab in t.groups:
                _, _, v = libparse.table(tab)
                out[(pg.name, t.attr("related_pin"), tt, tab.type)] = np.array(v)
        for ip in pg.sub("internal_power"):
            if ip.attr("when"):
                continue
            for tab in ip.groups:
                _, i2, v = libparse.table(tab)
                if i2:
                    out[(pg.name, ip.attr("related_pin"), "power", tab.type)] = np.array(v)
    return out


def compare_cell(result: dict, kit_cell) -> dict:
    """-> {category: [(label, ours, kit), ...]} with categories delay, transition, power,
    capacitance, constraint, leakage."""
    kit = _kit_tables(kit_cell)
    cats = {k: [] for k in ("delay", "transition", "power", "capacitance", "constraint", "mpw", "leakage")}
    for t in result["timing"]:
        tt = t["timing_type"]
        for key, tab in t["tables"].items():
            k = kit.get((t["pin"], t["related_pin"], tt, key))
            if k is None:
                continue
            ours = np.array(tab["values"])
            if ours.shape != k.shape:
                continue
            cat = ("mpw" if tt == "min_pulse_width" else "constraint" if tt in CONSTRAINTS
                   else "delay" if key in DELAY_KEYS else "transition" if key in TRANS_KEYS else None)
            if cat is None:
                continue
            label = f"{t['related_pin']}->{t['pin']} {tt} {key}"
            for idx in np.ndindex(k.shape):
                cats[cat].append((f"{label}{list(idx)}", float(ours[idx]), float(k[idx])))
    for p in result["power"]:
        for key, tab in p["tables"].items():
            k = kit.get((p["pin"], p["related_pin"], "power", key))
            if k is None or np.array(tab["values"]).shape != k.shape:
                continue
            ours = np.array(tab["values"])
            for idx in np.ndindex(k.shape):
                cats["power"].append((f"{p['related_pin']}->{p['pin']} {key}{list(idx)}", float(ours[idx]), float(k[idx])))
    for pg in kit_cell.sub("pin"):
        if pg.attr("direction") != "input" or pg.name not in result["pins"]:
            continue
        for key in ("rise_capacitance", "fall_capacitance"):
            if pg.attr(key) is not None:
                cats["capacitance"].append((f"{pg.name} {key}", result["pins"][pg.name][key], float(pg.attr(key))))
    kl = {lp.attr("when"): float(lp.attr("value")) for lp in kit_cell.sub("leakage_power")}
    norm = lambda w: "&".join(sorted(w.replace("*", "&").split("&")))     # noqa: E731
    kln = {norm(w): v for w, v in kl.items()}
    for l in result["leakage"]:
        if norm(l["when"]) in kln:
            cats["leakage"].append((l["when"], l["value"], kln[norm(l["when"])]))
    return cats


def stats(rows, floor=0.0) -> dict:
    """Median/worst relative error (points with |kit| > floor) and absolute error."""
    if not rows:
        return {"n": 0}
    ours = np.array([r[1] for r in rows])
    kit = np.array([r[2] for r in rows])
    err = ours - kit
    m = np.abs(kit) > floor
    rel = np.abs(err[m] / kit[m]) if m.any() else np.array([np.nan])
    worst = int(np.argmax(np.abs(err[m] / kit[m]))) if m.any() else None
    wl = [r for r, keep in zip(rows, m) if keep][worst] if worst is not None else None
    return {"n": len(rows), "n_rel": int(m.sum()), "median_rel": float(np.median(rel)),
            "worst_rel": float(np.max(rel)), "mean_signed_rel": float(np.mean(err[m] / kit[m])) if m.any() else float("nan"),
            "median_abs": float(np.median(np.abs(err))), "worst_abs": float(np.max(np.abs(err))),
            "worst_point": wl}


def kit_cell(name: str, corner="typ", pdk=None):
    c = _spice.corner(corner)
    return libparse.load(_pdk.stdcell(pdk) / "lib" / c.lib_name).one("cell", name)


if __name__ == "__main__":      # pragma: no cover - report generator
    from .report import main
    sys.exit(main(sys.argv[1:]))
