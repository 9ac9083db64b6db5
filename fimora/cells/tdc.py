"""TDC cells (low-voltage devices, 1.2 V): the vernier pair and the sampling flop.

tdc_vfast / tdc_vslow: two buffers of identical devices and identical sticks (so the same
footprint in sites), rise = fall each (fimora balance). Both carry a load unit, an NMOS and a
PMOS capacitor (VERNIER_W x VERNIER_L), after a diffusion break. In tdc_vslow its gates are on
the output X (source and drain on their own rail), which adds the unit's gate capacitance
there (behind the output stage, the stronger one: a step of a few ps); in tdc_vfast the same devices are held off with every terminal on a rail (gate on its own
rail, source and drain on the other one: no signal node sees them). The delay step is that
capacitance times the output stage's resistance, a fixed fraction of the stage delay, so it
follows the corner like the delay does.

tdc_samp: a sense-amplifier flop (Nikolic type StrongARM latch with an always-on shorting NMOS,
then a NAND set-reset latch). The decision is differential between D and its complement DB from
one inverter; a D edge moves D - DB through zero half an inverter delay after it, for either
edge, so setup for D rising and falling differ only by the inverter's rise/fall mismatch, which
its PMOS width (SAMP_INV_KP) trims to zero. bbpd_x1 is the same flop with D = REF, CLK = FB."""
from __future__ import annotations

from . import register
from .base import Arc, Cell
from .gates import Block, chain, inv, nand
from .stages import UNIT_WN, balance, buffer, ratios, snap
from ..layout.place import Device as D

# vernier load unit (um): sets the designed step
VERNIER_W, VERNIER_L = 0.30, 0.13


def _vernier(name: str, slow: bool) -> Cell:
    beta, stage = ratios()
    # one kp for the pair (balanced on tdc_vslow): identical devices, so the only difference
    # between the two is the load unit, and the step is the designed one
    kp = balance("tdc_vslow")
    devs, sticks = buffer("", 1, kp)     # N1/P1: A -> n1, N2/P2: n1 -> X (fingers as the widths need)
    if slow:      # gate capacitance on the output
        nl = D("NL", "n", "VSS", "X", "VSS", VERNIER_W, VERNIER_L)
        pl = D("PL", "p", "VDD", "X", "VDD", VERNIER_W, VERNIER_L)
    else:         # the same devices held off with every terminal on a rail (none on a signal)
        nl = D("NL", "n", "VDD", "VSS", "VDD", VERNIER_W, VERNIER_L)
        pl = D("PL", "p", "VSS", "VDD", "VSS", VERNIER_W, VERNIER_L)
    devs = devs + [nl, pl]
    load_p, load_n = f"{pl.d} PL {pl.d}", f"{nl.d} NL {nl.d}"
    # the load unit after a diffusion break, on either side of the buffer (the buffer mirrored so
    # that its output X faces the load), for each of the buffer's own placements
    variants = []
    for bp, bn in sticks:
        rp, rn = " ".join(bp.split()[::-1]), " ".join(bn.split()[::-1])
        variants += [(f"{load_p} | {rp}", f"{load_n} | {rn}"), (f"{bp} | {load_p}", f"{bn} | {load_n}")]
    # both cells take the first placement and no other: a pair must share its placement, else the
    # router's different paths (measured: A 1.5 fF against 0.6 fF) outweigh the designed step
    (p, n), alt = variants[0], []
    what = "its load unit on the inner node" if slow else "its load unit tied off"
    return Cell(name, ["A"], ["X"], devs, p, n, {"X": "A"}, [Arc("A", "X", "positive_unate")],
                alt_sticks=alt, matched=slow, kit_peer="sg13g2_dlygate4sd1_1",
                strap=True, description=f"TDC vernier {'slow' if slow else 'fast'} buffer: two inverters, {what} "
                            f"({VERNIER_W} x {VERNIER_L} um NMOS + PMOS); same footprint as its twin")


@register("tdc_vfast")
def tdc_vfast():
    return _vernier("tdc_vfast", False)


@register("tdc_vslow")
def tdc_vslow():
    return _vernier("tdc_vslow", True)


# PMOS of the data inverter relative to beta x its NMOS: trims setup(D rise) = setup(D fall)
SAMP_INV_KP = 2.85
# block order of the flop's stick (device-level blocks, each on its own: the latch's nets cross)
SAMP_ORDER = ["di", "b3", "bd", "short", "tail", "bdb", "b4", "g1", "g2"]
# widths (um): input pair, cross-coupled NMOS, tail finger, PMOS (cross-coupled and precharge),
# data inverter NMOS, output NAND latch unit
SAMP_SIZES = {"in": 0.96, "x": 0.74, "tail": 0.74, "px": 0.4, "inv": 0.3, "latch": 0.3, "pre": 0.3}


