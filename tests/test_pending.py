import tomllib
from pathlib import Path

import pytest

from zirc import pending

MISSED = "kit,corner,wire,form,misses,worst,error,unit\n"
LEFT = "kit,corner,wire,form,reason,points,worst,error,unit\n"
LEFT_ROW = "sky130A,tt,met3_w0.3,spef,5000 um misses,120,l5000 rs400_tr15_cl1 slew,5.89,ps\n"
MISSED_ROW = "sky130A,tt,met1_w0.14,spef,2,l1600 rs400_tr15_cl1 slew,2.5,ps\n"
LISTED = "zirc:left-out:sky130A/tt/met3_w0.3/spef  left out: 5000 um misses by 5.89 ps\n"
CELLS = "kit,corner,cell,arc,reason,worst,error,unit\n"
CELL_ARC_ROW = ("sky130A,tt,made_up__ebufn,TE_B-Z~enable,misses a brief hold,rise delay at 3000 ps: 12 %,2.42,"
                "times 5 % or 2 ps\n")
CELL_ROW = "sky130A,tt,made_up__nand3,,not characterised,,,not run\n"
CELL_ARC_LISTED = "zirc:left-out:sky130A/tt/made_up__ebufn/TE_B-Z~enable  left out: misses a brief hold\n"
CELL_LISTED = "zirc:left-out:sky130A/tt/made_up__nand3  left out: not characterised here\n"


def write(tmp_path, rows, left=LEFT, missed=MISSED, cells=CELLS):
    (tmp_path / "pending").write_text(rows)
    reports = tmp_path / "reports"
    reports.mkdir()
    (reports / "sky130A_tt_left_out.csv").write_text(left)
    (reports / "sky130A_tt_missed.csv").write_text(missed)
    (reports / "cells_left_sky130A_tt.csv").write_text(cells)
    return tmp_path / "pending", reports


def test_clean_list_passes(tmp_path):
    rows, problems = pending.check(*write(tmp_path, "zirc:layer:sky130A/met5  not built: met5 is not characterised\n"
                                                    + LISTED, LEFT + LEFT_ROW))
    assert len(rows) == 2 and problems == []


@pytest.mark.parametrize("key", [
    "zirc_sky130:spec:unseen_delay_pct", "zirc_sky130:spec:r_ref", "zirc_sky130:spec:c_ref",
    "zirc_sky130:spec:path_delay_pct", "zirc_sky130:reference:sky130_fd_sc_hd__buf_8",
    "zirc:figure:wire_delay_err_ps", "zirc:goals:kit_median_error_tt", "zirc_sky130:spec:elmore",
    "zirc_sky130:spec:lowfreq_alpha_beta", "zirc_sky130:spec:highfreq_alpha",
])
def test_accuracy_rows_fail(tmp_path, key):
    _, problems = pending.check(*write(tmp_path, f"{key}  held open for a reason here\n"))
    assert problems and "accuracy row" in problems[0]


@pytest.mark.parametrize("key", [
    "zirc_sg13g2_paths:spec:pin_arrival", "zirc:figure:pin_arrival_err_ratio", "zirc_sky130:spec",
    "zirc_sky130:spec:*", "*:spec:r_ref", "zirc_sky1*:spec:unseen*", "zirc_sky130:spec:fsep_formula",
    "zirc_sky130:spec:inductance_check", "zirc_sky130:spec:r_node", "zirc_sky130_cells:arcs",
    "zirc_sky130_cells:reference", "zirc_sky130:*", "zirc_sky130:*:r_ref",
])
def test_bypass_keys_fail(tmp_path, key):
    _, problems = pending.check(*write(tmp_path, f"{key}  tool: held open for a reason here\n"))
    assert problems == [f"accuracy row on the pending list: {key}"]


@pytest.mark.parametrize("key", ["zirc_sky130:spec:sta_read", "zirc_sky130_cells:liberty:buf_8/tt/present"])
def test_signoff_rows_of_other_checks_may_stand(tmp_path, key):
    _, problems = pending.check(*write(tmp_path, f"{key}  left out: held open for a reason here\n"))
    assert problems == []


def test_goals_are_not_accuracy_rows():
    rows = [("zirc_sky130_paths:goals:wire_delay_err_pct", "tool: held open for a reason here")]
    assert pending.accuracy_rows(rows) == []


def test_left_out_part_must_be_listed(tmp_path):
    _, problems = pending.check(*write(tmp_path, "zirc:layer:sky130A/met5  not built: met5 is not characterised\n",
                                       LEFT + LEFT_ROW))
    assert problems == ["part left out of the claims without a pending row: zirc:left-out:sky130A/tt/met3_w0.3/spef "
                        "(l5000 rs400_tr15_cl1 slew 5.89 ps)"]


def test_left_out_cells_and_arcs_must_be_listed(tmp_path):
    _, problems = pending.check(*write(tmp_path, CELL_ARC_LISTED + CELL_LISTED, cells=CELLS + CELL_ARC_ROW + CELL_ROW))
    assert problems == []
    (tmp_path / "unlisted").mkdir()
    _, problems = pending.check(*write(tmp_path / "unlisted", "zirc:layer:sky130A/met5  not built: met5 is out\n",
                                       cells=CELLS + CELL_ARC_ROW + CELL_ROW))
    assert problems == ["part left out of the claims without a pending row: zirc:left-out:sky130A/tt/made_up__ebufn/"
                        "TE_B-Z~enable (rise delay at 3000 ps: 12 % 2.42 times 5 % or 2 ps)",
                        "part left out of the claims without a pending row: zirc:left-out:sky130A/tt/made_up__nand3 "
                        "(not run)"]


