import math
import os
from dataclasses import dataclass
from pathlib import Path

from . import measure, stack, tools


class ExtractError(tools.RunError):
    pass


@dataclass(frozen=True)
class Extraction:
    r_ohm: float
    r_node_ohm: float
    c_farad: float
    sheet_mohm: float
    length_um: float
    width_um: float


MAGIC_SCRIPT = """gds read {gds}
load {cell}
select top cell
extract style {style}
extract all
quit -noprompt
"""

KNOWN_KEYS = {"timestamp", "version", "tech", "style", "scale", "resistclasses", "port", "node", "equiv", "substrate"}

# words per kind of line
LINE_WORDS = {"timestamp": 2, "version": 2, "tech": 2, "style": 2, "scale": 4, "port": 8, "equiv": 3}


def magic_style(corner):
    return f"ngspice({corner.variant})"


def run_magic(gds, chosen, corner_name, workdir, cell="wire"):
    corner = chosen.corner(corner_name)
    workdir = Path(workdir)
    script = workdir / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=tcl_word(Path(gds).resolve()), cell=cell, style=magic_style(corner)))
    ext = workdir / f"{cell}.ext"
    ext.unlink(missing_ok=True)
    # the kit's start-up file looks for its tech file under HOME when PDK_ROOT is unset
    environment = dict(os.environ, PDK_ROOT=str(chosen.root))
    done = tools.run(["magic", "-dnull", "-noconsole", "-rcfile", str(chosen.magicrc), script.name],
                     workdir, workdir / "magic.log", environment)
    if done.returncode != 0:
        raise ExtractError(f"magic exited with {done.returncode}, see {workdir / 'magic.log'}")
    if not ext.is_file():
        raise ExtractError(f"magic wrote no {ext.name}")
    return ext


def _numbers(words, where):
    try:
        return [float(word) for word in words]
    except ValueError as error:
        raise ExtractError(f"unreadable number in {where}: {error}") from None


def read_resist_classes(words):
    return _numbers(words, "resistclasses")


def parse_ext(text, tech, style, ports=("A", "B")):
    scale = classes = named = styled = None
    nodes, sized, seen_ports, seen_keys = [], [], set(), set()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        key = words[0]
        if key not in KNOWN_KEYS:
            raise ExtractError(f".ext line {number} is not expected for a lone wire: {line.strip()}")
        if key in seen_keys and key not in ("port", "node", "equiv"):
            raise ExtractError(f".ext line {number}: a second {key} line")
        seen_keys.add(key)
        if key in ("node", "substrate"):
            sized.append((number, words))
        elif key == "resistclasses":
            if len(words) < 2:
                raise ExtractError(f".ext line {number}: resistclasses names no class")
        elif len(words) != LINE_WORDS[key]:
            raise ExtractError(f".ext line {number}: {key} has {len(words)} fields, expected {LINE_WORDS[key]}")
        if key == "tech":
            if words[1:] != [tech]:
                raise ExtractError(f".ext was extracted with tech {' '.join(words[1:])}, expected {tech}")
            named = True
        elif key == "style":
            if words[1:] != [style]:
                raise ExtractError(f".ext was extracted with style {' '.join(words[1:])}, expected {style}")
            styled = True
        elif key == "scale":
            scale = _numbers(words[1:], "scale")
        elif key == "resistclasses":
            classes = read_resist_classes(words[1:])
        elif key == "port":
            _numbers(words[2:7], f"port line {number}")
            name = words[1].strip('"')
            if name in seen_ports:
                raise ExtractError(f".ext line {number}: port {name} twice")
            seen_ports.add(name)
        elif key == "node":
            nodes.append((number, words))

    if named is None:
        raise ExtractError(".ext has no tech line")
    if scale is None or classes is None or styled is None:
        raise ExtractError(".ext has no style, scale or resistclasses line")
    for number, words in sized:
        expected = 7 + 2 * len(classes)
        if len(words) != expected:
            raise ExtractError(f".ext line {number}: {words[0]} has {len(words)} fields, expected {expected}")
    if seen_ports != set(ports):
        raise ExtractError(f".ext ports {sorted(seen_ports)} differ from {sorted(ports)}")
    if len(nodes) != 1:
        raise ExtractError(f".ext has {len(nodes)} nodes, a lone wire has one")

    # the lone node
    number, words = nodes[0]
    r_node, c_node = _numbers(words[2:4], f"node line {number}")
    pairs = _numbers(words[7:], f"node line {number}")
    used = [(index, pairs[2 * index], pairs[2 * index + 1]) for index in range(len(classes)) if pairs[2 * index] > 0]
    if len(used) != 1:
        raise ExtractError(f".ext line {number}: the node lies in {len(used)} resist classes, a lone wire in one")
    index, area, perimeter = used[0]

    # sides from area and perimeter
    half = perimeter / 2
    discriminant = half * half - 4 * area
    if discriminant < 0:
        raise ExtractError(f".ext line {number}: area {area} and perimeter {perimeter} are no rectangle")
    long_side = (half + math.sqrt(discriminant)) / 2
    short_side = (half - math.sqrt(discriminant)) / 2
    sheet = classes[index]

    resistance_scale, capacitance_scale = scale[0], scale[1]
    return {
        "r_ohm": sheet / 1000 * long_side / short_side,
        "r_node_ohm": r_node * resistance_scale / 1000,
        "c_farad": c_node * capacitance_scale * 1e-18,
        "sheet_mohm": sheet,
        "aspect": long_side / short_side,
    }


