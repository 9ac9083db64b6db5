"""Yosys synthesis of a block for one run, and the gate on fimora cells in run (b).

Both runs read the same RTL (rtl/<design>.v) with that run's cell wrappers
(rtl/cells_<run>.v).  Run (b) reads the fimora Liberty as extra `-liberty` for dfflibmap and
abc; the simulation models are read with `read_verilog -lib` only (empty black boxes, never
over a Liberty cell), so a run without the fimora Liberty still completes -- and then fails
the gate, which counts only cells that a fimora Liberty defines.
The netlist is flow-ready (ties, no undriven nets, one buffer for assign) and is handed to
ORFS as SYNTH_NETLIST_FILES: the netlist that passed the gate is the one laid out.
"""
from __future__ import annotations

import os
import re
import subprocess
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import pdk as _pdk
from ..errors import FimoraError
from . import design as _d

_CELL_RE = re.compile(r'^\s*cell\s*\(\s*"?([A-Za-z_][\w]*)"?\s*\)', re.M)
_INST_RE = re.compile(r'^\s*([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(', re.M)
_KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule"}


def liberty_cells(path: Path) -> list:
    return _CELL_RE.findall(Path(path).read_text(errors="replace"))


@dataclass
class SynthResult:
    design: str
    run: str
    netlist: Path
    log: Path
    seconds: float
    counts: Counter                 # cell type -> instances
    placed: Counter                 # fimora cell type -> instantiated in RTL (leaf `fix`/`maj`)
    mapped: Counter                 # fimora cell type -> chosen by abc / dfflibmap
    unresolved: Counter             # types in no Liberty given
    extra_libs: list = field(default_factory=list)
    area: float = 0.0

    @property
    def fimora_total(self) -> int:
        return sum(self.placed.values()) + sum(self.mapped.values())

    def fimora_lines(self) -> list:
        types = sorted(set(self.placed) | set(self.mapped))
        return [f"{t:12s} {self.placed[t] + self.mapped[t]:4d}  (instantiated {self.placed[t]}, mapped {self.mapped[t]})"
                for t in types]


def netlist_instances(text: str) -> list:
    """(type, name) of every cell instance in a flat yosys netlist."""
    return [(t, n) for t, n in _INST_RE.findall(text) if t not in _KEYWORDS]


def script(name: str, run: str, libs: list, models: Path | None, dont_use: list, defines: list,
           netlist: Path, stat: Path, rtl: Path | None = None) -> str:
    d = _d.design(name)
    lib_args = " ".join(f"-liberty {l}" for l in libs)
    du = " ".join(f"-dont_use {c}" for c in dont_use)
    dflags = " ".join(f"-D{x}" for x in defines)
    s = [f"# fimora block {name} --run {run}: yosys script (written by fimora/block/synth.py)"]
    s += [f"read_liberty -lib -ignore_miss_func {l}" for l in libs]
    if models:
        s.append(f"read_verilog -lib -nooverwrite {models}")
    s += [
        f"read_verilog -sv {dflags} {rtl or d.rtl} {_d.cells_rtl(run)}",
        f"hierarchy -check -top {name}",
        f"synth -flatten -top {name}",
        "opt_clean -purge",
        f"dfflibmap {lib_args} {du}",
        "opt",
        f"abc -D {d.period_ps} {lib_args} {du}",
        "opt_clean -purge",
        f"hilomap -singleton -hicell {' '.join(_d.TIEHI)} -locell {' '.join(_d.TIELO)}",
        "setundef -zero",
        "splitnets",
        "opt_clean -purge",
        f"insbuf -buf {' '.join(_d.MIN_BUF)}",
        "check",
        f"tee -o {stat} stat {lib_args}",
        f"write_verilog -noattr -noexpr -nohex -nodec {netlist}",
    ]
    return "\n".join(s) + "\n"


