"""Issue 7 (first part): the tdc32 and dcoctl blocks -- testbenches, synthesis of the two runs
(kit cells only; fimora cells added), the fimora-cell gate, STA, and the kit-only flow."""
import os
import re
from pathlib import Path

import pytest

from fimora import pdk
from fimora.block import design, flow, linesim, report, run as brun, sim, sta, synth
from fimora.errors import FimoraError

ROOT = Path(__file__).resolve().parent.parent


# ---- a stub Liberty, written to tmp_path by the tests that need one (never a fimora library) --
_HEAD = """library (%s) {
  delay_model : table_lookup;
  time_unit : "1ns"; voltage_unit : "1V"; current_unit : "1mA";
  pulling_resistance_unit : "1kohm"; leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1; nom_voltage : 1.2; nom_temperature : 25;
  voltage_map (VDD, 1.2); voltage_map (VSS, 0);
  default_max_transition : 2.5;
"""


def _arc(rel, sense, d=0.05, kind=None):
    t = f"timing_type : {kind};" if kind else ""
    return (f'timing () {{ related_pin : "{rel}"; timing_sense : {sense}; {t}\n'
            f'  cell_rise (scalar) {{ values ("{d}"); }} cell_fall (scalar) {{ values ("{d}"); }}\n'
            f'  rise_transition (scalar) {{ values ("0.03"); }} fall_transition (scalar) {{ values ("0.03"); }} }}\n')


def _in(p):
    return f"pin ({p}) {{ direction : input; capacitance : 0.002; }}\n"


def _out(p, func, arcs):
    return f'pin ({p}) {{ direction : output; max_capacitance : 0.3; function : "{func}";\n{arcs}}}\n'


def _flop(d, clk, q):
    con = ('rise_constraint (scalar) { values ("0.05"); } fall_constraint (scalar) { values ("0.05"); }')
    return (f'ff (IQ, IQN) {{ next_state : "{d}"; clocked_on : "{clk}"; }}\n'
            f"pin ({clk}) {{ direction : input; clock : true; capacitance : 0.002; }}\n"
            f"pin ({d}) {{ direction : input; capacitance : 0.002;\n"
            f'  timing () {{ related_pin : "{clk}"; timing_type : setup_rising; {con} }}\n'
            f'  timing () {{ related_pin : "{clk}"; timing_type : hold_rising; {con} }} }}\n'
            + _out(q, "IQ", _arc(clk, "non_unate", 0.08, "rising_edge")))


def _body(c):
    if c.startswith(("tdc_dly", "tdc_v", "ckbuf")):
        return _in("A") + _out("X", "A", _arc("A", "positive_unate"))
    if c == "tdc_samp":
        return _flop("D", "CLK", "Q")
    if c == "bbpd_x1":
        return _flop("REF", "FB", "Q")
    if c == "maj3":
        return _in("A") + _in("B") + _in("C") + _out("X", "(A&B)|(A&C)|(B&C)", "".join(
            _arc(p, "positive_unate") for p in "ABC"))
    if c.startswith("xorpd"):
        return _in("A") + _in("B") + _out("X", "A^B", _arc("A", "non_unate") + _arc("B", "non_unate"))
    if c.startswith("dcostg"):
        return _in("A") + _in("EN") + (
            'pin (Y) { direction : output; max_capacitance : 0.3; function : "!A"; three_state : "!EN";\n'
            + _arc("A", "negative_unate") + _arc("EN", "positive_unate", 0.05, "three_state_enable")
            + _arc("EN", "negative_unate", 0.05, "three_state_disable") + "}\n")
    if c.startswith("dcocap"):
        return _in("EN") + "pin (Y) { direction : inout; capacitance : 0.004; }\n"
    if c == "pfd_x1":
        return _in("REF") + _in("FB") + "pin (UP) { direction : output; }\npin (DN) { direction : output; }\n"
    # any other name: a plain buffer
    return _in("A") + _out("X", "A", _arc("A", "positive_unate"))


def stub_liberty(path, cells, name="stub"):
    s = _HEAD % name
    for c in cells:
        s += (f"cell ({c}) {{ area : 10.0;\n"
              "pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }\n"
              "pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }\n" + _body(c) + "}\n")
    Path(path).write_text(s + "}\n")
    return Path(path)


