import pytest

from zirc import figures, report

FIRST = "2026-12-20 ba8b63e"
SECOND = "2026-12-21 822648b"
BOTH = [("met1", 0.14), ("met3", 0.3)]


def model_rows(values):
    # a reason with a comma and a quote, so that kept rows must come back quoted as they were
    return [{"wire": wire, "cell_length_um": value, "reason": 'held, "by hand"'} for wire, value in values]


def lines(path):
    return path.read_bytes().decode().splitlines(keepends=True)


def test_partial_run_keeps_the_other_wire_byte_for_byte(tmp_path):
    path = tmp_path / "sky130A_tt_models.csv"
    # rows given out of label order are written by wire, each wire's rows in the order given
    report.merge_csv(path, model_rows([("met3_w0.3", 2.5), ("met1_w0.14", 1.0), ("met1_w0.14", 1e-17)]), BOTH,
                     FIRST)
    before = lines(path)
    assert before == ["wire,cell_length_um,reason,run\r\n",
                      f'met1_w0.14,1.0,"held, ""by hand""",{FIRST}\r\n',
                      f'met1_w0.14,1e-17,"held, ""by hand""",{FIRST}\r\n',
                      f'met3_w0.3,2.5,"held, ""by hand""",{FIRST}\r\n']

    table, notes = report.merge_csv(path, model_rows([("met3_w0.3", 7.5)]), [("met3", 0.3)], SECOND)
    after = lines(path)
    assert after[:3] == before[:3]
    assert after[3:] == [f'met3_w0.3,7.5,"held, ""by hand""",{SECOND}\r\n']
    assert notes == [] and [row["run"] for row in table] == [FIRST, FIRST, SECOND]


def test_wire_without_rows_in_the_run_loses_its_old_rows(tmp_path):
    path = tmp_path / "sky130A_tt_missed.csv"
    columns = ["kit", "corner", "wire", "form", "misses"]
    missed = [{"kit": "sky130A", "corner": "tt", "wire": wire, "form": "spef", "misses": 2}
              for wire in ("met1_w0.14", "met3_w0.3")]
    report.merge_csv(path, missed, BOTH, FIRST, columns)
    report.merge_csv(path, [], [("met1", 0.14)], SECOND, columns)
    assert lines(path) == ["kit,corner,wire,form,misses,run\r\n", f"sky130A,tt,met3_w0.3,spef,2,{FIRST}\r\n"]


@pytest.mark.parametrize("row, wire", [
    ({"wire": "met1_w0.14"}, "met1_w0.14"),
    ({"wire": "met1_w0.14_l1600"}, "met1_w0.14"),
    ({"wire": "TopMetal2_w10_l5000"}, "TopMetal2_w10"),
    ({"label": "Metal1_w0.16_l400", "deck": "fine"}, "Metal1_w0.16"),
    ({"case": "met3_w0.3_l400 spef alpha", "figure": "lowfreq"}, "met3_w0.3"),
    ({"case": "met3_w0.3_l100", "figure": "highfreq_alpha"}, "met3_w0.3"),
])
def test_wire_of_each_table(row, wire):
    assert report.wire_of(row) == wire


@pytest.mark.parametrize("row", [{"form": "spef"}, {"wire": "met1"}, {"wire": "met1_w0.14_l"},
                                 {"wire": "met1_w0.14 spef"}, {"case": "elmore met1_w0.14"}, {"label": ""}])
def test_row_without_a_wire_fails(row):
    with pytest.raises(report.ReportError):
        report.wire_of(row)


def test_kept_row_without_a_wire_fails(tmp_path):
    path = tmp_path / "sky130A_tt_models.csv"
    path.write_text("wire,cell_length_um,reason,run\r\nmet1,1.0,x,r\r\n")
    with pytest.raises(report.ReportError, match="'met1'"):
        report.merge_csv(path, model_rows([("met3_w0.3", 2.5)]), [("met3", 0.3)], SECOND)
    assert path.read_text() == "wire,cell_length_um,reason,run\nmet1,1.0,x,r\n"


def test_new_row_of_a_wire_not_run_fails(tmp_path):
    with pytest.raises(report.ReportError, match="met1_w0.14, which this run did not run"):
        report.merge_csv(tmp_path / "t.csv", model_rows([("met1_w0.14", 1.0)]), [("met3", 0.3)], SECOND)


