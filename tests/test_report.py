import math

import pytest

from zirc import claims, fit, measure, propagation, report
from test_prove import every_length


def test_print_figures(capsys):
    report.print_figures({"b_pct": 1.5, "a_ps": 0.25})
    assert capsys.readouterr().out == "a_ps = 0.25\nb_pct = 1.5\n"


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "1.0"])
def test_print_figures_refuses_bad_values(value):
    with pytest.raises(report.ReportError):
        report.print_figures({"x": value})


def test_label():
    assert report.label("met3", 0.30) == "met3_w0.3"
    assert report.label("met1", 0.14, 5000.0) == "met1_w0.14_l5000"


def rows(errors, claimed=True):
    return [{"wire": f"met1_w0.14_l{length}", "form": "spef", "quantity": "slew", "kind": "ps", "error": error,
             "claimed": claimed, "run": "2026-12-21 822648b"} for length, error in errors]


@pytest.mark.parametrize("order", [[(100, 0.5), (5000, 1.5)], [(5000, 1.5), (100, 0.5)]])
def test_summary_worst_in_both_orders(order):
    table = report.summary(rows(order) + rows([(400, 3.0)], claimed=False))
    line = table.iloc[0]
    assert (line["wire"], line["all_points"], line["worst_all"]) == ("met1_w0.14", 3, 3.0)
    assert (line["claimed_points"], line["worst_claimed"]) == (2, 1.5)


def test_unclaimed_misses_just_past_the_bound():
    found = rows([(100, 2.0), (400, 2.001)], claimed=False) + rows([(1600, 2.5)])
    assert [row["error"] for row in report.unclaimed_misses(found)] == [2.001]


def test_inductance_figure_is_the_field_check_at_its_point():
    assert report.inductance_figure({("met1", 0.14): {"inductance_error_pct": -2.5},
                                     ("met3", 0.3): {"inductance_error_pct": 7.0}}, ("met1", 0.14)) == 2.5
    with pytest.raises(report.ReportError, match="was not run"):
        report.inductance_figure({("met3", 0.3): {"inductance_error_pct": 1.0}}, ("met1", 0.14))
    # each kit has its own point, the thin layer at its least width
    fields = {("met1", 0.14): {"inductance_error_pct": 1.0}, ("Metal1", 0.16): {"inductance_error_pct": -3.0}}
    assert report.inductance_figure(fields, ("Metal1", 0.16)) == 3.0
    assert report.inductance_figure(fields, ("met1", 0.14)) == 1.0
    with pytest.raises(report.ReportError, match="the inductance check point met3_w0.3 was not run"):
        report.inductance_figure(fields, ("met3", 0.3))


def results_with(proofs, highfreq=0.1):
    # one point with a delay under 40 ps and a slew over it, so that both kinds are judged
    proofs = {length: dict(proof, **{key: dict(proof[key], rs3000_tr100_cl50=(30e-12, 50e-12))
                                     for key in ("reference_grid", "subckt_grid", "spef_grid")})
              for length, proof in proofs.items()}
    fines = {("met1", 0.14, length): {"highfreq": {"length_um": length, "alpha_deck": 1.0, "alpha_line": 1.0,
                                                    "error_pct": highfreq}}
             for length in fit.FIT_LENGTHS_UM}
    fines.update({("met1", 0.14, length): {"step_check": [["rs50_tr10_cl1", "delay", "ps", 0.01],
                                                           ["rs1000_tr8_cl1", "slew", "pct", 0.02]],
                                            "section_check": [["rs50_tr10_cl1", "slew", "ps", 0.03],
                                                              ["rs1000_tr8_cl1", "delay", "pct", 0.04]]}
                  for length in fit.UNSEEN_LENGTHS_UM})
    return {"kit": "sky130A", "corner": "tt", "wires": [("met1", 0.14)], "inductance_point": ("met1", 0.14),
            "fine": fines,
            "field": {("met1", 0.14): {"inductance_error_pct": 2.0}},
            "study": {("met1", 0.14): study()},
            "prove": {("met1", 0.14, length): proof for length, proof in proofs.items()}}