def saff(name: str, d: str, clk: str, q: str, inv_kp: float, kit_peer: str, description: str) -> Cell:
    """Sense-amplifier flop: StrongARM latch (outputs SB, RB precharged high while clk is low;
    on clk rising the side whose input is higher pulls its output low) and a NAND latch
    Q = !(SB & QB), QB = !(RB & Q)."""
    beta, stage = ratios()
    z = SAMP_SIZES
    u = z["latch"]
    wi = snap(z["in"])       # input pair
    wx = snap(z["x"])        # cross-coupled NMOS pair
    wt = snap(z["tail"])     # tail, per finger (two fingers)
    wpx = snap(z["px"])      # PMOS cross-coupled and precharge
    devs = [D("ND", "n", "n1", d, "tail", wi), D("NDB", "n", "n2", "DB", "tail", wi),
            D("N3", "n", "SB", "RB", "n1", wx), D("N4", "n", "RB", "SB", "n2", wx),
            D("P3", "p", "SB", "RB", "VDD", wpx), D("P4", "p", "RB", "SB", "VDD", wpx),
            D("NT", "n", "tail", clk, "VSS", 2 * wt, None, 2),
            D("P1", "p", "SB", clk, "VDD", wpx), D("P2", "p", "RB", clk, "VDD", wpx),
            D("NS", "n", "n1", "VDD", "n2", snap(0.3)),
            D("P5", "p", "n1", clk, "VDD", snap(z["pre"])), D("P6", "p", "n2", clk, "VDD", snap(z["pre"]))]
    dm = {x.name: x for x in devs}
    b3 = Block([dm["N3"], dm["P3"]], ["SB", "P3", "VDD"], ["SB", "N3", "n1"])
    bd = Block([dm["ND"]], [".", ".", "."], ["n1", "ND", "tail"])
    bdb = Block([dm["NDB"]], [".", ".", "."], ["tail", "NDB", "n2"])
    b4 = Block([dm["N4"], dm["P4"]], ["VDD", "P4", "RB"], ["n2", "N4", "RB"])
    core = Block(devs[:6], ["SB", "P3", "VDD", ".", ".", ".", "VDD", "P4", "RB"],
                 ["SB", "N3", "n1", "ND", "tail", "NDB", "n2", "N4", "RB"])
    tailb = Block(devs[6:9], ["SB", "P1", "VDD", "P2", "RB"], ["tail", "NT", "VSS", "NT", "tail"])
    # the inner nodes precharged too (P5, P6): no memory of the last decision in the latch
    short = Block(devs[9:], ["n1", "P5", "VDD", "P6", "n2"], [".", ".", "n1", "NS", "n2"])
    di = inv("I", d, "DB", z["inv"], inv_kp * beta * z["inv"])
    g1 = nand("GQ", ["SB", "QB"], q, 2 * u, beta * u)
    g2 = nand("GQB", ["RB", q], "QB", 2 * u, beta * u)
    variants = [chain(SAMP_ORDER and [dict(di=di, b3=b3, bd=bd, bdb=bdb, b4=b4, tail=tailb, short=short, g1=g1, g2=g2)[k]
                                      for k in SAMP_ORDER], share=False, spacer=1),
                chain([di, core, tailb, short, g1, g2], share=False, spacer=1),
                chain([di, short, core, tailb, g1, g2], share=False, spacer=1),
                chain([di, core, tailb, short, g1, g2])]
    devs, p, n = variants[0]
    body = f"  reg q_r;\n  assign {q} = q_r;\n  always @(posedge {clk}) q_r <= {d};\n"
    return Cell(name, [d, clk], [q], devs, p, n, {}, [Arc(clk, q, "non_unate", "rising_edge")],
                kind="sequential", clock=clk, ff={"clocked_on": clk, "next_state": d, "q": q},
                alt_sticks=[(v[1], v[2]) for v in variants[1:]], verilog_body=body, kit_peer=kit_peer,
                strap=True, needs_metal2=True, description=description)


@register("tdc_samp")
def tdc_samp():
    return saff("tdc_samp", "D", "CLK", "Q", SAMP_INV_KP, "sg13g2_dfrbp_1",
                "TDC sampling flop: sense-amplifier flop (StrongARM latch + NAND latch), Q = D at CLK "
                "rising; setup for D rising = D falling, small setup + hold window")
