import json

import pytest

from zirc.cells import choice
from zirc.cells.choice import BOUNDS_PCT, ChoiceError

INSIDE = {netlist: bound * 0.999 for netlist, bound in BOUNDS_PCT.items()}
PAST = {netlist: bound * 1.001 for netlist, bound in BOUNDS_PCT.items()}
COLUMNS = "cell,arc,timing_type,table,index,own_ps,kit_ps"
# errors of 10, 5, 30 % for buf and 2, 20, 40 % for nand: medians 10 and 20, and 15 for the six
ROWS = ["made_up__buf,A-X,combinational,cell_rise,0 0,110,100",
        "made_up__buf,A-X,combinational,cell_fall,0 0,95,100",
        "made_up__buf,A-X,combinational,rise_transition,0 1,26,20",
        "made_up__nand,A-Y,combinational,cell_rise,0 0,51,50",
        "made_up__nand,A-Y,combinational,cell_fall,1 0,160,200",
        "made_up__nand,B-Y,combinational,fall_transition,1 1,84,60"]


def reference(tmp_path, rows=ROWS, columns=COLUMNS):
    path = tmp_path / "reference.tt.csv"
    path.write_text("\n".join([columns] + rows) + "\n")
    return path


def report(path, figures):
    path.write_text(json.dumps({"name": "zirc_sky130_cells", "figures": figures}))
    return path


def signoff_folder(tmp_path, name, figures):
    folder = tmp_path / name
    (folder / "models").mkdir(parents=True)
    reference(folder / "models")
    report(folder / "report.json", figures)
    return folder


# choose

def test_each_bound_just_inside_and_just_past():
    assert choice.choose({"c": INSIDE["c"]}) == "c"
    assert choice.choose({"plain": INSIDE["plain"]}) == "plain"
    with pytest.raises(ChoiceError):
        choice.choose({"c": PAST["c"]})
    with pytest.raises(ChoiceError):
        choice.choose({"plain": PAST["plain"]})


@pytest.mark.parametrize("medians", [{"c": INSIDE["c"], "plain": 3.0}, {"plain": 3.0, "c": INSIDE["c"]}])
def test_the_extracted_netlist_is_kept_where_both_hold(medians):
    assert choice.choose(medians) == "c"


@pytest.mark.parametrize("medians", [{"c": PAST["c"], "plain": INSIDE["plain"]},
                                     {"plain": INSIDE["plain"], "c": PAST["c"]}])
def test_the_plain_netlist_is_kept_where_only_it_holds(medians):
    assert choice.choose(medians) == "plain"


@pytest.mark.parametrize("medians", [{"c": PAST["c"], "plain": PAST["plain"]},
                                     {"plain": PAST["plain"], "c": PAST["c"]}, {}, {"c": 5.0, "rc": 5.0}])
def test_none_holding_or_an_unknown_netlist_raises(medians):
    with pytest.raises(ChoiceError):
        choice.choose(medians)


# medians

def test_medians_per_cell_and_for_the_library(tmp_path):
    found = choice.medians(reference(tmp_path))
    assert found == pytest.approx({"made_up__buf": 10.0, "made_up__nand": 20.0, "library": 15.0}, rel=1e-9, abs=0)


@pytest.mark.parametrize("row", ["made_up__buf,A-X,combinational,cell_rise,0 0,abc,100",
                                 "made_up__buf,A-X,combinational,cell_rise,0 0,110,0",
                                 "made_up__buf,A-X,combinational,cell_rise,0 0,110",
                                 "made_up__buf,A-X,combinational,cell_rise,0 0,nan,100",
                                 ",A-X,combinational,cell_rise,0 0,110,100"])
def test_a_garbled_row_or_a_zero_kit_value_raises(tmp_path, row):
    with pytest.raises(ChoiceError):
        choice.medians(reference(tmp_path, ROWS + [row]))


def test_a_missing_column_raises(tmp_path):
    rows = [row.rsplit(",", 1)[0] for row in ROWS]
    with pytest.raises(ChoiceError):
        choice.medians(reference(tmp_path, rows, COLUMNS.removesuffix(",kit_ps")))


def test_an_empty_or_missing_file_raises(tmp_path):
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(ChoiceError):
        choice.medians(empty)
    with pytest.raises(ChoiceError):
        choice.medians(reference(tmp_path, []))
    with pytest.raises(ChoiceError):
        choice.medians(tmp_path / "none.csv")


# signoff's figure

def test_signoff_median_of_each_netlist(tmp_path):
    path = report(tmp_path / "report.json", {"kit_median_error_tt_extracted_pct": 7.5,
                                             "kit_median_error_tt_plain_pct": 12.25})
    assert choice.signoff_median(path, "c", "tt") == 7.5
    assert choice.signoff_median(path, "plain", "tt") == 12.25


@pytest.mark.parametrize("figures", [{"kit_median_error_tt_plain_pct": 12.25},
                                     {"kit_median_error_tt_extracted_pct": "7.5"},
                                     {"kit_median_error_tt_extracted_pct": True},
                                     {"kit_median_error_ff_extracted_pct": 7.5}])
def test_a_missing_figure_raises(tmp_path, figures):
    with pytest.raises(ChoiceError):
        choice.signoff_median(report(tmp_path / "report.json", figures), "c", "tt")


def test_a_report_that_is_not_read_raises(tmp_path):
    garbled = tmp_path / "report.json"
    garbled.write_text('{"figures": {"kit_median_error_tt_extracted_pct": 7.5')
    with pytest.raises(ChoiceError):
        choice.signoff_median(garbled, "c", "tt")
    with pytest.raises(ChoiceError):
        choice.signoff_median(tmp_path / "none.json", "c", "tt")


# the script

def test_main_keeps_the_extracted_netlist(tmp_path, capsys):
    extracted = signoff_folder(tmp_path, "c", {"kit_median_error_tt_extracted_pct": 8.0})
    plain = signoff_folder(tmp_path, "plain", {"kit_median_error_tt_plain_pct": 4.0})
    assert choice.main(["--corner", "tt", f"plain={plain}", f"c={extracted}"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "kept: c"
    assert "c made_up__nand median 20 %" in lines and "plain library median 15 %" in lines


def test_main_keeps_the_plain_netlist_past_the_extracted_bound(tmp_path, capsys):
    extracted = signoff_folder(tmp_path, "c", {"kit_median_error_tt_extracted_pct": 10.5})
    plain = signoff_folder(tmp_path, "plain", {"kit_median_error_tt_plain_pct": 24.0})
    assert choice.main(["--corner", "tt", f"c={extracted}", f"plain={plain}"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "kept: plain"


def test_main_fails_where_no_netlist_holds_or_an_input_is_missing(tmp_path, capsys):
    extracted = signoff_folder(tmp_path, "c", {"kit_median_error_tt_extracted_pct": 10.5})
    assert choice.main(["--corner", "tt", f"c={extracted}"]) == 1
    assert "no netlist holds" in capsys.readouterr().err
    assert choice.main(["--corner", "ff", f"c={extracted}"]) == 1
    assert choice.main(["--corner", "tt", f"rc={extracted}"]) == 1
    assert choice.main(["--corner", "tt", "c="]) == 1
