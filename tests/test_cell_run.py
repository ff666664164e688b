import csv

import pytest

from zirc import jobs, kits
from zirc.cells import run


@pytest.fixture
def configs(tmp_path, monkeypatch):
    monkeypatch.setattr(jobs, "ROOT", tmp_path)
    (tmp_path / "signoff").mkdir()

    def write(name, text):
        (tmp_path / "signoff" / name).write_text(text)
        return f"signoff/{name}"
    return write


class Kit:
    def __init__(self, config):
        self.cells_config = config


LOCKED = '[library]\ncells = ["cell_a", "cell_b"]\n'


def test_the_cells_and_the_netlist_come_from_the_configuration_with_its_include(configs):
    configs("limits.toml", LOCKED)
    assert run.library_choice(Kit(configs("cells.toml", 'include = "signoff/limits.toml"\n[library]\n'
                                                        'parasitics = "c"\n'))) == (["cell_a", "cell_b"], "c")
    assert run.library_choice(Kit(configs("plain.toml", 'include = "signoff/limits.toml"\n'))) == (
        ["cell_a", "cell_b"], "plain")


@pytest.mark.parametrize("text", [
    'include = "signoff/limits.toml"\n[library]\nparasitics = "rc"\n',
    '[library]\nparasitics = "c"\n',
    'include = "signoff/limits.toml"\n[library]\ncells = ["cell_c"]\n',
    'include = "signoff/missing.toml"\n',
    'include = "signoff/limits.toml"\n[library\n',
    '[library]\ncells = "cell_a"\n',
    '[library]\ncells = []\n',
], ids=["unknown parasitics", "no cells", "cells given twice", "missing include", "garbled", "cells not a list",
        "no cell listed"])
def test_a_configuration_that_names_no_usable_library_fails(configs, text):
    configs("limits.toml", LOCKED)
    with pytest.raises(jobs.UsageError):
        run.library_choice(Kit(configs("cells.toml", text)))


def test_a_configuration_that_includes_itself_fails(configs):
    with pytest.raises(jobs.UsageError, match="includes itself"):
        run.library_choice(Kit(configs("cells.toml", 'include = "signoff/cells.toml"\n')))


def test_the_committed_configuration_names_the_extracted_netlist_and_the_locked_cells():
    cells, netlist = run.library_choice(kits.resolve("sky130A"))
    assert netlist == "c"
    assert cells == ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__ebufn_4", "sky130_fd_sc_hd__nand3_2"]


def test_every_initial_axis_rises_and_the_load_axis_reaches_past_the_longest_wire():
    for axis in (run.INITIAL_SLEWS_S, run.INITIAL_LOADS_F):
        assert list(axis) == sorted(set(axis)) and axis[0] > 0
    # met5 10 um at 5000 um with its end capacitance, and a load pin
    assert run.INITIAL_LOADS_F[-1] > 140.9e-18 * 5000 + 0.8e-15 + 10e-15


def made_results(ratios, checks, enables=None, left_out=None):
    arcs = [{"name": f"A{number}-Y", "type": "combinational", "when": ""} for number in range(len(ratios))]
    tables = {arc["name"]: {"slews": [1, 2], "loads": [1, 2, 3], "between_ratio": ratio}
              for arc, ratio in zip(arcs, ratios)}
    return {"run": "test", "kit": "sky130A", "corner": "tt", "netlist": "c", "published": "build/liberty/x.lib",
            "left_out": left_out or {}, "cells": {"cell_a": {"arcs": arcs, "tables": tables}},
            "disable_checks": [{"cell": "cell_a", "arc": "E-Y~disable", "edge": edge, "ratio": ratio,
                                "points": [{"where": "grid point", "ngspice_s": 1e-10, "table_s": 1e-10,
                                            "ratio": ratio}]} for edge, ratio in zip(("rise", "fall"), checks)],
            "enable_checks": enables or []}


def enable_check(edge, held, brief, arc="E-Y~enable"):
    # one point a preparation, the table 1 % over a held run, and the brief run given by its ratio
    def found(ratio, table_s):
        reference = table_s / (1 + ratio * 0.05)
        return {"points": [{"where": "grid point 200 ps, 5 fF", "quantity": "delay", "ngspice_s": reference,
                            "table_s": table_s, "ratio": ratio}], "ratio": ratio,
                "where": "delay at grid point 200 ps, 5 fF"}
    return {"cell": "cell_a", "arc": arc, "edge": edge, "held": found(held, 1e-10), "brief": found(brief, 2e-10)}


@pytest.mark.parametrize("ratios, checks", [((0.3, 0.8), (0.1, 0.6)), ((0.8, 0.3), (0.6, 0.1))])
def test_the_report_figures_are_the_worst_in_either_order(tmp_path, monkeypatch, ratios, checks):
    from zirc.cells import report

    monkeypatch.setattr(jobs, "BUILD", tmp_path)
    values, notes = report.write(made_results(ratios, checks))
    assert values == {"between_points_err_ratio": 0.8, "disable_arc_err_ratio": 0.6}
    rows = (tmp_path / "reports" / "cells_sky130A_tt.csv").read_text().splitlines()
    assert len(rows) == 3 and rows[0].startswith("run,kit,corner,netlist,cell,arc")
    assert any("2 slews by 3 loads" in note for note in notes)


