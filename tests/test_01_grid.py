"""Issue 2: `fimora grid` derives the pitches and the 3.78 x 0.48 row from the rule values."""
import copy

from fimora import grid


def test_grid_prints_row_and_pitches(run_fimora):
    out = run_fimora("grid").stdout
    assert "3.78" in out and "0.48" in out
    assert "y-pitch = 0.42" in out and "x-pitch = 0.48" in out
    for kind in ("line-line", "line-via", "via-via"):
        assert kind in out
    assert "wins over" in out            # it says how it chose


def test_pitch_table_values(rules):
    t = {(p.layer, p.what): p.value for p in grid.pitch_table(rules)}
    assert t[("Metal1", "wire-wire")] == 0.34          # M1.a + M1.b
    assert t[("Metal1", "wire-Via1(end)")] == 0.405    # 0.08 + 0.18 + (0.19 + 2*0.05)/2
    assert t[("Metal1", "Via1(end)-Via1(end)")] == 0.47
    assert t[("Metal1", "Via1(side)-Via1(side)")] == 0.41   # Via1 cut space V1.a + V1.b wins over pads
    assert t[("Metal2", "wire-wire")] == 0.41
    c = grid.choose(rules)
    assert c["y"].governing.what == "Via1(side)-Via1(side)" and c["y"].pitch == 0.42
    assert c["x"].governing.what == "Via1(end)-Via1(end)" and c["x"].pitch == 0.48
    assert grid.row_size(rules) == (3.78, 0.48)


def _with(rules, **table):
    r = copy.deepcopy(rules)
    for key, v in table.items():
        r.table[key] = v
        r.rules[key.replace("_", ".")]["value"] = v
    return r


def test_changed_rule_changes_the_grid(rules):
    # Metal1 space up by 0.02: Via1 endcap pads on adjacent Metal2 tracks need 0.49 -> site 0.50
    assert grid.choose(_with(rules, M1_b=0.2))["x"].pitch == 0.5
    # Via1 cut space up: adjacent Metal1 tracks need 0.19 + 0.26 = 0.45 -> 9 tracks of 0.46
    r = _with(rules, V1_b=0.26)
    assert grid.choose(r)["y"].pitch == 0.46 and grid.row_size(r)[0] == 4.14
    # and the unchanged rules give the kit's row
    assert grid.row_size(rules) == (3.78, 0.48)
