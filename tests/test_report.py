import math

import pytest

from zirc import report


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


def rows(errors, inside=True):
    return [{"wire": f"met1_w0.14_l{length}", "form": "spef", "quantity": "slew", "kind": "ps", "error": error,
             "inside": inside} for length, error in errors]


@pytest.mark.parametrize("order", [[(100, 0.5), (5000, 1.5)], [(5000, 1.5), (100, 0.5)]])
def test_summary_worst_in_both_orders(order):
    table = report.summary(rows(order) + rows([(400, 3.0)], inside=False))
    line = table.iloc[0]
    assert (line["wire"], line["all_points"], line["worst_all"]) == ("met1_w0.14", 3, 3.0)
    assert (line["judged_points"], line["worst_judged"]) == (2, 1.5)


def test_outside_misses_just_past_the_bound():
    outside = rows([(100, 2.0), (400, 2.001)], inside=False)
    assert [row["error"] for row in report.outside_misses(outside)] == [2.001]


def test_inductance_figure_is_the_field_check_at_its_point():
    assert report.inductance_figure({report.INDUCTANCE_CHECK_POINT: {"inductance_error_pct": -2.5},
                                     ("met3", 0.3): {"inductance_error_pct": 7.0}}) == 2.5
    with pytest.raises(report.ReportError, match="was not run"):
        report.inductance_figure({("met3", 0.3): {"inductance_error_pct": 1.0}})
