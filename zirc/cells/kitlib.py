import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import tools

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)
HEADER_KEYS = ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit", "pulling_resistance_unit",
               "nom_process", "nom_temperature", "nom_voltage", "input_threshold_pct_rise", "input_threshold_pct_fall",
               "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
               "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
               "slew_derate_from_library")


class LibertyError(tools.RunError):
    pass


@dataclass
class Group:
    kind: str
    names: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name):
        found = [group for group in self.groups if group.kind == kind and group.names[:1] == [name]]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.names[:1]} has {len(found)} {kind} groups named {name}")
        return found[0]


def tokens(text):
    position, found = 0, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise LibertyError(f"unreadable Liberty text near {text[position:position + 40]!r}")
            break
        position = match.end()
        if match.group(1) or match.group(4):
            continue
        word = match.group(2) or match.group(3) or match.group(5)
        if word:
            found.append(word)
    return found


def bare(word):
    return word[1:-1] if word.startswith('"') and word.endswith('"') else word


def parse(text):
    words = tokens(text)
    group, end = parse_group(words, 0)
    if end != len(words):
        raise LibertyError(f"text after the closing brace of {group.kind}")
    return group


def parse_group(words, position):
    # NAME ( ARGS ) { BODY }
    try:
        kind = words[position]
        if words[position + 1] != "(":
            raise LibertyError(f"group {kind} has no argument list")
        names, position = arguments(words, position + 2)
        if words[position] != "{":
            raise LibertyError(f"group {kind} has no body")
        group = Group(kind, names)
        position += 1
        while words[position] != "}":
            name = words[position]
            if words[position + 1] == ":":
                value = words[position + 2]
                if name in group.attributes:
                    raise LibertyError(f"attribute {name} given twice in {kind} {group.names[:1]}")
                group.attributes[name] = bare(value)
                position += 3
                if words[position] == ";":
                    position += 1
            elif words[position + 1] == "(":
                values, after = arguments(words, position + 2)
                if words[after] == "{":
                    child, position = parse_group(words, position)
                    group.groups.append(child)
                else:
                    # a complex attribute may repeat (voltage_map, define), so each keeps its list of uses
                    group.complex.setdefault(name, []).append(values)
                    position = after + (words[after] == ";")
            else:
                raise LibertyError(f"unreadable statement {name!r} in {kind}")
        return group, position + 1
    except IndexError:
        raise LibertyError("Liberty text ends inside a group") from None


def arguments(words, position):
    values = []
    while words[position] != ")":
        if words[position] != ",":
            values.append(bare(words[position]))
        position += 1
    return values, position + 1


def cell_block(text, name):
    # the text of one cell group, found without parsing the whole library
    match = re.search(rf'\bcell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*{{', text)
    if not match:
        raise LibertyError(f"the Liberty file has no cell {name}")
    depth, position = 0, match.end() - 1
    for position in range(match.end() - 1, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[match.start():position + 1]
    raise LibertyError(f"cell {name} is not closed")


def header(text):
    # library attributes outside every group, before the first cell
    match = re.match(r'(?:\s|/\*.*?\*/)*library\s*\(\s*"?([\w.]+)"?\s*\)\s*{', text, re.S)
    if not match:
        raise LibertyError("the file does not start with a library group")
    first = re.search(r"\bcell\s*\(", text)
    kept, depth = [], 0
    for character in text[match.end():first.start() if first else len(text)]:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        elif depth == 0:
            kept.append(character)
    part = re.sub(r"/\*.*?\*/", "", "".join(kept), flags=re.S)
    values = {}
    for key in HEADER_KEYS:
        found = re.findall(rf"\b{key}\s*:\s*\"?([^;\"\n]+)\"?\s*;", part)
        if len(found) != 1:
            raise LibertyError(f"library attribute {key} appears {len(found)} times, expected once")
        values[key] = found[0].strip()
    load = re.findall(r"\bcapacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*\"?(\w+)\"?\s*\)", part)
    if len(load) != 1:
        raise LibertyError("library has no single capacitive_load_unit")
    values["capacitive_load_unit"] = (float(load[0][0]), load[0][1])
    return values


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    function: str = ""
    three_state: str = ""


@dataclass(frozen=True)
class Cell:
    name: str
    pins: tuple
    # supply pins by pg_type: primary_power, primary_ground, nwell, pwell
    supplies: tuple

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise LibertyError(f"cell {self.name} has no pin {name}")

    def inputs(self):
        return [pin for pin in self.pins if pin.direction == "input"]

    def outputs(self):
        return [pin for pin in self.pins if pin.direction == "output"]

    def supply(self, kind):
        found = [name for name, pg_type in self.supplies if pg_type == kind]
        if len(found) != 1:
            raise LibertyError(f"cell {self.name} has {len(found)} pg_pin of type {kind}")
        return found[0]


def read_cell(text, name):
    group = parse(cell_block(text, name))
    pins = []
    for pin in group.all("pin"):
        direction = pin.attributes.get("direction")
        if direction not in ("input", "output"):
            raise LibertyError(f"pin {pin.names[0]} of {name} has direction {direction!r}")
        if direction == "output" and not pin.attributes.get("function"):
            raise LibertyError(f"output {pin.names[0]} of {name} has no function")
        pins.append(Pin(pin.names[0], direction, pin.attributes.get("function", ""),
                        pin.attributes.get("three_state", "")))
    supplies = tuple((pin.names[0], pin.attributes.get("pg_type", "")) for pin in group.all("pg_pin"))
    if not pins:
        raise LibertyError(f"cell {name} has no pins")
    return Cell(name, tuple(pins), supplies)


def read(path, names):
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise LibertyError(f"kit Liberty {path} is not read: {error.strerror}") from None
    return header(text), {name: read_cell(text, name) for name in names}