@pytest.mark.parametrize("text, why", [
    ("wire,cell_length_um,reason\r\nmet1_w0.14,1.0,x\r\nmet1_w0.28,1.0,x\r\n", "without run"),
    ("wire,cell_length_um,reason,run,kept\r\nmet1_w0.14,1.0,x,r,y\r\n", "with kept"),
    ("reason,wire,cell_length_um,run\r\nx,met1_w0.14,1.0,r\r\n", "with its columns in another order"),
])
def test_table_of_another_version_is_replaced_with_a_note(tmp_path, text, why):
    path = tmp_path / "sky130A_tt_models.csv"
    path.write_text(text)
    _, notes = report.merge_csv(path, model_rows([("met3_w0.3", 2.5)]), [("met3", 0.3)], SECOND)
    assert len(notes) == 1 and f"sky130A_tt_models.csv was written by another version of zirc, {why}" in notes[0]
    dropped = "met1_w0.14, met1_w0.28" if "met1_w0.28" in text else "met1_w0.14"
    assert notes[0].endswith(f"so its earlier rows of {dropped} were dropped")
    assert lines(path) == ["wire,cell_length_um,reason,run\r\n", f'met3_w0.3,2.5,"held, ""by hand""",{SECOND}\r\n']


def test_table_of_another_version_without_wires_names_its_row_count(tmp_path):
    path = tmp_path / "sky130A_tt_models.csv"
    path.write_text("name,value\r\na,1\r\nb,2\r\n")
    _, notes = report.merge_csv(path, model_rows([("met3_w0.3", 2.5)]), [("met3", 0.3)], SECOND)
    assert notes[0].endswith("so its 2 earlier rows, whose wires its columns do not give, were dropped")


@pytest.mark.parametrize("text", [
    "wire,cell_length_um,reason,run\r\nmet1_w0.14,1.0,x\r\n",
    "wire,cell_length_um,reason,run\r\nmet1_w0.14,1.0,x,r,extra\r\n",
    'wire,cell_length_um,reason,run\r\nmet1_w0.14,1.0,"x,r\r\n',
    'wire,cell_length_um,reason,run\r\nmet1_w0.14,1.0,"x"y,r\r\n',
    "wire,cell_length_um,reason,run\r\n\r\n",
    "wire,wire,reason,run\r\n",
    "",
    b"wire,cell_length_um,reason,run\r\nmet1_w0.14,\xff,x,r\r\n",
])
def test_garbled_table_fails_naming_its_file(tmp_path, text):
    path = tmp_path / "sky130A_tt_models.csv"
    path.write_bytes(text if isinstance(text, bytes) else text.encode())
    before = path.read_bytes()
    with pytest.raises(report.ReportError, match="sky130A_tt_models.csv"):
        report.merge_csv(path, model_rows([("met3_w0.3", 2.5)]), [("met3", 0.3)], SECOND)
    assert path.read_bytes() == before


@pytest.mark.parametrize("results", [{}, {"run": ""}, {"run": None}, {"run": "  "}])
def test_results_without_a_run_fail(tmp_path, results):
    with pytest.raises(report.ReportError, match="name no run"):
        report.write_reference_report(dict(results, wires=[("met3", 0.3)]), "sky130A", "tt", tmp_path,
                                      [{"wire": "met3_w0.3", "reference": "lef"}])
    assert not (tmp_path / "sky130A_tt_reference.csv").exists()


@pytest.mark.parametrize("order", [1, -1])
def test_held_note_groups_wires_by_run_in_both_orders(order):
    rows = [{"wire": "met1_w0.14_l100", "run": SECOND}, {"wire": "met3_w0.3", "run": FIRST},
            {"wire": "met3_w0.6", "run": SECOND}][::order]
    held = f"met3_w0.3 (run {FIRST}); " + ("met1_w0.14, met3_w0.6" if order == 1 else "met3_w0.6, met1_w0.14")
    assert report.held_notes("sky130A", "tt", {"models": rows, "unseen": rows}) == [
        f"zirc: report tables of sky130A tt hold {held} (run {SECOND})"]


def test_held_note_names_tables_that_differ():
    ones = [{"wire": "met1_w0.14", "run": FIRST}]
    both = ones + [{"wire": "met3_w0.3", "run": SECOND}]
    assert report.held_notes("sky130A", "tt", {"models": both, "unseen": ones, "claims": both}) == [
        f"zirc: report tables models, claims of sky130A tt hold met1_w0.14 (run {FIRST}); met3_w0.3 (run {SECOND})",
        f"zirc: report table unseen of sky130A tt holds met1_w0.14 (run {FIRST})"]
    assert report.held_notes("sky130A", "tt", {"reference": []}) == [
        "zirc: report table reference of sky130A tt holds no rows"]