@pytest.fixture(scope="module")
def stub_lib(tmp_path_factory):
    return stub_liberty(tmp_path_factory.mktemp("stub") / "stub_fimora.lib", design.FIMORA_CELLS)


def _env(tmp_path):
    """The command's build/ in tmp_path: parallel tests never share a run folder."""
    return dict(os.environ, FIMORA_BUILD=str(tmp_path / "build"))


def _mutant(tmp_path, name, old, new):
    src = (ROOT / "rtl" / f"{name}.v").read_text()
    assert src.count(old) == 1, old
    p = tmp_path / f"{name}.v"
    p.write_text(src.replace(old, new))
    return p


# ---- (1) testbenches --------------------------------------------------------------------------
@pytest.mark.parametrize("td", ["0.050", "0.037", "0.131"])
def test_tdc32_testbench_passes(tmp_path, td):
    r = sim.run("tdc32", tmp_path, defines={"FIMORA_DLY_X1": td})
    assert r.passed, r.summary + "\n" + r.log[-2000:]
    assert int(re.search(r"PASS: (\d+) measurements", r.summary).group(1)) > 200


@pytest.mark.parametrize("old,new", [
    # encoder: tap 7 not counted
    ("ones = ones + {5'd0, therm[k]};", "ones = ones + {5'd0, therm[k] & (k != 7)};"),
    # no bubble correction: the raw taps are counted
    ("fm_maj3 u_maj (.A(tap[i-1]), .B(tap[i]), .C(tap[i+1]), .X(therm[i]));", "assign therm[i] = tap[i];"),
    # output register misses its top bit
    ("else        code <= ones;", "else        code <= {1'b0, ones[4:0]};"),
])
def test_tdc32_testbench_catches_broken_encoder(tmp_path, old, new):
    r = sim.run("tdc32", tmp_path, rtl=_mutant(tmp_path, "tdc32", old, new))
    assert not r.passed and r.summary.startswith("FAIL")


def test_dcoctl_testbench_passes(tmp_path):
    r = sim.run("dcoctl", tmp_path)
    assert r.passed, r.summary + "\n" + r.log[-2000:]
    m = re.search(r"closed loop: code (\d+)\.\.(\d+)", r.log)
    assert m and 16 <= int(m.group(1)) <= int(m.group(2)) <= 24


@pytest.mark.parametrize("old,new", [
    # loop sign reversed: the code moves the wrong way for a late FB
    ("      pd_q ? (i_up[IW]", "      !pd_q ? (i_up[IW]"),
    # no saturation at full scale: the integrator wraps
    ("pd_q ? (i_up[IW] ? {IW{1'b1}} : i_up[IW-1:0])", "pd_q ? i_up[IW-1:0]"),
    # thermometer off by one
    ("assign en[k] = (coarse > k);", "assign en[k] = (coarse >= k);"),
    # fine loads not inverted
    ("wire [FB_BITS-1:0] cap_en = ~fine;", "wire [FB_BITS-1:0] cap_en = fine;"),
])
def test_dcoctl_testbench_catches_broken_controller(tmp_path, old, new):
    r = sim.run("dcoctl", tmp_path, rtl=_mutant(tmp_path, "dcoctl", old, new))
    assert not r.passed and r.summary.startswith("FAIL")


# ---- (2) synthesis and STA --------------------------------------------------------------------
def test_synth_kit_tdc32(tmp_path):
    r = synth.run("tdc32", "kit", outdir=tmp_path)
    assert r.counts["sg13g2_buf_1"] >= 32 and r.counts["sg13g2_dfrbpq_1"] == 32 + 6
    assert r.fimora_total == 0 and not r.unresolved
    insts = synth.netlist_instances(r.netlist.read_text())
    line = [t for t, n in insts if n.endswith("u_dly.fix")]
    assert line == ["sg13g2_buf_1"] * 32          # the instantiated line survives synthesis
    r2 = synth.run("tdc32", "kit", kit_dly="dlygate", outdir=tmp_path / "dg")
    assert r2.counts["sg13g2_dlygate4sd1_1"] == 32


