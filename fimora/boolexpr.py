"""Liberty boolean expressions: parse, evaluate, list variables, find sensitising side inputs,
write as Verilog -- one parser, so that the Verilog model, the Liberty `function`, the SPICE
truth table and the characteriser all read an expression the same way.

Syntax: `!a`, `a'`, `a&b`, `a*b`, `a b` (AND), `a|b`, `a+b` (OR), `a^b` (XOR), parentheses, 0 / 1.
Precedence NOT > AND > XOR > OR.
"""
from __future__ import annotations

import itertools
import re
from functools import lru_cache

from .errors import FimoraError

_TOK = re.compile(r"\s*(?:([A-Za-z_][\w\[\].]*)|([01])|(.))")


def _tokenize(s: str):
    out = []
    for m in _TOK.finditer(s):
        if m.group(1):
            out.append(("v", m.group(1)))
        elif m.group(2):
            out.append(("c", m.group(2) == "1"))
        elif m.group(3) and not m.group(3).isspace():
            out.append(("o", m.group(3)))
    return out


class Expr:
    def __init__(self, text: str):
        self.text = text
        self._toks = _tokenize(text)
        self._i = 0
        self.tree = self._or()
        if self._i != len(self._toks):
            raise FimoraError(f"cannot parse boolean expression '{text}'")
        del self._toks

    # recursive descent -------------------------------------------------------------------
    def _peek(self):
        return self._toks[self._i] if self._i < len(self._toks) else None

    def _or(self):
        node = self._xor()
        while self._peek() in (("o", "|"), ("o", "+")):
            self._i += 1
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == ("o", "^"):
            self._i += 1
            node = ("xor", node, self._and())
        return node

    def _and(self):
        node = self._not()
        while True:
            t = self._peek()
            if t in (("o", "&"), ("o", "*")):
                self._i += 1
                node = ("and", node, self._not())
            elif t is not None and (t[0] in ("v", "c") or t in (("o", "("), ("o", "!"))):
                node = ("and", node, self._not())        # juxtaposition = AND
            else:
                return node

    def _not(self):
        if self._peek() == ("o", "!"):
            self._i += 1
            node = ("not", self._not())
        else:
            node = self._atom()
        while self._peek() == ("o", "'"):
            self._i += 1
            node = ("not", node)
        return node

    def _atom(self):
        t = self._peek()
        if t is None:
            raise FimoraError(f"cannot parse boolean expression '{self.text}'")
        self._i += 1
        if t == ("o", "("):
            node = self._or()
            if self._peek() != ("o", ")"):
                raise FimoraError(f"unbalanced parenthesis in '{self.text}'")
            self._i += 1
            return node
        if t[0] == "v":
            return ("var", t[1])
        if t[0] == "c":
            return ("const", t[1])
        raise FimoraError(f"cannot parse boolean expression '{self.text}'")

    # use -------------------------------------------------------------------------------
    def eval(self, env: dict) -> bool:
        def ev(n):
            op = n[0]
            if op == "var":
                try:
                    return bool(env[n[1]])
                except KeyError:
                    raise FimoraError(f"'{self.text}': no value for '{n[1]}'") from None
            if op == "const":
                return n[1]
            if op == "not":
                return not ev(n[1])
            a, b = ev(n[1]), ev(n[2])
            return (a and b) if op == "and" else (a or b) if op == "or" else (a != b)
        return ev(self.tree)

    def variables(self) -> list:
        out = []

        def walk(n):
            if n[0] == "var":
                if n[1] not in out:
                    out.append(n[1])
            elif n[0] != "const":
                for c in n[1:]:
                    walk(c)
        walk(self.tree)
        return out

    def __repr__(self):
        return f"Expr({self.text!r})"


@lru_cache(None)
def expr(text: str) -> Expr:
    return Expr(text)


def sensitising(fn: str, pin: str, names: list) -> list:
    """Assignments of `names` (without `pin`) for which fn depends on pin: [(env, sense)],
    sense +1 if fn follows pin, -1 if it inverts it. Ordered by the number of 1s, then names."""
    e = expr(fn)
    others = [n for n in names if n != pin]
    out = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, bits))
        lo = e.eval({**env, pin: 0})
        hi = e.eval({**env, pin: 1})
        if lo != hi:
            out.append((env, 1 if hi else -1))
    out.sort(key=lambda x: (sum(x[0].values()), tuple(x[0].values())))
    return out


def unateness(fn: str, pin: str, names: list) -> str:
    senses = {s for _, s in sensitising(fn, pin, names)}
    if senses == {1}:
        return "positive_unate"
    if senses == {-1}:
        return "negative_unate"
    return "non_unate"


def when_string(env: dict) -> str:
    """{'A':1,'B':0} -> 'A&!B' (the kit's style)."""
    return "&".join(n if v else f"!{n}" for n, v in env.items())


def evaluate(text: str, values: dict) -> int:
    return int(expr(text).eval(values))


def variables(text: str) -> list:
    return expr(text).variables()


def to_verilog(text: str) -> str:
    ops = {"and": "&", "or": "|", "xor": "^"}

    def v(n):
        if n[0] == "var":
            return n[1]
        if n[0] == "const":
            return f"1'b{int(n[1])}"
        if n[0] == "not":
            return f"~{v(n[1])}"
        return f"({v(n[1])} {ops[n[0]]} {v(n[2])})"
    s = v(expr(text).tree)
    return s[1:-1] if s.startswith("(") and s.endswith(")") and s.count("(") == 1 else s
