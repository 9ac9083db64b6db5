"""SPICE proofs of the PLL/TDC cells on their CDL (fimora/proofs.py), kit models at typ unless
a test says otherwise. Fast checks of function run always; the long benches (binary searches,
rings, sweeps, three corners) are marked slow."""
import pytest

from fimora import bench, cells, proofs


@pytest.mark.parametrize("name", list(proofs.BUFFERS))
def test_buffer_function_and_rise_fall_beside_the_kit(name):
    """CDL bench: A -> X follows, and rise/fall closer than the kit peer's on the same bench."""
    r = proofs.buffer_cell(name)
    assert r["truth_ok"]
    assert r["mismatch_pct"] < 3 and r["mismatch_pct"] < r["kit_mismatch_pct"], r


@pytest.mark.slow
@pytest.mark.parametrize("name", [n for n in cells.names() if cells.get(n).matched])
def test_matched_cell_rise_equals_fall_after_extraction(name):
    """The generated layout, Magic-extracted (R and C), FO4 of extracted copies, 50 ps slew, typ:
    |rise - fall| <= 1 % of the mean (issue 3's target), at the committed kp."""
    from fimora import balance
    rise, fall = balance.extracted_rise_fall(name, *proofs.extracted_netlist(name))
    assert abs(rise - fall) / ((rise + fall) / 2) <= 0.01, (name, rise, fall)


def test_maj3_truth_table_and_arcs():
    r = proofs.maj3()
    assert r["truth_ok"]
    d = r["arcs"]
    assert set(d) == {"A", "B", "C"} and all(20 < v < 300 for pair in d.values() for v in pair), d


@pytest.mark.parametrize("name", ["xorpd_x1", "xorpd_x2"])
def test_xorpd_truth_table(name):
    tt = bench.truth_table(cells.get(name))
    assert all(sim == exp for row in tt.values() for sim, exp in row.values()), tt


@pytest.mark.slow
@pytest.mark.parametrize("name", ["xorpd_x1", "xorpd_x2"])
def test_xorpd_symmetric_and_matched(name):
    r = proofs.xorpd(name)
    assert r["ab_asym_ps"] < 0.5                 # every A arc has a B twin of the same delay
    assert r["mismatch_pct"] < 0.6 * r["kit_mismatch_pct"]
    # the balanced arc (A with B = 0) is rise = fall
    rise, fall = r["arcs"]["A|B=0"]
    assert abs(rise - fall) / ((rise + fall) / 2) < 0.03


@pytest.mark.parametrize("name", ["dcostg_x1", "dcostg_x2", "dcostg_x4"])
def test_dcostg_drives_when_enabled_and_floats_when_not(name):
    r = proofs.highz(name)
    assert r["truth_ok"]
    assert r["hz_leak_na"] < 50                  # EN = 0: only leakage flows into Y


@pytest.mark.slow
def test_dcostg_ring_frequency_follows_enabled_stages():
    r = proofs.dcostg("dcostg_x1")
    f = [r["ring_mhz"][f"{k} of 3 enabled"] for k in (1, 2, 3)]
    assert f[0] < f[1] < f[2]
    # on the CDL, beside einvn_2 (rise = fall itself is tested on the extracted layout, where kp is set)
    assert r["mismatch_pct"] < 0.3 * r["kit_mismatch_pct"] and r["kit_mismatch_pct"] > 10


def test_dcocap_binary_weighted():
    r = proofs.dcocap_capacitance()
    assert r["dcocap_x1"]["c_sw_ff"] > 0.5
    assert abs(r["dcocap_x2"]["ratio"] - 2) < 0.06
    assert abs(r["dcocap_x4"]["ratio"] - 4) < 0.12


@pytest.mark.slow
def test_dcocap_frequency_steps():
    r = proofs.dcocap()["cells"]
    steps = [r[n]["step_mhz"] for n in ("dcocap_x1", "dcocap_x2", "dcocap_x4")]
    assert 0 < steps[0] < steps[1] < steps[2]


def test_vernier_step_typ():
    r = proofs.vernier(("typ",))["typ"]
    assert 0.5 < r["step_ps"] <= 8


@pytest.mark.slow
def test_vernier_step_all_corners_extracted():
    """The designed step holds on the extracted layouts (same footprint, same devices) at every corner."""
    r = proofs.vernier(extracted=True)
    for co in ("typ", "slow", "fast"):
        assert 0.5 < r[co]["step_ps"] <= 8, (co, r[co])
        assert r[co]["step_rise_ps"] > 0 and r[co]["step_fall_ps"] > 0, (co, r[co])
    from fimora.cells.charspec import _width          # the generated GDS's outline (vernier made them)
    assert _width("tdc_vfast") == _width("tdc_vslow")


def test_flops_are_ff():
    for name in ("tdc_samp", "bbpd_x1"):
        c = cells.get(name)
        assert c.kind == "sequential" and c.ff["clocked_on"] == c.clock and c.verilog_body


@pytest.mark.slow
def test_tdc_samp_setup_symmetric_and_window_small():
    r = proofs.flop_cell("tdc_samp")
    assert abs(r["setup_rise"] - r["setup_fall"]) < 5
    k = proofs.flop_kit()
    assert abs(k["setup_rise"] - 117.9) < 5 and abs(k["setup_fall"] - 118.2) < 5   # the bench reads the kit right
    assert r["window_rise"] < k["window_rise"]


@pytest.mark.slow
def test_bbpd_decides_by_sign_of_offset():
    r = proofs.bbpd()
    rows = {off: q for off, q, _t in r["sweep"]}
    assert all(rows[o] == 1 for o in rows if o >= 20) and all(rows[o] == 0 for o in rows if o <= -20)


@pytest.mark.slow
def test_pfd_has_no_dead_zone():
    r = proofs.pfd()
    assert r["dead_zone_ps"] == 0
    lo, hi = r["gain_small"]
    assert 0.7 < lo and hi < 1.5
    assert r["zero_peak_v"] > 0.9 * 1.2          # full-swing reset pulses at zero error
