"""Phase detectors (low-voltage devices, 1.2 V): XOR, NAND-reset phase-frequency detector, and
the bang-bang detector (a sense-amplifier flop, see tdc.py for the flop itself).

xorpd_xN: X = A ^ B as NAND(NAND(A, !B), NAND(!A, B)), mirror-symmetric in A and B: the first-level
NANDs put their true input next to the output (A in one, B in the other), and the output NAND is
split into two half stacks with the inputs in opposite order, so every A arc has a B twin of the
same circuit. PMOS at beta x XORPD_KP: every edge of X passes one NMOS and one PMOS stage,
which keeps rise and fall matched on all arcs.

pfd_x1: the nine-NAND (MC4044 type) detector on the inverted inputs r = !REF, v = !FB (it acts on
falling edges of r and v, i.e. rising edges of REF and FB), active-low U and D inverted to UP and DN:
    n1 = !(r & U)   n2 = !(n1 & n3)   n3 = !(n2 & RSd)   U = !(n1 & n2 & RSd)    (same for v, D)
    RS = !(n1 & n2 & m1 & m2),  RSd = RS through an even inverter chain (the reset delay).
Both U and D low (both edges seen) pulls RS low, which clears U and D. The reset delay keeps both
outputs high for a full-swing pulse at zero phase error, so there is no dead zone."""
from __future__ import annotations

import math

from . import register
from .base import Arc, Cell
from .gates import Block, chain, inv, nand
from .stages import UNIT_WN, balance, band_max, ratios, snap
from ..layout.place import Device as D


def _split_nand2(name: str, a: str, b: str, y: str, wn: float, wp: float, reps: int) -> Block:
    """NAND2 with its series pair split into two half stacks of opposite order (a over b, b over a),
    `reps` times; PMOS in four half-width parallel devices per rep (columns match the NMOS gates)."""
    devs, p, n = [], [y], [y]
    for r in range(reps):
        k = f"{name}{r}"
        na1 = D(f"N{k}a1", "n", y, a, f"{k}s1", snap(wn / 2))       # a over b
        nb1 = D(f"N{k}b1", "n", f"{k}s1", b, "VSS", snap(wn / 2))
        na2 = D(f"N{k}a2", "n", f"{k}s2", a, "VSS", snap(wn / 2))   # b over a
        nb2 = D(f"N{k}b2", "n", y, b, f"{k}s2", snap(wn / 2))
        pa1 = D(f"P{k}a1", "p", y, a, "VDD", snap(wp / 2))
        pb1 = D(f"P{k}b1", "p", y, b, "VDD", snap(wp / 2))
        pa2 = D(f"P{k}a2", "p", y, a, "VDD", snap(wp / 2))
        pb2 = D(f"P{k}b2", "p", y, b, "VDD", snap(wp / 2))
        devs += [na1, nb1, na2, nb2, pa1, pb1, pa2, pb2]
        n += [na1.name, "~", nb1.name, "VSS", na2.name, "~", nb2.name, y]
        p += [pa1.name, "VDD", pb1.name, y, pa2.name, "VDD", pb2.name, y]
    return Block(devs, p, n)


# PMOS scale of the XOR (beta x this). Each edge of X passes one NMOS and one PMOS stage, so
# rise - fall moves little with it and differs from arc to arc: fimora balance (one arc) cannot
# pin it down. Chosen for the smallest worst-arc mismatch of both drives (fimora.proofs.xorpd at
# 1.0..1.5 in 0.1 steps, FO4, typ: 2.3 % at 1.2)
XORPD_KP = 1.2


