import dataclasses
import re
from pathlib import Path

import pytest

from zirc import kits, stack
from zirc.kits import sky130a

VARIANTS = Path(__file__).parent / "cases" / "stack" / "variants.tech"


def fake_kit(tech):
    real = kits.resolve("sky130A")
    corners = (real.corner("tt"), kits.Corner("hrhc", "tt_025C_1v80", variant="hrhc"))
    return dataclasses.replace(real, magic_tech=tech, corners=corners)


def garbled(tmp_path, old, new):
    text = VARIANTS.read_text()
    assert text.count(old) == 1
    tech = tmp_path / "garbled.tech"
    tech.write_text(text.replace(old, new))
    return fake_kit(tech)


def calma(text, block):
    pattern = rf"^\s*layer\s+{block}\b[^\n]*\n(?:\s*labels[^\n]*\n)?\s*calma\s+(\d+)\s+(\d+)"
    hits = re.findall(pattern, text, re.M)
    assert len(hits) == 1
    return tuple(int(value) for value in hits[0])


def test_sky130a_tt_gds_layers():
    chosen = kits.resolve("sky130A")
    table = chosen.layer_table("tt")
    # calma lines read by regular expression
    text = chosen.magic_tech.read_text(errors="replace")
    for name in ("met1", "met3"):
        row = table[name]
        assert (row.gds_layer, row.gds_datatype) == calma(text, name.upper())
        assert (row.gds_layer, row.pin_datatype) == calma(text, name.upper() + "PIN")
        assert (row.gds_layer, row.label_datatype) == calma(text, name.upper() + "TXT")
    assert table["met1"].gds_layer != table["met3"].gds_layer


def test_variants_pick_their_lines():
    fake = fake_kit(VARIANTS)
    nominal = sky130a.layer_table(fake, "tt")["met3"]
    high = sky130a.layer_table(fake, "hrhc")["met3"]

    # lines under variants (),(orig) and variants (hrhc)
    assert (nominal.sheet_mohm, nominal.area_cap_af_um2, nominal.perimeter_cap_af_um) == (40.0, 10.0, 32.0)
    assert (high.sheet_mohm, high.area_cap_af_um2, high.perimeter_cap_af_um) == (50.0, 12.0, 38.0)

    # lines before any variants line hold for both
    assert (nominal.height_um, nominal.thickness_um) == (high.height_um, high.thickness_um) == (3.0, 0.8)

    # gdsii style only, not the density style
    assert (nominal.gds_layer, nominal.gds_datatype, nominal.pin_datatype, nominal.label_datatype) == (13, 21, 17, 6)


def test_missing_resist_line_raises(tmp_path):
    fake = garbled(tmp_path, " resist (allm3)/metal3 40\n", "")
    with pytest.raises(stack.KitError, match="0 'resist' lines for met3"):
        sky130a.layer_table(fake, "tt")


def test_duplicated_areacap_line_raises(tmp_path):
    line = " defaultareacap allm3 metal3 10.0\n"
    fake = garbled(tmp_path, line, line + line)
    with pytest.raises(stack.KitError, match="2 'defaultareacap' lines for met3"):
        sky130a.layer_table(fake, "tt")


def test_missing_cifoutput_style_raises(tmp_path):
    fake = garbled(tmp_path, "style gdsii\n", "style lef\n")
    with pytest.raises(stack.KitError, match="no style 'gdsii'"):
        sky130a.layer_table(fake, "tt")


def test_pin_layer_without_labels_raises(tmp_path):
    fake = garbled(tmp_path, "\tlabels allm3 port\n", "")
    with pytest.raises(stack.KitError):
        sky130a.layer_table(fake, "tt")


def test_missing_tech_file_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(stack.KitError, match=f"^PDK_ROOT {re.escape(str(tmp_path))} does not hold sky130A "):
        kits.resolve("sky130A").layer_table("tt")


def test_tech_file_gone_after_the_root_check_raises(tmp_path):
    fake = fake_kit(tmp_path / "absent.tech")
    with pytest.raises(stack.KitError, match="kit file missing"):
        sky130a.layer_table(fake, "tt")


def test_root_defaults_to_opt_pdk(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert kits.pdk_root() == Path("/opt/pdk")
    monkeypatch.setenv("PDK_ROOT", "")
    assert kits.pdk_root() == Path("/opt/pdk")


def test_root_is_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kits.pdk_root() == tmp_path

    # a relative root is taken from where zirc starts, since Magic runs in another folder
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PDK_ROOT", "kits")
    assert kits.pdk_root() == tmp_path / "kits"


def kit_root(tmp_path, tech):
    magic = tmp_path / "sky130A" / "libs.tech" / "magic"
    magic.mkdir(parents=True)
    if tech:
        (magic / "sky130A.tech").symlink_to(kits.resolve("sky130A").magic_tech)
    return magic / "sky130A.tech"


@pytest.mark.parametrize("tech", [False, True])
def test_root_must_hold_the_magic_tech_file(tmp_path, monkeypatch, tech):
    # the kit's folder without and with its Magic tech file
    path = kit_root(tmp_path, tech)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    if tech:
        chosen = kits.resolve("sky130A")
        assert (chosen.root, chosen.magic_tech) == (tmp_path, path)
    else:
        with pytest.raises(stack.KitError) as raised:
            kits.resolve("sky130A")
        assert str(raised.value) == f"PDK_ROOT {tmp_path} does not hold sky130A (no {path})"


def test_empty_root_names_the_missing_tech_file(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(stack.KitError) as raised:
        kits.resolve("sky130A")
    assert str(raised.value) == (f"PDK_ROOT {tmp_path} does not hold sky130A "
                                 f"(no {tmp_path}/sky130A/libs.tech/magic/sky130A.tech)")


def test_tech_name_is_read_from_the_tech_section():
    assert stack.tech_name(stack.read_kit_file(kits.resolve("sky130A").magic_tech)) == "sky130A"
    assert stack.tech_name(VARIANTS.read_text()) == "variants"
    assert stack.tech_name("# a comment\ntech\n  sky130A  # no format line\nend\n") == "sky130A"


TECH_SECTION = "tech\n  format 35\n  variants\nend\n"


@pytest.mark.parametrize("section, message", [
    ("", "no 'tech' section"),
    ("tech\n  format 35\nend\n", "names no tech"),
    ("tech\n  format 35\n  variants nokit\nend\n", "more than one tech: variants nokit"),
    ("tech\n  format 35\n  variants\n  nokit\nend\n", "more than one tech: variants nokit"),
])
def test_tech_section_without_one_name_raises(section, message):
    text = VARIANTS.read_text()
    assert text.count(TECH_SECTION) == 1
    with pytest.raises(stack.KitError, match=message):
        stack.tech_name(text.replace(TECH_SECTION, section))


def test_unknown_kit_raises():
    with pytest.raises(stack.KitError, match="nokit"):
        kits.resolve("nokit")


def test_unknown_corner_raises():
    with pytest.raises(stack.KitError, match="no corner ss"):
        kits.resolve("sky130A").layer_table("ss")
