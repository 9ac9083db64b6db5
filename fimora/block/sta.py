"""OpenSTA on a block netlist (after synthesis, or on the routed block with its SPEF).

Reports setup/hold worst slack and TNS under the block's SDC, the slew/cap violators, and for
tdc32 the delay-line profile: the arrival of START at every delay-cell output (rise and fall),
measured in a second pass where START is given an input delay instead of its false path.
"""
from __future__ import annotations

import re
import statistics
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import pdk as _pdk
from ..errors import FimoraError
from . import design as _d


@dataclass
class StaResult:
    log: Path
    seconds: float
    setup_ws: float | None = None       # ns, worst setup slack
    hold_ws: float | None = None        # ns, worst hold slack
    tns: float | None = None
    line: dict = field(default_factory=dict)   # tdc32: {"rise": [arrival at stage i out], "fall": [...]}
    sampler_clk: list = field(default_factory=list)  # tdc32: STOP arrival (ns) at each sampler

    @property
    def sampler_skew_ps(self) -> float | None:
        return (max(self.sampler_clk) - min(self.sampler_clk)) * 1000 if self.sampler_clk else None

    def line_stats(self) -> dict:
        """Per-stage delays (ps): mean/min/max for rise and fall, and the rise/fall mismatch."""
        out = {}
        for e in ("rise", "fall"):
            a = self.line.get(e) or []
            d = [(a[i] - a[i - 1]) * 1000 for i in range(1, len(a))]
            if d:
                out[e] = {"mean": statistics.mean(d), "min": min(d), "max": max(d), "spread": max(d) - min(d),
                          "sigma": statistics.stdev(d) if len(d) > 1 else 0.0, "total": a[-1] * 1000}
        if "rise" in out and "fall" in out:
            out["mismatch"] = abs(out["rise"]["mean"] - out["fall"]["mean"])
        return out

    def summary(self) -> str:
        s = f"setup WS {self.setup_ws:+.3f} ns, hold WS {self.hold_ws:+.3f} ns, TNS {self.tns:.3f}"
        st = self.line_stats()
        if "rise" in st:
            s += (f"; line stage {st['rise']['mean']:.1f} ps rise / {st['fall']['mean']:.1f} ps fall, "
                  f"range {st['rise']['total'] / 1000:.2f} ns")
        if self.sampler_skew_ps is not None:
            s += f", sampler clock spread {self.sampler_skew_ps:.1f} ps"
        return s


def script(name: str, libs: list, netlist: Path, spef: Path | None = None) -> str:
    d = _d.design(name)
    s = [f"# fimora block {name}: OpenSTA (written by fimora/block/sta.py)"]
    s += [f"read_liberty {l}" for l in libs]
    s += [f"read_verilog {netlist}", f"link_design {name}"]
    if spef:
        s.append(f"read_spef {spef}")
    s += [
        f"read_sdc {d.sdc}",
        "set_propagated_clock [all_clocks]" if spef else "",
        "report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3",
        "report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3",
        "report_check_types -max_slew -max_capacitance -max_fanout -violators",
        "report_clock_skew" if spef else "",
        'puts "FIMORA setup_ws [sta::format_time [sta::worst_slack_cmd max] 4]"',
        'puts "FIMORA hold_ws [sta::format_time [sta::worst_slack_cmd min] 4]"',
        'puts "FIMORA tns [sta::format_time [sta::total_negative_slack_cmd max] 4]"',
    ]
    if name == "tdc32" and spef:
        s += [
            "# clock arrival (STOP) at every sampler: the spread is the sampling skew",
            "foreach p [get_pins -hierarchical *u_samp.fix/CLK] {",
            "  puts \"FIMORA sclk [get_full_name $p] [get_property $p arrival_max_rise]\"",
            "}",
        ]
    if name == "tdc32":
        s += [
            "# delay-line profile: START timed from the STOP clock instead of its false path",
            "unset_path_exceptions -from [get_ports start]",
            "set_input_delay 0 -clock [get_clocks stop] [get_ports start]",
            "set_input_transition 0.05 [get_ports start]",
            "set last [get_pins {g_line\\[31\\].u_dly.fix/X}]",
            "foreach e {rise fall} {",
            "  set pe [find_timing_paths -${e}_through $last]",
            "  foreach pt [get_property $pe points] {",
            "    set pin [get_full_name [get_property $pt pin]]",
            "    if {[string match *u_dly.fix/X $pin]} { puts \"FIMORA line $e $pin [get_property $pt arrival]\" }",
            "  }",
            "}",
        ]
    return "\n".join(x for x in s if x) + "\n"


def run(name: str, libs: list, netlist: Path, outdir: Path, spef: Path | None = None) -> StaResult:
    outdir = Path(outdir).resolve()
    netlist = Path(netlist).resolve()
    spef = Path(spef).resolve() if spef else None
    outdir.mkdir(parents=True, exist_ok=True)
    tcl, log = outdir / "sta.tcl", outdir / "sta.log"
    tcl.write_text(script(name, libs, netlist, spef))
    t0 = time.time()
    p = subprocess.run([_pdk.tool("sta"), "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True, cwd=outdir)
    log.write_text(p.stdout + p.stderr)
    r = StaResult(log, time.time() - t0)
    if p.returncode != 0 or "FIMORA setup_ws" not in p.stdout:
        err = [l for l in (p.stdout + p.stderr).splitlines() if l.startswith("Error")]
        raise FimoraError(f"sta failed on {name}: {' | '.join(err[:2]) or 'no result'} (log: {_d.rel(log)})")
    for key, attr in (("setup_ws", "setup_ws"), ("hold_ws", "hold_ws"), ("tns", "tns")):
        m = re.search(rf"^FIMORA {key} (\S+)", p.stdout, re.M)
        setattr(r, attr, float(m.group(1)) if m else None)
    for e, pin, arr in re.findall(r"^FIMORA line (rise|fall) (\S+) (\S+)", p.stdout, re.M):
        r.line.setdefault(e, []).append(float(arr))
    r.sampler_clk = [float(a) for a in re.findall(r"^FIMORA sclk \S+ (\S+)", p.stdout, re.M)]
    return r
