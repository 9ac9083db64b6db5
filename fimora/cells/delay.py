"""Delay cells for TDC delay lines: non-inverting, rise and fall delay matched (low-voltage
devices, 1.2 V). Beside them in reports: the kit's sg13g2_dlygate4sd1_1."""
from __future__ import annotations

from . import register
from .base import Arc, Cell
from .stages import balance, buffer


def _dly(name: str, drive: int) -> Cell:
    devs, sticks = buffer("", drive, balance(name))
    return Cell(name, ["A"], ["X"], devs, sticks[0][0], sticks[0][1], {"X": "A"}, [Arc("A", "X", "positive_unate")],
                alt_sticks=sticks[1:], matched=True, kit_peer="sg13g2_dlygate4sd1_1",
                description=f"TDC delay cell, drive x{drive}: two inverters, PMOS scaled so rise = fall")


@register("tdc_dly_x1")
def tdc_dly_x1():
    return _dly("tdc_dly_x1", 1)


@register("tdc_dly_x2")
def tdc_dly_x2():
    return _dly("tdc_dly_x2", 2)
