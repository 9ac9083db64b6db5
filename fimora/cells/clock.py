"""Clock buffers: equal rise and fall delay, 4x/8x/16x the x1 inverter's drive. No clock
buffer exists in the kit; beside them in reports stand sg13g2_buf_4/8/16."""
from __future__ import annotations

from . import register
from .base import Arc, Cell
from .stages import balance, buffer


def _ckbuf(drive: int) -> Cell:
    name = f"ckbuf_x{drive}"
    devs, sticks = buffer("", drive, balance(name))
    return Cell(name, ["A"], ["X"], devs, sticks[0][0], sticks[0][1], {"X": "A"}, [Arc("A", "X", "positive_unate")],
                alt_sticks=sticks[1:], matched=True, kit_peer=f"sg13g2_buf_{drive}",
                description=f"clock buffer x{drive}: rise = fall delay, output {drive}x the x1 inverter")


for _d in (4, 8, 16):
    register(f"ckbuf_x{_d}")(lambda d=_d: _ckbuf(d))
