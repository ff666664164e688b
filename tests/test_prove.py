import math

import pytest

from zirc import claims, decks, fit, measure, prove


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


def test_written_errors_by_hand():
    proof = {"subckt_elmore_s": 1.01e-12, "elmore_expected_s": 1e-12, "subckt_alpha_beta": (0.98, 1.03),
             "lowfreq_expected": 1.0}
    errors = prove.written_errors(proof, "subckt")
    assert errors == pytest.approx({"elmore": 1.0, "alpha": -2.0, "beta": 3.0}, rel=1e-9, abs=0)


def proof(**changes):
    grid = {point.name: (50e-12, 30e-12) for point in measure.POINTS}
    base = {"reference_grid": grid, "subckt_grid": dict(grid), "spef_grid": dict(grid), "elmore_expected_s": 1e-12,
            "subckt_elmore_s": 1e-12, "spef_elmore_s": 1e-12, "lowfreq_expected": 1.0,
            "subckt_alpha_beta": (1.0, 1.0), "spef_alpha_beta": (1.0, 1.0),
            "subckt_step_check": [["rs50_tr10_cl1", "delay", "ps", 0.01], ["rs1000_tr8_cl1", "slew", "pct", 0.02]],
            "spef_step_check": [["rs400_tr15_cl1", "delay", "ps", 0.01], ["rs1000_tr8_cl1", "slew", "pct", 0.02]]}
    base.update(changes)
    return base


def every_length(**changes):
    # changes at 400 um
    return {length: proof(**changes) if length == 400.0 else proof() for length in fit.UNSEEN_LENGTHS_UM}


def moved(form, name, values):
    return {f"{form}_grid": dict(proof()[f"{form}_grid"], **{name: values})}


POINT = measure.GRID[0].name


def test_verdict_of_a_form_that_holds():
    assert prove.verdict(every_length(), claims.SUBCKT) is None
    assert prove.verdict(every_length(), claims.SPEF) is None


@pytest.mark.parametrize("changes, passes", [
    ({"subckt_elmore_s": 1.0099e-12}, True), ({"subckt_elmore_s": 1.0101e-12}, False),
    ({"subckt_elmore_s": 0.9901e-12}, True), ({"subckt_elmore_s": 0.9899e-12}, False),
    ({"subckt_alpha_beta": (1.0099, 1.0)}, True), ({"subckt_alpha_beta": (1.0101, 1.0)}, False),
    ({"subckt_alpha_beta": (1.0, 0.9901)}, True), ({"subckt_alpha_beta": (1.0, 0.9899)}, False),
    # 5 % of 50 ps and 2 ps of 30 ps
    (moved("subckt", POINT, (52.45e-12, 30e-12)), True), (moved("subckt", POINT, (52.55e-12, 30e-12)), False),
    (moved("subckt", POINT, (47.55e-12, 30e-12)), True), (moved("subckt", POINT, (47.45e-12, 30e-12)), False),
    (moved("subckt", POINT, (50e-12, 31.99e-12)), True), (moved("subckt", POINT, (50e-12, 32.01e-12)), False),
    (moved("subckt", POINT, (50e-12, 28.01e-12)), True), (moved("subckt", POINT, (50e-12, 27.99e-12)), False),
])
def test_verdict_just_inside_and_past_each_bound(changes, passes):
    got = prove.verdict(every_length(**changes), claims.SUBCKT)
    assert (got is None) == passes
    assert prove.verdict(every_length(**changes), claims.SPEF) is None


def test_spef_is_judged_at_its_claimed_points_only():
    # 50 ohm and 10 ps lie outside the SPEF claim, 400 ohm and 15 ps inside, 2000 ohm and 10 ps inside
    for name, judged in (("rs50_tr10_cl1", False), ("rs500_tr10_cl50", False), ("rs400_tr15_cl1", True),
                         ("rs2000_tr10_cl10", True), ("rs3000_tr8_cl50", True)):
        got = prove.verdict(every_length(**moved("spef", name, (50e-12, 40e-12))), claims.SPEF)
        assert (got is not None) == judged, name
        if judged:
            assert got["worst"] == f"l400 {name} slew"


