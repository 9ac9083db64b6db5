"""Characterisation engine (issue 6), proven on kit cells read in place."""
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from fimora.errors import FimoraError

ROOT = Path(__file__).resolve().parent.parent
FIMORA = str(Path(sys.executable).with_name("fimora"))


# -- pure logic --------------------------------------------------------------------------------
def test_boolexpr():
    from fimora import boolexpr as be
    assert be.expr("!(A)").eval({"A": 0}) is True
    assert be.expr("(A1&A2)|B1").eval({"A1": 1, "A2": 1, "B1": 0})
    assert be.expr("A B' + C").eval({"A": 1, "B": 0, "C": 0})
    assert be.expr("A ^ B").variables() == ["A", "B"]
    env, sense = be.sensitising("(A1&A2)|B1", "A1", ["A1", "A2", "B1"])[0]
    assert env == {"A2": 1, "B1": 0} and sense == 1
    assert be.unateness("!(A&B)", "A", ["A", "B"]) == "negative_unate"
    assert be.unateness("A^B", "A", ["A", "B"]) == "non_unate"


def test_delay_tolerance_check():
    from fimora.char import search
    assert search.passes(110e-12, True, 100e-12, 0.10)
    assert not search.passes(110.1e-12, True, 100e-12, 0.10)       # pushed out beyond 10 %
    assert not search.passes(90e-12, False, 100e-12, 0.10)         # wrong value captured
    assert not search.passes(None, True, 100e-12, 0.10)            # no output transition
    assert not search.passes(float("nan"), True, 100e-12, 0.10)


def test_binary_search_on_synthetic_flop():
    """A synthetic clock-to-Q curve d(s) = d0 + k / (s - s0) (metastability), capture fails for
    s <= s0. With a 10 % push-out the constraint is s* = s0 + k / (0.1 d0) exactly."""
    from fimora.char import search
    d0, k, s0 = 150e-12, 2e-21, 40e-12
    calls = []

    def probe(s):
        calls.append(s)
        if s <= s0:
            return search.passes(None, False, d0)
        return search.passes(d0 + k / (s - s0), True, d0, 0.10)

    exact = s0 + k / (0.10 * d0)
    r = search.bisect(probe, -500e-12, 1000e-12, resolution=1e-12)
    assert exact <= r.value <= exact + 1e-12
    assert probe(r.value) and not probe(r.lo)
    assert r.probes == len(calls) - 2 and r.probes < 20
    # a bracket on the wrong side is widened, both ways
    r2 = search.bisect(probe, 300e-12, 400e-12, resolution=1e-12, expand=100e-12)
    assert exact <= r2.value <= exact + 1e-12
    r3 = search.bisect(probe, -900e-12, -800e-12, resolution=1e-12, expand=100e-12)
    assert exact <= r3.value <= exact + 1e-12
    with pytest.raises(FimoraError):
        search.bisect(lambda s: False, 0.0, 1e-12, expand=1e-12, max_expand=3)


def test_kit_spec():
    from fimora.char.spec import CellSpec
    inv = CellSpec.from_kit_liberty("sg13g2_inv_1", "typ")
    assert inv.ports == ["Y", "A", "VDD", "VSS"]           # read from the .subckt line
    assert inv.pins["Y"].function == "!(A)" and inv.kind == "combinational"
    assert inv.power() == {"VDD": "power", "VSS": "ground"}
    assert inv.area == pytest.approx(5.4432)
    assert inv.netlist.startswith(os.environ.get("PDK_ROOT", "/opt/pdk"))     # read in place
    dff = CellSpec.from_kit_liberty("sg13g2_dfrbp_1", "typ")
    assert dff.kind == "sequential" and dff.seq.kind == "ff"
    assert dff.seq.clock_pin == "CLK" and dff.seq.data_pins() == ["D"] and dff.seq.clear == "!RESET_B"
    assert {(a.pin, a.timing_type) for a in dff.arcs} >= {("D", "setup_rising"), ("D", "hold_rising"),
                                                         ("Q", "rising_edge"), ("CLK", "min_pulse_width")}
    tri = CellSpec.from_kit_liberty("sg13g2_ebufn_2", "typ")
    assert tri.kind == "tristate" and tri.pins["Z"].three_state == "TE_B"
    with pytest.raises(FimoraError):
        CellSpec.from_kit_liberty("sg13g2_no_such_cell", "typ")


