import math
import os
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from . import tools, writers

# read_spef.tcl fixes the dmp_ceff_elmore calculator: find_pi_elmore and find_elmore read the pi model it keeps
# once the delays are found, and arnoldi keeps none. find_elmore gives 0 for a load that the model does not reach.
SCRIPT = Path(__file__).parent / "sta" / "read_spef.tcl"
NET = writers.NET
DRIVER = "/".join(writers.DRIVER[:2])
LOAD = "/".join(writers.LOAD[:2])
MESSAGE = re.compile(r"\b(Error|Warning)\b")
CAP_TOLERANCE = 1e-3

# query lines
QUERY = "zirc"
COUNTS = ("driver_count", "load_count")
CAPACITANCES = ("wire_capacitance_min_ff", "wire_capacitance_max_ff")
ANNOTATED = "annotated"
DECIMAL = r"-?\d+\.\d+"

# spef keywords
CAPACITANCE_UNITS = {"FF": 1e-15, "PF": 1e-12}
RESISTANCE_UNITS = {"OHM": 1.0, "KOHM": 1e3}
HEADER = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER",
          "*DELIMITER", "*BUS_DELIMITER", "*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT")
DIRECTIONS = ("I", "O", "B")
# words after each connection attribute
CONNECTION_ATTRIBUTES = {"*C": 2, "*L": 1, "*S": 2, "*D": 1}


class StaError(tools.RunError):
    pass


class SpefError(tools.RunError, ValueError):
    pass


@dataclass
class StaResult:
    messages: list = field(default_factory=list)
    annotated: dict = field(default_factory=dict)
    logs: dict = field(default_factory=dict)

    @property
    def message_count(self):
        # unannotated net counts once
        return len(self.messages) + sum(not carried for carried in self.annotated.values())


@dataclass
class StaQueries:
    annotated: dict
    wire_capacitance_ff: list


@dataclass
class SpefNet:
    name: str
    total: float
    line: int
    pins: dict = field(default_factory=dict)
    caps: list = field(default_factory=list)
    resistors: list = field(default_factory=list)


@dataclass
class Spef:
    header: dict
    capacitance_unit: float
    resistance_unit: float
    nets: list


def _number(word, number, what):
    try:
        value = float(word)
    except ValueError:
        raise SpefError(f"SPEF line {number}: {what} {word!r} is not a number") from None
    if not math.isfinite(value):
        raise SpefError(f"SPEF line {number}: {what} {word!r} is not a finite number")
    return value


def _index(word, number):
    if not word.isdigit():
        raise SpefError(f"SPEF line {number}: index {word!r} is not a whole number")


def _connection(words, number, pins):
    if len(words) < 3 or words[2] not in DIRECTIONS:
        raise SpefError(f"SPEF line {number}: a connection has a pin and a direction: {' '.join(words)}")
    if words[1] in pins:
        raise SpefError(f"SPEF line {number}: pin {words[1]} is connected twice")
    rest, seen = words[3:], set()
    while rest:
        size = CONNECTION_ATTRIBUTES.get(rest[0])
        if size is None or rest[0] in seen or len(rest) <= size:
            raise SpefError(f"SPEF line {number}: connection attribute {' '.join(rest)} is not read")
        if rest[0] != "*D":
            for word in rest[1:size + 1]:
                _number(word, number, f"{rest[0]} value")
        seen.add(rest[0])
        rest = rest[size + 1:]
    pins[words[1]] = words[2]


def parse_spef(text):
    header, units, nets, net, section = {}, {}, [], None, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        key, shown = words[0], line.strip()

        # header lines
        if key in HEADER:
            if nets:
                raise SpefError(f"SPEF line {number}: header line after the first *D_NET: {shown}")
            if key in header:
                raise SpefError(f"SPEF line {number}: {key} given twice")
            if key in ("*C_UNIT", "*R_UNIT"):
                table = CAPACITANCE_UNITS if key == "*C_UNIT" else RESISTANCE_UNITS
                if len(words) != 3 or words[2] not in table:
                    raise SpefError(f"SPEF line {number}: unit {shown} is not read")
                units[key] = _number(words[1], number, "unit") * table[words[2]]
            header[key] = " ".join(words[1:])

        # net sections
        elif key == "*D_NET":
            if net is not None:
                raise SpefError(f"SPEF line {number}: *D_NET inside net {net.name} of line {net.line}")
            if len(words) != 3:
                raise SpefError(f"SPEF line {number}: a *D_NET line has a net name and a total")
            net, section = SpefNet(words[1], _number(words[2], number, "total"), number), None
            nets.append(net)
        elif key in ("*CONN", "*CAP", "*RES", "*END"):
            if net is None or len(words) != 1:
                raise SpefError(f"SPEF line {number} is not read: {shown}")
            section = key
            if key == "*END":
                net, section = None, None

        # net entries
        elif section == "*CONN" and key in ("*I", "*P"):
            _connection(words, number, net.pins)
        elif section == "*CAP" and not key.startswith("*"):
            if len(words) != 3:
                raise SpefError(f"SPEF line {number}: a ground capacitance has three fields")
            _index(key, number)
            net.caps.append((words[1], _number(words[2], number, "capacitance")))
        elif section == "*RES" and not key.startswith("*"):
            if len(words) != 4:
                raise SpefError(f"SPEF line {number}: a resistor has four fields")
            _index(key, number)
            net.resistors.append((words[1], words[2], _number(words[3], number, "resistance")))
        else:
            raise SpefError(f"SPEF line {number} is not read: {shown}")

    if net is not None:
        raise SpefError(f"SPEF net {net.name} of line {net.line} has no *END")
    if set(units) != {"*C_UNIT", "*R_UNIT"}:
        raise SpefError("SPEF header lacks *C_UNIT or *R_UNIT")
    return Spef(header, units["*C_UNIT"], units["*R_UNIT"], nets)


