import math

import pytest

from zirc import measure, prove


def test_elmore_expected_by_hand():
    # 1 ohm/um, 1 fF/um, 100 um and 2 fF of end capacitance: 100 * 100e-15 / 2 + 100 * 1e-15
    assert prove.elmore_expected(1.0, 1e-15, 2e-15, 100.0) == pytest.approx(5e-12 + 1e-13, rel=1e-12, abs=0)


def test_lowfreq_expected_by_hand():
    frequency = 1e9
    want = math.sqrt(2 * math.pi * 1e9 * 0.5 * 80e-18 / 2)
    assert prove.lowfreq_expected(0.5, 80e-18, frequency) == pytest.approx(want, rel=1e-12, abs=0)


def test_lowfreq_frequency_keeps_both_limits():
    r, c, l = 0.9, 85e-18, 0.6e-12
    short = prove.lowfreq_frequency(r, c, l, 100.0)
    long = prove.lowfreq_frequency(r, c, l, 5000.0)
    assert 2 * math.pi * short * l / r == pytest.approx(prove.LOWFREQ_RATIO, rel=1e-12, abs=0)
    assert 2 * math.pi * long * l / r < prove.LOWFREQ_RATIO
    assert math.sqrt(2 * math.pi * long * r * c) * 5000.0 == pytest.approx(prove.LOWFREQ_GAMMA_L, rel=1e-12, abs=0)


def test_validity_from_closed_form():
    valid = prove.validity(0.9, 0.6e-12, 85e-18)
    assert valid["fsep_hz"] == pytest.approx(0.09545 * 0.9 / (2 * math.pi * 0.6e-12), abs=0)
    assert valid["z0_ohm"] == pytest.approx(math.sqrt(0.6e-12 / 85e-18), abs=0)
    # beta over alpha of the line at the separation frequency is 1.10
    omega = 2 * math.pi * valid["fsep_hz"]
    gamma = (1j * omega * 85e-18 * (0.9 + 1j * omega * 0.6e-12)) ** 0.5
    assert gamma.imag / gamma.real == pytest.approx(1.10, rel=1e-4, abs=0)


def test_inside_just_past_each_edge():
    valid = {"source_min_ohm": 100.0, "ramp_min_s": 50e-12}
    assert prove.inside(measure.Point(100.0, 50e-12, 1e-15), valid)
    assert not prove.inside(measure.Point(99.9, 50e-12, 1e-15), valid)
    assert not prove.inside(measure.Point(100.0, 49.9e-12, 1e-15), valid)
    assert not prove.inside(measure.Point(99.9, 49.9e-12, 1e-15), valid)


def test_written_errors_by_hand():
    proof = {"subckt_elmore_s": 1.01e-12, "elmore_expected_s": 1e-12, "subckt_alpha_beta": (0.98, 1.03),
             "lowfreq_expected": 1.0}
    errors = prove.written_errors(proof, "subckt")
    assert errors == pytest.approx({"elmore": 1.0, "alpha": -2.0, "beta": 3.0}, rel=1e-9, abs=0)


def proof(**changes):
    grid = {point.name: (50e-12, 30e-12) for point in measure.GRID}
    base = {"reference_grid": grid, "subckt_grid": dict(grid), "spef_grid": dict(grid), "elmore_expected_s": 1e-12,
            "subckt_elmore_s": 1e-12, "spef_elmore_s": 1e-12, "lowfreq_expected": 1.0,
            "subckt_alpha_beta": (1.0, 1.0), "spef_alpha_beta": (1.0, 1.0)}
    base.update(changes)
    return base


POINT = measure.GRID[0].name


def test_verdict_of_a_form_that_holds():
    assert prove.verdict({100.0: proof(), 400.0: proof()}, "subckt") is None


@pytest.mark.parametrize("changes, passes", [
    ({"subckt_elmore_s": 1.0099e-12}, True), ({"subckt_elmore_s": 1.0101e-12}, False),
    ({"subckt_elmore_s": 0.9901e-12}, True), ({"subckt_elmore_s": 0.9899e-12}, False),
    ({"subckt_alpha_beta": (1.0099, 1.0)}, True), ({"subckt_alpha_beta": (1.0101, 1.0)}, False),
    ({"subckt_alpha_beta": (1.0, 0.9901)}, True), ({"subckt_alpha_beta": (1.0, 0.9899)}, False),
    # 5 % of 50 ps and 2 ps of 30 ps
    ({"subckt_grid": {POINT: (52.45e-12, 30e-12)}}, True), ({"subckt_grid": {POINT: (52.55e-12, 30e-12)}}, False),
    ({"subckt_grid": {POINT: (47.55e-12, 30e-12)}}, True), ({"subckt_grid": {POINT: (47.45e-12, 30e-12)}}, False),
    ({"subckt_grid": {POINT: (50e-12, 31.99e-12)}}, True), ({"subckt_grid": {POINT: (50e-12, 32.01e-12)}}, False),
    ({"subckt_grid": {POINT: (50e-12, 28.01e-12)}}, True), ({"subckt_grid": {POINT: (50e-12, 27.99e-12)}}, False),
])
def test_verdict_just_inside_and_past_each_bound(changes, passes):
    if "subckt_grid" in changes:
        changes = {"subckt_grid": dict(proof()["subckt_grid"], **changes["subckt_grid"])}
    got = prove.verdict({400.0: proof(**changes)}, "subckt")
    assert (got is None) == passes
    assert prove.verdict({400.0: proof(**changes)}, "spef") is None


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_verdict_picks_the_worst_against_its_bound_in_both_orders(order):
    # 6 % of 50 ps is 1.2 times its bound, 3 ps of 30 ps 1.5 times, 1.3 % of Elmore 1.3 times
    grid = dict(proof()["subckt_grid"])
    slow = proof(subckt_grid=dict(grid, **{POINT: (53e-12, 30e-12)}))
    slewed = proof(subckt_grid=dict(grid, **{POINT: (50e-12, 33e-12)}), subckt_elmore_s=1.013e-12)
    proofs = {100.0: slewed, 5000.0: slow} if order == "worst first" else {100.0: slow, 5000.0: slewed}
    got = prove.verdict(proofs, "subckt")
    length = "l100" if order == "worst first" else "l5000"
    assert got == {"misses": 3, "worst": f"{length} {POINT} slew", "error": pytest.approx(3.0, rel=1e-9), "unit": "ps"}


def test_verdict_of_a_garbled_proof_fails():
    grid = dict(proof()["subckt_grid"])
    del grid[POINT]
    with pytest.raises(measure.MeasureError):
        prove.verdict({400.0: proof(subckt_grid=grid)}, "subckt")
    with pytest.raises(KeyError):
        prove.verdict({400.0: {"reference_grid": grid}}, "subckt")
