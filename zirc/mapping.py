import json
import math
import os
import re
import shutil
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import figures, jobs, kits, publish, readers, tools
from .cells import run as cell_run

FOLDER = Path(__file__).parent / "sta"
# sta splits a script path with a space, so the script is run from the work folder by its name
STA_SCRIPT = FOLDER / "read_mapped.tcl"
YOSYS_SCRIPT = "map.ys"
YOSYS_LOG = "yosys.log"
STA_LOG = "sta.log"
MAPPED = "mapped.v"
MAPPED_JSON = "mapped.json"
FIGURE = "yosys_map_messages"
# ABC refuses a Liberty of fewer than three cell classes, and the project's Liberty has two that it reads (the
# buffer and the NAND; it skips the three-state cell). So ABC only brings the design and the Liberty's own cell
# functions to the same AND and NOT gates, without a Liberty, and extract then finds each cell in the design.
CANONICAL = "+strash;map"
ARRIVAL = re.compile(r"zirc arrival (\S+) (\S+)")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class MappingError(tools.RunError):
    pass


@dataclass(frozen=True)
class Bench:
    # the design in zirc/sta and its top module
    design: str
    top: str
    # the buffer cell that insbuf places between an input and an output port, with its input and output pins
    buffer: tuple
    # cells that the mapped netlist holds at least once
    cells: tuple




@dataclass
class MappingResult:
    # Error and Warning lines of each tool's log, by tool
    messages: dict = field(default_factory=dict)
    logs: dict = field(default_factory=dict)
    cells: Counter = field(default_factory=Counter)
    arrivals: dict = field(default_factory=dict)
    netlist: Path = None

    @property
    def message_count(self):
        return sum(len(lines) for lines in self.messages.values())

    def notes(self):
        return [f"{tool}: {line}" for tool, lines in self.messages.items() for line in lines]


def bench_of(kit):
    # the kit's design and buffer, and every cell of its cells configuration
    if kit.mapping_design is None:
        raise MappingError(f"kit {kit.name} has no mapping design")
    design, top, buffer = kit.mapping_design
    return Bench(design, top, tuple(buffer), tuple(cell_run.library_choice(kit)[0]))


def published_liberty(kit_name, corner):
    place = publish.LIBERTY.place(kit_name, corner)
    found = sorted(path for path in place.glob("*.lib") if path.is_file()) if place.is_dir() else []
    shown = place.relative_to(jobs.ROOT) if place.is_relative_to(jobs.ROOT) else place
    if not found:
        raise MappingError(f"no Liberty file published in {shown}")
    if len(found) > 1:
        raise MappingError(f"{len(found)} Liberty files published in {shown}, the bench reads one: "
                           f"{', '.join(path.name for path in found)}")
    return found[0]


def quoted(path):
    path = str(Path(path).resolve())
    if '"' in path or "\n" in path:
        raise MappingError(f"Yosys cannot be given the path {path!r}")
    return f'"{path}"'


def yosys_script(liberty, design, top, buffer=None):
    lines = [
        # the cells as logic, from the functions and three_state attributes of the Liberty
        f"read_liberty {quoted(liberty)}",
        "techmap",
        f"abc -g AND -script {CANONICAL}",
        "opt_clean",
        "design -stash cells",
        # the design, with the Liberty's cells as black boxes; tribuf makes the z mux a three-state buffer
        f"read_liberty -lib {quoted(liberty)}",
        f"read_verilog {quoted(design)}",
        f"hierarchy -check -top {top}",
        "proc",
        "tribuf",
        f"synth -top {top} -noabc",
        f"abc -g AND -script {CANONICAL}",
        "opt_clean",
        "extract -map %cells",
    ]
    if buffer:
        # a buffer between an input and an output port is a wire to Yosys
        lines.append("insbuf -buf {} {} {}".format(*buffer))
    lines += ["opt_clean", "check -assert", "stat", f"write_verilog -noattr {MAPPED}", f"write_json {MAPPED_JSON}"]
    return "\n".join(lines) + "\n"


def binary(name):
    # a missing tool fails the bench like a failed run
    try:
        return tools.require(name)
    except tools.SetupError as error:
        raise MappingError(str(error)) from None


def tool_log(log, tool, done, what):
    log = Path(log)
    text = log.read_text(errors="replace") if log.is_file() else ""
    if done.returncode != 0:
        shown = [line for line in text.splitlines() if readers.MESSAGE.search(line) or line.startswith("ERROR")]
        raise MappingError(f"{tool} exited with {done.returncode} {what} ({'; '.join(shown) or 'no message'}); "
                           f"log {log}")
    if not text.strip():
        raise MappingError(f"{tool} left no log {what}: {log}")
    return text


