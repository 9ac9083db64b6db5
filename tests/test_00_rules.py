"""Issue 2: `fimora rules` reads the kit's rule values from its DRC decks."""
import json
import os
import shutil

from fimora import pdk


def test_known_values(run_fimora):
    p = run_fimora("rules")
    rules = json.loads(p.stdout)["rules"]
    for name, value in {"Act.a": 0.15, "M1.a": 0.16, "M1.b": 0.18, "Cnt.a": 0.16, "Cnt.b": 0.18,
                        "Gat.a": 0.13, "NW.c1": 0.62, "V1.a": 0.19, "M2.b": 0.21, "M1.d": 0.09}.items():
        assert rules[name]["value"] == value, name
    assert "Metal1" in rules["M1.b"]["description"]
    assert rules["M1.b"]["deck"].endswith("5_16_metal1.drc")
    assert rules["M1.d"]["unit"] == "um2"


def test_wrong_pdk_is_one_line_error(run_fimora, tmp_path):
    p = run_fimora("rules", "--pdk", tmp_path / "nowhere", check=False)
    assert p.returncode != 0
    assert "Traceback" not in p.stderr
    assert len(p.stderr.strip().splitlines()) == 1 and "--pdk" in p.stderr
    assert p.stdout == ""


def test_missing_pdk_root_is_one_line_error(run_fimora):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    p = run_fimora("rules", check=False, env=env)
    assert p.returncode != 0 and "PDK_ROOT" in p.stderr and "Traceback" not in p.stderr


def _fake_kit(tmp_path, edit):
    """A kit folder whose decks are the real ones and whose value table is edited."""
    decks = pdk.drc_decks()
    fake = tmp_path / "kit"
    dst = fake / "libs.tech/klayout/tech/drc/rule_decks"
    dst.mkdir(parents=True)
    for p in decks.iterdir():
        if p.name != "sg13g2_tech_default.json":
            (dst / p.name).symlink_to(p)
    table = json.loads((decks / "sg13g2_tech_default.json").read_text())
    edit(table["drc_rules"])
    (dst / "sg13g2_tech_default.json").write_text(json.dumps(table))
    return fake


def test_table_missing_a_rule_is_reported(run_fimora, tmp_path):
    fake = _fake_kit(tmp_path, lambda t: t.pop("M1_b"))
    p = run_fimora("rules", "--pdk", fake, check=False)
    assert p.returncode != 0
    assert "M1_b" in p.stderr and "5_16_metal1.drc" in p.stderr and "absent" in p.stderr


def test_changed_table_value_is_read(run_fimora, tmp_path):
    fake = _fake_kit(tmp_path, lambda t: t.update(M1_b=0.2))
    rules = json.loads(run_fimora("rules", "--pdk", fake).stdout)["rules"]
    assert rules["M1.b"]["value"] == 0.2 and "0.2" in rules["M1.b"]["description"]


def test_deck_stating_other_value_than_table_is_reported(run_fimora, tmp_path):
    # the maximal deck states NW.c = 0.31 in its text; a table saying 0.33 disagrees
    fake = _fake_kit(tmp_path, lambda t: t.update(NW_c=0.33))
    p = run_fimora("rules", "--pdk", fake)
    assert "mismatch: NW.c" in p.stderr