def test_unknown_corner_one_line(run_fimora):
    p = run_fimora("char", "--kit", "sg13g2_inv_1", "--corners", "typ,warm", check=False)
    assert p.returncode == 2
    assert p.stderr.strip().count("\n") == 0
    assert "unknown corner 'warm'" in p.stderr and "typ, slow, fast" in p.stderr


def test_atomic_write_leaves_nothing_on_interrupt(tmp_path, monkeypatch):
    from fimora import pdk
    target = tmp_path / "x.lib"
    target.write_text("the good old library\n")

    def boom(src, dst):
        raise KeyboardInterrupt            # interrupted after the temp file was written
    monkeypatch.setattr(os, "replace", boom)
    with pytest.raises(KeyboardInterrupt):
        pdk.atomic_write(target, "library (x) { }\n" * 100)
    monkeypatch.undo()
    assert [p.name for p in tmp_path.iterdir()] == ["x.lib"]      # no temp file left
    assert target.read_text() == "the good old library\n"       # the good file untouched


# -- ngspice ------------------------------------------------------------------------------------
def _char(build, *args, **kw):
    env = dict(os.environ, FIMORA_BUILD=str(build))
    return subprocess.run([FIMORA, "char", *args], capture_output=True, text=True, cwd=ROOT, env=env, **kw)


@pytest.fixture(scope="module")
def inv_lib(tmp_path_factory):
    build = tmp_path_factory.mktemp("charbuild")
    t0 = time.time()
    p = _char(build, "--kit", "sg13g2_inv_1,sg13g2_buf_4", "--corners", "typ")
    assert p.returncode == 0, p.stderr
    lib = build / "char" / "kitchar_typ.lib"
    assert lib.is_file()
    return build, lib, time.time() - t0


@pytest.mark.slow
def test_liberty_loads_in_sta_and_yosys_without_warnings(inv_lib, tmp_path):
    _, lib, _ = inv_lib
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_liberty {lib}\nreport_lib_cell kitchar_typ/sg13g2_inv_1\nexit\n")
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    out = sta.stdout + sta.stderr
    assert sta.returncode == 0, out
    assert "warning" not in out.lower() and "error" not in out.lower(), out
    assert "sg13g2_inv_1" in out
    ys = subprocess.run(["yosys", "-p", f"read_liberty -lib {lib}"], capture_output=True, text=True)
    out = ys.stdout + ys.stderr
    assert ys.returncode == 0, out
    assert "warning" not in out.lower() and "error" not in out.lower(), out


@pytest.mark.slow
def test_inv1_delay_matches_kit(inv_lib):
    """Characterised kit inv_1 against the kit's own Liberty at a few table points."""
    from fimora.char import libparse
    from fimora.char.spec import kit_liberty
    from fimora import spice
    _, lib, _ = inv_lib
    ours = libparse.load(lib).one("cell", "sg13g2_inv_1").one("pin", "Y").sub("timing")[0]
    kit = libparse.load(kit_liberty(spice.corner("typ"))).one("cell", "sg13g2_inv_1").one("pin", "Y").sub("timing")[0]
    for key, tol in (("cell_rise", 0.03), ("cell_fall", 0.03), ("rise_transition", 0.04), ("fall_transition", 0.04)):
        o = np.array(libparse.table(ours.one(key))[2])
        k = np.array(libparse.table(kit.one(key))[2])
        for i, j in ((0, 0), (1, 2), (3, 3), (4, 5), (6, 6), (2, 6)):
            assert abs(o[i, j] - k[i, j]) <= tol * k[i, j], (key, i, j, o[i, j], k[i, j])
        assert np.median(np.abs(o - k) / k) < 0.015, key


