"""Routing grid and pitch table: `fimora grid`.

The seed's method (Standard Cell Library Development, Table V and Fig. 6): for each routing
layer and direction compute three kinds of pitch -- line to line, line to via, via to via --
for each orientation of the via's enclosure, then pick the pitch. Our rule for picking is the
seed's final choice: via-to-via, so that a via may sit on every track next to a via on the
neighbouring track (most hit points). Every number comes from rules.json.

Orientation: a via's metal pad has a side enclosure (M1.c / V1.c / M2.c) on two sides and an
endcap enclosure (M1.c1 / V1.c1 / M2.c1) on the other two. 'side' below means the side
enclosure faces the neighbouring track, 'end' means the endcap does.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from .rules import Rules

# Routing directions in the row (as the kit's tech LEF: Metal1 horizontal, Metal2 vertical).
# Metal1 horizontal tracks are stacked in y, Metal2 vertical tracks in x.
TRACK_QUANTUM_STEPS = 4   # pitches are whole multiples of 4 manufacturing-grid steps (0.02 um),
                          # so pitch/2 -- the seed's half-pitch track offset -- is an even step count too
ROW_TRACKS = 9            # the seed's high-density 9-track row (the kit's sg13g2_stdcell too)


@dataclass(frozen=True)
class Via:
    name: str            # cut layer
    size: float          # cut width (Cnt.a / V1.a)
    space: float | None  # cut to cut (Cnt.b / V1.b); None if it never sits on routing tracks
    side: float          # enclosure by the routed metal on the side faces
    end: float           # enclosure by the routed metal on the endcap faces

    def pad(self, orient: str) -> float:
        """Pad extent across the tracks for orientation 'side' or 'end'."""
        return self.size + 2 * (self.side if orient == "side" else self.end)


@dataclass(frozen=True)
class Layer:
    name: str
    width: float
    space: float
    vias: tuple          # vias that land on this layer


def layers(r: Rules) -> dict:
    """Metal1 and Metal2 with the vias that land on them, all values from rules.json."""
    cont = Via("Cont", r.v("Cnt.a"), r.v("Cnt.b"), r.v("M1.c"), r.v("M1.c1"))
    via1_m1 = Via("Via1", r.v("V1.a"), r.v("V1.b"), r.v("V1.c"), r.v("V1.c1"))
    via1_m2 = Via("Via1", r.v("V1.a"), r.v("V1.b"), r.v("M2.c"), r.v("M2.c1"))
    via2_m2 = Via("Via2", r.v("V2.a"), r.v("V2.b"), r.v("V2.c"), r.v("V2.c1"))
    return {"Metal1": Layer("Metal1", r.v("M1.a"), r.v("M1.b"), (cont, via1_m1)),
            "Metal2": Layer("Metal2", r.v("M2.a"), r.v("M2.b"), (via1_m2, via2_m2))}


@dataclass(frozen=True)
class Pitch:
    layer: str
    kind: str            # line-line / line-via / via-via
    what: str            # e.g. "Via1(side)-Via1(side)"
    value: float


def pitch_table(r: Rules) -> list:
    """All three pitch types for Metal1 and Metal2, each via orientation (seed Table V).
    The table is the same in x and y for a layer (the rules are isotropic); which orientation
    a via takes depends on the direction the layer is routed in (see choose())."""
    rows = []
    for L in layers(r).values():
        rows.append(Pitch(L.name, "line-line", "wire-wire", L.width + L.space))
        for v in L.vias:
            for o in ("side", "end"):
                rows.append(Pitch(L.name, "line-via", f"wire-{v.name}({o})", L.width / 2 + L.space + v.pad(o) / 2))
        for i, a in enumerate(L.vias):
            for b in L.vias[i:]:
                for oa in ("side", "end"):
                    for ob in ("side", "end"):
                        if a is b and ob < oa:
                            continue
                        need = a.pad(oa) / 2 + b.pad(ob) / 2 + L.space
                        if a.name == b.name and a.space:           # cut-to-cut rule as well
                            need = max(need, a.size + a.space)
                        rows.append(Pitch(L.name, "via-via", f"{a.name}({oa})-{b.name}({ob})", need))
    return [Pitch(p.layer, p.kind, p.what, round(p.value, 4)) for p in rows]


@dataclass(frozen=True)
class Choice:
    axis: str            # 'y' (Metal1 horizontal tracks) or 'x' (Metal2 vertical tracks)
    governing: Pitch     # the pitch that sets the value
    minimum: float       # its value
    pitch: float         # after rounding to the track quantum
    why: str


def _quantum(r: Rules) -> float:
    return TRACK_QUANTUM_STEPS * r.grid


def _up(x: float, q: float) -> float:
    return round(math.ceil(round(x / q, 6)) * q, 4)


def choose(r: Rules) -> dict:
    """Pick the y pitch (Metal1 tracks) and x pitch (Metal2 tracks, the site width).

    Rule: via to via on adjacent tracks, for Via1 -- the via a router drops on a cell pin.
    On a horizontal Metal1 track a via's endcap lies along the wire, so its *side* faces the
    neighbouring Metal1 track (y); the same via seen from the vertical Metal2 tracks (x) shows
    its Metal1 *endcap* and its Metal2 *side*. Cont is not on routing tracks (it lives in the
    device bands), so it does not set a pitch.
    """
    t = pitch_table(r)

    def get(layer, what):
        return next(p for p in t if p.layer == layer and p.what == what)

    y_cands = [get("Metal1", "Via1(side)-Via1(side)"), get("Metal1", "wire-Via1(side)"), get("Metal1", "wire-wire")]
    x_cands = [get("Metal1", "Via1(end)-Via1(end)"), get("Metal2", "Via1(side)-Via1(side)"),
               get("Metal2", "wire-Via1(side)"), get("Metal2", "wire-wire")]
    q = _quantum(r)
    out = {}
    for axis, cands, note in (("y", y_cands, "Metal1 horizontal tracks: Via1 pads show their side enclosure to the next track"),
                              ("x", x_cands, "Metal2 vertical tracks: Via1's Metal1 pads show their endcap to the next track")):
        gov = max(cands, key=lambda p: p.value)
        losers = ", ".join(f"{p.layer} {p.what} {p.value:.3f}" for p in cands if p is not gov)
        out[axis] = Choice(axis, gov, gov.value, _up(gov.value, q),
                           f"{note}; {gov.layer} {gov.what} = {gov.value:.3f} um wins over {losers}; "
                           f"rounded up to the {q:.3f} um track quantum")
    return out


def row_size(r: Rules) -> tuple:
    """(height, site): 9 Metal1 tracks high, one Metal2 track wide."""
    c = choose(r)
    return round(ROW_TRACKS * c["y"].pitch, 4), c["x"].pitch


def report(r: Rules) -> str:
    """The text `fimora grid` prints: table, choices, row."""
    lines = ["Pitch table (um), seed Table V method: line-line, line-via, via-via per via orientation",
             f"{'layer':8} {'type':10} {'pair':28} {'pitch':>7}"]
    for p in pitch_table(r):
        lines.append(f"{p.layer:8} {p.kind:10} {p.what:28} {p.value:7.3f}")
    lines.append("")
    c = choose(r)
    for axis in ("y", "x"):
        ch = c[axis]
        lines.append(f"{axis}-pitch = {ch.pitch:.2f} um  ({ch.why})")
    h, s = row_size(r)
    lines += ["", f"row height = {ROW_TRACKS} tracks x {c['y'].pitch:.2f} = {h:.2f} um (the seed's 9-track high-density row)",
              f"site width = 1 Metal2 track = {s:.2f} um",
              f"=> row {h:.2f} x {s:.2f} um; rails and pins on Metal1, Metal2 tracks over the cells"]
    return "\n".join(lines)
