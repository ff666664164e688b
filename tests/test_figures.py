import pytest

from zirc import figures


@pytest.fixture(autouse=True)
def no_plots(monkeypatch):
    # the plots are drawn in tests/test_report.py; here they would take most of each test's time
    monkeypatch.setattr(figures.report, "propagation_plots", lambda *arguments: [])
    monkeypatch.setattr(figures.report, "histograms", lambda *arguments: [])

MISS = "sky130A/tt/met1_w0.14/spef: 1 misses, worst l400 rs400_tr15_cl1 slew 2.5 ps"


def proved_with(misses):
    return lambda *arguments, **options: ({"r_ref_err_pct": 0.1}, {"elmore_err_pct": 0.2}, ["a note"], misses)


@pytest.mark.parametrize("misses, code", [([], 0), ([MISS], 1)])
def test_main_command_fails_naming_a_claimed_miss(monkeypatch, capsys, misses, code):
    monkeypatch.setattr(figures, "proved", proved_with(misses))
    assert figures.emit(figures.full, "sky130A", "tt") == code
    printed = capsys.readouterr()
    assert printed.out == "elmore_err_pct = 0.2\nr_ref_err_pct = 0.1\n"
    assert (f"zirc: missed: {MISS}" in printed.err.splitlines()) == bool(misses)


def test_wires_bench_prints_its_figures_and_leaves_the_verdict_to_the_rows(monkeypatch, capsys):
    monkeypatch.setattr(figures, "proved", proved_with([MISS]))
    assert figures.emit(figures.wire_sample, "sky130A", "tt") == 0
    printed = capsys.readouterr()
    assert printed.out == "elmore_err_pct = 0.2\n"
    assert f"missed: {MISS}" in printed.err.splitlines()


def results_of(wires, field_wires, build, run="2026-12-21 822648b"):
    # a proved run in which every model agrees with its fine deck
    from test_report import results_with, study
    from test_prove import every_length

    one = results_with(every_length())
    results = {"kit": "sky130A", "corner": "tt", "wires": wires, "build": str(build), "run": run, "fine": {},
               "built": figures.wires.wires_of("sky130A", "tt"),
               "inductance_point": figures.wires.wires_of("sky130A", "tt")[0],
               "prove": {}, "field": {wire: {"inductance_error_pct": 2.0} for wire in field_wires}, "write": {},
               "fit": {}, "study": {wire: dict(study(), rows=study_rows()) for wire in wires},
               "plates": [], "reference_missed": [], "published": {"published": [], "missed": [], "left_out": [], "withdrawn": []}}
    for layer, width in wires:
        results["fine"].update({(layer, width, key[2]): value for key, value in one["fine"].items()})
        results["prove"].update({(layer, width, key[2]): value for key, value in one["prove"].items()})
        results["write"][(layer, width)] = {"model": {"c_end_f": 1e-17}}
        results["fit"][(layer, width)] = {"cell_length_um": 160.0, "cell": {"r1": 0.9, "l1": 6e-13, "c1": 8.5e-17},
                                          "per_unit": {"r": 0.9, "c": 8.5e-17}}
    return results


def study_rows():
    return [{"frequency_hz": frequency, "alpha": 1e-3, "beta": 1.2e-3} for frequency in (1e6, 1e11)]


BUILT = [("met1", 0.14), ("met3", 0.3)]


@pytest.mark.parametrize("wires, field_wires, code", [
    ([("met3", 0.3)], [("met3", 0.3)], 0),
    (BUILT, [("met3", 0.3)], 1),
    (BUILT, BUILT, 0),
])
def test_part_of_the_set_names_the_checks_it_did_not_run(monkeypatch, capsys, tmp_path, wires, field_wires, code):
    monkeypatch.setattr(figures.jobs, "BUILD", tmp_path)
    monkeypatch.setattr(figures.wires, "BUILT", {"sky130A": {"tt": BUILT}})
    monkeypatch.setattr(figures.wires, "run", lambda *arguments: results_of(wires, field_wires, tmp_path))
    monkeypatch.setattr(figures, "reference_figures", lambda *arguments: {"r_ref_err_pct": 0.1})
    assert figures.emit(figures.full, "sky130A", "tt", None, "met3" if len(wires) == 1 else None) == code
    printed = capsys.readouterr()
    skipped = [line for line in printed.err.splitlines() if line.startswith("not run in this part of the set")]
    if wires == BUILT and code:
        assert printed.err.splitlines()[-1] == "zirc: the inductance check point met1_w0.14 was not run"
    elif len(wires) == 1:
        assert skipped == ["not run in this part of the set: inductance_check_err_pct, whose point met1_w0.14 is "
                           "not among the wires run"]
        assert "inductance_check_err_pct" not in printed.out and "unseen_delay_err_pct = " in printed.out
    else:
        assert skipped == [] and "inductance_check_err_pct = 2\n" in printed.out


