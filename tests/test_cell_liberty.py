import itertools
import math
import subprocess
from pathlib import Path

import pytest

from zirc.cells import kitlib, liberty, run
from zirc.cells.liberty import WriterError
from zirc.kits import Corner

LIBERTY = Path(__file__).parent / "cases" / "cells" / "two_cells.lib"
EBUFN, NAND3 = "made_up__ebufn", "made_up__nand3"
CORNER = Corner("tt", "made_up_tt", vdd=1.8, temp=25.0)
HEADER = kitlib.header(LIBERTY.read_text())
# the same figures in units a thousand times smaller
SMALL_UNITS = dict(HEADER, time_unit="1ps", leakage_power_unit="1pW", capacitive_load_unit=(1.0, "ff"))
SLEWS, LOADS = [10e-12, 100e-12], [2e-15, 20e-15, 80e-15]


def results(header=HEADER):
    # made-up measurements, every figure a different one
    _, cells = kitlib.read(LIBERTY, [EBUFN, NAND3])
    count = itertools.count(1)
    entries = {}
    for name, cell in cells.items():
        arcs = run.chosen_arcs(cell, {})
        tables = {}
        for arc in arcs:
            rows = {}
            for edge in ("rise", "fall"):
                rows[edge] = []
                for slew in SLEWS:
                    for load in LOADS:
                        row = {"slew": slew, "load": load, "delay": next(count) * 1.5e-12,
                               "transition": next(count) * 2.5e-12}
                        if arc["type"] != "three_state_disable":
                            row["energy"] = next(count) * 0.25e-15
                        rows[edge].append(row)
            tables[arc["name"]] = {"slews": list(SLEWS), "loads": list(LOADS), "between_ratio": 0.5, "rows": rows}
        inputs = {pin.name: {"rise": next(count) * 0.5e-15, "fall": next(count) * 0.5e-15} for pin in cell.inputs()}
        states = [dict(zip([pin.name for pin in cell.inputs()], values))
                  for values in itertools.product((0, 1), repeat=len(cell.inputs()))]
        pins = {"inputs": inputs, "outputs": {}, "leakage": [{"state": state, "power": next(count) * 1e-9}
                                                               for state in states]}
        if name == EBUFN:
            pins["outputs"]["Z"] = {"rise": 6e-15, "fall": 7e-15, "side": {"A": 0, "TE_B": 1}}
        entries[name] = {"area": 10.0 if name == EBUFN else 6.0, "cell": cell, "arcs": arcs, "pins": pins,
                         "tables": tables}
    return {"header": header, "run": "test", "netlist": "plain", "cells": entries}


def numbers(rows):
    return [[float(value) for value in row.split(",")] for row in rows]


def grid(table, edge, quantity, scale):
    found = {(row["slew"], row["load"]): row[quantity] for row in table["rows"][edge]}
    return [[found[(slew, load)] / scale for load in table["loads"]] for slew in table["slews"]]


def same(written, expected):
    assert len(written) == len(expected)
    for row, wanted in zip(written, expected):
        assert row == pytest.approx(wanted, rel=1e-5, abs=0)


def shown(group, key, value):
    return float(group.attributes[key]) == pytest.approx(value, rel=1e-5, abs=0)


def group_of(groups, arc):
    # the timing or internal_power group of an arc, by its pin, when and type
    found = [group for group in groups if group.attributes["related_pin"] == arc["pin"]
             and group.attributes.get("when", "") == arc["when"]
             and group.attributes.get("timing_type", arc["type"]) == arc["type"]]
    assert len(found) == 1
    return found[0]


def condition(state):
    return "&".join(name if value else f"!{name}" for name, value in state.items())


# units

@pytest.mark.parametrize("text, base, value", [("1ns", "s", 1e-9), ("1ps", "s", 1e-12), ("1pf", "f", 1e-12),
                                               ("1nW", "W", 1e-9), ("1pW", "W", 1e-12), ("1V", "V", 1.0),
                                               ("10ps", "s", 1e-11)])
