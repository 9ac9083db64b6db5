"""Gate blocks for multi-gate cells: each block is its devices and its two stick rows; `chain`
joins blocks into one cell's sticks, sharing a diffusion column where both rows of neighbouring
blocks end on the same nets (flipping the next block if that makes them meet), else a break.

Widths are totals per device; a block is one finger per device (callers keep widths inside the
row's bands, `stages.band_max`)."""
from __future__ import annotations

from dataclasses import dataclass

from ..layout.place import Device
from .stages import snap


@dataclass
class Block:
    devs: list
    p: list            # stick tokens, diffusion first and last
    n: list
    alts: list = None  # other (p, n) orders of the same devices

    def flipped(self) -> "Block":
        return Block(self.devs, self.p[::-1], self.n[::-1], [(p[::-1], n[::-1]) for p, n in self.alts or []])

    def forms(self) -> list:
        """Every order of this block: its own and its alternatives, each as drawn and flipped."""
        out = []
        for p, n in [(self.p, self.n)] + list(self.alts or []):
            out += [Block(self.devs, p, n), Block(self.devs, p[::-1], n[::-1])]
        return out


def inv(name: str, a: str, y: str, wn: float, wp: float, l: float | None = None) -> Block:
    dn = Device(f"N{name}", "n", y, a, "VSS", snap(wn), l)
    dp = Device(f"P{name}", "p", y, a, "VDD", snap(wp), l)
    return Block([dn, dp], [y, dp.name, "VDD"], [y, dn.name, "VSS"])


def nand(name: str, ins: list, y: str, wn: float, wp: float) -> Block:
    """NAND: NMOS in series (ins[0] next to the output, each wn wide), PMOS in parallel (each wp)."""
    k = len(ins)
    devs, n, p, p2 = [], [y], [y], ["VDD"]
    for i, a in enumerate(ins):
        d = y if i == 0 else f"{name}_s{i}"
        s = "VSS" if i == k - 1 else f"{name}_s{i + 1}"
        dn = Device(f"N{name}{i}", "n", d, a, s, snap(wn))
        dp = Device(f"P{name}{i}", "p", y, a, "VDD", snap(wp))
        devs += [dn, dp]
        n += [dn.name, "VSS" if i == k - 1 else "~"]
        p += [dp.name, "VDD" if i % 2 == 0 else y]
        p2 += [dp.name, y if i % 2 == 0 else "VDD"]
    return Block(devs, p, n, [(p2, n)])


def chain(blocks: list, flip_first: bool = False, share: bool = True, spacer: int = 0) -> tuple:
    """(devices, stick_p, stick_n) of blocks side by side, left to right. share=False: a break
    between every two blocks (wider, but each break is room for contacts and crossings);
    spacer=k: k empty columns inside each break as well (more room)."""
    devs, p, n = [], [], []
    supply = lambda x: x.p[-1] == "VDD" and x.n[-1] == "VSS"
    for k, b in enumerate(blocks):
        if k == 0 and flip_first:
            b = b.flipped()
        if k == 0:
            # start with the form that leaves supply on the right (the next block can share it)
            b = next((f for f in [b] + b.forms() if supply(f)), b)
        if p:
            def meets(x):
                return x.p[0] == p[-1] and x.n[0] == n[-1] and p[-1] not in ("~", ".") and n[-1] not in ("~", ".")
            forms = [b] + b.forms()
            # a form that shares the column and ends on supply, else one that shares, else one ending on supply
            b = next((f for f in forms if meets(f) and supply(f)), None) or \
                next((f for f in forms if meets(f)), None) or next((f for f in forms if supply(f)), b)
            if meets(b) and share:
                p += b.p[1:]
                n += b.n[1:]
            else:
                gap = ["|", "."] + [".", "."] * (spacer - 1) + ["|"] if spacer else ["|"]
                p += gap + b.p
                n += gap + b.n
        else:
            p, n = list(b.p), list(b.n)
        devs += b.devs
    return devs, " ".join(p), " ".join(n)
