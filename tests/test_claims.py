import pytest

from zirc import claims, fit, measure
from zirc.measure import Point


@pytest.mark.parametrize("point, covered", [
    (Point(400, 15e-12, 1e-15), True), (Point(399.9, 15e-12, 1e-15), False), (Point(400, 14.9e-12, 1e-15), False),
    (Point(1000, 8e-12, 50e-15), True), (Point(999.9, 8e-12, 50e-15), False), (Point(1000, 7.9e-12, 50e-15), False),
    (Point(3000, 8e-12, 10e-15), True), (Point(400, 100e-12, 50.1e-15), False), (Point(400, 100e-12, 0.99e-15), False),
    (Point(50, 10e-12, 1e-15), False), (Point(500, 10e-12, 1e-15), False), (Point(2000, 10e-12, 1e-15), True),
    (Point(400, 2000e-12, 1e-15), True), (Point(400, 2000.1e-12, 1e-15), False), (Point(3000, 2001e-12, 50e-15), False),
])
def test_spef_claim_just_inside_and_past_each_edge(point, covered):
    assert claims.SPEF.covers(point) is covered


def test_default_claims_cover_their_grids():
    assert all(claims.SPEF.covers(point) for point in measure.SPEF_GRID)
    assert all(claims.SUBCKT.covers(point) for point in measure.POINTS)
    assert not claims.SUBCKT.covers(Point(49.9, 10e-12, 1e-15))
    assert not claims.SUBCKT.covers(Point(999.9, 9.9e-12, 1e-15))
    assert not claims.SUBCKT.covers(Point(50, 2000.1e-12, 1e-15))
    # the SPEF grid: 8 sources by 3 ramps by 3 loads, and 8 ps at 1000 and 3000 ohm
    assert len(measure.SPEF_GRID) == 8 * 3 * 3 + 2 * 3
    assert sorted(point.name for point in measure.POINTS if not claims.SPEF.covers(point)) == sorted(
        f"rs{source}_tr{ramp}_cl{load}" for source, ramp in ((50, 10), (50, 100), (50, 2000), (500, 10))
        for load in (1, 10, 50))
    # the slowest ramp of each claim is simulated at every source and load of the claim's grid
    for claim, sources in ((claims.SUBCKT, measure.SOURCE_OHM), (claims.SPEF, measure.SPEF_SOURCE_OHM)):
        for source in sources:
            for load in measure.LOAD_F:
                assert Point(source, claim.slowest_ramp_s, load).name in measure.BY_NAME
    assert max(point.ramp_s for point in measure.POINTS) == claims.SUBCKT.slowest_ramp_s


def test_lengths_of_a_narrowed_claim():
    short = claims.Claim("spef", 1600.0, claims.SPEF.least, reason="test")
    assert short.lengths() == [100.0, 400.0, 1600.0]
    assert short.written_lengths() == [50.0, 100.0, 200.0, 400.0, 800.0, 1600.0]
    assert claims.SPEF.lengths() == list(fit.UNSEEN_LENGTHS_UM)
    assert short.holds(1600.0, "rs400_tr15_cl1") and not short.holds(5000.0, "rs400_tr15_cl1")
    assert not short.holds(1600.0, "rs50_tr10_cl1") and not short.holds(800.0, "rs400_tr15_cl1")
    with pytest.raises(measure.MeasureError):
        short.holds(1600.0, "rs400_tr15_cl2")
    assert not short.empty() and claims.Claim("spef", 0.0, claims.SPEF.least, reason="test").empty()
    assert claims.Claim("spef", 5000.0, (), reason="test").empty()


def test_record_and_text_name_the_claim():
    record = claims.SPEF.record()
    assert record["least"] == [{"source_ohm": 400, "ramp_s": 15e-12}, {"source_ohm": 1000, "ramp_s": 8e-12}]
    assert record["judged_lengths_um"] == [100.0, 400.0, 1600.0, 5000.0]
    assert record["slowest_ramp_s"] == 2e-9
    assert ("sources of 400 ohm and more with ramps of 15 to 2000 ps or sources of 1000 ohm and more with ramps "
            "of 8 to 2000 ps") in record["text"]
    assert "loads of 1 to 50 fF and lengths up to 5000 um" in record["text"]
    empty = claims.Claim("spef", 5000.0, (), reason="misses by 9 %")
    assert empty.text() == "nothing is claimed: misses by 9 %"