def spef_to_subckt(text, name):
    # pin nodes near and far
    spef = parse_spef(text)
    if len(spef.nets) != 1 or not spef.nets[0].caps or not spef.nets[0].resistors:
        raise SpefError("a zirc SPEF holds one *D_NET with its units, capacitors and resistors")
    net = spef.nets[0]
    pins = {":".join(writers.DRIVER[:2]): "near", ":".join(writers.LOAD[:2]): "far"}
    node = lambda pin: pins.get(pin, "x" + re.sub(r"\W", "_", pin))

    # distinct spice node names
    names = {pin for pin, _ in net.caps} | {end for left, right, _ in net.resistors for end in (left, right)}
    if len({node(pin) for pin in names}) != len(names):
        raise SpefError(f"SPEF nodes of net {net.name} collide as SPICE node names")

    lines = [f".subckt {name} near far"]
    lines += [f"C{index} {node(pin)} 0 {value * spef.capacitance_unit:.15g}"
              for index, (pin, value) in enumerate(net.caps)]
    lines += [f"R{index} {node(left)} {node(right)} {value * spef.resistance_unit:.15g}"
              for index, (left, right, value) in enumerate(net.resistors)]

    # connected ladder
    joined, grown = {"near"}, True
    while grown:
        grown = False
        for left, right, _ in net.resistors:
            ends = {node(left), node(right)}
            if ends & joined and not ends <= joined:
                joined |= ends
                grown = True
    if "far" not in joined or any(node(pin) not in joined for pin, _ in net.caps):
        raise SpefError("the SPEF resistors do not join the driver pin to the load pin and every capacitor")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def net_total_ff(spef):
    spef = Path(spef)
    try:
        parsed = parse_spef(spef.read_text(errors="replace"))
    except SpefError as error:
        raise StaError(f"{spef}: {error}") from None
    totals = [net.total for net in parsed.nets if net.name == NET]
    if len(totals) != 1:
        return None
    return totals[0] * parsed.capacitance_unit / 1e-15


def log_messages(text):
    return [line for line in text.splitlines() if MESSAGE.search(line)]


def read_queries(log):
    # query lines
    log = Path(log)
    found = {}
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0] != QUERY:
            continue
        key = " ".join(words[1:-1])
        known = key in COUNTS + CAPACITANCES or (len(words) == 4 and words[1] == ANNOTATED)
        if len(words) < 3 or not known:
            raise StaError(f"unexpected query line {number} in log {log}: {line.strip()!r}")
        if key in found:
            raise StaError(f"query {key} given twice in log {log}, line {found[key][0]} and line {number}")
        found[key] = (number, words[-1])

    # every query present
    pins = (DRIVER, LOAD)
    wanted = COUNTS + CAPACITANCES + tuple(f"{ANNOTATED} {pin}" for pin in pins)
    for key in wanted:
        if key not in found:
            raise StaError(f"log {log} lacks the query line '{QUERY} {key}'")
    for key in found:
        if key not in wanted:
            number, _ = found[key]
            raise StaError(f"unexpected query {key} on line {number} of log {log}")

    # query values
    def value(key, pattern):
        number, word = found[key]
        if not re.fullmatch(pattern, word):
            raise StaError(f"unparsed value {word!r} of query {key} on line {number} of log {log}")
        return word

    for key in COUNTS:
        if int(value(key, r"\d+")) != 1:
            raise StaError(f"query {key} is {found[key][1]} in log {log}, expected 1")
    annotated = {pin: value(f"{ANNOTATED} {pin}", r"[01]") == "1" for pin in pins}
    capacitances = [float(value(key, DECIMAL)) for key in CAPACITANCES]
    return StaQueries(annotated, capacitances)


def wire_annotated(queries, total_ff):
    if total_ff is None or total_ff <= 0:
        return False
    matched = all(abs(cap - total_ff) <= CAP_TOLERANCE * total_ff for cap in queries.wire_capacitance_ff)
    return matched and all(queries.annotated.values())


def sta_read(spef_paths, liberty, workdir, netlist):
    # input files
    binary = tools.require("sta")
    liberty = Path(liberty)
    if not liberty.is_file():
        raise StaError(f"Liberty file missing: {liberty}")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise StaError(f"netlist missing: {netlist}")
    spefs = [Path(path) for path in spef_paths]
    if not spefs:
        raise StaError("no SPEF to read")
    for spef in spefs:
        if not spef.is_file():
            raise StaError(f"SPEF file missing: {spef}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    # sta splits a script path with a space, so the script is run from the work folder by its name
    shutil.copy(SCRIPT, workdir / SCRIPT.name)

    # one run per SPEF, since each file describes the same net and a later read would replace an earlier one
    result = StaResult()
    for index, spef in enumerate(spefs):
        log = workdir / f"read_spef_{index:03d}_{spef.name}.log"
        environment = dict(os.environ, ZIRC_LIBERTY=str(liberty.resolve()), ZIRC_SPEF=str(spef.resolve()),
                           ZIRC_NETLIST=str(netlist))
        command = [binary, "-no_init", "-no_splash", "-threads", "1", "-exit", SCRIPT.name]

        # one sta run
        done = tools.run(command, workdir, log, environment)
        text = log.read_text(errors="replace")
        if done.returncode != 0:
            shown = "; ".join(log_messages(text)) or "no message"
            raise StaError(f"sta exited with {done.returncode} reading {spef} ({shown}); log {log}")

        # messages and annotation
        result.messages += log_messages(text)
        result.annotated[spef] = wire_annotated(read_queries(log), net_total_ff(spef))
        result.logs[spef] = log
    return result