def test_summary_of_kept_text_rows_refuses_garbled_values():
    row = {"wire": "met1_w0.14_l100", "form": "spef", "quantity": "slew", "kind": "ps", "run": FIRST}
    table = report.summary([dict(row, error="1.5", claimed="True"), dict(row, error=2.5, claimed=False)])
    assert table.iloc[0][["all_points", "worst_all", "claimed_points", "worst_claimed", "run"]].tolist() == [
        2, 2.5, 1, 1.5, FIRST]
    with pytest.raises(report.ReportError, match="neither True nor False"):
        report.summary([dict(row, error="1.5", claimed="yes")])
    with pytest.raises(report.ReportError, match="not a number"):
        report.summary([dict(row, error="", claimed="True")])
    with pytest.raises(report.ReportError):
        report.summary([])


def proved_run(monkeypatch, tmp_path, wires, run):
    from test_figures import results_of

    results = results_of(wires, BOTH, tmp_path, run)
    results.setdefault("reference_missed", [])
    results["published"].setdefault("withdrawn", [])
    monkeypatch.setattr(figures.jobs, "BUILD", tmp_path)
    monkeypatch.setattr(figures.wires, "BUILT", {"sky130A": {"tt": BOTH}})
    monkeypatch.setattr(figures.wires, "run", lambda *arguments: results)
    references = [{"wire": report.label(*wire), "reference": "lef"} for wire in wires]
    monkeypatch.setattr(figures.report, "extract_figures", lambda results: ({"r_ref_err_pct": 0.1}, references))
    # plots are per wire already and take most of the time
    monkeypatch.setattr(figures.report, "propagation_plots", lambda *arguments: [])
    monkeypatch.setattr(figures.report, "histograms", lambda *arguments: [])


def test_partial_run_keeps_every_table_of_the_other_wire(monkeypatch, capsys, tmp_path):
    proved_run(monkeypatch, tmp_path, BOTH, FIRST)
    assert figures.emit(figures.full, "sky130A", "tt") == 0
    reports = tmp_path / "reports"
    names = [f"sky130A_tt_{name}.csv" for name in report.WIRE_TABLES + ("reference",)]
    before = {name: lines(reports / name) for name in names}
    assert f"zirc: report tables of sky130A tt hold met1_w0.14, met3_w0.3 (run {FIRST})" in capsys.readouterr().err

    proved_run(monkeypatch, tmp_path, [("met3", 0.3)], SECOND)
    assert figures.emit(figures.full, "sky130A", "tt", None, "met3") == 0
    printed = capsys.readouterr().err.splitlines()
    assert f"zirc: report tables of sky130A tt hold met1_w0.14 (run {FIRST}); met3_w0.3 (run {SECOND})" in printed
    assert (f"zirc: report table reference of sky130A tt holds met1_w0.14 (run {FIRST}); met3_w0.3 (run {SECOND})"
            in printed)
    for name in names:
        after = lines(reports / name)
        assert after[0] == before[name][0] and after[0].rstrip().endswith(",run")
        kept = [line for line in before[name][1:] if line.split(",")[0].split(" ")[0].startswith("met1_w0.14")]
        assert kept and after[1:len(kept) + 1] == kept
        assert all(line.rstrip().endswith(f",{SECOND}") for line in after[len(kept) + 1:])
        assert len(after) == len(before[name]), name

    # the summary covers both wires
    summary = (reports / "sky130A_tt_summary.csv").read_text().splitlines()
    assert summary[0].endswith(",run")
    assert {(line.split(",")[0], line.split(",")[-1]) for line in summary[1:]} == {("met1_w0.14", FIRST),
                                                                                   ("met3_w0.3", SECOND)}


def test_rows_of_a_wire_that_is_not_built_leave(tmp_path):
    path = tmp_path / "sky130A_tt_models.csv"
    report.merge_csv(path, model_rows([("met3_w0.3", 2.5), ("met1_w0.14", 1.0)]), BOTH, FIRST)
    table, notes = report.merge_csv(path, model_rows([("met1_w0.14", 3.0)]), [("met1", 0.14)], SECOND,
                                    built={"met1_w0.14", "met3_w0.6"})
    assert [(row["wire"], row["run"]) for row in table] == [("met1_w0.14", SECOND)]
    assert notes == ["zirc: sky130A_tt_models.csv: the rows of met3_w0.3 were dropped, because that wire is not built"]
    # a built wire that this run did not run keeps its rows
    table, notes = report.merge_csv(path, model_rows([("met3_w0.6", 1.5)]), [("met3", 0.6)], FIRST,
                                    built={"met1_w0.14", "met3_w0.6"})
    assert [row["wire"] for row in table] == ["met1_w0.14", "met3_w0.6"] and notes == []
