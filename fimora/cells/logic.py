"""Logic for TDC back ends: majority-3 for bubble correction of the thermometer code."""
from __future__ import annotations

from . import register
from .base import Arc, Cell
from .stages import UNIT_WN, ratios, snap
from ..layout.place import Device as D


@register("maj3")
def maj3() -> Cell:
    """Mirror majority gate (the adder-carry circuit: pull-down (A.B) + C.(A+B), pull-up its
    mirror) into node xb, then an x1 inverter. Series pairs are sized 2x so each path drives like
    the input stage of a buffer (x1 / stage ratio); PMOS at beta."""
    beta, stage = ratios()
    wn = snap(2 * UNIT_WN / stage)
    wp = snap(beta * wn)
    devs = [D("NI", "n", "X", "xb", "VSS", snap(UNIT_WN)), D("PI", "p", "X", "xb", "VDD", snap(beta * UNIT_WN)),
            D("N1", "n", "n1", "A", "VSS", wn), D("N2", "n", "xb", "B", "n1", wn),
            D("N3", "n", "xb", "C", "n2", wn), D("N4", "n", "n2", "A", "VSS", wn), D("N5", "n", "n2", "B", "VSS", wn),
            D("P1", "p", "p1", "A", "VDD", wp), D("P2", "p", "xb", "B", "p1", wp),
            D("P3", "p", "xb", "C", "p2", wp), D("P4", "p", "p2", "A", "VDD", wp), D("P5", "p", "p2", "B", "VDD", wp)]
    return Cell("maj3", ["A", "B", "C"], ["X"], devs,
                "X PI VDD P1 ~ P2 xb P3 p2 P4 VDD P5 p2",
                "X NI VSS N1 ~ N2 xb N3 n2 N4 VSS N5 n2",
                {"X": "(A&B)|(B&C)|(A&C)"},
                [Arc(i, "X", "positive_unate") for i in ("A", "B", "C")],
                needs_metal2=True, description="majority of three (bubble corrector): X = AB + BC + CA")