def test_built_wires_have_claims():
    assert claims.of("sky130A", "tt", "met3", 0.3) == claims.DEFAULT
    with pytest.raises(claims.ClaimError):
        claims.of("nokit", "tt", "met3", 0.3)
    with pytest.raises(claims.ClaimError):
        claims.of("sky130A", "tt", "met3", 0.31)


@pytest.mark.parametrize("declared, message", [
    ({"subckt": claims.SUBCKT}, "must name each of subckt, spef once"),
    ({"subckt": claims.SUBCKT, "spef": claims.SPEF, "sdf": claims.SPEF}, "must name each of subckt, spef once"),
    ({"subckt": claims.SPEF, "spef": claims.SUBCKT}, "must name each of subckt, spef once"),
    ({"subckt": claims.SUBCKT, "spef": claims.Claim("spef", 1600.0, claims.SPEF.least)}, "gives no measured reason"),
    # no grid simulates 300 ohm, nor 12 ps
    ({"subckt": claims.SUBCKT, "spef": claims.Claim("spef", 5000.0, ((300, 15e-12),), reason="stronger drivers")},
     "starts at a source and ramp that no grid simulates"),
    ({"subckt": claims.SUBCKT, "spef": claims.Claim("spef", 5000.0, ((400, 12e-12),), reason="faster ramps")},
     "starts at a source and ramp that no grid simulates"),
])
def test_bad_declarations_fail(monkeypatch, declared, message):
    monkeypatch.setitem(claims.CLAIMS, ("sky130A", "tt", "met3", 0.30), declared)
    with pytest.raises(claims.ClaimError, match=message):
        claims.of("sky130A", "tt", "met3", 0.3)


@pytest.mark.parametrize("least", [((500, 15e-12),), ((400, 100e-12),), ((50, 10e-12),)])
def test_claims_from_simulated_drivers_pass(monkeypatch, least):
    # the same declarations as above at sources and ramps that a grid simulates
    declared = {"subckt": claims.SUBCKT, "spef": claims.Claim("spef", 5000.0, least, reason="test")}
    monkeypatch.setitem(claims.CLAIMS, ("sky130A", "tt", "met3", 0.30), declared)
    assert claims.of("sky130A", "tt", "met3", 0.3) == declared


def test_claim_edges_must_be_simulated(monkeypatch):
    narrowed = claims.Claim("spef", 5000.0, ((500, 15e-12), (2000, 8e-12)), reason="test")
    assert not claims.simulated(2000, 8e-12) and claims.simulated(500, 15e-12)
    monkeypatch.setitem(claims.CLAIMS, ("sky130A", "tt", "met3", 0.30), {"subckt": claims.SUBCKT, "spef": narrowed})
    with pytest.raises(claims.ClaimError, match="no grid simulates"):
        claims.of("sky130A", "tt", "met3", 0.3)


def test_claim_must_end_at_a_simulated_ramp(monkeypatch):
    slow = claims.Claim("spef", 5000.0, claims.SPEF.least, slowest_ramp_s=1e-9, reason="test")
    monkeypatch.setitem(claims.CLAIMS, ("sky130A", "tt", "met3", 0.30), {"subckt": claims.SUBCKT, "spef": slow})
    with pytest.raises(claims.ClaimError, match="ends at a ramp"):
        claims.of("sky130A", "tt", "met3", 0.3)
    shorter = claims.Claim("spef", 5000.0, claims.SPEF.least, slowest_ramp_s=100e-12, reason="test")
    assert shorter.covers(Point(400, 100e-12, 1e-15)) and not shorter.covers(Point(400, 2000e-12, 1e-15))
    assert "ramps of 15 to 100 ps" in shorter.text()


def test_narrowed_claim_with_reason_is_left_out():
    short = claims.Claim("spef", 1600.0, claims.SPEF.least, reason="5000 um misses by 6 % at 400 ohm")
    declared = {"subckt": claims.SUBCKT, "spef": short}
    assert claims.left_out(declared) == [("spef", claims.SPEF, short)]
    assert claims.left_out(claims.DEFAULT) == []
