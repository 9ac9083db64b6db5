"""Issue 2: the row architecture equals sg13g2_stdcell's (kit LEF and GDS read in place)."""
import re

import klayout.db as db
import pytest

from fimora import pdk, row as _row


def test_row_md_is_current(rules):
    text = (pdk.ROOT / "docs/row.md").read_text()
    assert text == _row.markdown(rules), "docs/row.md is stale: fimora grid --row-md > docs/row.md"


@pytest.fixture(scope="module")
def kit_lef():
    return (pdk.stdcell() / "lef/sg13g2_stdcell.lef").read_text()


@pytest.fixture(scope="module")
def kit_gds():
    ly = db.Layout()
    ly.read(str(pdk.stdcell() / "gds/sg13g2_stdcell.gds"))
    return ly


def test_site_equals_kit(row, kit_lef):
    m = re.search(r"SITE\s+CoreSite.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", kit_lef, re.S)
    assert (float(m.group(1)), float(m.group(2))) == (row.site, row.height)
    sizes = re.findall(r"MACRO (sg13g2_\w+).*?SIZE ([\d.]+) BY ([\d.]+)", kit_lef, re.S)
    assert len(sizes) > 50
    for name, w, h in sizes:
        assert float(h) == row.height, name
        assert abs(float(w) / row.site - round(float(w) / row.site)) < 1e-6, name


def test_track_grid_equals_kit():
    tech = (pdk.stdcell() / "lef/sg13g2_tech.lef").read_text()
    def layer(name):
        b = re.search(rf"LAYER {name}\b(.*?)END {name}", tech, re.S).group(1)
        return (re.search(r"DIRECTION\s+(\w+)", b).group(1), float(re.search(r"PITCH\s+([\d.]+)", b).group(1)),
                float(re.search(r"OFFSET\s+([\d.]+)", b).group(1)))
    from fimora import rules as _r, row as _row2
    r = _row2.build(_r.load())
    assert layer("Metal1") == ("HORIZONTAL", r.ypitch, 0.0)
    assert layer("Metal2") == ("VERTICAL", r.xpitch, 0.0)


def _boxes(ly, cell, layer):
    li = ly.find_layer(*layer)
    reg = db.Region(ly.cell(cell).begin_shapes_rec(li)).merged()
    return [p.bbox() for p in reg.each()]


@pytest.mark.parametrize("cell", ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_buf_4", "sg13g2_xor2_1"])
def test_rails_wells_and_implants_equal_kit(row, kit_gds, cell):
    ly = kit_gds
    um = lambda b: tuple(round(v * ly.dbu, 3) for v in (b.left, b.bottom, b.right, b.top))
    W = round(ly.cell(cell).bbox_per_layer(ly.find_layer(189, 4)).width() * ly.dbu, 3)
    # rails: Metal1 pin shapes spanning the cell width at the bottom and top edges
    rails = [um(b) for b in _boxes(ly, cell, (8, 2)) if round(b.width() * ly.dbu, 3) == W]
    assert (0.0, row.vss[0], W, row.vss[1]) in rails
    assert (0.0, row.vdd[0], W, row.vdd[1]) in rails
    nw = [um(b) for b in _boxes(ly, cell, (31, 0))]
    assert (-row.edge_ext["NWell"], row.nwell[0], W + row.edge_ext["NWell"], row.nwell[1]) in nw
    psd_y = sorted((b[1], b[3]) for b in (um(x) for x in _boxes(ly, cell, (14, 0))))
    assert psd_y == sorted([row.psd_tap, row.psd_p])
    taps = sorted((b[1], b[3]) for b in (um(x) for x in _boxes(ly, cell, (1, 0))) if b[2] - b[0] == W)
    assert taps == [row.sub_tie, row.well_tie]
    # tap contacts one per site, centred in the site
    conts = [um(b) for b in _boxes(ly, cell, (6, 0))]
    tapc = sorted(round((b[0] + b[2]) / 2, 3) for b in conts if abs((b[1] + b[3]) / 2) < 1e-6)
    assert tapc == [round((k + 0.5) * row.site, 3) for k in range(int(round(W / row.site)))]


def test_outline_layer_equals_kit(row, kit_gds):
    b = kit_gds.cell("sg13g2_inv_1").bbox_per_layer(kit_gds.find_layer(189, 4))
    assert (b.left, b.bottom, round(b.top * kit_gds.dbu, 3)) == (0, 0, row.height)
