"""Liberty boolean expressions (`!A`, `A&B`, `A|B`, `A^B`, `A B` = and, parentheses, `A'`):
one parser so that the Verilog model, the Liberty `function` and the SPICE truth table all
read the same expression the same way."""
from __future__ import annotations

import re

_TOK = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|(.))")


def _tokens(s: str) -> list:
    out = []
    for name, op in _TOK.findall(s):
        if name:
            out.append(("id", name))
        elif op.strip():
            out.append(("op", op))
    return out


class _P:
    def __init__(self, s):
        self.t = _tokens(s)
        self.i = 0

    def peek(self):
        return self.t[self.i] if self.i < len(self.t) else (None, None)

    def take(self):
        tok = self.peek()
        self.i += 1
        return tok

    # or := xor ('|' xor)* ; xor := and ('^' and)* ; and := unary (('&'|implicit) unary)*
    def or_(self):
        n = self.xor()
        while self.peek() == ("op", "|") or self.peek() == ("op", "+"):
            self.take()
            n = ("|", n, self.xor())
        return n

    def xor(self):
        n = self.and_()
        while self.peek() == ("op", "^"):
            self.take()
            n = ("^", n, self.and_())
        return n

    def and_(self):
        n = self.unary()
        while self.peek() in (("op", "&"), ("op", "*")) or self.peek()[0] == "id" or self.peek() == ("op", "(") \
                or self.peek() == ("op", "!"):
            if self.peek()[0] == "op" and self.peek()[1] in "&*":
                self.take()
            n = ("&", n, self.unary())
        return n

    def unary(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("!", self.unary())
        kind, v = self.take()
        if kind == "id":
            n = ("id", v)
        elif v == "(":
            n = self.or_()
            if self.take() != ("op", ")"):
                raise ValueError("unbalanced parentheses")
        elif v in ("0", "1"):
            n = ("const", int(v))
        else:
            raise ValueError(f"unexpected '{v}'")
        while self.peek() == ("op", "'"):
            self.take()
            n = ("!", n)
        return n


def parse(expr: str):
    p = _P(expr)
    n = p.or_()
    if p.i != len(p.t):
        raise ValueError(f"trailing input in '{expr}'")
    return n


def evaluate(expr: str, values: dict) -> int:
    def ev(n):
        op = n[0]
        if op == "id":
            return int(values[n[1]])
        if op == "const":
            return n[1]
        if op == "!":
            return 1 - ev(n[1])
        a, b = ev(n[1]), ev(n[2])
        return {"&": a & b, "|": a | b, "^": a ^ b}[op]
    return ev(parse(expr))


def variables(expr: str) -> list:
    out = []

    def walk(n):
        if n[0] == "id":
            if n[1] not in out:
                out.append(n[1])
        elif n[0] != "const":
            for c in n[1:]:
                walk(c)
    walk(parse(expr))
    return out


def to_verilog(expr: str) -> str:
    def v(n):
        op = n[0]
        if op == "id":
            return n[1]
        if op == "const":
            return f"1'b{n[1]}"
        if op == "!":
            return f"~{v(n[1])}"
        return f"({v(n[1])} {op} {v(n[2])})"
    s = v(parse(expr))
    return s[1:-1] if s.startswith("(") and s.endswith(")") and s.count("(") == 1 else s