def test_a_stale_row_of_a_left_out_arc_fails(tmp_path):
    _, problems = pending.check(*write(tmp_path, CELL_ARC_LISTED))
    assert problems == ["pending row for a part that no claim leaves out: zirc:left-out:sky130A/tt/made_up__ebufn/"
                        "TE_B-Z~enable"]


@pytest.mark.parametrize("cells", [
    "kit,corner,cell,arc\nsky130A,tt,made_up__ebufn,TE_B-Z~enable\n",
    CELLS + "sky130A,tt,made_up__ebufn,TE_B-Z~enable,misses,rise delay,not a number,times 5 % or 2 ps\n",
    CELLS + "sky130A,tt,made_up__ebufn,TE_B-Z~enable,misses,rise delay\n",
    CELLS + "sky130A,tt,,TE_B-Z~enable,misses,rise delay,2.42,times 5 % or 2 ps\n",
    CELLS + "sky130A,tt,made_up__nand3,,not characterised,,1.5,not run\n",
])
def test_a_garbled_cells_report_fails(tmp_path, cells):
    with pytest.raises(pending.PendingError):
        pending.check(*write(tmp_path, CELL_ARC_LISTED, cells=cells))


def test_a_missing_cells_report_fails(tmp_path):
    path, reports = write(tmp_path, LISTED, LEFT + LEFT_ROW)
    (reports / "cells_left_sky130A_tt.csv").unlink()
    with pytest.raises(pending.PendingError, match="cells run has not run"):
        pending.check(path, reports)


def test_stale_left_out_row_fails(tmp_path):
    _, problems = pending.check(*write(tmp_path, LISTED))
    assert problems == ["pending row for a part that no claim leaves out: zirc:left-out:sky130A/tt/met3_w0.3/spef"]


def test_claimed_miss_fails(tmp_path):
    _, problems = pending.check(*write(tmp_path, "zirc:layer:sky130A/met5  not built: met5 is not characterised\n",
                                       missed=MISSED + MISSED_ROW))
    assert problems == ["claimed model missed: sky130A/tt/met1_w0.14/spef (l1600 rs400_tr15_cl1 slew 2.5 ps)"]


@pytest.mark.parametrize("text", ["zirc:kit:x\n", "zirc:kit:x too short\n", "nokey reason with enough words\n"])
def test_garbled_rows_fail(tmp_path, text):
    with pytest.raises(pending.PendingError):
        pending.check(*write(tmp_path, text))


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(pending.PendingError):
        pending.check(tmp_path / "absent", tmp_path)
    (tmp_path / "pending").write_text(LISTED)
    with pytest.raises(pending.PendingError):
        pending.check(tmp_path / "pending", tmp_path)
    (tmp_path / "sky130A_tt_missed.csv").write_text(MISSED)
    with pytest.raises(pending.PendingError):
        pending.check(tmp_path / "pending", tmp_path)
    (tmp_path / "sky130A_tt_left_out.csv").write_text("kit,wire\nsky130A,met1\n")
    with pytest.raises(pending.PendingError):
        pending.check(tmp_path / "pending", tmp_path)


def test_main_exit_codes(tmp_path, capsys):
    path, reports = write(tmp_path, LISTED, LEFT + LEFT_ROW)
    assert pending.main([str(path), str(reports)]) == 0
    assert "zirc:left-out:sky130A/tt/met3_w0.3/spef" in capsys.readouterr().out
    path.write_text(LISTED + "zirc_sky130:spec:unseen_slew_ps  held open for a reason here\n")
    assert pending.main([str(path), str(reports)]) == 1


def test_main_prints_rows_without_reports(tmp_path, capsys):
    (tmp_path / "pending").write_text(LISTED)
    assert pending.main([str(tmp_path / "pending"), str(tmp_path / "absent")]) == 1
    output = capsys.readouterr()
    assert "zirc:left-out:sky130A/tt/met3_w0.3/spef" in output.out and "no missed report" in output.err


@pytest.mark.parametrize("figure, accuracy", [
    ("unseen_delay_err_pct", True), ("unseen_delay_err_ps", True), ("spef_validity_err_ratio", True),
    ("r_node_err_ohm", True), ("fsep_met1_w0p14_ghz", False), ("plate_Metal1_substrate_other_af_um2", False),
    ("sta_read_messages", False),
])
def test_each_figure_suffix_of_the_benches(figure, accuracy):
    # errors are accuracy figures; frequencies, plates and message counts are not
    rows = [(f"zirc:figure:{figure}", "held open for a reason here")]
    assert pending.accuracy_rows(rows) == ([f"zirc:figure:{figure}"] if accuracy else [])


def test_every_error_figure_of_the_configurations_is_an_accuracy_figure():
    # each figure of signoff/*.toml named with _err_
    figures = set()
    for path in (Path(__file__).parent.parent / "signoff").glob("*.toml"):
        data = tomllib.loads(path.read_text())
        for table in ("spec", "goal"):
            figures |= {row["figure"].split(".")[-1] for row in data.get(table, []) if "figure" in row}
    errors = sorted(figure for figure in figures if "_err_" in figure)
    assert len(errors) >= 10
    assert [figure for figure in errors if not pending.accuracy_rows([(f"zirc:figure:{figure}", "x y z")])] == []


@pytest.mark.parametrize("reason, passes", [("two words", False), ("exactly three words", True)])
def test_a_reason_of_three_words_is_the_least(tmp_path, reason, passes):
    (tmp_path / "pending").write_text(f"zirc:kit:x  {reason}\n")
    if passes:
        assert pending.read_rows(tmp_path / "pending") == [("zirc:kit:x", reason)]
    else:
        with pytest.raises(pending.PendingError, match="three or more words"):
            pending.read_rows(tmp_path / "pending")
