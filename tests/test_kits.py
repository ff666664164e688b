import ast
import re
from pathlib import Path

import pytest

from zirc import kits, stack, writers
from zirc.kits import sg13g2, sky130a

NAMES = ("sky130A", "ihp-sg13g2")
FILES = {"sky130A": ["sky130A.tech", "sky130A.magicrc", "sky130_fd_sc_hd__nom.tlef"],
         "ihp-sg13g2": ["sg13g2_typ.itf", "SG13G2_os_process_spec.pdf", "sg13g2.map"]}
CORNERS = {"sky130A": ["tt"], "ihp-sg13g2": ["typ"]}


@pytest.fixture(scope="module", params=NAMES)
def kit(request):
    return kits.resolve(request.param)


def test_both_kits_resolve():
    chosen = [kits.resolve(name) for name in NAMES]
    assert [type(each) for each in chosen] == [sky130a.Sky130A, sg13g2.Sg13g2]
    assert [each.name for each in chosen] == list(NAMES)
    assert all(each.root == kits.pdk_root() for each in chosen)


def test_resolve_takes_the_root_it_is_given(tmp_path, monkeypatch):
    root = kits.resolve("sky130A").root
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kits.resolve("sky130A", root).root == root
    with pytest.raises(stack.KitError, match=f"^PDK_ROOT {re.escape(str(tmp_path))} does not hold ihp-sg13g2 "):
        kits.resolve("ihp-sg13g2", tmp_path)


def test_unknown_kit_names_the_known_ones():
    with pytest.raises(stack.KitError) as raised:
        kits.resolve("nokit")
    assert str(raised.value) == "unknown kit 'nokit'; zirc knows sky130A, ihp-sg13g2"


def test_kit_files_exist_by_their_names(kit):
    assert [path.name for path in kit.files()] == FILES[kit.name]
    assert all(path.is_file() for path in kit.files())
    assert all(path.is_relative_to(kit.root / kit.name) for path in kit.files())


def test_corners_of_each_kit(kit):
    assert kit.corner_names() == CORNERS[kit.name]
    assert [kit.corner(name).name for name in kit.corner_names()] == CORNERS[kit.name]


def test_unknown_corner_names_the_known_ones(kit):
    with pytest.raises(stack.KitError) as raised:
        kit.corner("nokit-corner")
    assert str(raised.value) == f"kit {kit.name} has no corner nokit-corner; known: {', '.join(CORNERS[kit.name])}"
    with pytest.raises(stack.KitError, match="has no corner nokit-corner"):
        kit.liberty("nokit-corner")


def test_liberty_of_each_corner_holds_the_wire_cells(kit):
    for name in kit.corner_names():
        liberty = kit.liberty(name)
        assert liberty.is_file()
        assert liberty.parent == kit.liberty_dir
        assert liberty.name == f"{kit.liberty_prefix}{kit.corner(name).liberty}.lib"
        text = liberty.read_text(errors="replace")
        for cell in kit.wire_cells:
            assert len(re.findall(rf'^\s*cell\s*\(\s*"?{cell}"?\s*\)', text, re.M)) == 1


def test_reference_rows():
    assert kits.resolve("sky130A").reference_rows == ("r_ref", "c_ref", "r_node")
    assert kits.resolve("ihp-sg13g2").reference_rows == ("r_ref", "c_ref")


def test_wire_netlist_instantiates_the_wire_cells(kit):
    assert kit.wire_netlist.is_file()
    text = kit.wire_netlist.read_text()
    driver_cell, load_cell = kit.wire_cells
    assert driver_cell != load_cell
    # instance, cell and the pin on the wire net
    for cell, (instance, pin) in ((driver_cell, writers.DRIVER), (load_cell, writers.LOAD)):
        pattern = rf"^\s*{cell}\s+{instance}\s*\([^;]*\.{pin}\(\\wire \)[^;]*\);"
        assert len(re.findall(pattern, text, re.M)) == 1
    # no cell of the other kit
    other = kits.resolve(next(name for name in NAMES if name != kit.name))
    assert not any(cell in text for cell in other.wire_cells)


def test_peer_lengths():
    assert kits.resolve("sky130A").peer_lengths_um == ()
    assert kits.resolve("ihp-sg13g2").peer_lengths_um == (200.0, 800.0)
    with pytest.raises(stack.KitError, match="kit sky130A has no peer extraction"):
        kits.resolve("sky130A").peer("wire.gds", "work")