def run_yosys(liberty, design, top, workdir, buffer=None):
    command = [binary("yosys"), "-l", YOSYS_LOG, "-s", YOSYS_SCRIPT]
    (workdir / YOSYS_SCRIPT).write_text(yosys_script(liberty, design, top, buffer))
    for name in (YOSYS_LOG, MAPPED, MAPPED_JSON):
        (workdir / name).unlink(missing_ok=True)
    # ABC can hang with a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    done = tools.run(command, workdir, workdir / "yosys.out", environment)
    text = tool_log(workdir / YOSYS_LOG, "yosys", done, f"mapping {design}")
    for name in (MAPPED, MAPPED_JSON):
        if not (workdir / name).is_file():
            raise MappingError(f"yosys wrote no {name} mapping {design}; log {workdir / YOSYS_LOG}")
    return text


def netlist_cells(path, top):
    # cell types and output ports of the top module
    try:
        module = json.loads(Path(path).read_text())["modules"][top]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MappingError(f"mapped netlist {path} holds no module {top}: {error}") from None
    cells = Counter(cell["type"] for cell in module.get("cells", {}).values())
    outputs = sorted(name for name, port in module.get("ports", {}).items() if port.get("direction") == "output")
    return cells, outputs


def check_cells(cells, wanted, netlist):
    missing = [cell for cell in wanted if not cells.get(cell)]
    if missing:
        raise MappingError(f"mapped netlist {netlist} lacks {', '.join(missing)}")
    generic = sorted(cell for cell in cells if cell.startswith("$"))
    if generic:
        raise MappingError(f"mapped netlist {netlist} keeps generic cells: "
                           + ", ".join(f"{cells[cell]} {cell}" for cell in generic))


def read_arrivals(text, outputs, log):
    found = {}
    for match in ARRIVAL.finditer(text):
        port, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            value = math.nan
        if port in found or not math.isfinite(value):
            raise MappingError(f"unexpected arrival line 'zirc arrival {port} {word}' in log {log}")
        found[port] = value
    missing = [port for port in outputs if port not in found]
    if missing:
        raise MappingError(f"sta found no path to output {', '.join(missing)}; log {log}")
    return found


def run_sta(liberty, netlist, top, workdir):
    command = [binary("sta"), "-no_init", "-no_splash", "-threads", "1", "-exit", STA_SCRIPT.name]
    shutil.copy(STA_SCRIPT, workdir / STA_SCRIPT.name)
    (workdir / STA_LOG).unlink(missing_ok=True)
    environment = dict(os.environ, ZIRC_LIBERTY=str(Path(liberty).resolve()),
                       ZIRC_NETLIST=str(Path(netlist).resolve()), ZIRC_TOP=top)
    done = tools.run(command, workdir, workdir / STA_LOG, environment)
    return tool_log(workdir / STA_LOG, "sta", done, f"timing {netlist}")


def map_design(liberty, design, top, workdir, buffer=None, cells=()):
    # input files
    liberty, design, workdir = Path(liberty), Path(design), Path(workdir)
    if not liberty.is_file():
        raise MappingError(f"Liberty file missing: {liberty}")
    if not design.is_file():
        raise MappingError(f"design missing: {design}")
    if not IDENTIFIER.fullmatch(top):
        raise MappingError(f"top module {top!r} is not a plain Verilog name")
    workdir.mkdir(parents=True, exist_ok=True)
    result = MappingResult(logs={"yosys": workdir / YOSYS_LOG, "sta": workdir / STA_LOG},
                           netlist=workdir / MAPPED)

    # mapping
    text = run_yosys(liberty, design, top, workdir, buffer)
    result.messages["yosys"] = readers.log_messages(text)
    result.cells, outputs = netlist_cells(workdir / MAPPED_JSON, top)
    check_cells(result.cells, cells, result.netlist)

    # timing
    text = run_sta(liberty, result.netlist, top, workdir)
    result.messages["sta"] = readers.log_messages(text)
    result.arrivals = read_arrivals(text, outputs, workdir / STA_LOG)
    return result


def mapping(kit_name, corner):
    kit = kits.resolve(kit_name)
    bench = bench_of(kit)
    with jobs.locked():
        liberty = published_liberty(kit_name, corner)
        result = map_design(liberty, FOLDER / bench.design, bench.top, jobs.BUILD / "mapping" / kit_name / corner,
                            bench.buffer, bench.cells)
    notes = result.notes()
    notes.append(f"mapped {', '.join(f'{count} {cell}' for cell, count in sorted(result.cells.items()))} "
                 f"with {liberty.name}")
    return {FIGURE: result.message_count}, notes, None


def main(argv):
    # the kit, and the corner from SIGNOFF_CORNER or the second argument
    corner = os.environ.get("SIGNOFF_CORNER") or (argv[1] if len(argv) > 1 else None)
    if not argv or not corner:
        print("usage: mapping.py KIT [CORNER], with the corner in SIGNOFF_CORNER or given", file=sys.stderr)
        return 2
    return figures.emit(mapping, argv[0], corner)
