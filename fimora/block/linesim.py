"""Extracted ngspice of the routed tdc32 delay line (step `xsim`).

1. openroad on 6_final.odb: the output pin of every line cell (g_line[i].u_dly.fix) and its net.
2. klayout: the routed GDS (it holds every cell's layout after ORFS finish, the fimora cells
   included through ADDITIONAL_GDS) flattened, the cells' own pin texts dropped, the top
   ports' texts kept, and a text ``tap<i>`` put on Metal1.text over each line cell's output
   pin: Magic then names those nets tap0..tap31 and they become subckt ports.
3. Magic with the kit's magicrc: R and C (extresist), or C only if that exceeds its time limit.
4. The supply made ideal (grid R, decaps, fillers out: they cost most of the simulation, and the
   STA assumes an ideal supply too), then ngspice (mos_tt, 1.2 V, 25 C, KLU solver): START rises,
   then falls (50 ps 20-80 %, as the STA's input transition), STOP held low so the samplers are
   static, 50 % arrival at every tap.
All files go to build/block/tdc32/<run>/xsim/.
"""
from __future__ import annotations

import os
import re
import statistics
import subprocess
import time
from pathlib import Path

from .. import pdk as _pdk, spice as _spice
from ..errors import FimoraError
from . import design as _d

N_TAPS = 32
LINE_INST = re.compile(r"^g_line\\?\[(\d+)\\?\]\.u_dly\.fix$")
RC_TIMEOUT = 900       # s; beyond it the extraction falls back to C only
SLEW_2080 = 50e-12     # START transition, 20-80 % (the Liberty's slew measure)
M1, M1_TEXT = (8, 0), (8, 25)

_PINS_TCL = """read_db {odb}
foreach inst [[ord::get_db_block] getInsts] {{
  if {{![string match *u_dly.fix [$inst getName]]}} continue
  foreach it [$inst getITerms] {{
    if {{![$it isOutputSignal]}} continue
    set b [$it getBBox]
    puts "FIMORA pin [$inst getName] [[$it getMTerm] getName] [[$it getNet] getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax]"
  }}
}}
"""

def line_pins(odb: Path, outdir: Path) -> list:
    """[(i, instance, pin, routed net, (x0, y0, x1, y1) dbu)] of the 32 line cells' outputs, by stage."""
    tcl = Path(outdir) / "pins.tcl"
    tcl.write_text(_PINS_TCL.format(odb=Path(odb).resolve()))
    p = subprocess.run([_pdk.tool("openroad"), "-no_init", "-no_splash", "-exit", str(tcl)],
                       capture_output=True, text=True, cwd=outdir)
    (Path(outdir) / "pins.log").write_text(p.stdout + p.stderr)
    pins = {}
    for inst, pin, net, *box in re.findall(r"^FIMORA pin (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$", p.stdout, re.M):
        m = LINE_INST.match(inst)
        if m:
            pins[int(m.group(1))] = (int(m.group(1)), inst.replace("\\", ""), pin, net.replace("\\", ""),
                                     tuple(map(int, box)))
    if sorted(pins) != list(range(N_TAPS)):
        raise FimoraError(f"{_d.rel(odb)} has {len(pins)} of the {N_TAPS} line cells g_line[i].u_dly.fix "
                          f"with an output pin: rerun the flow step (log: {_d.rel(Path(outdir) / 'pins.log')})")
    return [pins[i] for i in range(N_TAPS)]


