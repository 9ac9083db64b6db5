"""DCO cells (low-voltage devices, 1.2 V): tri-state ring stages and binary-weighted switched loads.

dcostg_xN: a tri-state inverter, Y = !A when EN = 1, high-Z when EN = 0. Stages in parallel on
each ring node set the DCO's drive and so its frequency. Each leg is a stack
VDD - P(ENb) - P(A) - Y - N(A) - N(EN) - VSS with A next to the output (EN is static in a DCO:
the stack's inner node sits at the rail and only Y swings). The stack devices are each 2x the
unit inverter's (drive x N the x1 inverter, as sg13g2_einvn_2 drives like inv_1), PMOS at
beta x kp so that rise = fall (fimora balance, enabled, FO4). Legs split the widths so every
finger fits its band; each leg has its own inner nodes (one device per finger in the CDL).

dcocap_xN: a switched MOS load on Y. N units of an NMOS capacitor (gate Y, source/drain ENb)
and a PMOS capacitor (gate Y, source/drain EN). EN = 1: the NMOS channel forms whenever Y is
above a threshold and the PMOS channel whenever Y is below VDD minus one, so Y sees about the
full gate capacitance over its swing; EN = 0 puts both channels' source/drain at the wrong rail
and only overlap and depletion remain. No switch in series with Y (no resistance, no floating
node); the unit repeats N times, so x2 and x4 are 2x and 4x x1 by construction."""
from __future__ import annotations

import math

from . import register
from .base import Arc, Cell
from .gates import Block, chain, inv
from .stages import UNIT_WN, balance, band_max, ratios, snap
from ..layout.place import Device as D

DCOSTG_PLEG = 0.92
EINV_VERILOG = "  assign Y = EN ? ~A : 1'bz;\n"


def _dcostg(drive: int) -> Cell:
    name = f"dcostg_x{drive}"
    beta, stage = ratios()
    kp = balance(name)
    wn = 2 * UNIT_WN * drive              # each stack device, total over the legs
    wp = beta * kp * wn
    nmax, pmax = band_max()
    # a leg's PMOS no wider than DCOSTG_PLEG: the enable gates (ENB) of the legs are joined by
    # poly above the PMOS, which needs that room below the well tie
    legs = max(math.ceil(wn / nmax - 1e-9), math.ceil(wp / min(pmax, DCOSTG_PLEG) - 1e-9))
    blocks = []
    for k in range(legs):
        na = D(f"NA{k}", "n", "Y", "A", f"n{k}", snap(wn / legs))
        ne = D(f"NE{k}", "n", f"n{k}", "EN", "VSS", snap(wn / legs))
        pa = D(f"PA{k}", "p", "Y", "A", f"p{k}", snap(wp / legs))
        pe = D(f"PE{k}", "p", f"p{k}", "ENB", "VDD", snap(wp / legs))
        blocks.append(Block([na, ne, pa, pe], ["Y", pa.name, "~", pe.name, "VDD"], ["Y", na.name, "~", ne.name, "VSS"]))
    # the enable inverter drives every leg's PMOS enable gate: one stage ratio below them
    wi = UNIT_WN * drive / stage
    ie = inv("I", "EN", "ENB", min(wi, nmax), min(beta * wi, pmax))
    variants = []
    for order in ([ie] + blocks, blocks + [ie], [ie.flipped()] + blocks):
        devs, p, n = chain(order)
        variants.append((devs, p, n))
    devs, p, n = variants[0]
    return Cell(name, ["A", "EN"], ["Y"], devs, p, n, {"Y": "!A"},
                [Arc("A", "Y", "negative_unate"), Arc("EN", "Y", "non_unate", "three_state_enable"),
                 Arc("EN", "Y", "non_unate", "three_state_disable")],
                kind="tristate", three_state={"Y": "!EN"}, kit_peer="sg13g2_einvn_2",
                alt_sticks=[(v[1], v[2]) for v in variants[1:]], matched=True,
                balance_bench={"a": "A", "x": "Y", "extra": {"EN": "VDD"}, "invert": True},
                verilog_body=EINV_VERILOG,
                strap=True, needs_metal2=True, description=f"DCO tri-state stage x{drive}: Y = !A when EN = 1, high-Z when EN = 0; "
                            f"{legs} legs, rise = fall when enabled")


for _d in (1, 2, 4):
    register(f"dcostg_x{_d}")(lambda d=_d: _dcostg(d))


# one switched-load unit: NMOS and PMOS capacitors, W x L each (gate area sets the step)
CAP_W, CAP_L = 0.5, 0.26


def _dcocap(units: int) -> Cell:
    name = f"dcocap_x{units}"
    beta, stage = ratios()
    nc = D("NC", "n", "ENB", "Y", "ENB", round(CAP_W * units, 4), CAP_L, units)
    pc = D("PC", "p", "EN", "Y", "EN", round(CAP_W * units, 4), CAP_L, units)
    ie = inv("I", "EN", "ENB", snap(UNIT_WN / stage), snap(beta * UNIT_WN / stage))
    p = ["EN"] + sum((["PC", "EN"] for _ in range(units)), [])
    n = ["ENB"] + sum((["NC", "ENB"] for _ in range(units)), [])
    caps = Block([nc, pc], p, n)
    variants = [chain([ie, caps]), chain([caps, ie]), chain([ie.flipped(), caps])]
    devs, sp, sn = variants[0]
    return Cell(name, ["EN"], [], devs, sp, sn, {}, [], kind="analog", inouts=["Y"],
                alt_sticks=[(v[1], v[2]) for v in variants[1:]],
                verilog_body="  // a switched capacitance on Y: no logic function\n",
                strap=True, description=f"DCO switched load x{units}: {units} unit(s) of NMOS + PMOS gate capacitance "
                            f"({CAP_W} x {CAP_L} um each) on Y, switched in by EN = 1")


for _u in (1, 2, 4):
    register(f"dcocap_x{_u}")(lambda u=_u: _dcocap(u))