def study(separation_hz=20e9, formula_err_pct=0.5, continuity_pct=1e-5, z0_ohm=50.0):
    return {"separation_hz": separation_hz, "formula_hz": separation_hz / (1 + formula_err_pct / 100),
            "formula_err_pct": formula_err_pct, "reactance_hz": 2e11, "reactance_from": "study lines",
            "z0_ohm": z0_ohm, "validity": propagation.validity(separation_hz, z0_ohm, 1e-15),
            "continuity_pct": continuity_pct, "network_err_pct": 0.01, "return_path": propagation.RETURN_PATH}


def test_figures_judge_claimed_points_only(monkeypatch):
    proofs = every_length()
    # 3 ps of slew at 50 ohm lies outside the SPEF claim; 1 ps at 400 ohm inside it
    grid = dict(proofs[400.0]["spef_grid"], rs50_tr10_cl1=(50e-12, 33e-12), rs400_tr15_cl1=(50e-12, 31e-12))
    proofs[400.0] = dict(proofs[400.0], spef_grid=grid)
    figures = report.wires_figures(results_with(proofs))[0]
    assert figures["unseen_slew_err_ps"] == pytest.approx(1.0, rel=1e-9)
    assert figures["highfreq_alpha_err_pct"] == pytest.approx(0.1, rel=1e-12)

    # a SPEF claim narrowed to 1600 um leaves the Elmore miss of its 5000 um ladder unjudged
    proofs[5000.0] = dict(proofs[5000.0], spef_elmore_s=1.5e-12)
    assert report.wires_figures(results_with(proofs))[0]["elmore_err_pct"] == pytest.approx(50.0, rel=1e-9)
    short = claims.Claim("spef", 1600.0, claims.SPEF.least, reason="test")
    monkeypatch.setitem(claims.CLAIMS, ("sky130A", "tt", "met1", 0.14), {"subckt": claims.SUBCKT, "spef": short})
    assert report.wires_figures(results_with(proofs))[0]["elmore_err_pct"] == pytest.approx(0.0, abs=1e-12)


def test_highfreq_figure_needs_a_short_enough_deck():
    results = results_with(every_length())
    for fine in results["fine"].values():
        fine["highfreq"] = None
    with pytest.raises(report.ReportError, match="short enough"):
        report.wires_figures(results)


def test_write_csv_of_an_empty_table_needs_its_columns(tmp_path):
    path = report.write_csv(tmp_path / "t" / "empty.csv", [], ["kit", "wire"])
    assert path.read_text() == "kit,wire\n"
    with pytest.raises(report.ReportError):
        report.write_csv(tmp_path / "none.csv", [])


@pytest.mark.parametrize("order", [1, -1])
def test_step_figures_pick_the_worst_of_each_kind_in_both_orders(order):
    results = results_with(every_length())
    rows = [["rs50_tr10_cl1", "delay", "ps", 0.05], ["rs400_tr15_cl1", "slew", "ps", 0.15],
            ["rs1000_tr8_cl1", "slew", "pct", 0.3], ["rs1000_tr8_cl1", "delay", "pct", 0.1]]
    results["fine"][("met1", 0.14, 1600.0)]["step_check"] = rows[::order]
    figures = report.wires_figures(results)[0]
    assert (figures["grid_step_err_ps"], figures["grid_step_err_pct"]) == (0.15, 0.3)


@pytest.mark.parametrize("order", [1, -1])
def test_step_figures_take_the_model_decks_in_both_orders(order):
    # the worst movement in ps lies in the SPEF deck, that in percent in the fine deck
    results = results_with(every_length())
    fine = [["rs1000_tr8_cl1", "slew", "pct", 0.3], ["rs50_tr10_cl1", "delay", "ps", 0.05]]
    spef = [["rs400_tr15_cl1", "delay", "ps", 0.17], ["rs1000_tr8_cl1", "slew", "pct", 0.2]]
    results["fine"][("met1", 0.14, 400.0)]["step_check"] = fine[::order]
    results["prove"][("met1", 0.14, 1600.0)]["spef_step_check"] = spef[::order]
    figures = report.wires_figures(results)[0]
    assert (figures["grid_step_err_ps"], figures["grid_step_err_pct"]) == (0.17, 0.3)
    worst = report.step_worst(report.step_rows(results))
    assert worst == [("fine decks", "pct", "met1_w0.14_l400 fine rs1000_tr8_cl1 slew", 0.3),
                     ("fine decks", "ps", "met1_w0.14_l400 fine rs50_tr10_cl1 delay", 0.05),
                     ("model decks", "pct", "met1_w0.14_l1600 spef rs1000_tr8_cl1 slew", 0.2),
                     ("model decks", "ps", "met1_w0.14_l1600 spef rs400_tr15_cl1 delay", 0.17)]