def test_synth_kit_dcoctl_keeps_ring_and_loads(tmp_path):
    r = synth.run("dcoctl", "kit", outdir=tmp_path)
    assert r.counts["sg13g2_einvn_2"] == 28 and r.counts["sg13g2_einvn_4"] == 4
    # the NAND2 gate loads have no fanout and must still be there: 4 x (1 + 1 + 2)
    names = [n for _, n in synth.netlist_instances(r.netlist.read_text())]
    assert sum(".u_cap" in n for n in names) == 16


@pytest.mark.parametrize("name", ["tdc32", "dcoctl"])
def test_sta_kit(tmp_path, name):
    r = synth.run(name, "kit", outdir=tmp_path / "syn")
    s = sta.run(name, [design.kit_liberty()], r.netlist, tmp_path / "sta")
    assert s.setup_ws is not None and s.setup_ws > 0 and s.hold_ws > 0
    if name == "tdc32":
        st = s.line_stats()
        assert len(s.line["rise"]) == 32 and 30 < st["rise"]["mean"] < 200 and 30 < st["fall"]["mean"] < 200


def test_run_b_without_cells_is_one_line(tmp_path, monkeypatch, run_fimora):
    real = design.fimora_lib()
    monkeypatch.setattr(design, "fimora_lib", lambda: tmp_path / "lib" / "fimora_typ.lib")
    with pytest.raises(FimoraError, match=r"fimora_typ.lib not found: run make \(cells\) first"):
        synth.run("tdc32", "fimora", outdir=tmp_path / "s")
    if not real.is_file():      # the real command, while the cells are not there
        p = run_fimora("block", "tdc32", "--run", "fimora", "--steps", "synth", check=False, env=_env(tmp_path))
        assert p.returncode == 2 and "Traceback" not in p.stderr
        assert len(p.stderr.strip().splitlines()) == 1
        assert "lib/fimora_typ.lib not found: run make (cells) first" in p.stderr


@pytest.mark.parametrize("name", ["tdc32", "dcoctl"])
def test_run_b_with_stub_liberty_maps_fimora_cells(tmp_path, stub_lib, name):
    r = synth.run(name, "fimora", extra_libs=[stub_lib], outdir=tmp_path / "syn")
    expect = {"tdc32": {"tdc_dly_x1": 32, "tdc_samp": 32, "maj3": 30},
              "dcoctl": {"dcostg_x1": 28, "dcostg_x2": 4, "dcocap_x1": 4, "dcocap_x2": 4,
                         "dcocap_x4": 4, "bbpd_x1": 1, "ckbuf_x4": 1}}[name]
    for cell, n in expect.items():
        assert r.placed[cell] == n, (cell, r.placed)
    # placed-only cells never come from abc / dfflibmap
    assert not any(r.mapped[c] for c in design.FIMORA_DONT_USE)
    s = sta.run(name, [design.kit_liberty(), stub_lib], r.netlist, tmp_path / "sta")
    assert s.setup_ws is not None


@pytest.mark.parametrize("name", ["tdc32", "dcoctl"])
def test_run_b_with_the_committed_liberty(tmp_path, name):
    """The same with the real library (lib/fimora_typ.lib): every placed role maps, STA times it."""
    lib = ROOT / "lib" / "fimora_typ.lib"
    r = synth.run(name, "fimora", extra_libs=[lib], outdir=tmp_path / "syn")
    assert r.fimora_total >= {"tdc32": 94, "dcoctl": 46}[name], r.placed
    s = sta.run(name, [design.kit_liberty(), lib], r.netlist, tmp_path / "sta")
    assert s.setup_ws is not None and s.setup_ws > 0


def test_run_b_gate_fails_without_the_extra_library(tmp_path, stub_lib, run_fimora):
    with pytest.raises(FimoraError, match="maps no fimora cell"):
        synth.run("tdc32", "fimora", extra_libs=[], outdir=tmp_path / "none")
    other = stub_liberty(tmp_path / "other.lib", ["some_buf"], "other")
    p = run_fimora("block", "tdc32", "--run", "fimora", "--steps", "synth", "--lib", other, check=False,
                   env=_env(tmp_path))
    assert p.returncode == 2 and "Traceback" not in p.stderr
    assert len(p.stderr.strip().splitlines()) == 1 and "maps no fimora cell" in p.stderr
    p = run_fimora("block", "tdc32", "--run", "fimora", "--steps", "synth", "--lib", stub_lib, check=False,
                   env=_env(tmp_path))
    assert p.returncode == 0, p.stderr
    assert re.search(r"tdc_dly_x1\s+32\s+\(instantiated 32, mapped 0\)", p.stdout)


