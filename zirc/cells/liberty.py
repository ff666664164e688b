import math
import re

from .. import tools
from . import logic

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library")
EDGES = (("rise", "cell_rise", "rise_transition", "rise_power"), ("fall", "cell_fall", "fall_transition", "fall_power"))


class WriterError(tools.RunError):
    pass


def unit(text, base):
    # "1ns" with base "s" is 1e-9
    match = re.fullmatch(r"\s*([0-9]+(?:\.[0-9]*)?|\.[0-9]+)\s*([fpnumk]?)" + base + r"\s*", text)
    if not match or float(match.group(1)) <= 0:
        raise WriterError(f"unit {text!r} is not a positive multiple of {base}")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def units(header):
    scale, name = header["capacitive_load_unit"]
    if name.lower() not in ("ff", "pf"):
        raise WriterError(f"capacitive_load_unit {name!r} is neither pf nor ff")
    load = unit(f"{scale:g}{name.lower()}", "f")
    volt = unit(header["voltage_unit"], "V")
    return {"time": unit(header["time_unit"], "s"), "load": load, "voltage": volt,
            "leakage": unit(header["leakage_power_unit"], "W"), "energy": load * volt * volt}


def number(value, scale, what):
    # a measurement that is missing or not a finite number fails the writer; no default is written
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WriterError(f"{what}: measurement {value!r} is missing or not a number")
    return f"{value / scale:.6g}"


def line_of(values, scale, what):
    return ", ".join(number(value, scale, what) for value in values)


def table_group(kind, template, slews, loads, values, scales, what, indent):
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise WriterError(f"{what}: {kind} does not fill its {len(slews)} by {len(loads)} index")
    pad = " " * indent
    rows = f", \\\n{pad}    ".join(f'"{line_of(row, scales[2], what)}"' for row in values)
    return (f"{pad}{kind} ({template}) {{\n"
            f'{pad}  index_1 ("{line_of(slews, scales[0], what)}");\n'
            f'{pad}  index_2 ("{line_of(loads, scales[1], what)}");\n'
            f"{pad}  values ( \\\n{pad}    {rows});\n"
            f"{pad}}}\n")


def grid(table, edge, quantity, what):
    found = {}
    for row in table["rows"][edge]:
        if quantity not in row:
            raise WriterError(f"{what}: a {edge} point holds no {quantity}")
        found[(row["slew"], row["load"])] = row[quantity]
    try:
        return [[found[(slew, load)] for load in table["loads"]] for slew in table["slews"]]
    except KeyError as missing:
        raise WriterError(f"{what}: no {edge} {quantity} at {missing}") from None


def timing_group(arc, table, scale, what):
    lines = ["      timing () {", f'        related_pin : "{arc["pin"]}";',
             f'        timing_sense : "{arc["sense"]}";', f'        timing_type : "{arc["type"]}";']
    if arc.get("when"):
        lines += [f'        when : "{arc["when"]}";', f'        sdf_cond : "{sdf_condition(arc["when"])}";']
    text = "\n".join(lines) + "\n"
    for edge, delay, transition, _ in EDGES:
        text += table_group(delay, "delay_template", table["slews"], table["loads"], grid(table, edge, "delay", what),
                            (scale["time"], scale["load"], scale["time"]), f"{what} {delay}", 8)
        text += table_group(transition, "delay_template", table["slews"], table["loads"],
                            grid(table, edge, "transition", what), (scale["time"], scale["load"], scale["time"]),
                            f"{what} {transition}", 8)
    return text + "      }\n"


def power_group(arc, table, scale, what):
    lines = ["      internal_power () {", f'        related_pin : "{arc["pin"]}";']
    if arc.get("when"):
        lines.append(f'        when : "{arc["when"]}";')
    text = "\n".join(lines) + "\n"
    for edge, _, _, energy in EDGES:
        text += table_group(energy, "energy_template", table["slews"], table["loads"],
                            grid(table, edge, "energy", what), (scale["time"], scale["load"], scale["energy"]),
                            f"{what} {energy}", 8)
    return text + "      }\n"


def capacitance_lines(measured, scale, what):
    # the rise and fall capacitance of a pin, each measured, and their mean
    rise = number(measured.get("rise"), scale, f"{what} rise capacitance")
    fall = number(measured.get("fall"), scale, f"{what} fall capacitance")
    mean = number((measured["rise"] + measured["fall"]) / 2, scale, what)
    return f"      capacitance : {mean};\n      rise_capacitance : {rise};\n      fall_capacitance : {fall};\n"


def sdf_condition(when):
    return when.replace("!", "~").replace("&", " && ")


