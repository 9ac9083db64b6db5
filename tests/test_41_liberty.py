"""Issue 6: the committed Liberty -- loads in OpenSTA and yosys without warnings, covers every
signed-off cell, its functions agree with the Verilog models and the SPICE truth tables, and a
fresh characterisation of one cell of each kind reproduces it within 1 %."""
import itertools
import os
import re
import subprocess

import pytest

from fimora import bench, boolexpr, cells, pdk, spice
from fimora.char import libparse

LIBS = {c: pdk.ROOT / "lib" / f"fimora_{c}.lib" for c in spice.CORNERS}


@pytest.fixture(scope="module")
def typ():
    return libparse.load(LIBS["typ"])


@pytest.mark.parametrize("corner", list(spice.CORNERS))
def test_liberty_covers_every_cell(corner):
    lib = libparse.load(LIBS[corner])
    have = {g.name for g in lib.sub("cell")}
    assert set(cells.names()) <= have, set(cells.names()) - have


@pytest.mark.parametrize("corner", list(spice.CORNERS))
def test_opensta_reads_without_warnings(corner, tmp_path):
    script = tmp_path / "r.tcl"
    script.write_text(f"read_liberty {LIBS[corner]}\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert not re.search(r"(?i)warning|error", out), out


@pytest.mark.parametrize("corner", list(spice.CORNERS))
def test_yosys_reads_without_warnings(corner):
    p = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {LIBS[corner]}"], capture_output=True, text=True,
                       timeout=120, env=dict(os.environ, TMPDIR="/tmp"))
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert not re.search(r"(?i)warning|error", out), out


def _verilog_table(cell, tmp_path):
    """Simulate verilog/<cell>.v over every input state with Icarus."""
    ins, outs = cell.inputs, cell.outputs
    tb = [f"module tb; reg {', '.join(ins)}; wire {', '.join(outs)};",
          f"{cell.name} dut ({', '.join(f'.{p}({p})' for p in ins + outs)});",
          "integer i; initial begin",
          f"  for (i = 0; i < {2 ** len(ins)}; i = i + 1) begin",
          f"    {{{', '.join(ins)}}} = i; #1;",
          "    $display(\"S %b " + " ".join("%b" for _ in outs) + f"\", i[{len(ins) - 1}:0], {', '.join(outs)});",
          "  end", "end endmodule"]
    (tmp_path / "tb.v").write_text("\n".join(tb))
    exe = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-o", str(exe), str(tmp_path / "tb.v"), str(pdk.ROOT / "verilog" / f"{cell.name}.v")],
                   check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", str(exe)], check=True, capture_output=True, text=True).stdout
    table = {}
    for line in out.splitlines():
        if line.startswith("S "):
            parts = line.split()
            table[parts[1]] = dict(zip(outs, parts[2:]))
    return table


COMB = [n for n in cells.names() if cells.get(n).kind == "combinational" and cells.get(n).function]


@pytest.mark.parametrize("name", COMB)
def test_function_verilog_and_spice_agree(name, typ, tmp_path):
    cell = cells.get(name)
    g = libparse.cell(typ, name)
    fn = {p.name: p.attr("function") for p in g.sub("pin") if p.attr("function")}
    assert set(fn) == set(cell.outputs)
    ver = _verilog_table(cell, tmp_path)
    sim = bench.truth_table(cell)
    for st in itertools.product((0, 1), repeat=len(cell.inputs)):
        key = "".join(map(str, st))
        vals = dict(zip(cell.inputs, st))
        for o in cell.outputs:
            lib_v = boolexpr.evaluate(fn[o], vals)
            assert ver[key][o] == str(lib_v), (name, key, o, "verilog")
            assert sim[key][o][0] == lib_v, (name, key, o, "spice")


# one cell of each kind, re-characterised from its extracted netlist at typ
REPRO = ["tdc_dly_x1", "dcostg_x1", "tdc_samp"]


def _tables(cell_group):
    out = {}
    for pin in cell_group.sub("pin"):
        for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if pin.attr(k):
                out[(pin.name, k)] = [float(pin.attr(k))]
        for i, tm in enumerate(pin.sub("timing")):
            for tab in tm.groups:
                _, _, rows = libparse.table(tab)
                out[(pin.name, tm.attr("related_pin"), tm.attr("timing_type"), i, tab.type)] = sum(rows, [])
    return out


@pytest.mark.slow
@pytest.mark.parametrize("name", REPRO)
def test_fresh_characterisation_reproduces_committed_liberty(name, typ, tmp_path):
    env = dict(os.environ, FIMORA_BUILD=str(tmp_path / "build"))
    exe = os.path.join(os.path.dirname(os.sys.executable), "fimora")
    p = subprocess.run([exe, "char", "--cells", name, "--corners", "typ", "--out", str(tmp_path)],
                       capture_output=True, text=True, env=env, timeout=3600)
    assert p.returncode == 0, p.stderr[-2000:]
    fresh = libparse.cell(libparse.load(next(tmp_path.glob("*typ*.lib"))), name)
    old = libparse.cell(typ, name)
    a, b = _tables(fresh), _tables(old)
    assert a.keys() == b.keys()
    worst = 0.0
    for k in a:
        for x, y in zip(a[k], b[k]):
            floor = 1e-3          # 1 ps / 1 fF: below it, relative errors mean nothing
            worst = max(worst, abs(x - y) / max(abs(y), floor))
    assert worst <= 0.01, f"{name}: worst difference {100 * worst:.2f} % from lib/fimora_typ.lib"


def test_compare_kit_report_covers_every_cell_and_the_claims():
    """reports/compare_kit.md is written from the two Liberty files: every cell, both corners,
    the matching section with the flops' setup difference."""
    from fimora.char import compare
    text = compare.report() + compare.matching()
    for corner in ("typ", "slow"):
        assert f"## {corner} (" in text and f"### {corner}" in text
    for n in cells.names():
        assert f"| {n} |" in text, n
    assert re.search(r"\| tdc_samp \| [+-]\d+\.\d, ", text)
    assert (pdk.ROOT / "reports/compare_kit.md").read_text().strip() == (
        compare.report() + "\n" + compare.matching()).strip(), "stale: run python -m fimora.char.compare"


def test_datasheet_page(tmp_path):
    """One page from the Liberty (typ and slow) and the layout: PDF and a small PNG."""
    from fimora.views import datasheet
    libs = {c: libparse.load(LIBS[c]) for c in ("typ", "slow")}
    datasheet.render("tdc_dly_x1", libs, None, "delay cell", 5, tmp_path / "d.pdf", tmp_path / "d.png")
    assert (tmp_path / "d.pdf").stat().st_size > 10_000
    assert 10_000 < (tmp_path / "d.png").stat().st_size < 200_000