@pytest.mark.slow
def test_rerun_uses_cache_and_is_reproducible(inv_lib, tmp_path):
    build, lib, first_seconds = inv_lib
    text = lib.read_text()
    t0 = time.time()
    p = _char(build, "--kit", "sg13g2_inv_1,sg13g2_buf_4", "--corners", "typ")
    assert p.returncode == 0, p.stderr
    assert p.stderr.count(": cached (") == 2 and "nothing to simulate" in p.stderr
    assert lib.read_text() == text
    # a fresh build folder: no cache, the same numbers
    p = _char(tmp_path, "--kit", "sg13g2_inv_1,sg13g2_buf_4", "--corners", "typ")
    assert p.returncode == 0, p.stderr
    assert (tmp_path / "char" / "kitchar_typ.lib").read_text() == text


@pytest.mark.slow
def test_setup_hold_search_finds_values():
    """One setup and one hold point of the kit flop by the delay-tolerance search (10 %)."""
    from fimora import spice
    from fimora.char import engine, run
    from fimora.char.session import Session
    from fimora.char.spec import CellSpec, kit_netlist
    from fimora import pdk
    c = spice.corner("typ")
    st = run.settings_for(c)
    spec = CellSpec.from_kit_liberty("sg13g2_dfrbp_1", c)
    with Session(pdk.build_dir("char", "test_setup_hold")) as s:
        h = spice.header(c)
        shapes = engine.predriver_shapes(s, h, str(kit_netlist()), c.vdd, st)
        ch = engine.Characteriser(engine.Bench(s, spec, st, h, c.vdd, shapes), "typ")
        setup = ch._constraint_point("setup", "D", True, 0.0186, 0.0186, None)
        hold = ch._constraint_point("hold", "D", True, 0.0186, 0.0186, None)
    # kit typ Liberty: setup 112.5 ps, hold -56.2 ps at (18.6 ps, 18.6 ps), D rising
    assert 0.08e-9 < setup < 0.15e-9, setup
    assert -0.1e-9 < hold < 0.0, hold
    assert setup + hold > 0      # a positive capture window


@pytest.mark.slow
def test_interrupted_run_leaves_no_partial_liberty(tmp_path):
    out = tmp_path / "out"
    env = dict(os.environ, FIMORA_BUILD=str(tmp_path / "build"))
    p = subprocess.Popen([FIMORA, "char", "--kit", "sg13g2_inv_1,sg13g2_dfrbp_1", "--corners", "typ",
                          "--out", str(out)], stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                         cwd=ROOT, env=env)
    cache = tmp_path / "build" / "char" / "cache" / "typ"
    deadline = time.time() + 120
    while time.time() < deadline and not list(cache.glob("sg13g2_inv_1-*.json")):
        time.sleep(0.5)
    time.sleep(3)                          # now inside the flop
    p.send_signal(signal.SIGINT)
    _, err = p.communicate(timeout=60)
    assert p.returncode != 0
    assert not list(out.glob("*.lib")) if out.exists() else True
    assert not [f for f in (out.iterdir() if out.exists() else []) if ".lib" in f.name]
    # the finished cell is cached, the interrupted one is not
    assert list(cache.glob("sg13g2_inv_1-*.json"))
    assert not list(cache.glob("sg13g2_dfrbp_1-*.json"))
    assert not [f for f in cache.iterdir() if f.name.endswith(".part")]
    # and its ngspice session is gone
    time.sleep(1)
    ps = subprocess.run(["pgrep", "-f", f"ngspice -p"], capture_output=True, text=True).stdout.split()
    for pid in ps:
        try:
            cwd = os.readlink(f"/proc/{pid}/cwd")
        except OSError:
            continue
        assert not cwd.startswith(str(tmp_path)), f"ngspice {pid} left running in {cwd}"
