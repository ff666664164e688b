import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import tools


class KitError(tools.SetupError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    magic_variant: str
    liberty: str


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    magic_tech: Path
    magicrc: Path
    tech_lef: Path
    liberty_dir: Path
    corners: dict = field(default_factory=dict)

    def files(self):
        return [self.magic_tech, self.magicrc, self.tech_lef]

    def corner(self, name):
        if name not in self.corners:
            raise KitError(f"kit {self.name} has no corner {name}; known: {', '.join(self.corners)}")
        return self.corners[name]

    def liberty(self, corner):
        return self.liberty_dir / f"sky130_fd_sc_hd__{self.corner(corner).liberty}.lib"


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
    area_cap_af_um2: float
    perimeter_cap_af_um: float


DEFAULT_ROOT = Path("/opt/pdk")


def pdk_root():
    # absolute, since Magic runs in the job's folder and is given this same root
    return Path(os.environ.get("PDK_ROOT") or DEFAULT_ROOT).absolute()


def kit(name):
    if name != "sky130A":
        raise KitError(f"unknown kit {name!r}; zirc knows sky130A")
    root = pdk_root()
    base = root / name
    library = base / "libs.ref" / "sky130_fd_sc_hd"
    chosen = Kit(
        name=name,
        root=root,
        magic_tech=base / "libs.tech" / "magic" / "sky130A.tech",
        magicrc=base / "libs.tech" / "magic" / "sky130A.magicrc",
        tech_lef=library / "techlef" / "sky130_fd_sc_hd__nom.tlef",
        liberty_dir=library / "lib",
        corners={"tt": Corner("tt", "", "tt_025C_1v80")},
    )
    if not chosen.magic_tech.is_file():
        raise KitError(f"PDK_ROOT {root} does not hold {name} (no {chosen.magic_tech})")
    return chosen


def _read(path):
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


def magic_tech_name(kit_name):
    return tech_name(_read(kit(kit_name).magic_tech))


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


def _one(rows, keyword, match, layer):
    hits = [words for words in rows if words[0] == keyword and match(words)]
    if len(hits) != 1:
        raise KitError(f"{len(hits)} '{keyword}' lines for {layer} in the Magic tech file, expected one")
    return hits[0]


def layer_table(kit_name, corner_name):
    chosen = kit(kit_name)
    corner = chosen.corner(corner_name)
    text = _read(chosen.magic_tech)
    cif = cif_layers(text)
    rows = extract_rows(text, corner.magic_variant)
    table = {}
    for name in ("met1", "met2", "met3", "met4", "met5"):
        # gds layers
        key = name.upper()
        drawing, pin, label = cif.get(key), cif.get(key + "PIN"), cif.get(key + "TXT")
        if (not drawing or not pin or not label or not drawing["calma"] or not pin["calma"] or not label["calma"]
                or not pin["labels"]):
            raise KitError(f"no GDS layers for {name} in {chosen.magic_tech}")
        magic_type = pin["labels"][0] if pin["labels"] else ""
        if pin["labels"][1:] != ["port"] or magic_type not in drawing["types"].split(","):
            raise KitError(f"{key}PIN is not the port layer of {drawing['types']}")
        # extract lines
        height = _one(rows, "height", lambda words: words[1] == magic_type, name)
        resist = _one(rows, "resist", lambda words: re.fullmatch(rf"\({magic_type}\)/\w+", words[1]) is not None, name)
        area = _one(rows, "defaultareacap", lambda words: words[1] == magic_type, name)
        perimeter = _one(rows, "defaultperimeter", lambda words: words[1] == magic_type, name)
        table[name] = LayerRow(
            name=name,
            gds_layer=drawing["calma"][0],
            gds_datatype=drawing["calma"][1],
            pin_datatype=pin["calma"][1],
            label_datatype=label["calma"][1],
            magic_type=magic_type,
            height_um=float(height[2]),
            thickness_um=float(height[3]),
            sheet_mohm=float(resist[2]),
            area_cap_af_um2=float(area[3]),
            perimeter_cap_af_um=float(perimeter[3]),
        )
    return table
