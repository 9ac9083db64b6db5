"""Rule values read from the kit's KLayout DRC decks: `fimora rules`.

The kit keeps its numbers in a value table (rule_decks/sg13g2_tech_default.json, keys like
`M1_b`) and uses them in Ruby decks (`drc_rules['M1_b']` ... `.output('M1.b', "...")`); the
maximal deck (sg13g2_maximal.drc) states its values in the description ("... = 0.31").
We read both, keep each rule under the name the deck reports (M1.b, Cnt.a, NW.c1), and
report every place where the table and the decks disagree.

Every dimension the generator draws is looked up here (Rules.v('M1.b')), never typed in.
"""
from __future__ import annotations

import json
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import pdk as _pdk
from .errors import FimoraError

TABLE = "sg13g2_tech_default.json"
_OUTPUT = re.compile(r"""\.output\(\s*(['"])(?P<name>[^'"]+)\1\s*,\s*(?P<q>['"])(?P<desc>.*?)(?<!\\)(?P=q)""", re.S)
_USE = re.compile(r"""drc_rules\[\s*['"](\w+)['"]\s*\]""")
_ASSIGN = re.compile(r"""(\w+)\s*=\s*drc_rules\[\s*['"](\w+)['"]\s*\]""")
_STATED = re.compile(r"=\s*(-?\d+(?:\.\d+)?)\s*(?:µm²|um²|µm|um)?\s*\.?\s*$")
_INTERP = re.compile(r"#\{\s*(\w+)\s*\}")


def key_of(name: str) -> str:
    """Deck rule name -> table key: 'NW.c1' -> 'NW_c1', 'Cnt.c.digibnd' -> 'Cnt_c_digibnd'."""
    return name.replace(".", "_")


def generic_key(name: str) -> str:
    """Per-layer rules share one table key: 'M3.b' -> 'Mn_b', 'V2.a' -> 'Vn_a'."""
    return re.sub(r"^([A-Za-z]+)\d+_", r"\1n_", key_of(name))


@dataclass
class Rules:
    """The parsed rule set, as written to rules.json."""
    source: str
    rules: dict = field(default_factory=dict)      # name -> {value, unit, description, deck, keys}
    table: dict = field(default_factory=dict)      # key -> value (the kit's value table)
    problems: list = field(default_factory=list)   # "missing: ..." / "mismatch: ..." table vs decks

    @property
    def missing(self) -> list:
        """Keys a deck uses that the table lacks: the decks cannot run as they stand."""
        return [p for p in self.problems if p.startswith("missing:")]

    def v(self, name: str) -> float:
        """Value (um or um2) of a rule by its deck name, e.g. v('M1.b') -> 0.18."""
        r = self.rules.get(name)
        if r is None or r["value"] is None:
            raise FimoraError(f"rule '{name}' has no value in {self.source}: check the kit's DRC decks")
        return r["value"]

    def k(self, key: str) -> float:
        """Value of a table key that is a parameter rather than a rule, e.g. k('M1_e_w')."""
        if _num(self.table.get(key)) is None:
            raise FimoraError(f"key '{key}' has no value in the kit's rule value table {self.source}")
        return _num(self.table[key])

    @property
    def grid(self) -> float:
        return self.k("grid")

    def to_json(self) -> str:
        return json.dumps({"source": self.source, "grid": self.table.get("grid"),
                           "rules": self.rules, "table": self.table,
                           "problems": self.problems}, indent=1, sort_keys=True) + "\n"

    @classmethod
    def from_json(cls, text: str) -> "Rules":
        d = json.loads(text)
        return cls(d["source"], d["rules"], d["table"], d.get("problems", []))


