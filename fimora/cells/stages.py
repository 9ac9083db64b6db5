"""Building blocks shared by the cell families: device widths from the library ratios and the
row's device bands, and inverter chains laid out with shared supply diffusion."""
from __future__ import annotations

import math
from dataclasses import dataclass

from ..layout import tech as _tech
from ..layout.place import Device


def ratios():
    """(beta, stage) from sizing/ratios.json, recomputed and checked on every build."""
    from ..sizing import library_ratios
    r = library_ratios()
    return r.beta, r.stage


def band_max() -> tuple:
    """Largest single-finger width (um) the row's NMOS and PMOS bands hold."""
    row = _tech.row()
    return (round(row.nmos_band[1] - row.nmos_band[0], 3), round(row.pmos_band[1] - row.pmos_band[0], 3))


def snap(w: float) -> float:
    """A width on the manufacturing grid, and no narrower than one contact in Activ."""
    t = _tech.tech()
    w = max(w, t.cont + 2 * t.act_enc_cont)
    return round(round(w / t.grid) * t.grid, 4)


def fingers(wn: float, wp: float) -> int:
    """Fingers so that each finger fits its band (N and P share gates, so one count for both)."""
    nmax, pmax = band_max()
    return max(1, math.ceil(wn / nmax - 1e-9), math.ceil(wp / pmax - 1e-9))


@dataclass
class Stage:
    """An inverter: input net, output net, total widths; fingers from the bands."""
    name: str
    a: str
    y: str
    wn: float
    wp: float
    nf: int = 0
    l: float | None = None

    def devices(self) -> list:
        nf = self.nf or fingers(self.wn, self.wp)
        wn, wp = snap(self.wn / nf) * nf, snap(self.wp / nf) * nf
        return [Device(f"N{self.name}", "n", self.y, self.a, "VSS", round(wn, 4), self.l, nf),
                Device(f"P{self.name}", "p", self.y, self.a, "VDD", round(wp, 4), self.l, nf)]


def inverter_chain(stages: list, breaks: bool = False) -> tuple:
    """Devices and stick rows for inverters side by side, sharing supply diffusion where they can.

    A stage's fingers alternate output (Y) and supply (S) diffusion. A stage that follows one
    ending on supply shares that column; otherwise it starts a new strip after a break, on
    supply if its finger count is even, on its output if odd -- so it ends on supply either way.
    With breaks=True every stage starts a new strip: the break leaves room between the stages'
    gates for the next stage's poly contact."""
    devs, n_tok, p_tok = [], [], []
    for st in stages:
        dn, dp = st.devices()
        devs += [dn, dp]
        nf = dn.nf
        share = bool(n_tok) and n_tok[-1] == "VSS" and not breaks
        if n_tok and not share:
            n_tok.append("|"), p_tok.append("|")
        # after a break, start on supply: the break then sits between supply columns, which stay out
        # of the middle band, so the stage's poly contact fits there
        start = "S" if (share or nf % 2 == 0 or breaks) else "Y"
        seq = [start if k % 2 == 0 else ("Y" if start == "S" else "S") for k in range(nf + 1)]
        for k, tok in enumerate(seq):
            if k == 0 and share:
                continue
            if k > 0:
                n_tok.append(dn.name), p_tok.append(dp.name)
            n_tok.append("VSS" if tok == "S" else st.y)
            p_tok.append("VDD" if tok == "S" else st.y)
    return devs, " ".join(p_tok), " ".join(n_tok)


# The library's x1 inverter NMOS width: the kit's sg13g2_inv_1 NMOS, so that an x1 fimora
# stage drives like an x1 kit stage; PMOS is beta times it (sizing/ratios.json).
UNIT_WN = 0.74


KP_OVERRIDE: dict = {}    # set only by fimora.balance while it tries candidate kp values


def balance(name: str) -> float:
    """The PMOS scale that equalises rise and fall delay of a matched cell (sizing/balance.json,
    made by fimora.balance and checked on every build); 1.0 until it has been measured."""
    import json
    if name in KP_OVERRIDE:
        return KP_OVERRIDE[name]
    from .. import pdk
    path = pdk.ROOT / "sizing/balance.json"
    if not path.exists():
        return 1.0
    return json.loads(path.read_text()).get("cells", {}).get(name, {}).get("kp", 1.0)


def buffer(prefix: str, drive: float, kp: float, a: str = "A", x: str = "X", mid: str = "n1",
           l: float | None = None) -> tuple:
    """A two-inverter buffer: output stage `drive` x the unit inverter, input stage smaller by the
    library stage ratio; both stages' PMOS at beta x kp (kp balances rise against fall).
    Returns devices and two placements: shared supply between the stages, and with a break."""
    beta, stage = ratios()
    wn2 = UNIT_WN * drive
    wn1 = wn2 / stage
    stages = [Stage(f"{prefix}1", a, mid, wn1, beta * kp * wn1, l=l),
              Stage(f"{prefix}2", mid, x, wn2, beta * kp * wn2, l=l)]
    devs, p, n = inverter_chain(stages)
    _, pb, nb = inverter_chain(stages, breaks=True)
    return devs, [(p, n), (pb, nb)]