@pytest.mark.parametrize("deck", ["fine", "subckt", "spef"])
def test_step_figures_need_every_unseen_deck(deck):
    results = results_with(every_length())
    if deck == "fine":
        del results["fine"][("met1", 0.14, 5000.0)]["step_check"]
    else:
        del results["prove"][("met1", 0.14, 5000.0)][f"{deck}_step_check"]
    with pytest.raises(report.ReportError, match=f"the {deck} deck of met1_w0.14_l5000 has no step check"):
        report.wires_figures(results)


def test_step_figures_need_both_kinds():
    results = results_with(every_length())
    for length in fit.UNSEEN_LENGTHS_UM:
        results["fine"][("met1", 0.14, length)]["step_check"] = [["rs50_tr10_cl1", "delay", "ps", 0.01]]
        for form in claims.FORMATS:
            results["prove"][("met1", 0.14, length)][f"{form}_step_check"] = [["rs50_tr10_cl1", "delay", "ps", 0.01]]
    with pytest.raises(report.ReportError, match="judged in pct"):
        report.wires_figures(results)


def test_step_misses_just_past_a_tenth_of_the_bound():
    rows = [{"label": "a", "point": "p", "quantity": "delay", "kind": kind, "error": error}
            for kind, error in (("ps", 0.2), ("ps", 0.2001), ("pct", 0.5), ("pct", 0.5001))]
    assert [(row["kind"], row["error"]) for row in report.step_misses(rows)] == [("ps", 0.2001), ("pct", 0.5001)]


def study_row(wire, formula_err_pct, continuity_pct):
    return {"wire": wire, "formula_err_pct": formula_err_pct, "continuity_pct": continuity_pct,
            "separation_hz": 2e10, "reactance_hz": 2e11}


@pytest.mark.parametrize("order", [(0.5, -1.5), (-1.5, 0.5)])
def test_study_figures_take_the_worst_in_both_orders(order):
    rows = [study_row("met1_w0.14", order[0], 1e-5), study_row("met3_w0.3", order[1], 2e-5)]
    figures = report.study_figures(rows)
    assert figures["fsep_formula_err_pct"] == 1.5
    assert figures["study_continuity_err_pct"] == 2e-5
    assert figures["fsep_met1_w0p14_ghz"] == 20.0 and figures["reactance_met3_w0p3_ghz"] == 200.0


def test_wire_without_a_study_fails():
    results = results_with(every_length())
    results["study"] = {}
    with pytest.raises(report.ReportError, match="no propagation study"):
        report.study_rows(results)


def test_garbled_study_fails():
    with pytest.raises(report.ReportError):
        report.study_figures([])
    with pytest.raises(measure.MeasureError):
        report.study_figures([study_row("met1_w0.14", math.nan, 1e-5)])


@pytest.mark.parametrize("inside_error, outside_error", [(1.9, 9.0), (9.0, 1.9)])
def test_validity_figure_judges_the_points_inside_only(inside_error, outside_error):
    proofs = every_length()
    # 500 ohm lies inside a range from 450 ohm (10 ps is over 7 times 400 um at 1 fs/um), 50 ohm and 10 ps outside it
    grid = dict(proofs[400.0]["spef_grid"], rs500_tr10_cl1=(50e-12, 30e-12 + inside_error * 1e-12),
                rs50_tr10_cl1=(50e-12, 30e-12 + outside_error * 1e-12))
    reference = dict(proofs[400.0]["reference_grid"], rs500_tr10_cl1=(50e-12, 30e-12), rs50_tr10_cl1=(50e-12, 30e-12))
    proofs[400.0] = dict(proofs[400.0], spef_grid=grid, reference_grid=reference)
    results = results_with(proofs)
    rows = report.validity_rows(results, report.unseen_rows(results))
    label, ratio = report.validity_figure(rows)
    assert label == "met1_w0.14_l400 rs500_tr10_cl1 slew"
    assert ratio == pytest.approx(inside_error / 2, rel=1e-6)
    outside = [row for row in rows if not row["inside"]]
    assert {row["point"] for row in outside if row["ratio"] > 1} == ({"rs50_tr10_cl1"} if outside_error > 2 else set())


