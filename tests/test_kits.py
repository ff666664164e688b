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