def parse(decks: Path) -> Rules:
    """Read the value table and every .drc deck under `decks`."""
    decks = Path(decks)
    table_file = decks / TABLE
    if not table_file.is_file():
        raise FimoraError(f"no rule value table {table_file}: pass --pdk $PDK_ROOT/ihp-sg13g2")
    try:
        table = json.loads(table_file.read_text())["drc_rules"]
    except (ValueError, KeyError) as e:
        raise FimoraError(f"{table_file} is not a drc_rules JSON table ({e})") from None
    out = Rules(str(decks), {}, dict(sorted(table.items())), [])
    missing = {}
    found = [Path(d) / f for d, _, fs in os.walk(decks, followlinks=True) for f in fs if f.endswith(".drc")]
    for deck in sorted(found):
        rel = str(deck.relative_to(decks))
        text = deck.read_text(errors="replace")
        for key in _USE.findall(text):
            if key not in table:
                missing.setdefault(key, rel)
        variables = dict((var, key) for var, key in _ASSIGN.findall(text))
        loop_var, numbers = _layer_loop(text)
        last = 0
        for m in _OUTPUT.finditer(text):
            block = text[last:m.start()]
            last = m.end()
            keys = sorted(set(_USE.findall(block)))
            for name, desc in _expand(m.group("name"), " ".join(m.group("desc").split()), loop_var, numbers):
                desc = _INTERP.sub(lambda x: _interp(x, variables, table), desc)
                _add(out, name, desc, keys, rel, table)
    for key, rel in sorted(missing.items()):
        out.problems.append(f"missing: {key}: used in deck {rel} but absent from the value table {TABLE}")
    out.rules = dict(sorted(out.rules.items()))
    return out


def _layer_loop(text):
    """The per-layer loop of a deck (`mets_lay.each_with_index`, `met_no = index + start`):
    its number variable and the layer numbers it takes, so 'M#{met_no}.a' becomes M2.a..M5.a."""
    m = re.search(r"(\w+)\s*=\s*(?:index\s*\+\s*(\w+)|(\w+)\s*\+\s*index)", text)
    it = re.search(r"(\w+)(?:\.zip\(\w+\))?\.each_with_index", text)
    if not (m and it):
        return None, []
    start = re.search(rf"{m.group(2) or m.group(3)}\s*=\s*(\d+)", text)
    arr = re.search(rf"{it.group(1)}\s*=\s*\[([^\]]*)\]", text)
    if not (start and arr):
        return None, []
    n = len([a for a in arr.group(1).split(",") if a.strip()])
    return m.group(1), list(range(int(start.group(1)), int(start.group(1)) + n))


def _expand(name, desc, loop_var, numbers):
    """A loop-generated rule name gives one rule per layer; other templated names are skipped."""
    if "#{" not in name:
        return [(name, desc)]
    tag = "#{" + str(loop_var) + "}"
    if loop_var is None or name.replace(tag, "").count("#{"):
        return []                     # e.g. Ant.b_#{met_name}: names from a string list
    return [(name.replace(tag, str(n)), desc.replace(tag, str(n))) for n in numbers]


def _add(out, name, desc, keys, rel, table):
    """One rule into the set; a deck that states a value the table contradicts is a problem."""
    value, stated = _value_of(name, desc, keys, table)
    unit = "um2" if re.search(r"area|µm²|um²", desc, re.I) else "um"
    own = _num(table.get(key_of(name)))
    if stated is not None and own is not None and abs(own - stated) > 1e-9:
        out.problems.append(f"mismatch: {name}: deck {rel} states {stated}, table {TABLE} has {own}")
    entry = out.rules.setdefault(name, {"value": value, "unit": unit, "description": desc,
                                        "deck": rel, "keys": keys})
    if entry["value"] is None and value is not None:
        entry.update(value=value, description=desc, deck=rel)


def _interp(m, variables, table):
    key = variables.get(m.group(1))
    return str(table[key]) if key in table else m.group(0)


def _num(x):
    """Table entries are numbers, but a few say 'No value'."""
    try:
        return float(x)
    except (TypeError, ValueError):
        return None


def _value_of(name, desc, keys, table):
    """The rule's own value: its table key, else the number the deck states, else its block's key."""
    s = _STATED.search(desc)
    stated = float(s.group(1)) if s else None
    for key in (key_of(name), generic_key(name)):
        if _num(table.get(key)) is not None:
            return _num(table[key]), stated
    if stated is not None:
        return stated, stated
    own = [k for k in keys if k.startswith(key_of(name)) and _num(table.get(k)) is not None]
    return (_num(table[own[0]]) if own else None), stated


def load(pdk=None, cache: bool = True) -> Rules:
    """Rules for the generator: build/rules.json if it was made from this kit, else parse and write it."""
    decks = _pdk.drc_decks(pdk)
    path = _pdk.BUILD / "rules.json"
    if cache and path.is_file():
        r = Rules.from_json(path.read_text())
        if r.source == str(decks) and path.stat().st_mtime >= (decks / TABLE).stat().st_mtime:
            return r
    r = parse(decks)
    if cache:
        _pdk.atomic_write(path, r.to_json())
    return r
