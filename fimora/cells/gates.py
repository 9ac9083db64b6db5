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

    def flipped(self) -> "Block":
        return Block(self.devs, self.p[::-1], self.n[::-1])


def inv(name: str, a: str, y: str, wn: float, wp: float, l: float | None = None) -> Block:
    dn = Device(f"N{name}", "n", y, a, "VSS", snap(wn), l)
    dp = Device(f"P{name}", "p", y, a, "VDD", snap(wp), l)
    return Block([dn, dp], [y, dp.name, "VDD"], [y, dn.name, "VSS"])


def nand(name: str, ins: list, y: str, wn: float, wp: float) -> Block:
    """NAND: NMOS in series (ins[0] next to the output, each wn wide), PMOS in parallel (each wp)."""
    k = len(ins)
    devs, n, p = [], [y], [y]
    for i, a in enumerate(ins):
        d = y if i == 0 else f"{name}_s{i}"
        s = "VSS" if i == k - 1 else f"{name}_s{i + 1}"
        dn = Device(f"N{name}{i}", "n", d, a, s, snap(wn))
        dp = Device(f"P{name}{i}", "p", y, a, "VDD", snap(wp))
        devs += [dn, dp]
        n += [dn.name, "VSS" if i == k - 1 else "~"]
        p += [dp.name, "VDD" if i % 2 == 0 else y]
    return Block(devs, p, n)


def chain(blocks: list, flip_first: bool = False) -> tuple:
    """(devices, stick_p, stick_n) of blocks side by side, left to right."""
    devs, p, n = [], [], []
    for k, b in enumerate(blocks):
        if k == 0 and flip_first:
            b = b.flipped()
        if p:
            def meets(x):
                return x.p[0] == p[-1] and x.n[0] == n[-1] and p[-1] not in ("~", ".") and n[-1] not in ("~", ".")
            if not meets(b) and meets(b.flipped()):
                b = b.flipped()
            if meets(b):
                p += b.p[1:]
                n += b.n[1:]
            else:
                p += ["|"] + b.p
                n += ["|"] + b.n
        else:
            p, n = list(b.p), list(b.n)
        devs += b.devs
    return devs, " ".join(p), " ".join(n)
