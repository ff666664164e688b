from dataclasses import dataclass

from . import stack, tools


class ReferenceFileError(tools.RunError):
    pass


@dataclass(frozen=True)
class LefLayer:
    name: str
    rpersq_ohm: float
    cpersqdist_pf_um2: float
    edge_pf_um: float


def _units(text):
    inside, units = False, {}
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if words[:1] == ["UNITS"]:
            inside = True
        elif words[:2] == ["END", "UNITS"]:
            return units
        elif inside and len(words) >= 3:
            units[words[0]] = (words[1], float(words[2]))
    raise ReferenceFileError("tech LEF has no UNITS block")


def lef_layers(text):
    units = _units(text)
    if units.get("CAPACITANCE") != ("PICOFARADS", 1.0) or units.get("RESISTANCE") != ("OHMS", 1.0):
        raise ReferenceFileError(f"tech LEF units {units} are not picofarads and ohms")
    layers, name, values = {}, None, {}
    for line in text.splitlines():
        words = line.split("#")[0].replace(";", " ").split()
        if words[:1] == ["LAYER"] and len(words) == 2:
            name, values = words[1], {}
        elif name and words[:2] == ["END", name]:
            if {"RPERSQ", "CPERSQDIST", "EDGECAPACITANCE"} <= values.keys():
                layers[name] = LefLayer(name, values["RPERSQ"], values["CPERSQDIST"], values["EDGECAPACITANCE"])
            name = None
        elif name and words[:2] == ["RESISTANCE", "RPERSQ"]:
            values["RPERSQ"] = float(words[2])
        elif name and words[:2] == ["CAPACITANCE", "CPERSQDIST"]:
            values["CPERSQDIST"] = float(words[2])
        elif name and words[:1] == ["EDGECAPACITANCE"]:
            values["EDGECAPACITANCE"] = float(words[1])
    return layers


def per_unit(kit_name, layer_name, width_um):
    # R' in ohm/um and C' in F/um of a line by layer name
    if not width_um > 0:
        raise ValueError(f"width {width_um} um is not positive")
    path = stack.kit(kit_name).tech_lef
    if not path.is_file():
        raise ReferenceFileError(f"tech LEF missing: {path}")
    layers = lef_layers(path.read_text(errors="replace"))
    if layer_name not in layers:
        raise ReferenceFileError(f"tech LEF {path.name} has no routing layer {layer_name}")
    row = layers[layer_name]
    r = row.rpersq_ohm / width_um
    c = (row.cpersqdist_pf_um2 * width_um + 2 * row.edge_pf_um) * 1e-12
    return r, c


def error_pct(value, reference):
    return (value / reference - 1.0) * 100.0
