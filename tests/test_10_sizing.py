"""Issue 4: library sizing, `fimora ratio` (beta) and `fimora stage` (stage ratio), recomputed on every build."""
import copy
import json

import pytest

from fimora import sizing

COMMITTED = json.loads(sizing.RATIOS_JSON.read_text())


def _table(stdout):
    """The markdown table rows of a `fimora ratio/stage` print: {ratio: [columns]}."""
    rows = {}
    for line in stdout.splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("| ") and cols[0].split()[0].replace(".", "").isdigit():
            rows[float(cols[0].split()[0])] = cols[1:]
    return rows


def test_library_ratios_are_the_committed_choices():
    r = sizing.library_ratios()
    assert r.beta == COMMITTED["beta"]["chosen"] and r.stage == COMMITTED["stage"]["chosen"]
    assert COMMITTED["stage"]["beta"] == r.beta          # stage ratio was made with the library beta
    assert 1.0 <= r.beta <= 2.5 and r.stage >= 1.0


def test_chosen_beta_is_the_tables_minimax():
    b = COMMITTED["beta"]
    cells = b["cells"]
    assert cells == ["inv", "nand2", "nor2"] and b["corner"] == "typ"
    # every loss follows from the delays; each cell's own optimum has loss 0
    for c in cells:
        best = min(r["cells"][c]["avg_ps"] for r in b["rows"])
        for r in b["rows"]:
            d = r["cells"][c]
            assert d["avg_ps"] == round((d["rise_ps"] + d["fall_ps"]) / 2, 2)
            assert d["loss_pct"] == round((d["avg_ps"] / best - 1) * 100, 2)
        opt = [r for r in b["rows"] if r["ratio"] == b["optimum"][c]][0]
        assert opt["cells"][c]["loss_pct"] == 0
    worst = {r["ratio"]: max(r["cells"][c]["loss_pct"] for c in cells) for r in b["rows"]}
    least = min(worst.values())
    assert worst[b["chosen"]] == least == b["worst_loss_pct"]
    mean = {v: sum(r["cells"][c]["loss_pct"] for c in cells) for v, r in
            ((r["ratio"], r) for r in b["rows"]) if worst[v] == least}
    assert mean[b["chosen"]] == min(mean.values())      # tie rule
    # the chosen ratio is inside the sweep, not at an edge
    assert b["values"][0] < b["chosen"] < b["values"][-1]


def test_chosen_stage_ratio_follows_its_rule():
    s = COMMITTED["stage"]
    cells, tol = s["cells"], s["tolerance_pct"]
    assert s["rows"][0]["ratio"] == 1.0
    for c in cells:
        assert s["rows"][0]["cells"][c]["gain_pct"] == 0      # gain is relative to the first ratio (1)
        p0 = s["rows"][0]["cells"][c]["power_uw"]
        for r in s["rows"]:
            assert r["cells"][c]["gain_pct"] == round((p0 - r["cells"][c]["power_uw"]) / p0 * 100, 2)
    ok = [r for r in s["rows"] if max(r["cells"][c]["loss_pct"] for c in cells) <= tol]
    best = max(ok, key=lambda r: min(r["cells"][c]["gain_pct"] for c in cells))
    assert best["ratio"] == s["chosen"]
    # it is a trade: some ratio is faster for a cell, and every larger ratio breaks the tolerance
    assert s["worst_loss_pct"] > 0
    assert all(r["worst_loss_pct"] > tol for r in s["rows"] if r["ratio"] > s["chosen"])


def test_range_excluding_optimum_picks_the_edge(run_fimora):
    """1.0..1.2 excludes the committed pick: the table is the committed rows, re-normalised, and the pick is 1.2."""
    p = run_fimora("ratio", "--fo3", "inv,nand2,nor2", "--corner", "typ", "--range", "1.0:1.2:0.1")
    rows = _table(p.stdout)
    assert sorted(rows) == [1.0, 1.1, 1.2]
    assert "| 1.2 **<** |" in p.stdout and "Choice: beta 1.2:" in p.stdout
    assert "ngspice" in p.stdout and "sweep(s) left" in p.stderr and "typ" in p.stderr
    committed = {r["ratio"]: r for r in COMMITTED["beta"]["rows"]}
    for v, cols in rows.items():
        for i, c in enumerate(["inv", "nand2", "nor2"]):
            # delays at a ratio do not depend on the sweep they are in
            assert float(cols[2 * i]) == committed[v]["cells"][c]["avg_ps"]
    # losses are against the optimum inside the range: inv is now best at 1.2, not 1.5
    assert float(rows[1.2][1]) == 0.0 and committed[1.2]["cells"]["inv"]["loss_pct"] > 0


@pytest.mark.parametrize("cmd", ["ratio", "stage"])
def test_unknown_corner_is_one_line(run_fimora, cmd):
    p = run_fimora(cmd, "--corner", "nominal", check=False)
    assert p.returncode == 2 and "Traceback" not in p.stderr
    assert p.stderr.strip().count("\n") == 0
    assert "unknown corner 'nominal'" in p.stderr and "typ, slow, fast" in p.stderr


def test_bad_input_is_one_line(run_fimora):
    for args, text in [(("ratio", "--fo3", "inv,xor2"), "unknown cell 'xor2'"),
                       (("ratio", "--range", "1.0:2.5"), "bad range"),
                       (("ratio", "--range", "1.0:1.12:0.05"), "whole number of steps"),
                       (("stage", "--range", "1:6:1"), "Act.a")]:      # input stage below minimum width
        p = run_fimora(*args, check=False)
        assert p.returncode == 2 and text in p.stderr and p.stderr.strip().count("\n") == 0, p.stderr


def test_differences_catch_a_changed_value():
    b = COMMITTED["beta"]
    assert sizing.differences(b, copy.deepcopy(b)) == []
    other = copy.deepcopy(b)
    other["rows"][3]["cells"]["nor2"]["avg_ps"] += 0.01
    other["chosen"] = 1.5
    d = sizing.differences(b, other)
    assert len(d) == 2 and any(x.startswith("row 1.15") for x in d) and any(x.startswith("chosen") for x in d)


def test_deck_is_one_session_with_alterparam_loop():
    from fimora import spice
    d = sizing.deck("nand2", spice.corner("slow"), "beta", [1.0, 1.5])
    assert d.count(".control") == 1 and d.count("alterparam beta=") == 2 and d.count("reset") == 2
    assert "mos_ss" in d and ".temp 125.0" in d and "vdd=1.08" in d
    # nand2 as an inverter: the B NMOS (gate at VDD) in series below A, B PMOS (off) in parallel
    assert "XMN0b s0 vdd vss vss sg13_lv_nmos" in d and "XMP0b y vdd vdd vdd sg13_lv_pmos" in d


@pytest.mark.slow
def test_beta_recompute_equals_committed(run_fimora):
    p = run_fimora("ratio", "--check", check=False)
    assert p.returncode == 0, p.stderr
    assert "beta check passed" in p.stdout


@pytest.mark.slow
def test_stage_recompute_equals_committed(run_fimora):
    p = run_fimora("stage", "--check", check=False)
    assert p.returncode == 0, p.stderr
    assert "stage check passed" in p.stdout