def test_run_b_layout_names_missing_views(tmp_path, stub_lib, monkeypatch):
    monkeypatch.setattr(pdk, "BUILD", tmp_path / "build")
    monkeypatch.setattr(design, "fimora_lef", lambda c: tmp_path / "lef" / f"{c}.lef")
    monkeypatch.setattr(design, "fimora_gds", lambda c: tmp_path / "cells" / c / f"{c}.gds")
    with pytest.raises(FimoraError, match=r"lef/maj3.lef.*not found: run make \(cells\) first"):
        brun.run_block("tdc32", ["fimora"], ["synth", "flow"], libs=[stub_lib], echo=lambda s: None)


def test_flow_scripts_connect_power_before_dont_touch():
    pre = flow.pre_floorplan_tcl()
    assert pre.index("global_connect") < pre.index("fimora_keep pre")
    assert "setDoNotTouch" in pre and "fimora_keep post" in flow.post_cts_tcl()
    cfg = flow.config_mk("tdc32", "fimora", Path("/n.v"), Path("/w"), [Path("/x.lib")], [Path("/a.lef")], [Path("/a.gds")])
    for var in ("ADDITIONAL_TYP_LIBS = /x.lib", "ADDITIONAL_LEFS = /a.lef", "ADDITIONAL_GDS = /a.gds",
                "SYNTH_NETLIST_FILES = /n.v", "PRE_FLOORPLAN_TCL", "POST_CTS_TCL"):
        assert var in cfg
    assert "ADDITIONAL_LIBS" not in cfg
    for c in design.FIMORA_DONT_USE:
        assert c in cfg


def test_unknown_block_and_step_are_one_line(run_fimora):
    for args in (["block", "nope"], ["block", "tdc32", "--steps", "synth,bogus"]):
        p = run_fimora(*args, check=False)
        assert p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1 and "Traceback" not in p.stderr


# ---- (3) the kit run end to end (about 2.5-3.5 min on 2 cores) ---------------------------------
@pytest.mark.slow
def test_tdc32_kit_run_routes_and_signs_off(tmp_path, run_fimora):
    """ORFS on the kit-only TDC, then the kit's own DRC (--no_density) and LVS (deep)."""
    p = run_fimora("block", "tdc32", "--run", "kit", "--cores", "2", check=False, env=_env(tmp_path), timeout=1800)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr
    assert "drc (kit deck, --no_density): PASS" in p.stdout and "lvs (kit deck, deep): PASS" in p.stdout
    summ = __import__("json").loads((tmp_path / "build/block/tdc32/kit/summary.json").read_text())
    assert summ["drc"]["passed"] and summ["lvs"]["passed"]
    r = summ["sta_route"]
    assert r["setup_ws_ns"] > 0 and r["hold_ws_ns"] > 0
    # the whole line is still there after the flow, one stage per sampler
    routed = (tmp_path / "build/block/tdc32/kit/post/tdc32.v").read_text()
    assert len(re.findall(r"sg13g2_buf_1 \\g_line\[\d+\]\.u_dly\.fix ", routed)) == 32
    assert 40 < r["line"]["rise"]["mean"] < 120 and r["line"]["mismatch"] < 10
    assert r["sampler_clock_spread_ps"] < 30
    # then the extracted-ngspice step on the same routed block (no second flow run)
    p = run_fimora("block", "tdc32", "--run", "kit", "--steps", "xsim", check=False, env=_env(tmp_path), timeout=1800)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr
    x = __import__("json").loads((tmp_path / "build/block/tdc32/kit/summary.json").read_text())["xsim"]
    assert x["parasitics"] in ("R+C", "C") and len(x["rise"]["arrivals_ps"]) == 32
    for e in ("rise", "fall"):    # layout parasitics add delay over RCX, but not twice as much
        assert 0.8 * r["line"][e]["mean"] < x[e]["mean"] < 2 * r["line"][e]["mean"]
        assert x[e]["sigma"] < 0.2 * x[e]["mean"]
    md = report.write("tdc32", build=tmp_path / "build", reports=tmp_path / "rep").read_text()
    assert "| 4142 | not run |" in md and (tmp_path / "rep/block_tdc32_taps.png").is_file()


