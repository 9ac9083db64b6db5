"""OpenROAD-flow-scripts on a synthesised block, platform ihp-sg13g2, read in place.

ORFS takes our netlist (SYNTH_NETLIST_FILES) instead of synthesising again: the netlist that
passed the fimora-cell gate is the one laid out.  Run (b) adds the fimora cells with
ADDITIONAL_TYP_LIBS / ADDITIONAL_LEFS / ADDITIONAL_GDS (ADDITIONAL_LIBS does nothing on this
platform).  A PRE_FLOORPLAN_TCL first runs global_connect (so kept cells get their VDD/VSS),
then sets dont_touch on the instantiated leaves and their nets (design.CLOCKED: after CTS), before
floorplan.tcl's eliminate_dead_logic, remove_buffers and repair_timing can see them.
The ORFS work folder is build/block/<design>/<run>/orfs (cleaned at each run).
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import FimoraError
from . import design as _d

_ELAPSED = re.compile(r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)\[h:\]min:sec\. CPU time: user ([\d.]+) sys ([\d.]+)")


def step_times(logdir: Path) -> tuple:
    """({step: wall s}, {step: CPU s}) from the "Elapsed time" line of each logs/.../<step>.log.
    CPU seconds tell the work apart from the load other jobs put on the machine."""
    wall, cpu = {}, {}
    for log in sorted(Path(logdir).glob("*.log")):
        m = None
        for m in _ELAPSED.finditer(log.read_text(errors="replace")):
            pass
        if m:
            h, mi, sec, user, sys_ = m.groups()
            wall[log.stem] = int(h or 0) * 3600 + int(mi) * 60 + float(sec)
            cpu[log.stem] = float(user) + float(sys_)
    return wall, cpu


@dataclass
class FlowResult:
    work: Path
    results: Path
    gds: Path
    odb: Path
    sdc: Path
    cores: int
    seconds: dict = field(default_factory=dict)   # ORFS step -> wall seconds (its own logs)
    cpu: dict = field(default_factory=dict)       # ORFS step -> CPU seconds
    wall: float = 0.0                              # the whole make call


def fimora_views(cells) -> tuple:
    """(lefs, gds) of the fimora cells used; one error naming all that are missing."""
    cells = sorted(cells)
    lefs = [_d.fimora_lef(c) for c in cells]
    gds = [_d.fimora_gds(c) for c in cells]
    # a library cell (its LEF is committed) whose GDS is not built yet is generated now
    todo = [c for c, l, g in zip(cells, lefs, gds) if l.is_file() and not (g.is_file() and g.with_suffix(".cdl").is_file())]
    if todo:
        from ..views.cellviews import build_cell
        for c in todo:
            build_cell(c, views=False)
    _d.require(lefs + gds, "run (b) layout")
    return lefs, gds


def _keep_proc() -> str:
    clocked = " ".join(f"{m} {{{' '.join(p)}}}" for m, p in sorted(_d.CLOCKED.items()))
    return f"""set ::fimora_clocked [dict create {clocked}]
