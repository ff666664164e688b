from dataclasses import dataclass
from pathlib import Path

from . import field, measure, stack, tools

KEYWORDS = ("RPERSQ", "CPERSQDIST", "EDGECAPACITANCE")


class ReferenceFileError(tools.RunError):
    pass


@dataclass(frozen=True)
class LefLayer:
    name: str
    rpersq_ohm: float
    cpersqdist_pf_um2: float
    edge_pf_um: float

    @property
    def missing(self):
        values = (self.rpersq_ohm, self.cpersqdist_pf_um2, self.edge_pf_um)
        return [keyword for keyword, value in zip(KEYWORDS, values) if value is None]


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


def _value(words, keyword, layer):
    try:
        return float(words[0])
    except (IndexError, ValueError):
        raise ReferenceFileError(f"tech LEF layer {layer}: {keyword} {' '.join(words)} is no number") from None


def lef_layers(text):
    units = _units(text)
    if units.get("CAPACITANCE") != ("PICOFARADS", 1.0) or units.get("RESISTANCE") != ("OHMS", 1.0):
        raise ReferenceFileError(f"tech LEF units {units} are not picofarads and ohms")
    layers, name, values, routing = {}, None, {}, False
    for line in text.splitlines():
        words = line.split("#")[0].replace(";", " ").split()
        if words[:1] == ["LAYER"] and len(words) == 2:
            name, values, routing = words[1], {}, False
        elif name and words[:2] == ["END", name]:
            # a routing layer short of a value stays, so that asking for it names what it lacks
            if routing or values:
                layers[name] = LefLayer(name, *(values.get(keyword) for keyword in KEYWORDS))
            name = None
        elif name and words[:2] == ["TYPE", "ROUTING"]:
            routing = True
        elif name and words[:2] == ["RESISTANCE", "RPERSQ"]:
            values["RPERSQ"] = _value(words[2:], "RESISTANCE RPERSQ", name)
        elif name and words[:2] == ["CAPACITANCE", "CPERSQDIST"]:
            values["CPERSQDIST"] = _value(words[2:], "CAPACITANCE CPERSQDIST", name)
        elif name and words[:1] == ["EDGECAPACITANCE"]:
            values["EDGECAPACITANCE"] = _value(words[1:], "EDGECAPACITANCE", name)
    return layers


def per_unit(path, layer_name, width_um):
    if not width_um > 0:
        raise ValueError(f"width {width_um} um is not positive")
    path = Path(path)
    if not path.is_file():
        raise ReferenceFileError(f"tech LEF missing: {path}")
    layers = lef_layers(path.read_text(errors="replace"))
    if layer_name not in layers:
        raise ReferenceFileError(f"tech LEF {path.name} has no routing layer {layer_name}")
    row = layers[layer_name]
    if row.missing:
        raise ReferenceFileError(f"tech LEF {path.name} layer {layer_name} has no {', '.join(row.missing)}")
    r = row.rpersq_ohm / width_um
    c = (row.cpersqdist_pf_um2 * width_um + 2 * row.edge_pf_um) * 1e-12
    return r, c


def tech_data_references(spec, layer_name, width_um, peer_per_unit):
    # RSMET and klayout-pex references
    if not width_um > 0:
        raise ValueError(f"width {width_um} um is not positive")
    if layer_name not in spec:
        raise ReferenceFileError(f"the process specification has no sheet resistance of {layer_name}")
    target = spec[layer_name].sheet_mohm[1]
    r_peer, c_peer = peer_per_unit
    return [{"source": "process specification", "r_per_um": target / 1000.0 / width_um, "c_per_um": None},
            {"source": "klayout-pex", "r_per_um": r_peer, "c_per_um": c_peer}]


def primary(references):
    # first R' and first C'
    r = next((entry["r_per_um"] for entry in references if entry["r_per_um"] is not None), None)
    c = next((entry["c_per_um"] for entry in references if entry["c_per_um"] is not None), None)
    if r is None or c is None:
        raise ReferenceFileError(f"the references {[entry['source'] for entry in references]} lack an R' or a C'")
    return r, c


def error_pct(value, reference):
    return (value / reference - 1.0) * 100.0


def compare(r, c, r_ref, c_ref):
    return {"r_per_um": r, "r_ref_per_um": r_ref, "r_err_pct": error_pct(r, r_ref),
            "c_per_um": c, "c_ref_per_um": c_ref, "c_err_pct": None if c_ref is None else error_pct(c, c_ref)}


def figures(rows):
    picks = {}
    for figure, column in (("r_ref_err_pct", "r_err_pct"), ("c_ref_err_pct", "c_err_pct")):
        picks[figure] = abs(measure.worst_abs([(row["wire"], row[column]) for row in rows
                                               if row[column] is not None])[1])
    return picks


# process specification plate rows

def _plate_faces(row, conductors):
    # facing surfaces of both plates
    def bottom(plate):
        return 0.0 if plate == stack.SUBSTRATE else conductors[plate][0]

    lower, upper = sorted(row.plates, key=bottom)
    if lower == stack.SUBSTRATE:
        lower_face = 0.0
    else:
        lower_face = conductors[lower][0] + conductors[lower][1]
    upper_face = bottom(upper)
    if not upper_face > lower_face:
        raise stack.KitError(f"{row.name}: {upper} at {upper_face} um does not lie above {lower} at {lower_face} um")
    return lower, upper, lower_face, upper_face


def plate_ratio(value, minimum, maximum):
    # above 1 is outside range
    if not maximum > minimum:
        raise ValueError(f"range {minimum} to {maximum} is empty")
    return abs(value - (minimum + maximum) / 2.0) / ((maximum - minimum) / 2.0)


def plate_rows(itf, spec_text):
    conductors, slabs = stack.read_itf(itf)
    others, other_slabs = stack.read_itf(itf, lowest_on_substrate=True)
    rows = []
    for entry in stack.plate_spec_rows(spec_text, conductors).values():
        lower, upper, lower_face, upper_face = _plate_faces(entry, conductors)
        value = field.plate_capacitance(lower_face, upper_face, slabs) * 1e18
        other = None
        if lower == stack.SUBSTRATE:
            _, _, other_lower, other_upper = _plate_faces(entry, others)
            other = field.plate_capacitance(other_lower, other_upper, other_slabs) * 1e18
        minimum, target, maximum = entry.area_af_um2
        rows.append({"name": entry.name, "upper": upper, "lower": lower, "value_af_um2": value,
                     "minimum": minimum, "target": target, "maximum": maximum,
                     "ratio": plate_ratio(value, minimum, maximum),
                     "other_af_um2": other})
    return rows


def plate_figures(rows):
    picks = {"plate_spec_err_ratio": measure.worst_abs([(row["name"], row["ratio"]) for row in rows])[1]}
    # other substrate reading beside
    for row in rows:
        if row["lower"] == stack.SUBSTRATE:
            picks[f"plate_{row['upper']}_substrate_other_af_um2"] = row["other_af_um2"]
    return picks
