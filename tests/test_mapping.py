import os
import shutil
from collections import Counter
from pathlib import Path

import pytest

from zirc import jobs, kits, mapping, readers, tools
from zirc.mapping import MappingError, check_cells, map_design

CASES = Path(__file__).parent / "cases" / "mapping"
LIBERTY = CASES / "three_cells.lib"
BENCH = mapping.bench_of(kits.resolve("sky130A"))
DESIGN = mapping.FOLDER / BENCH.design
BUF, EBUF, NAND = BENCH.cells


def variant(tmp_path, old, new, source=LIBERTY, name=None):
    # the case with one text replaced
    text = source.read_text()
    assert text.count(old) == 1
    path = tmp_path / (name or source.name)
    path.write_text(text.replace(old, new))
    return path


def mapped(liberty=LIBERTY, design=DESIGN, work=None):
    return map_design(liberty, design, BENCH.top, work, BENCH.buffer, BENCH.cells)


def published(build, *names, source=LIBERTY):
    place = build / "liberty" / "sky130A" / "tt"
    place.mkdir(parents=True)
    for name in names:
        shutil.copy(source, place / name)


@pytest.fixture
def build(monkeypatch, tmp_path):
    monkeypatch.setattr(jobs, "BUILD", tmp_path / "build")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    return tmp_path / "build"


def figure_lines(text):
    return [line for line in text.splitlines() if line.startswith(mapping.FIGURE)]


# the clean case

def test_the_three_cells_map_and_time_without_a_message(tmp_path):
    result = mapped(work=tmp_path)
    assert result.message_count == 0
    assert result.cells == Counter({BUF: 1, EBUF: 1, NAND: 1})
    assert set(result.arrivals) == {"buf_out", "tri_out", "nand_out"}
    assert all(value > 0 for value in result.arrivals.values())
    assert result.logs["yosys"].read_text() and result.logs["sta"].read_text()


def test_the_bench_prints_the_figure_of_the_published_liberty(build, capsys, monkeypatch):
    published(build, "zirc_sky130A_tt.lib")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert mapping.main(["sky130A", "ff"]) == 0
    out, err = capsys.readouterr()
    assert out.splitlines() == [f"{mapping.FIGURE} = 0"]
    assert f"1 {NAND}" in err and "zirc_sky130A_tt.lib" in err
    assert (build / "mapping" / "sky130A" / "tt" / mapping.MAPPED).is_file()


def test_the_corner_is_the_second_argument_without_signoff_corner(build, capsys):
    published(build, "zirc_sky130A_tt.lib")
    assert mapping.main(["sky130A", "tt"]) == 0
    assert figure_lines(capsys.readouterr().out) == [f"{mapping.FIGURE} = 0"]


def test_the_script_tells_its_use_without_a_corner(build, capsys):
    assert mapping.main(["sky130A"]) == 2
    assert "usage" in capsys.readouterr().err


def test_a_liberty_function_written_as_an_or_of_inversions_maps_alike(tmp_path):
    liberty = variant(tmp_path, 'function : "!(A&B&C)"', 'function : "(!A) | (!B) | (!C)"')
    result = mapped(liberty, work=tmp_path / "work")
    assert result.message_count == 0 and result.cells[NAND] == 1


# messages

def test_warning_lines_of_both_logs_count_and_are_shown():
    logs = {"yosys": "design.v:9: Warning: Yosys has only limited support for tri-state logic at the moment.\n"
                     "Warnings: 1 unique messages, 1 total\n",
            "sta": "Warning 1210: three_cells.lib line 127, missing rise_transition.\nzirc arrival x 0.1\n"}
    result = mapping.MappingResult(messages={tool: readers.log_messages(text) for tool, text in logs.items()})
    assert result.message_count == 2
    assert result.notes() == ["yosys: design.v:9: Warning: Yosys has only limited support for tri-state logic at "
                              "the moment.", "sta: Warning 1210: three_cells.lib line 127, missing rise_transition."]


def test_a_yosys_warning_counts(tmp_path):
    # a continuous assignment of 1'bz makes Yosys warn and still maps
    design = variant(tmp_path, "bufif0 (tri_out, d, en_n);", "assign tri_out = en_n ? 1'bz : d;", DESIGN)
    result = mapped(design=design, work=tmp_path / "work")
    assert result.message_count == 1
    assert "Warning: Yosys has only limited support for tri-state logic" in result.messages["yosys"][0]


def test_an_opensta_warning_counts(build, capsys):
    # a three-state disable arc without transitions
    source = variant(build.parent, """        rise_transition (scalar) {
          values ("0.0");
        }
        fall_transition (scalar) {
          values ("0.0");
        }
""", "")
    published(build, "zirc_sky130A_tt.lib", source=source)
    assert mapping.main(["sky130A", "tt"]) == 0
    out, err = capsys.readouterr()
    assert figure_lines(out) == [f"{mapping.FIGURE} = 2"]
    assert err.count("sta: Warning 1210") == 2


def test_a_liberty_that_makes_opensta_warn_gives_a_figure(tmp_path):
    # a related pin that the cell lacks
    liberty = variant(tmp_path, 'related_pin : "C";', 'related_pin : "Q";')
    result = mapped(liberty, work=tmp_path / "work")
    assert result.message_count == 2 and result.messages["yosys"] == []
    assert [line.split(":")[0] for line in result.messages["sta"]] == ["Warning 1294", "Warning 1216"]


def test_a_liberty_that_makes_yosys_warn_fails(tmp_path):
    # the buffer's output pin named otherwise: insbuf leaves the output undriven, Yosys warns and its check fails
    liberty = variant(tmp_path, "pin (X)", "pin (Y)")
    with pytest.raises(MappingError, match=r"yosys exited with 1 .*Warning: Wire mapping_top.\\buf_out is used but "
                                           r"has no driver"):
        mapped(liberty, work=tmp_path / "work")