def test_unit(text, base, value):
    assert liberty.unit(text, base) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text, base", [("ns", "s"), ("1xs", "s"), ("1nsec", "s"), ("1nV", "s"), ("", "W"),
                                        ("-1ns", "s")])
def test_a_garbled_unit_raises(text, base):
    with pytest.raises(WriterError):
        liberty.unit(text, base)


def test_a_unit_of_two_points_raises_a_writer_error():
    with pytest.raises(WriterError):
        liberty.unit("1..0ns", "s")


def test_a_unit_of_zero_raises():
    with pytest.raises(WriterError):
        liberty.unit("0ns", "s")


def test_units_of_the_header():
    scale = liberty.units(HEADER)
    assert scale == pytest.approx({"time": 1e-9, "load": 1e-12, "voltage": 1.0, "leakage": 1e-9, "energy": 1e-12},
                                  rel=1e-12, abs=0)
    scale = liberty.units(SMALL_UNITS)
    assert scale == pytest.approx({"time": 1e-12, "load": 1e-15, "voltage": 1.0, "leakage": 1e-12,
                                   "energy": 1e-15}, rel=1e-12, abs=0)


def test_a_load_unit_of_neither_pf_nor_ff_raises():
    with pytest.raises(WriterError):
        liberty.units(dict(HEADER, capacitive_load_unit=(1.0, "nf")))


@pytest.mark.parametrize("value", [None, math.nan, math.inf, -math.inf, "0.5", True])
def test_number_of_a_missing_or_not_finite_value_raises(value):
    with pytest.raises(WriterError):
        liberty.number(value, 1e-9, "test")


def test_number_in_the_unit():
    assert liberty.number(2.5e-10, 1e-9, "test") == "0.25"
    assert liberty.number(-1.5e-12, 1e-9, "test") == "-0.0015"
    assert liberty.number(3, 1.0, "test") == "3"


# the written library

def written(header):
    made = results(header)
    return made, liberty.units(header), liberty.library("zirc_made_up", made, CORNER)


@pytest.mark.parametrize("header", [HEADER, SMALL_UNITS], ids=["ns_pf_nw", "ps_ff_pw"])
def test_library_writes_its_header_pins_and_leakage_in_their_units(header):
    made, scale, text = written(header)
    library = kitlib.parse(text)

    assert library.attributes["time_unit"] == header["time_unit"]
    assert library.attributes["leakage_power_unit"] == header["leakage_power_unit"]
    assert library.attributes["nom_voltage"] == "1.8"
    assert kitlib.header(text)["capacitive_load_unit"] == header["capacitive_load_unit"]
    assert "  voltage_map (VPB, 1.8);\n" in text and "  voltage_map (VNB, 0);\n" in text

    for name, entry in made["cells"].items():
        cell = library.one("cell", name)
        leakage = [item["power"] for item in entry["pins"]["leakage"]]
        assert float(cell.attributes["area"]) == entry["area"]
        assert shown(cell, "cell_leakage_power", sum(leakage) / len(leakage) / scale["leakage"])
        states = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.all("leakage_power")}
        assert states == pytest.approx({condition(item["state"]): item["power"] / scale["leakage"]
                                        for item in entry["pins"]["leakage"]}, rel=1e-5, abs=0)

        for pin in entry["cell"].inputs():
            group, measured = cell.one("pin", pin.name), entry["pins"]["inputs"][pin.name]
            assert shown(group, "rise_capacitance", measured["rise"] / scale["load"])
            assert shown(group, "fall_capacitance", measured["fall"] / scale["load"])
            assert shown(group, "capacitance", (measured["rise"] + measured["fall"]) / 2 / scale["load"])
            assert shown(group, "max_transition", SLEWS[-1] / scale["time"])
        output = entry["cell"].outputs()[0]
        assert shown(cell.one("pin", output.name), "max_capacitance", LOADS[-1] / scale["load"])

    z = library.one("cell", EBUFN).one("pin", "Z")
    assert z.attributes["three_state"] == "(TE_B)"
    assert shown(z, "capacitance", 6.5e-15 / scale["load"])
    assert shown(z, "rise_capacitance", 6e-15 / scale["load"])
    assert shown(z, "fall_capacitance", 7e-15 / scale["load"])