def extract_wire(gds, chosen, corner_name, workdir, length_um, width_um):
    corner = chosen.corner(corner_name)
    tech = stack.tech_name(stack.read_kit_file(chosen.magic_tech))
    ext = run_magic(gds, chosen, corner_name, workdir)
    values = parse_ext(ext.read_text(errors="replace"), tech, magic_style(corner))
    if abs(values["aspect"] - length_um / width_um) > 1e-6 * length_um / width_um:
        raise ExtractError(f"extracted aspect {values['aspect']:.6f} differs from the drawn {length_um / width_um:.6f}")
    return Extraction(
        r_ohm=values["r_ohm"],
        r_node_ohm=values["r_node_ohm"],
        c_farad=values["c_farad"],
        sheet_mohm=values["sheet_mohm"],
        length_um=length_um,
        width_um=width_um,
    )


TCL_SPECIAL = set(' \t"$[]{};#\\')


def tcl_word(path):
    # Magic reads its script as Tcl, which would split a bare path at a space
    return "".join("\\n" if char == "\n" else "\\" + char if char in TCL_SPECIAL else char for char in str(path))


def node_error_ohm(rows):
    return abs(measure.worst_abs([(label, found["r_ohm"] - found["r_node_ohm"]) for label, found in rows])[1])


# SG13G2 tech data extraction

def drawn_wire(gds, layer, ports=("A", "B")):
    # rectangle, pins and labels
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ExtractError(f"{gds} is not read: {error}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise ExtractError(f"{gds} has {len(tops)} top cells, a wire has one")
    top = tops[0]

    def shapes(datatype, texts=False):
        index = layout.find_layer(layer.gds_layer, datatype)
        if index is None:
            return []
        found = []
        for shape in top.shapes(index).each():
            if shape.is_text() != texts or (not texts and not shape.is_box()):
                raise ExtractError(f"{gds}: a shape on {layer.gds_layer}/{datatype} is not a "
                                   f"{'label' if texts else 'rectangle'}")
            found.append(shape)
        return found

    metal = shapes(layer.gds_datatype)
    if len(metal) != 1:
        raise ExtractError(f"{gds} has {len(metal)} rectangles on {layer.name}, a wire has one")
    box = metal[0].box
    pins = [shape.box for shape in shapes(layer.pin_datatype)]
    texts = [(shape.text_string, shape.text_pos) for shape in shapes(layer.label_datatype, texts=True)]
    if len(pins) != len(ports) or sorted(name for name, _ in texts) != sorted(ports):
        raise ExtractError(f"{gds} has {len(pins)} pins and labels {sorted(name for name, _ in texts)}, expected "
                           f"{len(ports)} pins labelled {', '.join(ports)}")
    for pin in pins:
        if not box.contains(pin.p1) or not box.contains(pin.p2):
            raise ExtractError(f"{gds}: a pin of {layer.name} lies outside the wire")
    # one label per pin
    for name, position in texts:
        if sum(pin.contains(position) for pin in pins) != 1:
            raise ExtractError(f"{gds}: label {name} is not on one pin")
    for pin in pins:
        if sum(pin.contains(position) for _, position in texts) != 1:
            raise ExtractError(f"{gds}: a pin of {layer.name} does not carry one label")
    ends = sorted(pins, key=lambda pin: (pin.left, pin.bottom))
    horizontal = box.width() >= box.height()
    if horizontal and not (ends[0].left == box.left and ends[1].right == box.right) or (
            not horizontal and not (ends[0].bottom == box.bottom and ends[1].top == box.top)):
        raise ExtractError(f"{gds}: the pins of {layer.name} are not at the two ends of the wire")
    long_side, short_side = sorted((box.width(), box.height()), reverse=True)
    return long_side * layout.dbu, short_side * layout.dbu


def tech_data_wire(gds, layer, length_um, width_um, c_per_um):
    long_side, short_side = drawn_wire(gds, layer)
    for drawn, asked, what in ((long_side, length_um, "length"), (short_side, width_um, "width")):
        if abs(drawn - asked) > 1e-6 * asked:
            raise ExtractError(f"drawn {what} {drawn:g} um differs from the asked {asked:g} um")
    if not (layer.sheet_mohm > 0 and c_per_um > 0):
        raise ExtractError(f"sheet resistance {layer.sheet_mohm} mohm and C' {c_per_um} F/um must be positive")
    return Extraction(
        r_ohm=layer.sheet_mohm / 1000 * long_side / short_side,
        r_node_ohm=None,
        c_farad=c_per_um * long_side,
        sheet_mohm=layer.sheet_mohm,
        length_um=length_um,
        width_um=width_um,
    )