# ---- (4) the extracted delay-line simulation and the reports (fast parts) ----------------------
_EXT = """* NGSPICE file created from tdc32.ext - technology: ihp-sg13g2

.subckt tdc32 tap0 tap1 tap2 start stop code[0] rst_n
+ VDD VSS
X0 VDD VSS VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.3p ps=2u w=1u l=1u
X1 tap0.t0 start.t0 VDD.n3 VDD sg13_lv_pmos w=1.12u l=0.13u
X2 tap0 start VSS.t1 VSS sg13_lv_nmos w=0.74u l=0.13u
R0 tap0 tap0.t0 12.5
R1 VDD VDD.n3 3.1
R2 start start.t0 7.0
R3 a_5_5# a_5_5#.n1 4.0
C0 tap0 VSS.n2 0.5f
C1 a_5_5# VDD 0.1f $ **FLOATING
C2 a_5_5#.n1 tap1 0.1f
C3 VDD.n1 VSS 2.0f
.ends
"""


def test_tap_nets_match_extracted_ports():
    assert linesim.subckt_ports(_EXT, "tdc32")[-2:] == ["VDD", "VSS"]
    assert linesim.match_taps(_EXT, "tdc32", 3) == ["tap0", "tap1", "tap2"]
    with pytest.raises(FimoraError, match=r"lacks tap3 as ports"):
        linesim.match_taps(_EXT, "tdc32", 4)
    with pytest.raises(FimoraError, match="no .subckt tdc32"):
        linesim.match_taps(_EXT.replace(".subckt tdc32", ".subckt other"), "tdc32")
    assert linesim.LINE_INST.match(r"g_line\[7\].u_dly.fix").group(1) == "7"
    assert linesim.LINE_INST.match("g_line[12].u_dly.fix").group(1) == "12"


def test_ideal_supply_keeps_the_signal_network():
    text, dropped = linesim.ideal_supply(_EXT)
    lines = text.splitlines()
    assert not any(l.startswith("X0 ") for l in lines)            # the decap: supplies only
    assert "X1 tap0.t0 start.t0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u" in lines
    assert not any(l.startswith(("R1 ", "C3 ")) for l in lines)    # grid R, supply-to-supply C
    assert not any(l.startswith(("R3 ", "C1 ", "C2 ")) for l in lines)   # the floating island
    assert "C0 tap0 VSS 0.5f" in lines and any(l.startswith("R0 ") for l in lines)
    assert dropped == 6


def test_deck_ties_ports(tmp_path):
    net = tmp_path / "n.spice"
    net.write_text(_EXT)
    d = linesim.deck(net, "tdc32", ["tap0", "tap1", "tap2"], 2e-9)
    assert "Xblk tap0 tap1 tap2 start 0 nc_code_0_ vdd vdd 0 tdc32" in d
    assert "meas tran r2 when v(tap2)=0.6 rise=1" in d and "meas tran f0 when v(tap0)=0.6 fall=1" in d
    with pytest.raises(FimoraError, match="unexpected port 'bogus'"):
        net.write_text(_EXT.replace("rst_n", "bogus"))
        linesim.deck(net, "tdc32", ["tap0", "tap1", "tap2"], 2e-9)