def cell_group(name, entry, scale):
    cell, pins = entry["cell"], entry["pins"]
    what = name
    leakage = pins.get("leakage") or []
    if not leakage:
        raise WriterError(f"{name}: no leakage measured")
    mean = sum(item["power"] for item in leakage) / len(leakage)
    text = f"  cell ({name}) {{\n    area : {number(entry['area'], 1.0, f'{what} area')};\n"
    text += f"    cell_leakage_power : {number(mean, scale['leakage'], f'{what} leakage')};\n"
    for item in leakage:
        text += (f"    leakage_power () {{\n      when : \"{logic.when(item['state'])}\";\n"
                 f"      value : {number(item['power'], scale['leakage'], f'{what} leakage')};\n    }}\n")
    for pin_name, pg_type in cell.supplies:
        text += (f"    pg_pin ({pin_name}) {{\n      pg_type : {pg_type};\n      voltage_name : {pin_name};\n"
                 f"    }}\n")
    power_pin, ground_pin = cell.supply("primary_power"), cell.supply("primary_ground")
    written = [entry["tables"][arc["name"]] for arc in entry["arcs"] if arc["name"] in entry["tables"]]
    if not written:
        raise WriterError(f"{what}: no table measured")
    slew_end = max(table["slews"][-1] for table in written)
    load_end = max(table["loads"][-1] for table in written)
    for pin in cell.inputs():
        measured = pins["inputs"].get(pin.name)
        if measured is None:
            raise WriterError(f"{what} {pin.name}: no capacitance measured")
        text += (f"    pin ({pin.name}) {{\n      direction : input;\n"
                 + capacitance_lines(measured, scale["load"], f"{what} {pin.name}") +
                 f"      max_transition : {number(slew_end, scale['time'], what)};\n"
                 f"      related_power_pin : {power_pin};\n      related_ground_pin : {ground_pin};\n    }}\n")
    for pin in cell.outputs():
        text += (f"    pin ({pin.name}) {{\n      direction : output;\n      function : \"{pin.function}\";\n"
                 f"      max_capacitance : {number(load_end, scale['load'], what)};\n"
                 f"      related_power_pin : {power_pin};\n      related_ground_pin : {ground_pin};\n")
        if pin.three_state:
            measured = pins["outputs"].get(pin.name)
            if measured is None:
                raise WriterError(f"{what} {pin.name}: no capacitance with the driver off")
            text += (f"      three_state : \"{pin.three_state}\";\n"
                     + capacitance_lines(measured, scale["load"], f"{what} {pin.name}"))
        for arc in entry["arcs"]:
            if arc["output"] != pin.name:
                continue
            table = entry["tables"].get(arc["name"])
            if table is None:
                raise WriterError(f"{what} {arc['name']}: no table measured")
            text += timing_group(arc, table, scale, f"{what} {arc['name']}")
        for arc in entry["arcs"]:
            if arc["output"] == pin.name and arc["type"] != "three_state_disable":
                text += power_group(arc, entry["tables"][arc["name"]], scale, f"{what} {arc['name']}")
        text += "    }\n"
    return text + "  }\n"


def library(name, results, corner):
    header = results["header"]
    scale = units(header)
    cells = results["cells"]
    if not cells:
        raise WriterError("no cell to write")
    voltages = {}
    for entry in cells.values():
        for pin_name, pg_type in entry["cell"].supplies:
            if pg_type not in ("primary_power", "nwell", "primary_ground", "pwell"):
                raise WriterError(f"pg_pin {pin_name} has pg_type {pg_type!r}")
            voltages[pin_name] = corner.vdd if pg_type in ("primary_power", "nwell") else 0.0
    text = f"library ({name}) {{\n"
    text += (f'  comment : "written by zirc (python -m zirc cells) from its own ngspice runs, run {results["run"]}, '
             f'netlist {results["netlist"]}";\n')
    text += "  technology (cmos);\n  delay_model : table_lookup;\n"
    for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        text += f'  {key} : "{header[key]}";\n'
    text += f"  capacitive_load_unit ({header['capacitive_load_unit'][0]:g}, {header['capacitive_load_unit'][1]});\n"
    for key in THRESHOLDS:
        text += f"  {key} : {float(header[key]):g};\n"
    text += (f"  nom_process : 1;\n  nom_temperature : {corner.temp:g};\n  nom_voltage : {corner.vdd:g};\n"
             f"  operating_conditions ({corner.liberty}) {{\n    process : 1;\n    temperature : {corner.temp:g};\n"
             f"    voltage : {corner.vdd:g};\n  }}\n  default_operating_conditions : {corner.liberty};\n")
    for pin_name, level in sorted(voltages.items()):
        text += f"  voltage_map ({pin_name}, {level:g});\n"
    text += ("  lu_table_template (delay_template) {\n    variable_1 : input_net_transition;\n"
             "    variable_2 : total_output_net_capacitance;\n  }\n"
             "  power_lut_template (energy_template) {\n    variable_1 : input_transition_time;\n"
             "    variable_2 : total_output_net_capacitance;\n  }\n")
    for cell_name, entry in cells.items():
        text += cell_group(cell_name, entry, scale)
    return text + "}\n"