def test_validity_figure_without_a_point_inside_fails():
    rows = [{"wire": "met1_w0.14_l100", "point": "rs50_tr10_cl1", "quantity": "delay", "ratio": 0.1, "inside": False}]
    with pytest.raises(report.ReportError, match="inside"):
        report.validity_figure(rows)


@pytest.mark.parametrize("order", [1, -1])
def test_section_figures_pick_the_worst_of_each_kind_in_both_orders(order):
    # the step check's rows of the same deck stay apart
    results = results_with(every_length())
    rows = [["rs50_tr10_cl1", "delay", "ps", 0.05], ["rs400_tr15_cl1", "slew", "ps", 0.12],
            ["rs1000_tr8_cl1", "slew", "pct", 0.25], ["rs1000_tr8_cl1", "delay", "pct", 0.1]]
    results["fine"][("met1", 0.14, 5000.0)]["section_check"] = rows[::order]
    results["fine"][("met1", 0.14, 400.0)]["step_check"] = [["rs50_tr10_cl1", "delay", "ps", 0.18],
                                                            ["rs1000_tr8_cl1", "slew", "pct", 0.4]]
    figures = report.wires_figures(results)[0]
    assert (figures["grid_sections_err_ps"], figures["grid_sections_err_pct"]) == (0.12, 0.25)
    assert (figures["grid_step_err_ps"], figures["grid_step_err_pct"]) == (0.18, 0.4)
    assert report.step_worst(report.section_rows(results)) == [
        ("fine decks", "pct", "met1_w0.14_l5000 fine rs1000_tr8_cl1 slew", 0.25),
        ("fine decks", "ps", "met1_w0.14_l5000 fine rs400_tr15_cl1 slew", 0.12)]


def test_section_figures_need_every_unseen_deck():
    results = results_with(every_length())
    del results["fine"][("met1", 0.14, 1600.0)]["section_check"]
    with pytest.raises(report.ReportError, match="the fine deck of met1_w0.14_l1600 has no section check"):
        report.wires_figures(results)


def test_section_figures_need_both_kinds():
    results = results_with(every_length())
    for length in fit.UNSEEN_LENGTHS_UM:
        results["fine"][("met1", 0.14, length)]["section_check"] = [["rs1000_tr8_cl1", "delay", "pct", 0.01]]
    with pytest.raises(report.ReportError, match="no section-check point is judged in ps"):
        report.wires_figures(results)


def test_section_misses_just_past_a_tenth_of_the_bound():
    results = results_with(every_length())
    results["fine"][("met1", 0.14, 100.0)]["section_check"] = [
        ["rs50_tr10_cl1", "delay", "ps", 0.2], ["rs50_tr10_cl1", "slew", "ps", 0.2001],
        ["rs1000_tr8_cl1", "delay", "pct", 0.5001], ["rs1000_tr8_cl1", "slew", "pct", 0.5]]
    missed = report.step_misses(report.section_rows(results))
    assert [(row["label"], row["quantity"], row["error"]) for row in missed] == [
        ("met1_w0.14_l100", "slew", 0.2001), ("met1_w0.14_l100", "delay", 0.5001)]


def test_plots_are_drawn_for_every_wire(tmp_path):
    rows = [{"wire": f"{wire}_l400", "form": form, "quantity": quantity, "kind": kind, "error": error}
            for wire in ("met1_w0.14",) for form in ("subckt", "spef")
            for quantity in ("delay", "slew") for kind, error in (("pct", 1.5), ("ps", 0.7))]
    paths = report.histograms(rows, tmp_path / "sky130A_tt")
    assert [path.name for path in paths] == ["sky130A_tt_met1_w0.14_unseen.png"]
    rows = [{"frequency_hz": frequency, "alpha": 1e-3, "beta": 1.2e-3} for frequency in (1e6, 1e11)]
    results = {"study": {("met1", 0.14): dict(study(), rows=rows)},
               "fit": {("met1", 0.14): {"per_unit": {"r": 0.9, "c": 8.5e-17}}}}
    paths = report.propagation_plots(results, tmp_path / "sky130A_tt")
    assert [path.name for path in paths] == ["sky130A_tt_met1_w0.14_propagation.png", "sky130A_tt_separation.png"]
    assert all(path.read_bytes().startswith(b"\x89PNG") for path in paths)