@pytest.mark.parametrize("header", [HEADER, SMALL_UNITS], ids=["ns_pf_nw", "ps_ff_pw"])
def test_library_writes_each_table_in_its_unit(header):
    made, scale, text = written(header)
    library = kitlib.parse(text)

    for name, entry in made["cells"].items():
        group = library.one("cell", name).one("pin", entry["cell"].outputs()[0].name)
        for arc in entry["arcs"]:
            table = entry["tables"][arc["name"]]
            timing = group_of(group.all("timing"), arc)
            assert timing.attributes["timing_type"] == arc["type"]
            assert timing.attributes["timing_sense"] == arc["sense"]
            for edge in ("rise", "fall"):
                delay = timing.one(f"cell_{edge}", "delay_template")
                same(numbers(delay.complex["index_1"][0]), [[slew / scale["time"] for slew in SLEWS]])
                same(numbers(delay.complex["index_2"][0]), [[load / scale["load"] for load in LOADS]])
                same(numbers(delay.complex["values"][0]), grid(table, edge, "delay", scale["time"]))
                same(numbers(timing.one(f"{edge}_transition", "delay_template").complex["values"][0]),
                     grid(table, edge, "transition", scale["time"]))
            if arc["type"] == "three_state_disable":
                continue
            power = group_of(group.all("internal_power"), arc)
            for edge in ("rise", "fall"):
                same(numbers(power.one(f"{edge}_power", "energy_template").complex["values"][0]),
                     grid(table, edge, "energy", scale["energy"]))
        assert len(group.all("internal_power")) == len([arc for arc in entry["arcs"]
                                                        if arc["type"] != "three_state_disable"])


def test_energy_is_in_the_load_unit_times_the_voltage_unit_squared():
    # one rise energy of 0.25 fJ against a pJ unit, then against an fJ unit
    for header, value in ((HEADER, "0.00025"), (SMALL_UNITS, "0.25")):
        made = results(header)
        table = made["cells"][NAND3]["tables"]["A-Y~B&C"]
        table["rows"]["rise"][0]["energy"] = 0.25e-15
        text = liberty.library("zirc_made_up", made, CORNER)
        power = kitlib.parse(text).one("cell", NAND3).one("pin", "Y").all("internal_power")[0]
        assert power.attributes["related_pin"] == "A"
        assert numbers(power.one("rise_power", "energy_template").complex["values"][0])[0][0] == float(value)


@pytest.mark.parametrize("header", [HEADER, SMALL_UNITS], ids=["ns_pf_nw", "ps_ff_pw"])
def test_opensta_reads_the_library_without_a_message(tmp_path, header):
    path = tmp_path / "made_up.lib"
    path.write_text(liberty.library("zirc_made_up", results(header), CORNER))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell zirc_made_up/{EBUFN}\n"
                      f"report_lib_cell zirc_made_up/{NAND3}\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=60)
    lines = (done.stdout + done.stderr).splitlines()
    assert done.returncode == 0
    assert not [line for line in lines if "Error" in line or "Warning" in line]
    assert f"Cell {EBUFN}" in lines and f"Cell {NAND3}" in lines
    assert [line.strip() for line in lines if line.strip().startswith("tristate")] == ["tristate enable",
                                                                                       "tristate disable"]


def test_a_left_out_arc_is_not_written_and_sets_no_table_end(tmp_path):
    made = results()
    entry = made["cells"][EBUFN]
    entry["left_arcs"] = [arc for arc in entry["arcs"] if arc["name"] == "TE_B-Z~enable"]
    entry["arcs"] = [arc for arc in entry["arcs"] if arc["name"] != "TE_B-Z~enable"]
    # the left-out table reaches further than any written one
    entry["tables"]["TE_B-Z~enable"]["slews"] = SLEWS + [900e-12]
    path = tmp_path / "made_up.lib"
    path.write_text(liberty.library("zirc_made_up", made, CORNER))
    _, cells = kitlib.read(path, [EBUFN])
    pins = {pin.name: pin for pin in cells[EBUFN].pins}
    text = path.read_text()
    ebufn = text[text.index(f"cell ({EBUFN})"):text.index(f"cell ({NAND3})")]
    assert "three_state_enable" not in ebufn and "three_state_disable" in ebufn
    assert ebufn.count("timing ()") == 2 and ebufn.count("internal_power ()") == 1
    assert pins["Z"].three_state == "(TE_B)"
    assert "max_transition : 0.1;" in ebufn and "0.9;" not in ebufn