# dont_touch on the instantiated leaves (name fix, fix2, ...) and all their signal nets;
# phase pre: the unclocked ones; phase post (after CTS): the clocked ones, clock nets left free.
proc ::fimora_keep {{phase}} {{
  set n_inst 0
  set nets [dict create]
  foreach inst [[ord::get_db_block] getInsts] {{
    set leaf [lindex [split [$inst getName] .] end]
    if {{![regexp {{^fix[0-9]*$}} $leaf]}} {{ continue }}
    set m [[$inst getMaster] getName]
    set clocked [dict exists $::fimora_clocked $m]
    if {{($phase eq "pre") == $clocked}} {{ continue }}
    set free [expr {{$clocked ? [dict get $::fimora_clocked $m] : {{}}}}]
    $inst setDoNotTouch 1
    incr n_inst
    foreach it [$inst getITerms] {{
      if {{[$it getSigType] in {{POWER GROUND}}}} {{ continue }}
      if {{[lsearch -exact $free [[$it getMTerm] getName]] >= 0}} {{ continue }}
      set net [$it getNet]
      if {{$net == "NULL"}} {{ continue }}
      $net setDoNotTouch 1
      dict set nets [$net getName] 1
    }}
  }}
  puts "fimora: dont_touch ($phase) on $n_inst instantiated cells and [dict size $nets] nets"
  return $n_inst
}}
"""


def post_cts_tcl() -> str:
    return ("# fimora block: after CTS (written by fimora/block/flow.py)\n" + _keep_proc()
            + "fimora_keep post\n")


def pre_floorplan_tcl() -> str:
    return ("# fimora block: before floorplan (written by fimora/block/flow.py)\n"
            "# 1. global_connect first: dont_touch cells keep the VDD/VSS connections they get here.\n"
            "add_global_connection -net {VDD} -pin_pattern {^VDD$} -power\n"
            "add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground\n"
            "global_connect\n"
            "# 2. dont_touch on the instantiated leaves that have no clock pin, and their nets.\n"
            + _keep_proc() + "fimora_keep pre\n")


def config_mk(name: str, run: str, netlist: Path, work: Path, extra_libs: list, lefs: list, gds: list,
              label: str | None = None) -> str:
    d = _d.design(name)
    dont_use = " ".join(_d.FIMORA_DONT_USE)
    s = [
        f"# fimora block {name} --run {run} (written by fimora/block/flow.py)",
        f"export DESIGN_NAME = {name}",
        f"export DESIGN_NICKNAME = {name}_{label or run}",
        "export PLATFORM = ihp-sg13g2",
        f"export VERILOG_FILES = {netlist}",
        f"export SYNTH_NETLIST_FILES = {netlist}",
        f"export SDC_FILE = {d.sdc}",
        f"export CORE_UTILIZATION = {d.core_utilization}",
        f"export PLACE_DENSITY = {d.place_density}",
        "export TNS_END_PERCENT = 100",
        # fill cells only: decaps are inserted after routing and their Metal1 can sit 0.175 um from a
        # routed via pad of the neighbour (kit M1.b 0.18), a fault the router never sees
        "export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2",
        f"export DONT_USE_CELLS += {dont_use}",
        f"export PRE_FLOORPLAN_TCL = {work / 'pre_floorplan.tcl'}",
        f"export POST_CTS_TCL = {work / 'post_cts.tcl'}",
    ]
    if run == "fimora":
        s += [f"export ADDITIONAL_TYP_LIBS = {' '.join(map(str, extra_libs))}",
              f"export ADDITIONAL_LEFS = {' '.join(map(str, lefs))}",
              f"export ADDITIONAL_GDS = {' '.join(map(str, gds))}"]
    return "\n".join(s) + "\n"


def run(name: str, run: str, netlist: Path, cells: set, extra_libs: list, cores: int,
        progress=print, target: str = "finish", label: str | None = None) -> FlowResult:
    """ORFS from our netlist up to `target` (finish: routed, filled, GDS); `cells` = fimora cell types in the netlist (run b)."""
    lefs, gds = fimora_views(cells) if run == "fimora" else ([], [])
    flow = _d.flow_home()
    label = label or run          # the folder under build/block/<name>/ (kit_dlygate: a kit variant)
    work = _d.run_dir(name, label, "orfs")
    for sub in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / sub, ignore_errors=True)
    (work / "pre_floorplan.tcl").write_text(pre_floorplan_tcl())
    (work / "post_cts.tcl").write_text(post_cts_tcl())
    cfg = work / "config.mk"
    cfg.write_text(config_mk(name, run, Path(netlist).resolve(), work, extra_libs, lefs, gds, label))
    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(flow), WORK_HOME=str(work), NUM_CORES=str(cores))
    results = work / "results" / "ihp-sg13g2" / f"{name}_{label}" / "base"
    r = FlowResult(work, results, results / "6_final.gds", results / "6_final.odb", results / "6_final.sdc", cores)
    # One make call (per-stage calls rebuild the earlier stages: the copied netlist and SDC
    # look newer to make); progress from its "Running <script>, stage <step>" lines.
    log = work / "make.log"
    t0 = time.time()
    with open(log, "w") as f:
        p = subprocess.Popen(["make", "-f", str(flow / "Makefile"), f"DESIGN_CONFIG={cfg}",
                              f"WORK_HOME={work}", f"NUM_CORES={cores}", target],
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env, cwd=work)
        for line in p.stdout:
            f.write(line)
            m = re.match(r"Running (\S+), stage (\S+)", line)
            if m:
                progress(f"  orfs {m.group(2):22s} (started at {time.time() - t0:6.1f} s)")
        p.wait()
    r.wall = time.time() - t0
    r.seconds, r.cpu = step_times(work / "logs" / "ihp-sg13g2" / f"{name}_{label}" / "base")
    if p.returncode != 0:
        tail = [l for l in log.read_text(errors="replace").splitlines() if "ERROR" in l or "Error" in l][-2:]
        raise FimoraError(f"ORFS failed on {name} ({run}): {' | '.join(tail)[:300]} (log: {_d.rel(log)})")
    return r
