"""The row architecture every fimora cell is drawn in (docs/row.md is generated from this).

Derived quantities come from rules.json and the grid; the few free choices of the row are
named in ROW_CHOICES with the reason, and all of them equal sg13g2_stdcell's so that a fimora
cell abuts a kit cell (tests/test_row.py reads the kit's LEF and GDS and checks it).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from . import grid
from .rules import Rules

# The row's free choices (not rule values): what the kit chose, so cells of both libraries abut.
ROW_CHOICES = {
    "rail_width": (0.44, "Metal1 rail width, centred on the cell edge; wider than a track so a rail "
                         "carries the row current; equal to the kit's so abutted rails coincide"),
    "nwell_bottom": (1.75, "NWell lower edge; splits the row between the NMOS and PMOS bands; "
                           "the kit's edge, so NWell of neighbouring cells joins without a step"),
    "psd_bottom": (1.76, "pSD lower edge of the PMOS band; the kit's edge, so pSD of neighbours joins"),
    "input_pin_track": (4, "Metal1 track (y = 4 x 0.42 = 1.68) where input pins are reachable, as the kit's"),
}


@dataclass
class Row:
    height: float
    site: float
    ypitch: float
    xpitch: float
    rail_w: float
    tap_h: float              # tap Activ strip height under each rail
    psd_tap: tuple            # pSD band around the substrate tap (y0, y1)
    psd_p: tuple              # pSD band of the PMOS devices (y0, y1)
    nwell: tuple              # NWell (y0, y1)
    edge_ext: dict            # how far each layer reaches past the cell's left/right edge
    nmos_band: tuple          # where NMOS Activ may lie (y0, y1)
    pmos_band: tuple          # where PMOS Activ may lie (y0, y1)
    input_pin_y: float
    notes: list = field(default_factory=list)

    @property
    def vss(self):
        return (round(-self.rail_w / 2, 4), round(self.rail_w / 2, 4))

    @property
    def vdd(self):
        return (round(self.height - self.rail_w / 2, 4), round(self.height + self.rail_w / 2, 4))

    @property
    def sub_tie(self):
        """Substrate tie Activ strip (y0, y1), under the VSS rail."""
        return (round(-self.tap_h / 2, 4), round(self.tap_h / 2, 4))

    @property
    def well_tie(self):
        """NWell tie Activ strip (y0, y1), under the VDD rail."""
        return (round(self.height - self.tap_h / 2, 4), round(self.height + self.tap_h / 2, 4))

    def m2_tracks(self, width: float) -> list:
        """x of the Metal2 tracks inside a cell of this width (offset 0, as the kit's tech LEF)."""
        n = int(round(width / self.xpitch))
        return [round(k * self.xpitch, 4) for k in range(1, n)]

    def m1_tracks(self) -> list:
        return [round(k * self.ypitch, 4) for k in range(grid.ROW_TRACKS + 1)]


def _g(x: float, r: Rules) -> float:
    """Snap to the manufacturing grid (all sums of rule values already are; this removes float dust)."""
    return round(round(x / r.grid) * r.grid, 4)


def build(r: Rules) -> Row:
    c = grid.choose(r)
    height, site = grid.row_size(r)
    rail_w = ROW_CHOICES["rail_width"][0]
    nw_bot = ROW_CHOICES["nwell_bottom"][0]
    psd_bot = ROW_CHOICES["psd_bottom"][0]
    tap_h = _g(r.v("Cnt.a") + 2 * r.v("Cnt.c"), r)          # one contact with Activ enclosure
    t = tap_h / 2
    psd_tap = (_g(-t - r.v("pSD.c1"), r), _g(t + r.v("pSD.c1"), r))
    psd_p = (psd_bot, _g(height - t - r.v("pSD.d1"), r))      # stops pSD.d1 short of the well tie
    nwell = (nw_bot, _g(height + t + r.v("NW.e"), r))         # encloses the well tie by NW.e
    # past the cell edge: pSD still encloses (pSD.c) P+ Activ that stops Act.b/2 short of the edge
    edge = {"Activ": 0.0, "pSD": _g(max(r.v("pSD.c1"), r.v("pSD.c") - r.v("Act.b") / 2), r), "NWell": r.v("NW.e")}
    # Device bands: NMOS clears the substrate tie by Act.b, its poly end cap (Gat.c) keeps Gat.d
    # from it, its gate keeps pSD.j from both pSD bands, and it stays NW.d below the NWell. PMOS
    # stays NW.c inside NWell, pSD.c and pSD.i (gate) inside pSD, and its end cap keeps Gat.d
    # from the well tie.
    n0 = _g(max(t + r.v("Act.b"), t + r.v("Gat.d") + r.v("Gat.c"), psd_tap[1] + r.v("pSD.j")), r)
    n1 = _g(min(nw_bot - r.v("NW.d"), psd_bot - r.v("pSD.j")), r)
    p0 = _g(max(nw_bot + r.v("NW.c"), psd_bot + r.v("pSD.c"), psd_bot + r.v("pSD.i")), r)
    p1 = _g(min(height - t - r.v("Gat.d") - r.v("Gat.c"), psd_p[1] - r.v("pSD.c"), psd_p[1] - r.v("pSD.i")), r)
    row = Row(height, site, c["y"].pitch, c["x"].pitch, rail_w, tap_h, psd_tap, psd_p, nwell, edge,
              (n0, n1), (p0, p1), _g(ROW_CHOICES["input_pin_track"][0] * c["y"].pitch, r))
    row.notes = check(row, r)
    return row


def check(row: Row, r: Rules) -> list:
    """The row's choices must still satisfy the rules they sit next to; returns what was checked."""
    checks = [
        ("rail covers a tap contact with M1 endcap (M1.c1)", row.rail_w >= r.v("Cnt.a") + 2 * r.v("M1.c1")),
        ("NWell taller than NW.a", row.nwell[1] - row.nwell[0] >= r.v("NW.a")),
        ("PMOS pSD band wider than pSD.a", row.psd_p[1] - row.psd_p[0] >= r.v("pSD.a")),
        ("substrate-tap pSD band wider than pSD.a", row.psd_tap[1] - row.psd_tap[0] >= r.v("pSD.a")),
        ("NMOS band holds a minimum device (Act.a)", row.nmos_band[1] - row.nmos_band[0] >= r.v("Act.a")),
        ("PMOS band holds a minimum device (Act.a)", row.pmos_band[1] - row.pmos_band[0] >= r.v("Act.a")),
        ("a poly contact fits between the bands (Cnt.a + 2 Cnt.e)",
         row.pmos_band[0] - row.nmos_band[1] >= r.v("Cnt.a") + 2 * r.v("Cnt.e")),
        ("cell height is a whole number of Metal1 tracks", abs(row.height / row.ypitch - round(row.height / row.ypitch)) < 1e-9),
    ]
    bad = [name for name, ok in checks if not ok]
    if bad:
        from .errors import FimoraError
        raise FimoraError("row architecture breaks the kit's rules: " + "; ".join(bad))
    return [name for name, _ in checks]


def markdown(r: Rules) -> str:
    """docs/row.md, generated: `fimora grid --row-md > docs/row.md`."""
    row = build(r)
    f = lambda a: f"{a[0]:.2f} .. {a[1]:.2f}"
    lines = [
        "# The fimora row", "",
        "Generated by `fimora grid --row-md > docs/row.md` from the kit's rule values; "
        "`tests/test_row.py` checks that this file is current and that the row equals sg13g2_stdcell's "
        "(read in place from the kit's LEF and GDS), so fimora cells abut kit cells.", "",
        "| item | value (um) | from |", "|---|---|---|",
        f"| site (CoreSite, SYMMETRY Y) | {row.site:.2f} x {row.height:.2f} | x pitch; {grid.ROW_TRACKS} tracks x y pitch (`fimora grid`) |",
        f"| Metal1 tracks (horizontal) | y = k x {row.ypitch:.2f}, offset 0 | y pitch |",
        f"| Metal2 tracks (vertical) | x = k x {row.xpitch:.2f}, offset 0 | x pitch = site |",
        f"| cell width | n x {row.site:.2f} | whole sites |",
        f"| outline | prBoundary 189/4, (0,0)..(W,{row.height:.2f}) | kit convention |",
        f"| VSS rail, Metal1 | y {f(row.vss)}, x 0..W | rail width {row.rail_w:.2f} (choice), centred on the edge |",
        f"| VDD rail, Metal1 | y {f(row.vdd)}, x 0..W | same |",
        f"| substrate tie | Activ y {f(row.sub_tie)} in pSD, x 0..W | Cnt.a + 2 Cnt.c |",
        f"| well tie | Activ y {f(row.well_tie)} in NWell, no pSD | Cnt.a + 2 Cnt.c |",
        f"| tie contacts | x = (k + 1/2) x {row.site:.2f}, one per site | Cnt.b satisfied by the site |",
        f"| pSD, substrate tie band | y {f(row.psd_tap)}, x -{row.edge_ext['pSD']:.3f}..W+{row.edge_ext['pSD']:.3f} | pSD.c1; sides: pSD.c around P+ Activ Act.b/2 inside the edge |",
        f"| pSD, PMOS band | y {f(row.psd_p)}, same x | bottom: choice; top: pSD.d1 below the well tie |",
        f"| NWell | y {f(row.nwell)}, x -{row.edge_ext['NWell']:.2f}..W+{row.edge_ext['NWell']:.2f} | bottom: choice; top and sides: NW.e around the well tie |",
        f"| NMOS Activ band | y {f(row.nmos_band)} | Act.b, Gat.c + Gat.d from the tie; pSD.j from both pSD bands; NW.d below the NWell |",
        f"| PMOS Activ band | y {f(row.pmos_band)} | NW.c, pSD.c, pSD.i; Gat.c + Gat.d from the tie |",
        f"| signal pins | Metal1 (8/0) with pin shape 8/2 and label 8/25, on a Metal2 track x, inputs reaching y = {row.input_pin_y:.2f} | kit LVS/label convention |",
        "| taps | inside every cell (no tap cells), as the kit does | LU.a |",
        "", "## Free choices", "",
    ]
    for k, (v, why) in ROW_CHOICES.items():
        lines.append(f"- `{k}` = {v}: {why}.")
    lines += ["", "## Checked against the rules when the row is built", ""]
    lines += [f"- {n}" for n in row.notes]
    return "\n".join(lines) + "\n"