# missing or broken measurements

def broken_row(made, cell, arc, edge, index, key, value=None):
    row = made["cells"][cell]["tables"][arc]["rows"][edge][index]
    if value is None:
        del row[key]
    else:
        row[key] = value


@pytest.mark.parametrize("change", [
    lambda made: made["cells"][NAND3]["tables"]["B-Y~A&C"]["rows"]["fall"].pop(3),
    lambda made: made["cells"][EBUFN]["tables"]["TE_B-Z~disable"]["rows"]["rise"].pop(0),
    lambda made: broken_row(made, EBUFN, "A-Z~!TE_B", "fall", 1, "transition"),
    lambda made: broken_row(made, NAND3, "C-Y~A&B", "rise", 2, "energy"),
    lambda made: broken_row(made, EBUFN, "TE_B-Z~enable", "fall", 5, "energy"),
    lambda made: broken_row(made, EBUFN, "TE_B-Z~disable", "fall", 4, "delay", math.nan),
    lambda made: broken_row(made, NAND3, "A-Y~B&C", "rise", 0, "energy", math.inf),
    lambda made: made["cells"][NAND3]["tables"].pop("A-Y~B&C"),
    lambda made: made["cells"][EBUFN]["pins"]["inputs"].pop("TE_B"),
    lambda made: made["cells"][NAND3]["pins"]["inputs"]["C"].update(fall=None),
    lambda made: made["cells"][EBUFN]["pins"]["outputs"].pop("Z"),
    lambda made: made["cells"][EBUFN]["pins"]["outputs"]["Z"].update(rise=math.nan),
    lambda made: made["cells"][NAND3]["pins"].update(leakage=[]),
    lambda made: made["cells"][NAND3]["pins"].pop("leakage"),
    lambda made: made["cells"][EBUFN]["pins"]["leakage"][2].update(power=math.nan),
    lambda made: made["cells"][EBUFN].update(area=None),
    lambda made: made["cells"][NAND3].update(tables={}),
], ids=["missing row", "missing disable row", "missing transition", "missing energy", "missing enable energy",
        "nan delay", "infinite energy", "missing table", "missing input capacitance", "missing fall capacitance",
        "missing output capacitance", "nan output capacitance", "no leakage", "leakage not measured",
        "nan leakage", "missing area", "no tables"])
def test_a_missing_or_broken_measurement_raises(change):
    made = results()
    change(made)
    with pytest.raises(WriterError):
        liberty.library("zirc_made_up", made, CORNER)


def test_a_pg_pin_of_an_unknown_type_raises():
    made = results()
    cell = made["cells"][NAND3]["cell"]
    made["cells"][NAND3]["cell"] = kitlib.Cell(cell.name, cell.pins, cell.supplies + (("VDDX", "backup_power"),))
    with pytest.raises(WriterError):
        liberty.library("zirc_made_up", made, CORNER)


def test_each_cell_names_its_own_supply_pins():
    made = results()
    cell = made["cells"][NAND3]["cell"]
    renamed = {"VPWR": "VDD", "VGND": "VSS"}
    made["cells"][NAND3]["cell"] = kitlib.Cell(cell.name, cell.pins, tuple((renamed.get(name, name), kind)
                                                                          for name, kind in cell.supplies))
    text = liberty.library("zirc_made_up", made, CORNER)
    nand = text[text.index(f"cell ({NAND3})"):]
    ebufn = text[text.index(f"cell ({EBUFN})"):text.index(f"cell ({NAND3})")]
    assert "related_power_pin : VDD;" in nand and "related_ground_pin : VSS;" in nand
    assert "related_power_pin : VPWR;" in ebufn and "related_power_pin : VDD;" not in ebufn