def _xorpd(drive: int) -> Cell:
    name = f"xorpd_x{drive}"
    beta, stage = ratios()
    kp = XORPD_KP
    nmax, pmax = band_max()
    # output NAND: drives like `drive` x the unit inverter (series devices 2x)
    wn_o, wp_o = 2 * UNIT_WN * drive, beta * kp * UNIT_WN * drive
    # first level: one stage ratio smaller; input inverters one more
    wn_1, wp_1 = 2 * UNIT_WN * drive / stage, beta * kp * UNIT_WN * drive / stage
    wn_i, wp_i = UNIT_WN / stage, beta * kp * UNIT_WN / stage
    ia = inv("IA", "A", "AN", wn_i, wp_i)
    ib = inv("IB", "B", "BN", wn_i, wp_i)
    # first level: as many NAND copies in parallel as the NMOS band needs (true input next to the output)
    k1 = max(1, math.ceil(wn_1 / nmax - 1e-9), math.ceil(wp_1 / pmax - 1e-9))
    g1 = [nand(f"G1{'abcd'[i] if k1 > 1 else ''}", ["A", "BN"], "n1", wn_1 / k1, wp_1 / k1) for i in range(k1)]
    g2 = [nand(f"G2{'abcd'[i] if k1 > 1 else ''}", ["B", "AN"], "n2", wn_1 / k1, wp_1 / k1) for i in range(k1)]
    reps = max(1, round(wn_o / 2 / nmax + 0.499), round(wp_o / 2 / pmax + 0.499))
    go = _split_nand2("O", "n1", "n2", "X", wn_o / reps, wp_o / reps, reps)
    variants = [chain([ia] + g1 + [go] + [x.flipped() for x in g2] + [ib]), chain([ia] + g1 + g2 + [go, ib]),
                chain(g1 + [ia, go, ib] + g2)]
    devs, p, n = variants[0]
    return Cell(name, ["A", "B"], ["X"], devs, p, n, {"X": "A^B"},
                [Arc("A", "X", "non_unate"), Arc("B", "X", "non_unate")],
                alt_sticks=[(v[1], v[2]) for v in variants[1:]], kit_peer="sg13g2_xor2_1",
                strap=True, needs_metal2=True, description=f"XOR phase detector x{drive}: NAND-NAND, mirror-symmetric in A and B, rise = fall")


for _d in (1, 2):
    register(f"xorpd_x{_d}")(lambda d=_d: _xorpd(d))


# reset delay of the PFD: inverter pairs between the reset NAND and the gates it clears
PFD_DELAY_PAIRS = 0
# NMOS width of the internal gates' unit (series stacks k x this): small, so that poly can pass
# above and below the rows (the detector's nets cross each other a lot)
PFD_UNIT_WN = 0.25
# input order of each NAND of the REF side (first = next to the output): a routing choice
PFD_INPUT_ORDER = {"G1": ["r", "U"], "G2": ["n1", "n3"], "G3": ["n2", "RSD"], "GU": ["n1", "n2", "RSD"]}

# how `fimora char` reaches each arc: both inputs up and down again clears UP and DN (from any
# power-up state); then REF rising sets UP, or, with UP set, FB rising resets it (and DN mirrored)
_CLEAR = [("REF", 1), ("FB", 1), ("REF", 0), ("FB", 0)]
PFD_EVENTS = {"REF>UP": (_CLEAR, True), "FB>DN": (_CLEAR, True),
              "FB>UP": (_CLEAR + [("REF", 1)], False), "REF>DN": (_CLEAR + [("FB", 1)], False)}

PFD_VERILOG = """  reg up_r = 1'b0, dn_r = 1'b0;
  assign UP = up_r;
  assign DN = dn_r;
  always @(posedge REF) up_r <= 1'b1;
  always @(posedge FB)  dn_r <= 1'b1;
  always @(up_r or dn_r) if (up_r && dn_r) begin up_r <= 1'b0; dn_r <= 1'b0; end
"""