def _summary(run, stage=65.0, xsim=True):
    arr = lambda d: [d * (i + 1) + (1.0 if i % 2 else 0.0) for i in range(32)]   # noqa: E731
    line = {e: {"mean": stage, "min": stage - 1, "max": stage + 1, "total": 32 * stage, "arrivals_ps": arr(stage)}
            for e in ("rise", "fall")}
    s = {"design": "tdc32", "run": run, "label": run, "time": "2025-01-01 00:00:00",
         "synth": {"cells": 266, "area_um2": 4142.2, "fimora": {} if run == "kit" else
                   {"tdc_dly_x1": {"instantiated": 32, "mapped": 0}, "maj3": {"instantiated": 30, "mapped": 2}}},
         "sta": {"setup_ws_ns": 2.349, "hold_ws_ns": 0.325, "tns_ns": 0.0},
         "sta_route": {"setup_ws_ns": 2.101, "hold_ws_ns": 0.38, "tns_ns": 0.0, "line": line,
                       "sampler_clock_spread_ps": 6.2},
         "routed": {"instance_area_um2": 4559.6, "cells": 315, "die_area_um2": 20675.6, "core_area_um2": 11481.5,
                    "utilization": 0.397, "fimora": {} if run == "kit" else {"tdc_dly_x1": 32, "maj3": 32}},
         "drc": {"passed": True}, "lvs": {"passed": True}}
    if xsim:
        s["xsim"] = {"parasitics": "R+C", "corner": "typ", "start_slew_2080_ps": 50.0, "supply": "ideal",
                     "seconds": {"total": 100.0, "extract": 25.0, "ngspice": 70.0},
                     **{e: {"mean": 80.5, "spread": 4.0, "sigma": 1.5, "total": 2600.0,
                            "arrivals_ps": arr(80.5)} for e in ("rise", "fall")}}
    return s


def _write_summary(build, run, s):
    p = build / "block" / "tdc32" / run / "summary.json"
    p.parent.mkdir(parents=True)
    p.write_text(__import__("json").dumps(s))


def test_report_side_by_side_and_not_run(tmp_path):
    build, rep = tmp_path / "build", tmp_path / "rep"
    _write_summary(build, "kit", _summary("kit"))
    md = report.write("tdc32", build=build, reports=rep).read_text()
    assert "make block-report" in md
    assert "| synthesis area (um²) | 4142 | not run |" in md
    assert "| setup WS, routed + RCX (ns) | +2.101 | not run |" in md
    assert "| START rise: mean | 65.0 | 80.5 | not run | not run |" in md
    assert "| START rise: spread max−min | 2.0 | 4.0 |" in md           # recomputed from STA arrivals
    assert "| STOP skew across the 32 samplers | 6.2 | — |" in md
    png = rep / "block_tdc32_taps.png"
    assert png.is_file() and png.stat().st_size < 100_000
    # the fimora run appears, with its cell counts; a run without xsim shows "—", never a number
    _write_summary(build, "fimora", _summary("fimora", 50.0, xsim=False))
    md = report.write("tdc32", build=build, reports=rep).read_text()
    assert "| not run" not in md
    assert "| fimora cell `tdc_dly_x1` | 0 | 32 (32 inst., 0 mapped); routed 32 |" in md
    assert "| START fall: mean | 65.0 | 80.5 | 50.0 | — |" in md
    assert "fimora: no extracted simulation" in md
    # nothing run at all: every column "not run", no plot
    md = report.write("tdc32", build=tmp_path / "empty", reports=rep).read_text()
    assert md.count("| not run") > 20 and not png.exists()
    md = report.write("dcoctl", build=tmp_path / "empty", reports=rep).read_text()
    assert "Delay line" not in md and "not run" in md


@pytest.mark.slow
def test_tdc32_fimora_run_routes_signs_off_and_simulates(tmp_path, run_fimora):
    """Run (b) end to end with the committed Liberty and LEF: the fimora cells are mapped and kept,
    the routed block is clean in the kit's DRC and LVS, and its extracted delay line is simulated."""
    p = run_fimora("block", "tdc32", "--run", "fimora", "--cores", "2", "--steps", "synth,flow,drc,lvs,xsim",
                   check=False, env=_env(tmp_path), timeout=3600)
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr
    assert "drc (kit deck, --no_density): PASS" in p.stdout and "lvs (kit deck, deep): PASS" in p.stdout
    summ = __import__("json").loads((tmp_path / "build/block/tdc32/fimora/summary.json").read_text())
    assert summ["routed"]["fimora"]["tdc_dly_x1"] == 32 and summ["routed"]["fimora"]["tdc_samp"] == 32
    line, x = summ["sta_route"]["line"], summ["xsim"]
    for e in ("rise", "fall"):
        assert 0.8 * line[e]["mean"] < x[e]["mean"] < 1.5 * line[e]["mean"]
    # the delay cells' rise/fall match holds in the routed line
    assert abs(x["rise"]["mean"] - x["fall"]["mean"]) < 0.05 * x["rise"]["mean"]