@pytest.mark.parametrize("key, value", [("input_threshold_pct_rise", "45"), ("output_threshold_pct_fall", "55"),
                                        ("slew_upper_threshold_pct_fall", "70"),
                                        ("slew_lower_threshold_pct_rise", "10"),
                                        ("slew_derate_from_library", "0.5")])
def test_thresholds_that_the_decks_do_not_support_fail(tmp_path, key, value):
    from zirc.cells import bench, kitlib

    kit = kits.resolve("sky130A")
    header, cells = kitlib.read(kit.liberty("tt"), ["sky130_fd_sc_hd__buf_8"])
    cell = cells["sky130_fd_sc_hd__buf_8"]
    netlist = kit.cell_netlist(cell.name, None, tmp_path)
    assert bench.context(kit, "tt", cell, netlist, header)["slew_high"] == 0.8
    with pytest.raises(bench.BenchError):
        bench.context(kit, "tt", cell, netlist, dict(header, **{key: value}))


@pytest.mark.parametrize("held", [(0.2, 0.7), (0.7, 0.2)])
def test_the_enable_figure_is_the_worst_held_run_in_either_order(tmp_path, monkeypatch, held):
    from zirc.cells import report

    monkeypatch.setattr(jobs, "BUILD", tmp_path)
    enables = [enable_check("rise", held[0], 3.0), enable_check("fall", held[1], 0.1)]
    values, notes = report.write(made_results((0.3,), (0.1,), enables))
    # the brief runs weigh in the run's gate of written arcs, not in this figure
    assert values["enable_held_err_ratio"] == 0.7
    rows = (tmp_path / "reports" / "cells_enable_sky130A_tt.csv").read_text().splitlines()
    assert len(rows) == 5 and rows[0] == "run,cell,arc,edge,preparation,quantity,where,ngspice_ps,table_ps,ratio"


def test_no_enable_arc_gives_no_enable_figure(tmp_path, monkeypatch):
    from zirc.cells import report

    monkeypatch.setattr(jobs, "BUILD", tmp_path)
    values, _ = report.write(made_results((0.3,), (0.1,)))
    assert "enable_held_err_ratio" not in values


@pytest.mark.parametrize("brief", [(1.4, 2.6), (2.6, 1.4)])
def test_a_left_out_arc_is_reported_with_its_worst_run(tmp_path, monkeypatch, brief):
    from zirc.cells import report

    monkeypatch.setattr(jobs, "BUILD", tmp_path)
    enables = [enable_check("rise", 0.3, brief[0]), enable_check("fall", 0.2, brief[1])]
    left = {"cell_a/E-Y~enable": "misses the brief hold", "cell_b": "not characterised"}
    _, notes = report.write(made_results((0.3,), (0.1,), enables, left))
    with open(tmp_path / "reports" / "cells_left_sky130A_tt.csv", newline="") as stream:
        rows = list(csv.reader(stream))
    worst = "rise" if brief[0] > brief[1] else "fall"
    # 200 ps against 200 / 1.13 ps: 13 % over
    assert rows[1] == ["sky130A", "tt", "cell_a", "E-Y~enable", "misses the brief hold",
                       f"{worst} delay from the brief preparation at grid point 200 ps, 5 fF: 200 ps in the table "
                       f"against 177 ps (+13.0 %)", "2.6", "times 5 % or 2 ps"]
    assert rows[2] == ["sky130A", "tt", "cell_b", "", "not characterised", "", "", "not run"]
    assert any(note.startswith("left out: cell_a/E-Y~enable: misses the brief hold; this run: ") for note in notes)


def test_a_left_out_arc_without_a_run_of_its_own_fails(tmp_path, monkeypatch):
    from zirc.cells import report

    monkeypatch.setattr(jobs, "BUILD", tmp_path)
    with pytest.raises(report.ReportError):
        report.write(made_results((0.3,), (0.1,), [], {"cell_a/A0-Y": "misses"}))


@pytest.mark.parametrize("order", [0, 1])
def test_the_gate_judges_both_preparations_of_written_arcs_alone(order):
    arcs = [{"name": "E-Y~enable", "type": "three_state_enable"}]
    enables = [enable_check("rise", 0.3, 1.2), enable_check("rise", 1.6, 0.2, arc="F-Y~enable")]
    enables = enables if order == 0 else enables[::-1]
    results = {"cells": {"cell_a": {"arcs": arcs}}, "disable_checks": [], "enable_checks": enables}
    checks = run.written_checks(results)
    # the arc F-Y is not written, so its miss from the held run does not stop the library
    assert sorted((check["arc"], check["what"], check["ratio"]) for check in checks) == [
        ("E-Y~enable", "its run from the brief preparation", 1.2),
        ("E-Y~enable", "its run from the held preparation", 0.3)]


def test_each_left_out_part_names_a_configured_cell_or_one_of_its_arcs_with_a_reason():
    from zirc.cells import kitlib

    for kit_name, parts in run.LEFT_OUT.items():
        kit = kits.resolve(kit_name)
        cells, _ = run.library_choice(kit)
        _, read = kitlib.read(kit.liberty(kit.corner_names()[0]), cells)
        for key, reason in parts.items():
            cell, _, arc = key.partition("/")
            assert cell in cells and len(reason.split()) > 10, key
            if arc:
                assert arc in [found["name"] for found in run.chosen_arcs(read[cell], {})], key
