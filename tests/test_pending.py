import pytest

from zirc import pending

HEADER = "kit,corner,wire,form,misses,worst,error,unit\n"
ROW = "sky130A,tt,met3_w0.3,spef,4,l1600 rs50_tr10_cl10 slew,5.89,ps\n"
LISTED = "zirc:models:sky130A/tt/met3_w0.3/spef  withheld: misses the unseen bound at four points\n"


def write(tmp_path, rows, withheld):
    (tmp_path / "pending").write_text(rows)
    reports = tmp_path / "reports"
    reports.mkdir()
    (reports / "sky130A_tt_withheld.csv").write_text(withheld)
    return tmp_path / "pending", reports


def test_clean_list_passes(tmp_path):
    rows, problems = pending.check(*write(tmp_path, "zirc:layer:sky130A/met5  not built: met5 is not characterised\n"
                                                    + LISTED, HEADER + ROW))
    assert len(rows) == 2 and problems == []


@pytest.mark.parametrize("key", [
    "zirc_sky130:spec:unseen_delay_pct", "zirc_sky130:spec:r_ref", "zirc_sky130:spec:c_ref",
    "zirc_sky130:spec:path_delay_pct", "zirc_sky130:reference:sky130_fd_sc_hd__buf_8",
    "zirc:figure:wire_delay_err_ps", "zirc:goals:kit_median_error_tt", "zirc_sky130:spec:elmore",
    "zirc_sky130:spec:lowfreq_alpha_beta", "zirc_sky130:spec:rc_ref",
])
def test_accuracy_rows_fail(tmp_path, key):
    _, problems = pending.check(*write(tmp_path, f"{key}  held open for a reason here\n", HEADER))
    assert problems and "accuracy row" in problems[0]


def test_withheld_model_must_be_listed(tmp_path):
    _, problems = pending.check(*write(tmp_path, "zirc:layer:sky130A/met5  not built: met5 is not characterised\n",
                                       HEADER + ROW))
    assert problems == ["withheld model without a pending row: zirc:models:sky130A/tt/met3_w0.3/spef "
                        "(l1600 rs50_tr10_cl10 slew 5.89 ps)"]


def test_stale_model_row_fails(tmp_path):
    _, problems = pending.check(*write(tmp_path, LISTED, HEADER))
    assert problems == ["pending row for a model that is not withheld: zirc:models:sky130A/tt/met3_w0.3/spef"]


@pytest.mark.parametrize("text", ["zirc:kit:x\n", "zirc:kit:x too short\n", "nokey reason with enough words\n"])
def test_garbled_rows_fail(tmp_path, text):
    with pytest.raises(pending.PendingError):
        pending.check(*write(tmp_path, text, HEADER))


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(pending.PendingError):
        pending.check(tmp_path / "absent", tmp_path)
    (tmp_path / "pending").write_text(LISTED)
    with pytest.raises(pending.PendingError):
        pending.check(tmp_path / "pending", tmp_path)
    (tmp_path / "sky130A_tt_withheld.csv").write_text("kit,wire\nsky130A,met1\n")
    with pytest.raises(pending.PendingError):
        pending.check(tmp_path / "pending", tmp_path)


def test_main_exit_codes(tmp_path, capsys):
    path, reports = write(tmp_path, LISTED, HEADER + ROW)
    assert pending.main([str(path), str(reports)]) == 0
    assert "zirc:models:sky130A/tt/met3_w0.3/spef" in capsys.readouterr().out
    path.write_text(LISTED + "zirc_sky130:spec:unseen_slew_ps  held open for a reason here\n")
    assert pending.main([str(path), str(reports)]) == 1