def labelled_gds(gds: Path, top: str, pins: list, out: Path) -> Path:
    """The routed GDS flattened, with only the top's own texts and one `tap<i>` text per line output."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise FimoraError(f"{_d.rel(gds)} has no cell {top}: rerun the flow step")
    # a cell without any shape is a missing layout (an ADDITIONAL_GDS that was not merged)
    empty = sorted({ly.cell(i).name for i in cell.each_child_cell() if ly.cell(i).bbox().empty()})
    if empty:
        raise FimoraError(f"{_d.rel(gds)} has no layout for {', '.join(empty[:5])}: "
                          f"build the cells (make cells) and rerun the flow step")
    texts = [(li, s.text.dup()) for li in ly.layer_indexes() for s in cell.shapes(li).each(db.Shapes.STexts)]
    cell.flatten(-1, True)
    for li in ly.layer_indexes():          # the cells' pin texts (A, X, VDD, ...) would name many nets alike
        sh = cell.shapes(li)
        for s in list(sh.each(db.Shapes.STexts)):
            sh.erase(s)
    for li, t in texts:
        cell.shapes(li).insert(t)
    m1 = db.Region(cell.shapes(ly.layer(*M1)))
    m1.merge()
    lt = ly.layer(*M1_TEXT)
    for i, inst, pin, net, box in pins:
        parts = list((m1 & db.Region(db.Box(*box))).decompose_trapezoids_to_region().each())
        if not parts:
            raise FimoraError(f"no Metal1 under pin {pin} of {inst} in {_d.rel(gds)}: is the cell's layout right?")
        at = max(parts, key=lambda q: q.area()).bbox().center()   # a trapezoid's centre lies on it
        cell.shapes(lt).insert(db.Text(f"tap{i}", db.Trans(at)))
    out = Path(out)
    tmp = out.with_name(f".{out.name}.part")
    ly.write(str(tmp), db.SaveLayoutOptions())
    tmp.replace(out)
    return out


def magic_extract(gds: Path, top: str, outdir: Path, rc: bool = True) -> tuple:
    """(netlist, mode): 'R+C', or 'C' if R+C exceeds RC_TIMEOUT (or if rc is False)."""
    mrc = _pdk.kit() / "libs.tech/magic/ihp-sg13g2.magicrc"
    outdir = Path(outdir).resolve()
    from ..extract import magic_tcl
    for mode in (("R+C",) if rc else ()) + ("C",):
        tag = "rc" if mode == "R+C" else "c"
        ext = Path(outdir) / f"ext_{tag}"
        ext.mkdir(parents=True, exist_ok=True)
        net = Path(outdir) / f"{top}_{tag}.spice"
        net.unlink(missing_ok=True)
        script = ext / "extract.tcl"
        script.write_text(magic_tcl(Path(gds).resolve(), top, ext, net, resistance=mode == "R+C", ports=False))
        try:
            p = subprocess.run([_pdk.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(mrc), str(script)],
                               cwd=ext, capture_output=True, text=True, timeout=RC_TIMEOUT if mode == "R+C" else 1800)
        except subprocess.TimeoutExpired:
            continue
        (ext / "magic.log").write_text(p.stdout + p.stderr)
        if not net.is_file() or not re.search(rf"^\.subckt {re.escape(top)}\b", net.read_text(), re.M):
            raise FimoraError(f"magic extraction of {top} failed: see {_d.rel(ext / 'magic.log')}")
        return net, mode
    raise FimoraError(f"magic extraction of {top} timed out (log folder {_d.rel(outdir)})")


def subckt_ports(netlist_text: str, top: str) -> list:
    """Port order of `.subckt top`, continuation lines (+) included (it differs between tools)."""
    m = re.search(rf"^\.subckt[ \t]+{re.escape(top)}\b(.*(?:\n\+.*)*)", netlist_text, re.M | re.I)
    if not m:
        raise FimoraError(f"no .subckt {top} in the extracted netlist")
    return [p for p in m.group(1).replace("\n+", " ").split() if "=" not in p]


def match_taps(netlist_text: str, top: str, n: int = N_TAPS) -> list:
    """The extracted node of each tap: the subckt port `tap<i>`; one error naming the missing ones.
    (A label on a node shared with another label loses its name: that shows up here.)"""
    ports = set(subckt_ports(netlist_text, top))
    missing = [f"tap{i}" for i in range(n) if f"tap{i}" not in ports]
    if missing:
        raise FimoraError(f"extracted netlist of {top} lacks {', '.join(missing[:5])}"
                          f"{' ...' if len(missing) > 5 else ''} as ports: the tap labels did not land on "
                          "their nets (see xsim/*.gds)")
    return [f"tap{i}" for i in range(n)]


_SUPPLY = re.compile(r"^(VDD|VSS)(\.\S+)?$")


def ideal_supply(text: str) -> tuple:
    """(netlist, dropped): every VDD.*/VSS.* sub-node of the extracted grid merged into VDD/VSS,
    and what that leaves between supplies only (grid R, C, decap and filler devices) removed.
    An ideal supply, as in the STA; it takes the grid's 25k resistors and 2k decaps out of the
    simulation, which otherwise takes over 10 minutes."""
    out, dropped = [], 0
    for line in text.replace("\n+", " ").splitlines():
        tok = line.split()
        if tok and tok[0][0] in "RCXrcx" and not line.startswith("."):
            k = 3 if tok[0][0] in "RCrc" else next(i for i in range(len(tok) - 1, 0, -1) if "=" not in tok[i])
            nodes = [_SUPPLY.sub(r"\1", t) for t in tok[1:k]]
            if all(n in ("VDD", "VSS") for n in nodes):
                dropped += 1
                continue
            line = " ".join([tok[0]] + nodes + tok[k:])
        out.append(line)
    # islands of wire with no device and no port (pieces Magic marks FLOATING) make the matrix
    # singular: keep only the R/C on nodes that reach a device terminal or a port through resistors
    parent = {}

    def find(a):
        while parent.setdefault(a, a) != a:
            parent[a] = a = parent[parent[a]]
        return a
    anchors = {"VDD", "VSS"} | set(subckt_ports("\n".join(out), _top(out)))
    for line in out:
        tok = line.split()
        if tok and tok[0][0] in "Rr":
            parent[find(tok[1])] = find(tok[2])
        elif tok and tok[0][0] in "Xx":
            anchors.update(tok[1:next(i for i in range(len(tok) - 1, 0, -1) if "=" not in tok[i])])
    good = {find(a) for a in anchors}
    keep = [l for l in out if not (l[:1] in "RCrc" and not all(find(n) in good for n in l.split()[1:3]))]
    return "\n".join(keep) + "\n", dropped + len(out) - len(keep)


def _top(lines: list) -> str:
    return next(l.split()[1] for l in lines if l.lower().startswith(".subckt"))


def _node(port: str, taps: set) -> str:
    """What each port of the extracted block connects to in the deck."""
    fixed = {"VDD": "vdd", "VSS": "0", "start": "start", "stop": "0", "rst_n": "vdd"}  # STOP low: samplers static
    if port in fixed:
        return fixed[port]
    if port in taps:
        return port
    if re.match(r"code\[\d+\]$", port):
        return "nc_" + re.sub(r"\W", "_", port)
    raise FimoraError(f"extracted block has an unexpected port '{port}': extend linesim._node")


def deck(netlist: Path, top: str, taps: list, edge_s: float, corner: str = "typ", step: str = "5p") -> str:
    c = _spice.corner(corner)
    ports = subckt_ports(Path(netlist).read_text(), top)
    tr = SLEW_2080 / 0.6                   # 0-100 % ramp with 50 ps between 20 and 80 %
    t1, t2 = 100e-12, 100e-12 + edge_s
    half = c.vdd / 2
    s = [f"* fimora block {top}: extracted routed delay line, START rise then fall (fimora/block/linesim.py)",
         _spice.header(c).rstrip(), ".option klu  $ SPARSE 1.3 finds no operating point of the whole block",
         f".include '{Path(netlist).resolve()}'",
         "Vdd vdd 0 {vdd}",
         f"Vstart start 0 PWL(0 0 {t1:.4e} 0 {t1 + tr:.4e} {{vdd}} {t2:.4e} {{vdd}} {t2 + tr:.4e} 0)",
         f"Xblk {' '.join(_node(p, set(taps)) for p in ports)} {top}",
         ".control", f"tran {step} {2 * edge_s + 100e-12:.4e}",
         f"meas tran s_r when v(start)={half} rise=1", f"meas tran s_f when v(start)={half} fall=1"]
    for i, t in enumerate(taps):
        s += [f"meas tran r{i} when v({t})={half} rise=1", f"meas tran f{i} when v({t})={half} fall=1"]
    return "\n".join(s + [".endc", ".end"]) + "\n"


def stage_stats(arrivals_ps: list) -> dict:
    """Per-stage delays = differences of successive tap arrivals (31 for 32 taps), as sta.line_stats."""
    d = [arrivals_ps[i] - arrivals_ps[i - 1] for i in range(1, len(arrivals_ps))]
    return {"mean": statistics.mean(d), "min": min(d), "max": max(d), "spread": max(d) - min(d),
            "sigma": statistics.stdev(d), "total": arrivals_ps[-1], "stages_ps": d}


def _ngspice(text: str, workdir: Path) -> dict:
    """One batch session, as fimora.spice.run, except that a singular-matrix warning the operating
    point recovers from (gmin stepping, on PSP's internal noise nodes) is not an error here: a
    failed run shows as missing measures, which run() names."""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(_spice.spiceinit())
    (workdir / "line.sp").write_text(text)
    env = dict(os.environ, PDK_ROOT=str(_pdk.kit().parent), PDK=_pdk.PDK_NAME, OMP_NUM_THREADS="1")
    p = subprocess.run([_pdk.tool("ngspice"), "-b", "line.sp"], cwd=workdir, env=env, capture_output=True,
                       text=True, timeout=3600)
    out = p.stdout + p.stderr
    (workdir / "line.log").write_text(out)
    fatal = re.search(r"(?im)^(error[: ].*|.*fatal.*|.*could not find.*|.*timestep too small.*|.*op failed.*)$", out)
    if p.returncode != 0 or fatal:
        raise FimoraError(f"ngspice failed on {_d.rel(workdir / 'line.sp')}: "
                          f"{fatal.group(0).strip() if fatal else f'exit status {p.returncode}'} "
                          f"(log {_d.rel(workdir / 'line.log')})")
    return _spice.parse_measures(out)


def edge_window(sta_total_ps: float | None) -> float:
    """Seconds per START edge: the STA's line range with margin (the line must settle in it)."""
    return max(1.5e-9, 1.3 * (sta_total_ps or 3000) * 1e-12 + 0.4e-9)


def run(name: str, gds: Path, odb: Path, outdir: Path, edge_s: float = 4e-9, rc: bool = True,
        echo=print, tag: str = "") -> dict:
    """The whole step; returns what goes into summary.json under "xsim"."""
    if name != "tdc32":
        raise FimoraError(f"step xsim applies to tdc32 only (it has the delay line), not {name}")
    for f in (gds, odb):
        if not Path(f).is_file():
            raise FimoraError(f"no routed block {_d.rel(f)}: run the flow step first")
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    secs = {}
    t0 = time.time()
    pins = line_pins(odb, outdir)
    flat = labelled_gds(gds, name, pins, outdir / f"{name}_taps.gds")
    secs["prepare"] = time.time() - t0
    echo(f"{tag} xsim: flattened and labelled the routed GDS ({secs['prepare']:.1f} s); magic {'R+C' if rc else 'C'} ...")
    t0 = time.time()
    net, mode = magic_extract(flat, name, outdir, rc)
    secs["extract"] = time.time() - t0
    echo(f"{tag} xsim: extracted {mode} in {secs['extract']:.0f} s ({_d.rel(net)}); ngspice ...")
    text, dropped = ideal_supply(net.read_text())
    net = _pdk.atomic_write(net.with_name(net.stem + "_ideal.spice"), text)
    taps = match_taps(text, name)
    t0 = time.time()
    m = _ngspice(deck(net, name, taps, edge_s), outdir / "ngspice")
    secs["ngspice"] = time.time() - t0
    out = {"parasitics": mode, "supply": f"ideal ({dropped} grid R/C, decap and filler devices dropped)",
           "corner": "typ (mos_tt, 1.2 V, 25 C)", "start_slew_2080_ps": SLEW_2080 * 1e12,
           "edge_window_ns": edge_s * 1e9, "netlist": _d.rel(net),
           "taps": [{"tap": f"tap{p[0]}", "instance": p[1], "net": p[3]} for p in pins], "seconds": secs}
    for e, k in (("rise", "r"), ("fall", "f")):
        miss = [i for i in range(N_TAPS) if f"{k}{i}" not in m]
        if f"s_{k}" not in m or miss:
            raise FimoraError(f"ngspice: START {e} did not reach tap {miss[0] if miss else '?'} within "
                              f"{edge_s * 1e9:.1f} ns (log {_d.rel(outdir / 'ngspice' / 'line.log')})")
        if e == "rise" and m[f"r{N_TAPS - 1}"] > m.get("s_f", 0):
            raise FimoraError(f"ngspice: the line did not settle within {edge_s * 1e9:.1f} ns of START rising "
                              "(edge window too short for this line)")
        arr = [(m[f"{k}{i}"] - m[f"s_{k}"]) * 1e12 for i in range(N_TAPS)]
        out[e] = dict(stage_stats(arr), arrivals_ps=arr)
    out["mismatch"] = abs(out["rise"]["mean"] - out["fall"]["mean"])
    out["seconds"]["total"] = sum(secs.values())
    echo(f"{tag} xsim ({mode}): stage {out['rise']['mean']:.1f} ps rise / {out['fall']['mean']:.1f} ps fall "
         f"(sigma {out['rise']['sigma']:.1f} / {out['fall']['sigma']:.1f} ps), mismatch {out['mismatch']:.1f} ps "
         f"(ngspice {secs['ngspice']:.0f} s)")
    return out