def run(name: str, run: str, extra_libs: list | None = None, kit_dly: str = "buf1",
        rtl: Path | None = None, outdir: Path | None = None) -> SynthResult:
    """Synthesise `name` for `run`; for run (b) `extra_libs` defaults to lib/fimora_typ.lib.
    Raises FimoraError if run (b) ends with no fimora cell in the netlist."""
    _d.design(name)
    _d.run_name(run)
    kit = _d.kit_liberty()
    if run == "fimora":
        if extra_libs is None:
            extra_libs = [_d.fimora_lib()]
            _d.require(extra_libs, "run (b) synthesis")
        for l in extra_libs:
            if not Path(l).is_file():
                raise FimoraError(f"{l} not found: the extra Liberty for run (b)")
    else:
        extra_libs = []
    extra_libs = [Path(l).resolve() for l in extra_libs]
    libs = [kit] + extra_libs
    out = Path(outdir) if outdir else _d.run_dir(name, run, "synth")
    out.mkdir(parents=True, exist_ok=True)
    netlist, stat, log = out / f"{name}.v", out / "stat.txt", out / "yosys.log"
    defines = ["KIT_DLY_DLYGATE"] if (run == "kit" and kit_dly == "dlygate") else []
    if kit_dly not in ("buf1", "dlygate"):
        raise FimoraError(f"unknown --kit-dly '{kit_dly}': buf1 or dlygate")
    dont_use = list(_d.KIT_DONT_USE) + list(_d.FIMORA_DONT_USE)
    ys = script(name, run, libs, _d.models() if run == "fimora" else None, dont_use, defines,
                netlist, stat, rtl)
    (out / "synth.ys").write_text(ys)
    env = dict(os.environ, TMPDIR="/tmp")
    t0 = time.time()
    p = subprocess.run([_pdk.tool("yosys"), "-q", "-l", str(log), "-s", str(out / "synth.ys")],
                       capture_output=True, text=True, env=env, cwd=out)
    secs = time.time() - t0
    if p.returncode != 0:
        err = [l for l in (p.stderr + p.stdout).splitlines() if "ERROR" in l] or (p.stderr or p.stdout).splitlines()[-2:]
        raise FimoraError(f"yosys failed on {name} ({run}): {' | '.join(err)[:300]} (log: {_d.rel(log)})")

    insts = netlist_instances(netlist.read_text())
    counts = Counter(t for t, _ in insts)
    known = set(liberty_cells(kit))
    fim_known = set()
    for l in extra_libs:
        fim_known |= set(liberty_cells(l))
    fim_types = fim_known & set(_d.FIMORA_CELLS) | (fim_known - known)
    placed, mapped = Counter(), Counter()
    for t, n in insts:
        if t in fim_types:
            leaf = n.lstrip("\\").rsplit(".", 1)[-1]
            (placed if re.fullmatch(r"(fix\d*|maj)", leaf) else mapped)[t] += 1
    unresolved = Counter({t: c for t, c in counts.items() if t not in known and t not in fim_known})
    m = re.search(r"Chip area for (?:top )?module .*?:\s*([\d.]+)", stat.read_text())
    res = SynthResult(name, run, netlist, log, secs, counts, placed, mapped, unresolved,
                      extra_libs, float(m.group(1)) if m else 0.0)
    if run == "fimora" and res.fimora_total == 0:
        what = ", ".join(f"{t} x{c}" for t, c in sorted(unresolved.items())) or "none"
        raise FimoraError(
            f"run (b) of {name} maps no fimora cell: none of the {len(fim_types)} cells of "
            f"{', '.join(_d.rel(l) for l in extra_libs) or 'no extra Liberty'} is in the netlist "
            f"(cells in no Liberty: {what})")
    if unresolved:
        raise FimoraError(f"{name} ({run}): cells in no Liberty after synthesis: "
                          f"{', '.join(f'{t} x{c}' for t, c in sorted(unresolved.items()))}")
    return res
