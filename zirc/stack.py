import re
from dataclasses import dataclass
from pathlib import Path

from . import tools


class KitError(tools.SetupError):
    pass


@dataclass(frozen=True)
class LayerRow:
    name: str
    gds_layer: int
    gds_datatype: int
    pin_datatype: int
    label_datatype: int
    magic_type: str
    height_um: float
    thickness_um: float
    sheet_mohm: float
    # Magic's coefficients (sky130A)
    area_cap_af_um2: float = None
    perimeter_cap_af_um: float = None
    # ITF slabs (bottom, top, permittivity)
    dielectrics: tuple = ()


def read_kit_file(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path.read_text(errors="replace")


def _section(lines, keyword):
    start = None
    for number, line in enumerate(lines):
        word = line.split("#")[0].strip()
        if start is None and word == keyword:
            start = number + 1
        elif start is not None and word == "end":
            return lines[start:number]
    raise KitError(f"Magic tech file has no '{keyword}' section")


def _style(lines, name):
    body, inside = [], False
    for line in lines:
        words = line.split("#")[0].split()
        if words[:1] == ["style"]:
            inside = len(words) > 1 and words[1] == name
            continue
        if inside:
            body.append(line)
    if not body:
        raise KitError(f"Magic tech file has no style '{name}'")
    return body


def tech_name(tech_text):
    lines = [line.split("#")[0].split() for line in _section(tech_text.splitlines(), "tech")]
    names = [words for words in lines if words and words[0] != "format"]
    if not names:
        raise KitError("the tech section of the Magic tech file names no tech")
    if len(names) > 1 or len(names[0]) > 1:
        raise KitError(f"the tech section of the Magic tech file names more than one tech: "
                       f"{' '.join(' '.join(words) for words in names)}")
    return names[0][0]


def cif_layers(tech_text):
    lines = tech_text.splitlines()
    blocks = {}
    current = None
    for line in _style(_section(lines, "cifoutput"), "gdsii"):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "layer":
            current = {"types": words[2] if len(words) > 2 else "", "labels": None, "calma": None}
            blocks[words[1]] = current
        elif current is not None and words[0] == "labels":
            current["labels"] = words[1:]
        elif current is not None and words[0] == "calma":
            current["calma"] = (int(words[1]), int(words[2]))
    return blocks


def extract_rows(tech_text, variant):
    lines = _style(_section(tech_text.splitlines(), "extract"), "ngspice")
    active = True
    rows = []
    for line in lines:
        words = line.split("#")[0].split()
        if not words:
            continue
        # variants hold until the next
        if words[0] == "variants":
            names = [item.strip("()") for item in words[1].split(",")]
            active = words[1] == "*" or variant in names
            continue
        if active:
            rows.append(words)
    return rows


def one_line(rows, keyword, match, layer):
    hits = [words for words in rows if words[0] == keyword and match(words)]
    if len(hits) != 1:
        raise KitError(f"{len(hits)} '{keyword}' lines for {layer} in the Magic tech file, expected one")
    return hits[0]


# SG13G2 ITF and layer map

ITF_STATEMENT = re.compile(r"^(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{([^{}]*)\}\s*$")
ITF_PROPERTY = re.compile(r"(\w+)\s*=\s*([^\s}]+)")
ITF_NEEDS = {"DIELECTRIC": ("THICKNESS", "ER"), "CONDUCTOR": ("THICKNESS", "RPSQ")}


@dataclass(frozen=True)
class ItfStatement:
    kind: str
    name: str
    values: dict
    layer_type: str
    line: int


def _itf_where(path, number=None):
    where = "ITF" if path is None else f"ITF {path}"
    return where if number is None else f"{where} line {number}"


def _itf_number(value, what, where):
    try:
        found = float(value)
    except ValueError:
        raise KitError(f"{where}: {what} {value!r} is not a number") from None
    if not found > 0 or found == float("inf"):
        raise KitError(f"{where}: {what} {value!r} is not a positive number")
    return found


def itf_stack(text, path=None):
    # ITF statements, top down
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        where = _itf_where(path, number)
        line = line.split("$")[0].strip()
        if not line:
            continue
        if re.fullmatch(r"TECHNOLOGY\s*=\s*\S+", line):
            continue
        match = ITF_STATEMENT.match(line)
        if not match:
            raise KitError(f"{where}: not read: {line}")
        kind, name, body = match.groups()
        pairs = ITF_PROPERTY.findall(body)
        properties = dict(pairs)
        if len(properties) != len(pairs):
            raise KitError(f"{where}: {kind} {name} gives a property twice")
        if kind == "VIA":
            continue
        for key in ITF_NEEDS[kind]:
            if key not in properties:
                raise KitError(f"{where}: {kind} {name} has no {key}")
        values = {key: _itf_number(properties[key], f"{name} {key}", where) for key in ITF_NEEDS[kind]}
        if kind == "DIELECTRIC" and values["ER"] < 1:
            raise KitError(f"{where}: {name} has a relative permittivity of {values['ER']}, below 1")
        statements.append(ItfStatement(kind, name, values, properties.get("LAYER_TYPE"), number))
    if not any(statement.kind == "CONDUCTOR" for statement in statements):
        raise KitError(f"{_itf_where(path)}: names no conductor")
    return statements


def itf_heights(statements, path=None, lowest_on_substrate=False):
    # each conductor once
    named = set()
    for statement in statements:
        if statement.kind != "CONDUCTOR":
            continue
        if statement.name in named:
            raise KitError(f"{_itf_where(path, statement.line)}: names conductor {statement.name} a second time")
        named.add(statement.name)

    # conductors on dielectrics below
    bottom_up = list(reversed(statements))
    dielectrics = [index for index, statement in enumerate(bottom_up) if statement.kind == "DIELECTRIC"]

    # The substrate is put at the top of the lowest dielectric when a diffusion conductor stands on it, because that
    # dielectric (the Trench) lies in the silicon beside the active area. Read as a dielectric on the substrate, the
    # Trench puts a Metal1 plate at 28.7 aF/um2, below the 31 aF/um2 minimum of CAMET1SUB in the SG13G2 Process
    # Specification, section 2.17.
    if dielectrics and not lowest_on_substrate:
        lowest = dielectrics[0]
        end = dielectrics[1] if len(dielectrics) > 1 else len(bottom_up)
        if any(statement.layer_type == "DIFFUSION" for statement in bottom_up[lowest + 1:end]):
            del bottom_up[lowest]

    # heights from the substrate up
    slabs, conductors, lines, height = [], {}, {}, 0.0
    for statement in bottom_up:
        if statement.kind == "DIELECTRIC":
            slabs.append((height, height + statement.values["THICKNESS"], statement.values["ER"]))
            height += statement.values["THICKNESS"]
        else:
            conductors[statement.name] = (height, statement.values["THICKNESS"], statement.values["RPSQ"])
            lines[statement.name] = statement.line
    for name, (bottom, thickness, _) in conductors.items():
        if bottom + thickness > height:
            raise KitError(f"{_itf_where(path, lines[name])}: conductor {name} reaches above the top of the stack")
    return conductors, tuple(slabs)


def read_itf(path, lowest_on_substrate=False):
    statements = itf_stack(read_kit_file(path), path)
    return itf_heights(statements, path, lowest_on_substrate)


def map_layers(text):
    # GDS drawing, pin and label
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 4:
            raise KitError(f"layer map line {number} is not read: {line.strip()}")
        name, kinds, layer, datatype = words
        try:
            pair = (int(layer), int(datatype))
        except ValueError:
            raise KitError(f"layer map line {number}: {layer} {datatype} are no GDS numbers") from None
        kinds = kinds.split(",")
        if name == "NAME" and kinds[0].endswith("/PIN"):
            role, name = "label", kinds[0][: -len("/PIN")]
        elif "NET" in kinds:
            role = "drawing"
        elif kinds == ["PIN", "LEFPIN"]:
            role = "pin"
        else:
            continue
        if role in found.setdefault(name, {}):
            raise KitError(f"layer map line {number}: a second {role} layer for {name}")
        found[name][role] = pair
    return found


# SG13G2 process specification text

SPEC_NAMES = {"sheet": "RS{short}", "width_delta": "DW{short}", "temperature": "TC1RS{short}"}
# pdftotext gives the ohm of the Symbol font as U+F057
SPEC_UNITS = {"sheet": ("m\u03a9", "m\u2126", "m\uf057"), "width_delta": ("nm",), "temperature": ("ppm/K",)}
NUMBER = r"-?\d+(?:\.\d+)?"


@dataclass(frozen=True)
class SpecRow:
    name: str
    sheet_mohm: tuple
    width_delta_nm: tuple
    tc1_ppm_per_k: float


def spec_short(layer_name):
    # Metal1 is MET1 and TopMetal2 is TM2 in the parameter names
    match = re.fullmatch(r"(Top)?Metal(\d)", layer_name)
    if not match:
        raise KitError(f"{layer_name} has no parameter name in the process specification")
    return ("TM" if match.group(1) else "MET") + match.group(2)


def _spec_line(text, name, unit, count):
    # one row on one line
    pattern = re.compile(rf"(?<![\w/]){name}[ \t]+(\S+)[ \t]+" + r"[ \t]+".join([f"({NUMBER})"] * count)
                         + r"(?![\w.])")
    hits = pattern.findall(text)
    if len(hits) != 1:
        raise KitError(f"{len(hits)} rows of {name} in the process specification text, expected one")
    found_unit, *values = hits[0] if isinstance(hits[0], tuple) else (hits[0],)
    if found_unit not in unit:
        raise KitError(f"{name} is given in {found_unit!r}, expected one of {', '.join(map(repr, unit))}")
    return tuple(float(value) for value in values)


def spec_rows(text, layers):
    rows = {}
    for name in layers:
        short = spec_short(name)
        sheet = _spec_line(text, SPEC_NAMES["sheet"].format(short=short), SPEC_UNITS["sheet"], 3)
        delta = _spec_line(text, SPEC_NAMES["width_delta"].format(short=short), SPEC_UNITS["width_delta"], 3)
        tc1 = _spec_line(text, SPEC_NAMES["temperature"].format(short=short), SPEC_UNITS["temperature"], 1)
        for what, values in (("sheet resistance", sheet), ("line width delta", delta)):
            if not values[0] <= values[1] <= values[2]:
                raise KitError(f"{name} {what} {values} is not minimum, target, maximum")
        if not sheet[0] > 0:
            raise KitError(f"{name} sheet resistance {sheet} is not positive")
        rows[name] = SpecRow(name, sheet, delta, tc1[0])
    return rows


# plate area capacitance rows
PLATE_NAMES = ("CAMET1ACT", "CAMET1SUB", "CAMET1/2", "CAMET2/3", "CAMET3/4", "CAMET4/5", "CATOPMET1", "CATOPMET2")
PLATE_UNITS = ("aF/\u00b5m\u00b2", "aF/\u03bcm\u00b2")
PLATE_LABEL = re.compile(r"\s*(\w+)\s+[-\u2013]\s+(\w+)\s*")
SUBSTRATE = "Substrate"


@dataclass(frozen=True)
class PlateRow:
    name: str
    # as the label names them
    plates: tuple
    area_af_um2: tuple


def plate_spec_rows(text, conductors, names=PLATE_NAMES):
    lines = text.splitlines()
    rows = {}
    for name in names:
        pattern = re.compile(rf"(?<![\w/]){re.escape(name)}[ \t]+(\S+)" + rf"[ \t]+({NUMBER})" * 3 + r"(?![\w.])")
        hits = [(number, match) for number, line in enumerate(lines) for match in pattern.finditer(line)]
        if len(hits) != 1:
            raise KitError(f"{len(hits)} rows of {name} in the process specification text, expected one")
        number, match = hits[0]
        unit, *values = match.groups()
        if unit not in PLATE_UNITS:
            raise KitError(f"{name} is given in {unit!r}, expected one of {', '.join(map(repr, PLATE_UNITS))}")
        values = tuple(float(value) for value in values)
        if not values[0] <= values[1] <= values[2]:
            raise KitError(f"{name} area capacitance {values} is not minimum, target, maximum")
        if not 0 < values[0] < values[2]:
            raise KitError(f"{name} area capacitance {values} has no positive range")

        # label line above
        above = next((line for line in reversed(lines[:number]) if line.strip()), "")
        label = PLATE_LABEL.fullmatch(above)
        if not label:
            raise KitError(f"the line above {name} in the process specification text names no two plates: "
                           f"{above.strip()!r}")
        plates = label.groups()
        unknown = [plate for plate in plates if plate != SUBSTRATE and plate not in conductors]
        if unknown:
            raise KitError(f"{name} names the plate {unknown[0]}, which is neither the substrate nor a conductor of "
                           f"the ITF")
        if plates[0] == plates[1]:
            raise KitError(f"{name} names {plates[0]} as both plates")
        rows[name] = PlateRow(name, plates, values)
    return rows


def process_spec_text(pdf, workdir):
    pdf = Path(pdf)
    if not pdf.is_file():
        raise KitError(f"kit file missing: {pdf}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    text = workdir / "process_spec.txt"
    text.unlink(missing_ok=True)
    done = tools.run(["pdftotext", "-layout", str(pdf), str(text)], workdir, workdir / "pdftotext.log")
    if done.returncode != 0 or not text.is_file():
        raise KitError(f"pdftotext cannot read {pdf}: it exited with {done.returncode}, see {workdir / 'pdftotext.log'}")
    return text.read_text(errors="replace")