@pytest.mark.parametrize("moved, code", [(0.2, 0), (0.2001, 1)])
def test_main_command_fails_on_a_section_check_just_past_a_tenth_of_the_bound(monkeypatch, capsys, tmp_path, moved,
                                                                             code):
    results = results_of(BUILT, BUILT, tmp_path)
    # the wires share their fine results, so the one deck gets a dict of its own
    key = ("met3", 0.3, 1600.0)
    results["fine"][key] = dict(results["fine"][key], section_check=[["rs50_tr10_cl1", "slew", "ps", moved],
                                                                     ["rs1000_tr8_cl1", "delay", "pct", 0.1]])
    monkeypatch.setattr(figures.jobs, "BUILD", tmp_path)
    monkeypatch.setattr(figures.wires, "BUILT", {"sky130A": {"tt": BUILT}})
    monkeypatch.setattr(figures.wires, "run", lambda *arguments, **options: results)
    monkeypatch.setattr(figures, "reference_figures", lambda *arguments: {"r_ref_err_pct": 0.1})
    assert figures.emit(figures.full, "sky130A", "tt") == code
    printed = capsys.readouterr()
    assert f"grid_sections_err_ps = {moved:g}\n" in printed.out
    assert (f"section check of the fine decks: worst {moved:.3g} ps at met3_w0.3_l1600 fine rs50_tr10_cl1 slew"
            in printed.err.splitlines())
    missed = "fine deck met3_w0.3_l1600: rs50_tr10_cl1 slew moves by 0.2 ps at twice the sections"
    assert (missed in printed.err.splitlines()[-1]) == bool(code)


MISSED = [{"wire": "met3_w0.3", "row": "c_ref", "figure": "c_ref_err_pct", "value": 25.3, "bound": 10.0}]


def test_main_command_fails_naming_a_wire_that_misses_a_reference(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(figures.jobs, "BUILD", tmp_path)
    monkeypatch.setattr(figures.wires, "BUILT", {"sky130A": {"tt": BUILT}})
    results = dict(results_of(BUILT, BUILT, tmp_path), reference_missed=MISSED)
    monkeypatch.setattr(figures.wires, "run", lambda *arguments, **options: results)
    monkeypatch.setattr(figures, "reference_figures", lambda *arguments: {"r_ref_err_pct": 0.1})
    assert figures.emit(figures.full, "sky130A", "tt") == 1
    line = "met3_w0.3: c_ref 25.3 over its bound of 10 (c_ref_err_pct), withdrawn from build/models"
    assert capsys.readouterr().err.splitlines()[-1] == f"zirc: missed: {line}"
    assert figures.emit(figures.extract, "sky130A", "tt") == 1
    assert capsys.readouterr().err.splitlines()[-1] == f"zirc: missed: {line}"

    # the benches print the figures and leave the verdict to the rows
    assert figures.emit(figures.wire_sample, "sky130A", "tt") == 0
    assert f"missed: {line}" in capsys.readouterr().err.splitlines()
    assert figures.emit(figures.extract_sample, "sky130A", "tt") == 0
    assert f"missed: {line}" in capsys.readouterr().err.splitlines()


def plate(value):
    return {"name": "CAMET1SUB", "upper": "Metal1", "lower": "Substrate", "value_af_um2": value, "minimum": 31.0,
            "target": 37.0, "maximum": 43.0, "ratio": abs(value - 37.0) / 6.0, "other_af_um2": 28.68}


@pytest.mark.parametrize("value, code", [(30.99, 1), (31.01, 0), (42.99, 0), (43.01, 1)])
def test_extraction_fails_on_a_plate_outside_the_specification(monkeypatch, capsys, tmp_path, value, code):
    monkeypatch.setattr(figures.jobs, "BUILD", tmp_path)
    monkeypatch.setattr(figures.wires, "BUILT", {"sky130A": {"tt": BUILT}})
    results = dict(results_of(BUILT, BUILT, tmp_path), plates=[plate(value)])
    monkeypatch.setattr(figures.wires, "run", lambda *arguments, **options: results)
    monkeypatch.setattr(figures.report, "extract_figures", lambda results: ({"r_ref_err_pct": 0.1}, []))
    monkeypatch.setattr(figures.report, "write_reference_report", lambda *arguments: [])
    assert figures.emit(figures.extract, "sky130A", "tt") == code
    printed = capsys.readouterr()
    assert f"plate_spec_err_ratio = {abs(value - 37.0) / 6.0:.6g}\n" in printed.out
    assert "plate_Metal1_substrate_other_af_um2 = 28.68\n" in printed.out
    assert printed.err.splitlines()[-1:] == ([f"zirc: missed: plate CAMET1SUB (Metal1 over Substrate) {value:.4g} aF/um2 "
                                              f"lies outside 31 to 43 aF/um2 of the process specification"] if code else [])
