"""A small Liberty reader: enough to read the kit's Liberty in place (header, templates, cells).

Groups become `Group(type, args, attrs, groups)`; simple attributes `name : value ;` and complex
attributes `name (a, b) ;` are kept in order (complex ones as tuples). Values stay strings.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from ..errors import FimoraError

_TOKEN = re.compile(r'''
    (?P<ws>\s+|\\\n) |
    (?P<comment>/\*.*?\*/|//[^\n]*) |
    (?P<string>"(?:[^"\\]|\\.|\\\n)*") |
    (?P<punct>[(){}:;,]) |
    (?P<word>[^\s(){}:;,"]+)
''', re.X | re.S)


@dataclass
class Group:
    type: str
    args: list
    attrs: list = field(default_factory=list)     # (name, value) ; value str or tuple
    groups: list = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def attr(self, name, default=None):
        for k, v in self.attrs:
            if k == name:
                return v
        return default

    def all_attrs(self, name) -> list:
        return [v for k, v in self.attrs if k == name]

    def sub(self, type_) -> list:
        return [g for g in self.groups if g.type == type_]

    def one(self, type_, name=None):
        for g in self.groups:
            if g.type == type_ and (name is None or g.name == name):
                return g
        return None


def _tokens(text: str):
    for m in _TOKEN.finditer(text):
        kind = m.lastgroup
        if kind in ("ws", "comment"):
            continue
        tok = m.group(kind)
        if kind == "string":
            tok = ("S", tok[1:-1].replace("\\\n", "\n"))
        yield tok


def _unq(t):
    return t[1] if isinstance(t, tuple) else t


def parse(text: str) -> Group:
    toks = list(_tokens(text))
    pos = 0

    def statement(into: Group):
        nonlocal pos
        name = _unq(toks[pos]); pos += 1
        t = toks[pos]
        if t == ":":
            pos += 1
            vals = []
            while toks[pos] != ";" and toks[pos] != "}":
                vals.append(_unq(toks[pos])); pos += 1
            if toks[pos] == ";":
                pos += 1
            into.attrs.append((name, " ".join(vals)))
            return
        if t != "(":
            raise FimoraError(f"Liberty parse error near '{name} {t}'")
        pos += 1
        args = []
        while toks[pos] != ")":
            if toks[pos] != ",":
                args.append(_unq(toks[pos]))
            pos += 1
        pos += 1
        if pos < len(toks) and toks[pos] == "{":
            pos += 1
            g = Group(name, args)
            while toks[pos] != "}":
                statement(g)
            pos += 1
            into.groups.append(g)
        else:
            if pos < len(toks) and toks[pos] == ";":
                pos += 1
            into.attrs.append((name, tuple(args)))

    root = Group("root", [])
    while pos < len(toks):
        statement(root)
    if not root.groups or root.groups[0].type != "library":
        raise FimoraError("not a Liberty file (no library group)")
    return root.groups[0]


def floats(s) -> list:
    """'0.1, 0.2' or ('0.1, 0.2', ...) -> [0.1, 0.2]."""
    if isinstance(s, tuple):
        s = ",".join(s)
    return [float(x) for x in re.split(r"[,\s]+", s.strip()) if x]


def table(g: Group):
    """A table group -> (index_1, index_2, values as list of rows)."""
    i1 = floats(g.attr("index_1", ())) if g.attr("index_1") else None
    i2 = floats(g.attr("index_2", ())) if g.attr("index_2") else None
    rows = [floats(r) for r in g.attr("values", ())]
    return i1, i2, rows


@lru_cache(None)
def _load(path: str, mtime: float) -> Group:
    return parse(Path(path).read_text())


def load(path) -> Group:
    p = Path(path)
    if not p.is_file():
        raise FimoraError(f"Liberty file {p} not found")
    return _load(str(p), p.stat().st_mtime)


def interp(tab, x: float, y: float | None = None) -> float:
    """Bilinear interpolation in a (index_1, index_2, rows) table, clamped to its index."""
    i1, i2, rows = tab

    def seg(idx, v):
        v = min(max(v, idx[0]), idx[-1])
        for k in range(len(idx) - 1):
            if idx[k] <= v <= idx[k + 1]:
                return k, (v - idx[k]) / (idx[k + 1] - idx[k])
        return len(idx) - 2, 1.0
    if i2 is None or y is None:
        k, f = seg(i1, x)
        row = rows[0] if len(rows) == 1 else [r[0] for r in rows]
        return row[k] * (1 - f) + row[k + 1] * f
    a, fa = seg(i1, x)
    b, fb = seg(i2, y)
    return (rows[a][b] * (1 - fa) * (1 - fb) + rows[a][b + 1] * (1 - fa) * fb
            + rows[a + 1][b] * fa * (1 - fb) + rows[a + 1][b + 1] * fa * fb)


def cell(lib: Group, name: str):
    return lib.one("cell", name)


def timing_tables(cell_group) -> list:
    """[(output pin, related pin, timing_type, when, {table type: (i1, i2, rows)})]."""
    out = []
    for pin in cell_group.sub("pin"):
        for tm in pin.sub("timing"):
            out.append((pin.name, tm.attr("related_pin", ""), tm.attr("timing_type", "combinational"),
                        tm.attr("when"), {g.type: table(g) for g in tm.groups}))
    return out
