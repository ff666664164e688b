import pytest

from zirc import figures

MISS = "sky130A/tt/met1_w0.14/spef: 1 misses, worst l400 rs400_tr15_cl1 slew 2.5 ps"


def proved_with(misses):
    return lambda *arguments: ({"r_ref_err_pct": 0.1}, {"elmore_err_pct": 0.2}, ["a note"], misses)


@pytest.mark.parametrize("misses, code", [([], 0), ([MISS], 1)])
def test_main_command_fails_naming_a_claimed_miss(monkeypatch, capsys, misses, code):
    monkeypatch.setattr(figures, "proved", proved_with(misses))
    assert figures.emit(figures.full, "sky130A", "tt") == code
    printed = capsys.readouterr()
    assert printed.out == "elmore_err_pct = 0.2\nr_ref_err_pct = 0.1\n"
    assert (f"zirc: missed: {MISS}" in printed.err.splitlines()) == bool(misses)


def test_wires_bench_prints_its_figures_and_leaves_the_verdict_to_the_rows(monkeypatch, capsys):
    monkeypatch.setattr(figures, "proved", proved_with([MISS]))
    assert figures.emit(figures.wires, "sky130A", "tt") == 0
    printed = capsys.readouterr()
    assert printed.out == "elmore_err_pct = 0.2\n"
    assert f"missed: {MISS}" in printed.err.splitlines()
