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


def made_results(ratios, checks):
    arcs = [{"name": f"A{number}-Y", "type": "combinational", "when": ""} for number in range(len(ratios))]
    tables = {arc["name"]: {"slews": [1, 2], "loads": [1, 2, 3], "between_ratio": ratio}
              for arc, ratio in zip(arcs, ratios)}
    return {"run": "test", "kit": "sky130A", "corner": "tt", "netlist": "c", "published": "build/liberty/x.lib",
            "left_out": {}, "cells": {"cell_a": {"arcs": arcs, "tables": tables}},
            "disable_checks": [{"cell": "cell_a", "arc": "E-Y~disable", "edge": edge, "ratio": ratio,
                                "points": [{"where": "grid point", "ngspice_s": 1e-10, "table_s": 1e-10,
                                            "ratio": ratio}]} for edge, ratio in zip(("rise", "fall"), checks)]}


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