# failures

def test_a_missing_liberty_fails_without_a_figure(build, capsys):
    (build / "liberty" / "sky130A" / "tt").mkdir(parents=True)
    assert mapping.main(["sky130A", "tt"]) == 1
    out, err = capsys.readouterr()
    assert figure_lines(out) == []
    assert "no Liberty file published in" in err


def test_two_liberty_files_fail_without_a_figure(build, capsys):
    published(build, "a.lib", "b.lib")
    assert mapping.main(["sky130A", "tt"]) == 1
    out, err = capsys.readouterr()
    assert figure_lines(out) == []
    assert "2 Liberty files published" in err and "a.lib, b.lib" in err


def test_an_unknown_kit_fails_without_a_figure(build, capsys):
    published(build, "zirc_sky130A_tt.lib")
    assert mapping.main(["nokit", "tt"]) == 2
    out, err = capsys.readouterr()
    assert figure_lines(out) == []
    assert "unknown kit 'nokit'" in err


def test_a_garbled_liberty_fails_in_yosys(tmp_path):
    text = LIBERTY.read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[:len(text) // 2])
    with pytest.raises(MappingError, match=r"yosys exited with 1 .*Syntax error in liberty file"):
        mapped(garbled, work=tmp_path / "work")


def test_a_garbled_liberty_fails_in_opensta(tmp_path):
    netlist = mapped(work=tmp_path / "clean").netlist
    text = LIBERTY.read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[:len(text) // 2])
    with pytest.raises(MappingError, match=r"sta exited with 1 .*syntax error"):
        mapping.run_sta(garbled, netlist, BENCH.top, tmp_path / "clean")


def test_a_garbled_liberty_fails_the_bench_without_a_figure(build, capsys, tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(LIBERTY.read_text()[:2000])
    published(build, "zirc_sky130A_tt.lib", source=garbled)
    assert mapping.main(["sky130A", "tt"]) == 1
    out, err = capsys.readouterr()
    assert figure_lines(out) == [] and "zirc: yosys exited with 1" in err


def test_a_netlist_without_a_cell_fails_naming_it(tmp_path):
    design = variant(tmp_path, "nand (nand_out, a, b, c);", "", DESIGN)
    with pytest.raises(MappingError, match=f"lacks {NAND}$"):
        mapped(design=design, work=tmp_path / "work")


def test_a_cell_whose_function_does_not_fit_is_left_unmapped(tmp_path):
    # a NOR function: the NAND of the design stays in generic gates
    liberty = variant(tmp_path, 'function : "!(A&B&C)"', 'function : "!(A|B|C)"')
    with pytest.raises(MappingError, match=f"lacks {NAND}"):
        mapped(liberty, work=tmp_path / "work")


def test_a_three_state_cell_without_its_three_state_attribute_is_left_unmapped(tmp_path):
    # the cells are found by the Liberty's own functions, so the three-state buffer of the design stays generic
    liberty = variant(tmp_path, '      three_state : "TE_B";\n', "")
    with pytest.raises(MappingError, match=f"lacks {EBUF}"):
        mapped(liberty, work=tmp_path / "work")


@pytest.mark.parametrize("cells, match", [
    (Counter({BUF: 1, EBUF: 1}), f"lacks {NAND}"),
    (Counter({BUF: 2, NAND: 1}), f"lacks {EBUF}"),
    (Counter({BUF: 1, EBUF: 1, NAND: 1, "$_NOT_": 2}), r"keeps generic cells: 2 \$_NOT_"),
    (Counter({BUF: 1, EBUF: 1, NAND: 1, "$and": 1}), r"keeps generic cells: 1 \$and"),
])
def test_the_netlist_check_names_a_missing_or_generic_cell(cells, match):
    with pytest.raises(MappingError, match=match):
        check_cells(cells, BENCH.cells, "mapped.v")


def test_every_output_needs_an_arrival():
    with pytest.raises(MappingError, match="no path to output tri_out"):
        mapping.read_arrivals("zirc arrival buf_out 0.1\nzirc arrival nand_out 0.2\n",
                              ["buf_out", "nand_out", "tri_out"], "sta.log")
    with pytest.raises(MappingError, match="unexpected arrival line"):
        mapping.read_arrivals("zirc arrival buf_out nan\n", ["buf_out"], "sta.log")


def test_a_missing_tool_fails_the_bench_with_exit_1(build, capsys, monkeypatch, tmp_path):
    # yosys alone on PATH, so that sta is missing after the mapping
    alone = tmp_path / "bin"
    alone.mkdir()
    (alone / "yosys").symlink_to(tools.require("yosys"))
    monkeypatch.setenv("PATH", str(alone))
    published(build, "zirc_sky130A_tt.lib")
    assert mapping.main(["sky130A", "tt"]) == 1
    out, err = capsys.readouterr()
    assert figure_lines(out) == [] and "zirc: sta is not on PATH" in err


def test_a_tool_that_leaves_no_log_fails(monkeypatch, tmp_path):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "yosys").write_text("#!/bin/sh\nexit 0\n")
    (fake / "yosys").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(MappingError, match="yosys left no log"):
        mapped(work=tmp_path / "work")


def test_the_yosys_script_quotes_paths_with_a_space(tmp_path):
    folder = tmp_path / "with space"
    folder.mkdir()
    liberty = folder / "three cells.lib"
    shutil.copy(LIBERTY, liberty)
    result = mapped(liberty, work=folder / "work")
    assert result.message_count == 0