@register("pfd_x1")
def pfd_x1() -> Cell:
    """Two NAND-latch flops (D = 1, clocked by the falling edge of r = !REF / v = !FB) and a NAND
    reset from the outputs: RS = !(UP & DN). Each flop is four NANDs of the MC4044 detector,
        n1 = !(r & U)   n2 = !(n1 & n3)   n3 = !(n2 & RSD)   U = !(n1 & n2 & RSD)   UP = !U,
    with its reset taken from the two outputs instead of a four-input NAND of the latch nodes:
    the reset path (NAND2, NAND3, inverter) is then three gates long, which keeps both outputs
    high for a full-swing pulse at zero phase error (no dead zone), and each flop's nets stay
    local (one row of gates routes)."""
    beta, stage = ratios()
    nmax, pmax = band_max()
    u = PFD_UNIT_WN                           # internal gates (their load is one or two gates)

    def g(name, ins, y):
        return nand(name, ins, y, min(len(ins) * u, nmax), min(beta * u, pmax))
    o = PFD_INPUT_ORDER
    side_u = [inv("IR", "REF", "r", u, beta * u), g("G1", o["G1"], "n1"), g("G2", o["G2"], "n2"),
              g("G3", o["G3"], "n3"), g("GU", o["GU"], "U"), inv("OU", "U", "UP", UNIT_WN, beta * UNIT_WN)]
    # the FB side is the REF side mirrored (device and net names mapped), so that both route alike
    ren = {"IR": "IF", "G1": "G4", "G2": "G5", "G3": "G6", "GU": "GD", "OU": "OD",
           "REF": "FB", "r": "v", "n1": "m1", "n2": "m2", "n3": "m3", "U": "D", "UP": "DN"}

    def mirror(dv):
        def m(x):
            for k in sorted(ren, key=len, reverse=True):
                if x == k:
                    return ren[k]
                for pre in ("N", "P"):
                    if x.startswith(pre + k) and x[len(pre + k):].isdigit() or x == pre + k:
                        return pre + ren[k] + x[len(pre + k):]
                if x.startswith(k + "_s"):
                    return ren[k] + x[len(k):]
            return x
        return m
    chain_d, prev = [], "RS"
    for k in range(2 * PFD_DELAY_PAIRS):
        y = "RSD" if k == 2 * PFD_DELAY_PAIRS - 1 else f"rd{k}"
        chain_d.append(inv(f"RD{k}", prev, y, u, beta * u))
        prev = y
    rs_out = "RSD" if PFD_DELAY_PAIRS == 0 else "RS"
    reset = [nand("GR", ["UP", "DN"], rs_out, 2 * u, beta * u)] + chain_d
    # every gate on its own, with an empty column each side: the detector's nets cross each
    # other a lot, and these columns are where they change layers (found by trying: sharing
    # diffusion between gates, or plain breaks, leave a few crossings the router cannot place)
    variants = []
    for share, spacer in ((False, 1),):
        du, pu, nu = chain(side_u, share=share, spacer=spacer)
        m = mirror(None)
        dd = [D(m(x.name), x.kind, m(x.d), m(x.g), m(x.s), x.w, x.l, x.nf) for x in du]
        pd_ = " ".join(m(tk) for tk in pu.split()[::-1])
        nd_ = " ".join(m(tk) for tk in nu.split()[::-1])
        dr, pr, nr = chain(reset, share=share, spacer=spacer)
        gap = " ".join(["|", "."] + [".", "."] * (spacer - 1) + ["|"]) if spacer else "|"
        variants.append((du + dr + dd, f"{pu} {gap} {pr} {gap} {pd_}", f"{nu} {gap} {nr} {gap} {nd_}"))
    devs, p, n = variants[0]
    return Cell("pfd_x1", ["REF", "FB"], ["UP", "DN"], devs, p, n, {},
                [Arc("REF", "UP", "positive_unate", "rising_edge"), Arc("FB", "DN", "positive_unate", "rising_edge"),
                 Arc("FB", "UP", "negative_unate", "rising_edge"), Arc("REF", "DN", "negative_unate", "rising_edge")],
                kind="sequential", clock="REF", alt_sticks=[(v[1], v[2]) for v in variants[1:]],
                verilog_body=PFD_VERILOG, n_top="outer", events=PFD_EVENTS,
                strap=True, needs_metal2=True, description="NAND-reset phase-frequency detector: two NAND-latch flops (four NANDs each, "
                            "MC4044 type) set by REF / FB rising, reset together by NAND(UP, DN)")


@register("bbpd_x1")
def bbpd_x1() -> Cell:
    """Bang-bang phase detector: Q = REF sampled on FB rising, with the sense-amplifier flop of
    tdc_samp (a differential decision: no dead band beyond the latch's metastability)."""
    from .tdc import SAMP_INV_KP, saff
    return saff("bbpd_x1", "REF", "FB", "Q", SAMP_INV_KP, "sg13g2_dfrbp_1",
                "bang-bang phase detector: sense-amplifier flop sampling REF on FB rising "
                "(Q = 1: REF leads FB)")