def test_narrowed_length_is_not_judged():
    short = claims.Claim("spef", 1600.0, claims.SPEF.least, reason="test")
    proofs = every_length()
    proofs[5000.0] = proof(**moved("spef", "rs400_tr15_cl1", (50e-12, 40e-12)))
    assert prove.verdict(proofs, short) is None
    assert prove.verdict(proofs, claims.SPEF)["worst"] == "l5000 rs400_tr15_cl1 slew"
    assert prove.left_out_worst(proofs, claims.SPEF, short) == {
        "points": 174, "worst": "l5000 rs400_tr15_cl1 slew", "error": pytest.approx(10.0, rel=1e-9), "unit": "ps"}


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_left_out_worst_against_its_bound_in_both_orders(order):
    # 8 % of 50 ps delay is 1.6 times its bound, 4 ps of 30 ps slew 2 times: the larger number is not the worst
    short = claims.Claim("spef", 1600.0, claims.SPEF.least, reason="test")
    # the rows come in name order
    first, last = "rs3000_tr8_cl50", "rs400_tr15_cl1"
    assert sorted([first, last]) == [first, last]
    slewed, slow = (first, last) if order == "worst first" else (last, first)
    grid = dict(proof()["spef_grid"], **{slewed: (50e-12, 34e-12), slow: (54e-12, 30e-12)})
    proofs = every_length()
    proofs[5000.0] = proof(spef_grid=grid)
    assert prove.left_out_worst(proofs, claims.SPEF, short) == {
        "points": 174, "worst": f"l5000 {slewed} slew", "error": pytest.approx(4.0, rel=1e-9), "unit": "ps"}


def test_left_out_of_an_unchanged_claim_fails():
    with pytest.raises(prove.ProofError):
        prove.left_out_worst(every_length(), claims.SPEF, claims.SPEF)


def test_missing_claimed_length_fails():
    proofs = every_length()
    del proofs[1600.0]
    with pytest.raises(prove.ProofError):
        prove.verdict(proofs, claims.SUBCKT)


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_verdict_picks_the_worst_against_its_bound_in_both_orders(order):
    # 6 % of 50 ps is 1.2 times its bound, 3 ps of 30 ps 1.5 times, 1.3 % of Elmore 1.3 times
    slow = proof(**moved("subckt", POINT, (53e-12, 30e-12)))
    slewed = proof(**moved("subckt", POINT, (50e-12, 33e-12)), subckt_elmore_s=1.013e-12)
    proofs = every_length()
    proofs[100.0], proofs[5000.0] = (slewed, slow) if order == "worst first" else (slow, slewed)
    got = prove.verdict(proofs, claims.SUBCKT)
    length = "l100" if order == "worst first" else "l5000"
    assert got == {"misses": 3, "worst": f"{length} {POINT} slew", "error": pytest.approx(3.0, rel=1e-9), "unit": "ps"}


def test_verdict_of_a_garbled_proof_fails():
    grid = dict(proof()["subckt_grid"])
    del grid[POINT]
    with pytest.raises(measure.MeasureError):
        prove.verdict(every_length(subckt_grid=grid), claims.SUBCKT)
    # a proof without its model's grid, and one without its Elmore delay
    with pytest.raises(KeyError, match="subckt_grid"):
        prove.verdict(every_length() | {400.0: {"reference_grid": proof()["reference_grid"]}}, claims.SUBCKT)
    without = proof()
    del without["subckt_elmore_s"]
    with pytest.raises(KeyError, match="subckt_elmore_s"):
        prove.verdict(every_length() | {400.0: without}, claims.SUBCKT)
    unknown = dict(proof()["reference_grid"], rs1_tr1_cl1=(1e-12, 1e-12))
    with pytest.raises(measure.MeasureError):
        prove.verdict(every_length(reference_grid=unknown, subckt_grid=unknown), claims.SUBCKT)


def test_cells_without_end_capacitance_by_second_simulation(tmp_path):
    # a ladder with end capacitors, taken off by the wrapper, against the same ladder built without them
    length, c_end = 100.0, 0.78e-15
    with_ends = decks.pi_ladder("ended", 20, 0.9 * length, 0.6e-12 * length, 85e-18 * length, c_end=c_end)
    bare = decks.pi_ladder("bare", 20, 0.9 * length, 0.6e-12 * length, 85e-18 * length)
    (tmp_path / "ended.sp").write_text(with_ends + prove.without_end_capacitance("ended", c_end))
    (tmp_path / "bare.sp").write_text(bare)
    frequency = prove.lowfreq_frequency(0.9, 85e-18, 0.6e-12, length)
    ended_file, bare_file = str(tmp_path / "ended.sp"), str(tmp_path / "bare.sp")
    cells = measure.lowfreq_alpha_beta(ended_file, "cells", tmp_path / "cells", frequency, length)
    ended = measure.lowfreq_alpha_beta(ended_file, "ended", tmp_path / "ended", frequency, length)
    want = measure.lowfreq_alpha_beta(bare_file, "bare", tmp_path / "bare", frequency, length)
    assert cells == pytest.approx(want, rel=1e-9, abs=0)
    # the end capacitors alone move alpha by more than the bound at this length
    assert abs(ended[0] / want[0] - 1) * 100 > prove.LOWFREQ_BOUND_PCT


def test_left_out_without_a_proof_at_a_default_length_fails():
    # the narrowed claim ends at 1600 um; the default's 5000 um holds the points it leaves
    short = claims.Claim("spef", 1600.0, claims.SPEF.least, reason="test")
    proofs = every_length()
    del proofs[5000.0]
    with pytest.raises(prove.ProofError, match="no proof at 5000 um"):
        prove.left_out_worst(proofs, claims.SPEF, short)