def moved_point(proof, form, point, delay, slew):
    proof[f"{form}_grid"] = dict(proof[f"{form}_grid"], **{point: (delay, slew)})


@pytest.mark.parametrize("order", [1, -1])
def test_each_printed_figure_by_value_in_both_orders(order):
    # the larger of two unequal errors sits at 400 um in one order and at 1600 um in the other
    short, long = (400.0, 1600.0)[::order]
    results = results_with(every_length())
    first, last = (results["prove"][("met1", 0.14, length)] for length in (short, long))
    # delays of 50 ps judged in %: 2 % and 1 %; delays of 30 ps in ps: 0.7 and 0.3 ps
    moved_point(first, "subckt", "rs500_tr100_cl10", 51e-12, 30e-12)
    moved_point(last, "spef", "rs500_tr100_cl10", 50.5e-12, 30e-12)
    moved_point(first, "subckt", "rs3000_tr100_cl50", 30.7e-12, 50e-12)
    moved_point(last, "subckt", "rs3000_tr100_cl50", 30.3e-12, 50e-12)
    # slews of 30 ps in ps: 1.2 and 0.6 ps; slews of 50 ps in %: 3 % and 1.5 %
    moved_point(first, "subckt", "rs2000_tr100_cl1", 50e-12, 31.2e-12)
    moved_point(last, "subckt", "rs2000_tr100_cl1", 50e-12, 30.6e-12)
    moved_point(first, "spef", "rs3000_tr100_cl50", 30e-12, 51.5e-12)
    moved_point(last, "spef", "rs3000_tr100_cl50", 30e-12, 50.75e-12)
    # Elmore 3 % early and 2 % late; alpha 0.5 % and beta 4 % low
    first.update(subckt_elmore_s=0.97e-12, spef_alpha_beta=(0.995, 0.96))
    last.update(subckt_elmore_s=1.02e-12, spef_alpha_beta=(0.995, 0.99))
    # alpha at 35 GHz: -0.6 % and 0.3 %
    for length, error in zip((50.0, 3200.0)[::order], (-0.6, 0.3)):
        results["fine"][("met1", 0.14, length)]["highfreq"]["error_pct"] = error

    figures = report.wires_figures(results)[0]
    assert figures["unseen_delay_err_pct"] == pytest.approx(2.0, rel=1e-6)
    assert figures["unseen_delay_err_ps"] == pytest.approx(0.7, rel=1e-6)
    assert figures["unseen_slew_err_ps"] == pytest.approx(1.2, rel=1e-6)
    assert figures["unseen_slew_err_pct"] == pytest.approx(3.0, rel=1e-6)
    assert figures["elmore_err_pct"] == pytest.approx(3.0, rel=1e-6)
    assert figures["lowfreq_alpha_beta_err_pct"] == pytest.approx(4.0, rel=1e-6)
    assert figures["highfreq_alpha_err_pct"] == pytest.approx(0.6, rel=1e-9)
    assert figures["inductance_check_err_pct"] == 2.0


@pytest.mark.parametrize("order", [1, -1])
def test_the_low_frequency_figure_takes_alpha_when_it_is_worse(order):
    results = results_with(every_length())
    short, long = (400.0, 1600.0)[::order]
    results["prove"][("met1", 0.14, short)]["subckt_alpha_beta"] = (1.025, 1.001)
    results["prove"][("met1", 0.14, long)]["spef_alpha_beta"] = (0.999, 0.985)
    assert report.wires_figures(results)[0]["lowfreq_alpha_beta_err_pct"] == pytest.approx(2.5, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_study_continuity_pick_in_both_orders_of_its_own(order):
    # the larger continuity error first and last, with the formula errors in one order
    continuity = (3e-5, 7e-5)[::order]
    rows = [study_row("met1_w0.14", 0.5, continuity[0]), study_row("met3_w0.3", -1.5, continuity[1])]
    assert report.study_figures(rows)["study_continuity_err_pct"] == 7e-5
    assert report.study_figures(rows[::-1])["fsep_formula_err_pct"] == 1.5