def branches_on_a_kit(text):
    # comparisons with a kit's name, and any use of an extraction method
    found = []
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Compare):
            values = [node.left] + node.comparators
            if any(isinstance(value, ast.Constant) and value.value in NAMES for value in values):
                found.append(node.lineno)
        elif isinstance(node, (ast.Attribute, ast.Name)) and (getattr(node, "attr", None) or node.id) in (
                "extraction", "MAGIC", "TECH_DATA"):
            found.append(node.lineno)
    return found


def test_no_module_outside_the_kits_branches_on_a_kit():
    package = Path(kits.__file__).parent.parent
    found = {path.name: branches_on_a_kit(path.read_text()) for path in sorted(package.glob("*.py"))}
    assert {name: lines for name, lines in found.items() if lines} == {}


@pytest.mark.parametrize("text, lines", [
    ('if kit == "sky130A":\n    pass\n', [1]),
    ('x = "ihp-sg13g2" != name\n', [1]),
    ("if chosen.extraction == method:\n    pass\n", [1]),
    ('table = {"sky130A": 1}\nx = table[name]\n', []),
])
def test_the_branch_finder_sees_a_comparison_and_an_extraction_method(text, lines):
    assert branches_on_a_kit(text) == lines


# the cells' facts

CELL = "sky130_fd_sc_hd__ebufn_4"


def test_the_cells_use_the_combined_models_of_the_corner():
    kit = kits.resolve("sky130A")
    models = kit.device_models("tt")
    assert ".param MC_MM_SWITCH=0" in models
    assert [line for line in models if line.startswith(".include")] == [f'.include "{path}"'
                                                                          for path in kit.model_files("tt")[1:]]
    assert kit.models_lib.parts[-3:] == ("libs.tech", "combined", "sky130.lib.spice")
    files = kit.model_files("tt")
    assert files[0] == kit.models_lib and len(files) > 5 and all(path.is_file() for path in files)
    assert any(path.name == "parameters_fet_tt.spice" for path in files)
    assert all(path.is_file() for path in kit.cell_files("tt"))
    with pytest.raises(stack.KitError, match="no corner nokit"):
        kit.device_models("nokit")


def test_a_model_section_that_is_missing_fails(tmp_path):
    library = tmp_path / "models.lib"
    library.write_text(".lib tt\n.param x=1\n* note\n.include a.spice\n.endl tt\n.lib ss\n.endl ss\n"
                       ".lib ff\n.include b.spice\n.option gmin=1e-9\n.endl ff\n")
    assert kits.section_files(library, "tt") == [tmp_path / "a.spice"]
    assert kits.section_lines(library, "tt") == [".param x=1", f'.include "{tmp_path / "a.spice"}"']
    for section in ("nokit", "ss", "ff"):
        with pytest.raises(stack.KitError):
            kits.section_files(library, section)


def test_the_cell_area_comes_from_the_cell_lef(tmp_path):
    kit = kits.resolve("sky130A")
    assert kit.cell_area(CELL) == pytest.approx(5.98 * 2.72, rel=1e-9)
    with pytest.raises(stack.KitError, match="no MACRO"):
        kit.cell_area("sky130_fd_sc_hd__nokit")
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO twice\n  SIZE 1.0 BY 2.0 ;\n  SIZE 3.0 BY 2.0 ;\nEND twice\n")
    with pytest.raises(stack.KitError, match="2 SIZE lines"):
        kits.lef_area(lef, "twice")


def test_both_netlists_of_a_cell(tmp_path):
    kit = kits.resolve("sky130A")
    ports = ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]
    (tmp_path / "plain").mkdir()
    (tmp_path / "c").mkdir()
    plain = kit.cell_netlist(CELL, None, tmp_path / "plain").read_text()
    extracted = kit.cell_netlist(CELL, "c", tmp_path / "c").read_text()
    for text in (plain, extracted):
        subckt = next(line.split() for line in text.splitlines() if line.startswith(".subckt"))
        assert subckt[1] == CELL and sorted(subckt[2:]) == ports
        assert "#" not in text
        assert sum(line.startswith("X") for line in text.splitlines()) == 20
    assert not any(line.startswith("C") for line in plain.splitlines())
    assert sum(line.startswith("C") for line in extracted.splitlines()) > 20
    with pytest.raises(stack.KitError, match="parasitics 'rc'"):
        kit.cell_netlist(CELL, "rc", tmp_path)
